* layout cost case bench
xdut IN OUT VDD 0 top_cell
VDD1 VDD 0 {vdd}
VIN IN 0 dc 0.5
.control
op
print v(xdut.mid)
.endc
.subckt top_cell IN OUT VDD VSS
x1 IN MID VDD VSS middle_cell
x2 MID OUT VDD VSS other_cell
.ends
.subckt middle_cell A B VDD VSS
x1 B A VSS leaf_cell
R1 VDD B 10k
.ends
.subckt leaf_cell D G VSS
XM1 D G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt other_cell A B VDD VSS
R1 A B 1k
.ends
.end
