v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each phase is its input ANDed with the opposite input inverted once.
That inverter rises one delay after its input falls, so each phase
rises one delay late and falls at once, and both gaps equal that delay.} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -580 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -580 -360 0 0 {name=p2 lab=AB}
C {opin.sym} -560 -320 0 0 {name=p3 lab=P1}
C {opin.sym} -560 -280 0 0 {name=p4 lab=P2}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VDDLO}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MND1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=AB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPD1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=AB}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=DA}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNG1A
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=G1}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=M1}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNG1B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=M1}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=DA}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPG1A
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=G1}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPG1B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNO1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1220 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPO1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1420 30 0 1 {name=l31 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MND2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l33 sig_type=std_logic lab=DAB}
C {lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 190 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MPD2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 1 {name=l37 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 190 0 1 {name=l39 sig_type=std_logic lab=DAB}
C {lab_pin.sym} 220 160 0 1 {name=l40 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MNG2A
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 1 {name=l41 sig_type=std_logic lab=G2}
C {lab_pin.sym} 380 160 0 0 {name=l42 sig_type=std_logic lab=AB}
C {lab_pin.sym} 420 190 0 1 {name=l43 sig_type=std_logic lab=M2}
C {lab_pin.sym} 420 160 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNG2B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 1 {name=l45 sig_type=std_logic lab=M2}
C {lab_pin.sym} 580 160 0 0 {name=l46 sig_type=std_logic lab=DAB}
C {lab_pin.sym} 620 190 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MPG2A
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 130 0 1 {name=l49 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 780 160 0 0 {name=l50 sig_type=std_logic lab=AB}
C {lab_pin.sym} 820 190 0 1 {name=l51 sig_type=std_logic lab=G2}
C {lab_pin.sym} 820 160 0 1 {name=l52 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MPG2B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 130 0 1 {name=l53 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 980 160 0 0 {name=l54 sig_type=std_logic lab=DAB}
C {lab_pin.sym} 1020 190 0 1 {name=l55 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1020 160 0 1 {name=l56 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MNO2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 130 0 1 {name=l57 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1180 160 0 0 {name=l58 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1220 190 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 160 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MPO2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 130 0 1 {name=l61 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1380 160 0 0 {name=l62 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1420 190 0 1 {name=l63 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1420 160 0 1 {name=l64 sig_type=std_logic lab=VDDLO}
