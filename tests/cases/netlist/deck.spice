* two cells, written for tests/test_netlist.py
.subckt leaf D G VSS w=1u
X0 D__1 G VSS VSS sg13_lv_nmos
* a comment between a statement and its continuation
+ ad=0.19p pd=1.38u
  + as=0.19p ps=1.38u
C0 D__1 VSS 1.2f

R0 D D__1 2.5
.ENDS leaf
.subckt top IN OUT VSS
x1 IN OUT VSS leaf
.ends top
