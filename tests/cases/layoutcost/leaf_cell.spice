* leaf_cell, extracted by Magic
.subckt leaf_cell D G VSS
X0 D__1 G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
R0 D D__1 2.5
C0 G VSS 1.2e-15
.ends leaf_cell
