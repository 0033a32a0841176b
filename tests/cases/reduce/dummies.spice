* two shorted dummies at the two ends of a rail
.subckt cell A VSS
X0 VSS__1 VSS__1 VSS__1 VSS__1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 VSS__9 VSS__9 VSS__9 VSS__9 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 A VSS__5 VSS__5 rppd w=1u l=4u b=0
R0 VSS VSS__1 1
R1 VSS__1 VSS__5 1
R2 VSS__5 VSS__9 1
C0 A VSS__9 1e-15
.ends cell
