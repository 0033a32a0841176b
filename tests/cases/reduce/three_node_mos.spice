.subckt cell D G S
X0 D G S sg13_lv_nmos w=2u l=0.13u
.ends cell
