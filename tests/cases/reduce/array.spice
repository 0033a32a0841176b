* four fingers of one array on pieces of D, G, S, a second array on its own gate
.subckt cell D G G2 S B
X0 D__1 G__1 S__1 B__1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=0.13u
X1 S__1 G__1 D__2 B__1 sg13_lv_nmos ad=0.2p pd=1.2u as=0.38p ps=2.38u w=2u l=0.13u
X2 D__2 G__2 S__2 B__2 sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=0.13u
X3 S__2 G__2 D__3 B__2 sg13_lv_nmos ad=0.2p pd=1.2u as=0.38p ps=2.38u w=2u l=0.13u
X4 D__3 G2 S__2 B__2 sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=0.13u
R0 D D__1 2
R1 D__1 D__2 1
R2 D__2 D__3 1
R3 G G__1 10
R4 G__1 G__2 5
R5 S S__1 3
R6 S__1 S__2 1
R7 B B__1 4
R8 B__1 B__2 4
C0 D__1 S__1 1e-15
C1 D__2 G__2 2e-15
C2 D__1 D__3 0.5e-15
C3 G2 B 3e-15
.ends cell
