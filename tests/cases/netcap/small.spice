* two devices and four capacitors, written for tests/test_netcap.py
.subckt small A B VSS
X0 A__d1 G B__s1 VSS sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.19p ps=1.19u w=2u l=0.13u
X1 B__d2 G A VSS sg13_lv_pmos ad=0.5p pd=3u as=0.25p ps=1.5u w=2u l=0.5u
Cw0 A__d1 B__s1 2e-15
Cw1 A VSS 3.5f
Cw2 A__d1 A 9e-15
Cw3 B__d2 VSS 1e-15
Rw0 A__d1 A 4.2
.ends small
