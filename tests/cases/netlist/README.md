# Netlist cases

Netlists written for tests/test_netlist.py, the shared reader of statements,
subcircuits and numbers.

| File          | What it holds                                                             |
|---------------|---------------------------------------------------------------------------|
| deck.spice    | two cells; an instance continued over a comment line and an indented '+' line, a blank line, an upper-case .ENDS, a parameter on a .subckt line |
| nested.spice  | a .subckt that opens inside another                                       |
| unended.spice | a .subckt without its .ends                                               |
