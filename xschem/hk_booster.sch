v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock booster. While IN is high, B lifts X by way of CB and MPO passes X to OUT.
B is driven one stage after GP, so MPO conducts before X is lifted.
MB recharges X to VDDLO while B is low. The NWell W of every PMOS on X is
switched to VDDLO while B is low and to X while GP is low, and the
cross-coupled pair MSWC, MSWD holds it to the higher of the two in between.
MNU halves the boosted VDS of the pull-down.} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -580 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -560 -360 0 0 {name=p2 lab=OUT}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VDDLO}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2
l=0.13u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=N2}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3
l=0.13u
w=12u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=GP}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=N2}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP3
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=BA}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP4
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1420 30 0 1 {name=l31 sig_type=std_logic lab=BA}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNB
l=0.13u
w=30u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l33 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=BA}
C {lab_pin.sym} 20 190 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MPB
l=0.13u
w=60u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 1 {name=l37 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=BA}
C {lab_pin.sym} 220 190 0 1 {name=l39 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 160 0 1 {name=l40 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/cap_cmim.sym} 400 160 0 0 {name=CB
model=cap_cmim
w=15e-6
l=15e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 130 0 0 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 190 0 0 {name=l42 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MB
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 1 {name=l43 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 580 160 0 0 {name=l44 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 190 0 1 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 160 0 1 {name=l46 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MPO
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 130 0 1 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 160 0 0 {name=l48 sig_type=std_logic lab=GP}
C {lab_pin.sym} 820 190 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 160 0 1 {name=l50 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MNU
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 130 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 160 0 0 {name=l52 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1020 190 0 1 {name=l53 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1020 160 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MNL
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 130 0 1 {name=l55 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1180 160 0 0 {name=l56 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1220 190 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 160 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MSWA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 130 0 1 {name=l59 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1380 160 0 0 {name=l60 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 190 0 1 {name=l61 sig_type=std_logic lab=W}
C {lab_pin.sym} 1420 160 0 1 {name=l62 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MSWB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 320 0 0 {name=l64 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 350 0 1 {name=l65 sig_type=std_logic lab=W}
C {lab_pin.sym} 20 320 0 1 {name=l66 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MSWC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l67 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 180 320 0 0 {name=l68 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 350 0 1 {name=l69 sig_type=std_logic lab=W}
C {lab_pin.sym} 220 320 0 1 {name=l70 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=MSWD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 290 0 1 {name=l71 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 320 0 0 {name=l72 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 420 350 0 1 {name=l73 sig_type=std_logic lab=W}
C {lab_pin.sym} 420 320 0 1 {name=l74 sig_type=std_logic lab=W}
