* two fingers whose drain pieces are 0.0044 ohm apart, so the joined drain needs r/4
.subckt cell D G S B
X0 D__1 G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 D__2 G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
R0 D D__1 1
R1 D__1 D__2 0.0044
.ends cell
