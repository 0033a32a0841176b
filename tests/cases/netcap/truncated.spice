* a netlist cut off in its last capacitor
.subckt truncated A B VSS
Cw0 A B 2e-15
Cw1 A VSS
