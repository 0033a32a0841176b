* leaf_cell with parasitics on two nets, for the split options of the deck writer
.subckt leaf_cell D G VSS
X0 D__1 G__1 VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Rw0 D D__1 2.5
Rw1 G G__1 7.5
Rw2 D__1 G__1 1e6
Cw0 D__1 VSS 1.2e-15
Cw1 G__1 VSS 0.8e-15
Cw2 D__1 G__1 0.3e-15
.ends leaf_cell
