# Extracted-netlist cases

Netlists written for tests/test_netcap.py, in the form that `signoff extract`
gives (pieces of a net named NET__piece).

| File          | What it holds                                                         |
|---------------|-----------------------------------------------------------------------|
| small.spice   | an NMOS and a PMOS across nets A and B, caps between and inside nets, a continuation line |
| garbled.spice | a capacitor value that is not a number                                |
