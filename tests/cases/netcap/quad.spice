* X and IF nets of a switch quad, written for tests/test_netcap.py
.subckt quad xp xn IFP IFN LOP VSS
X0 xp__d1 LOP IFP__s1 VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u
X1 xn__d1 LOP IFN__s1 VSS sg13_lv_nmos ad=0.19p pd=1.38u
+ as=0.19p ps=1.38u w=1u l=0.13u
Ct0 xp__d1 IFP__s1 4.5f
Ct1 xp IFP 1.5e-15
Ct2 xn__d1 IFN__s1 5.5f
Cs0 IFP xn 2.5f
Cs1 IFN xp__d1 3f
Cp0 xp xp__d1 9f
Cg0 IFP VSS 1f
Rw0 xp__d1 xp 3.2
.ends quad
