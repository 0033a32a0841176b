* three fingers on the inner net out, one of them on the piece that carries the net's name
.subckt cell G VSS
X0 out__1 G__1 VSS__1 VSS__1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 out__2 G__1 VSS__1 VSS__1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 out G__1 VSS__1 VSS__1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X3 out__3 out__3 VSS__1 rppd w=1u l=4u b=0
R0 out__1 out__2 2
R1 out__2 out__3 2
R2 out out__2 13
R3 G G__1 1
R4 VSS VSS__1 1
.ends cell
