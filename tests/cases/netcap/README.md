# Extracted-netlist cases

Netlists written for tests/test_netcap.py, in the form that `signoff extract`
gives (pieces of a net named NET__piece).

| File            | What it holds                                                         |
|-----------------|-----------------------------------------------------------------------|
| small.spice     | an NMOS and a PMOS across nets A and B, caps between and inside nets, a continuation line |
| garbled.spice   | a capacitor value that is not a number                                |
| truncated.spice | a netlist cut off after the nodes of its last capacitor               |
| quad.spice      | X nets xp, xn and IF nets IFP, IFN; IFP couples 6.0 fF to xp and 2.5 fF to xn, IFN 5.5 fF to xn and 3.0 fF to xp, and IFP and IFN share no capacitor |
