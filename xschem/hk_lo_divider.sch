v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML divider by two. The slave changes only when CK rises, so Q and QB
keep 50 % duty whatever the duty of CK. RLS1 is 3 % longer than RLS2
to give the latch pair a defined state at start-up.
A resistively loaded pair amplifies the slave outputs, and each side is
AC coupled into a self-biased inverter and squared up.} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -580 -400 0 0 {name=p1 lab=CK}
C {opin.sym} -560 -360 0 0 {name=p2 lab=Q}
C {opin.sym} -560 -320 0 0 {name=p3 lab=QB}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDDLO}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCK
l=0.13u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPCK
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB
w=1e-6
l=46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB
l=0.25u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=NB}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNT1
l=0.25u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l15 sig_type=std_logic lab=T1}
C {lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNT2
l=0.25u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 sig_type=std_logic lab=T2}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RLM1
w=1e-6
l=7.69e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -30 0 0 {name=l23 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1200 30 0 0 {name=l24 sig_type=std_logic lab=MP}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RLM2
w=1e-6
l=7.69e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -30 0 0 {name=l25 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1400 30 0 0 {name=l26 sig_type=std_logic lab=MN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNM1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l27 sig_type=std_logic lab=MN}
C {lab_pin.sym} -20 160 0 0 {name=l28 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 190 0 1 {name=l29 sig_type=std_logic lab=SM1}
C {lab_pin.sym} 20 160 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNM2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 1 {name=l31 sig_type=std_logic lab=MP}
C {lab_pin.sym} 180 160 0 0 {name=l32 sig_type=std_logic lab=SP}
C {lab_pin.sym} 220 190 0 1 {name=l33 sig_type=std_logic lab=SM1}
C {lab_pin.sym} 220 160 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MNM3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 1 {name=l35 sig_type=std_logic lab=MN}
C {lab_pin.sym} 380 160 0 0 {name=l36 sig_type=std_logic lab=MP}
C {lab_pin.sym} 420 190 0 1 {name=l37 sig_type=std_logic lab=SM2}
C {lab_pin.sym} 420 160 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNM4
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 1 {name=l39 sig_type=std_logic lab=MP}
C {lab_pin.sym} 580 160 0 0 {name=l40 sig_type=std_logic lab=MN}
C {lab_pin.sym} 620 190 0 1 {name=l41 sig_type=std_logic lab=SM2}
C {lab_pin.sym} 620 160 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MNM5
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 130 0 1 {name=l43 sig_type=std_logic lab=SM1}
C {lab_pin.sym} 780 160 0 0 {name=l44 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 820 190 0 1 {name=l45 sig_type=std_logic lab=T1}
C {lab_pin.sym} 820 160 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MNM6
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 130 0 1 {name=l47 sig_type=std_logic lab=SM2}
C {lab_pin.sym} 980 160 0 0 {name=l48 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1020 190 0 1 {name=l49 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1020 160 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 160 0 0 {name=RLS1
w=1e-6
l=7.92e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 130 0 0 {name=l51 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1200 190 0 0 {name=l52 sig_type=std_logic lab=SP}
C {sg13g2_pr/rppd.sym} 1400 160 0 0 {name=RLS2
w=1e-6
l=7.69e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 130 0 0 {name=l53 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1400 190 0 0 {name=l54 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNS1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=l55 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 320 0 0 {name=l56 sig_type=std_logic lab=MP}
C {lab_pin.sym} 20 350 0 1 {name=l57 sig_type=std_logic lab=SS1}
C {lab_pin.sym} 20 320 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MNS2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l59 sig_type=std_logic lab=SP}
C {lab_pin.sym} 180 320 0 0 {name=l60 sig_type=std_logic lab=MN}
C {lab_pin.sym} 220 350 0 1 {name=l61 sig_type=std_logic lab=SS1}
C {lab_pin.sym} 220 320 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MNS3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 290 0 1 {name=l63 sig_type=std_logic lab=SN}
C {lab_pin.sym} 380 320 0 0 {name=l64 sig_type=std_logic lab=SP}
C {lab_pin.sym} 420 350 0 1 {name=l65 sig_type=std_logic lab=SS2}
C {lab_pin.sym} 420 320 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MNS4
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 290 0 1 {name=l67 sig_type=std_logic lab=SP}
C {lab_pin.sym} 580 320 0 0 {name=l68 sig_type=std_logic lab=SN}
C {lab_pin.sym} 620 350 0 1 {name=l69 sig_type=std_logic lab=SS2}
C {lab_pin.sym} 620 320 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MNS5
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 290 0 1 {name=l71 sig_type=std_logic lab=SS1}
C {lab_pin.sym} 780 320 0 0 {name=l72 sig_type=std_logic lab=CK}
C {lab_pin.sym} 820 350 0 1 {name=l73 sig_type=std_logic lab=T2}
C {lab_pin.sym} 820 320 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MNS6
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 290 0 1 {name=l75 sig_type=std_logic lab=SS2}
C {lab_pin.sym} 980 320 0 0 {name=l76 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1020 350 0 1 {name=l77 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1020 320 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 320 0 0 {name=RK1
w=1e-6
l=17.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 290 0 0 {name=l79 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1200 350 0 0 {name=l80 sig_type=std_logic lab=OP}
C {sg13g2_pr/rppd.sym} 1400 320 0 0 {name=RK2
w=1e-6
l=17.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 290 0 0 {name=l81 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1400 350 0 0 {name=l82 sig_type=std_logic lab=ON}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNK1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 450 0 1 {name=l83 sig_type=std_logic lab=ON}
C {lab_pin.sym} -20 480 0 0 {name=l84 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 510 0 1 {name=l85 sig_type=std_logic lab=TA}
C {lab_pin.sym} 20 480 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MNK2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 450 0 1 {name=l87 sig_type=std_logic lab=OP}
C {lab_pin.sym} 180 480 0 0 {name=l88 sig_type=std_logic lab=SN}
C {lab_pin.sym} 220 510 0 1 {name=l89 sig_type=std_logic lab=TA}
C {lab_pin.sym} 220 480 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MNKT
l=0.25u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 450 0 1 {name=l91 sig_type=std_logic lab=TA}
C {lab_pin.sym} 380 480 0 0 {name=l92 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 510 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 480 0 0 {name=CC1
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 450 0 0 {name=l95 sig_type=std_logic lab=ON}
C {lab_pin.sym} 600 510 0 0 {name=l96 sig_type=std_logic lab=AP}
C {sg13g2_pr/cap_cmim.sym} 800 480 0 0 {name=CC2
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 450 0 0 {name=l97 sig_type=std_logic lab=OP}
C {lab_pin.sym} 800 510 0 0 {name=l98 sig_type=std_logic lab=AN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MNA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 450 0 1 {name=l99 sig_type=std_logic lab=BP}
C {lab_pin.sym} 980 480 0 0 {name=l100 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1020 510 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 480 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MPA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 450 0 1 {name=l103 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1180 480 0 0 {name=l104 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1220 510 0 1 {name=l105 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1220 480 0 1 {name=l106 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MNA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 450 0 1 {name=l107 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1380 480 0 0 {name=l108 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1420 510 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 480 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPA2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 610 0 1 {name=l111 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} -20 640 0 0 {name=l112 sig_type=std_logic lab=AN}
C {lab_pin.sym} 20 670 0 1 {name=l113 sig_type=std_logic lab=BN}
C {lab_pin.sym} 20 640 0 1 {name=l114 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/rhigh.sym} 200 640 0 0 {name=RF1
w=0.5e-6
l=20e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 610 0 0 {name=l115 sig_type=std_logic lab=AP}
C {lab_pin.sym} 200 670 0 0 {name=l116 sig_type=std_logic lab=BP}
C {sg13g2_pr/rhigh.sym} 400 640 0 0 {name=RF2
w=0.5e-6
l=20e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 610 0 0 {name=l117 sig_type=std_logic lab=AN}
C {lab_pin.sym} 400 670 0 0 {name=l118 sig_type=std_logic lab=BN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MNB1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 610 0 1 {name=l119 sig_type=std_logic lab=CP}
C {lab_pin.sym} 580 640 0 0 {name=l120 sig_type=std_logic lab=BP}
C {lab_pin.sym} 620 670 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 640 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MPB1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 610 0 1 {name=l123 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 780 640 0 0 {name=l124 sig_type=std_logic lab=BP}
C {lab_pin.sym} 820 670 0 1 {name=l125 sig_type=std_logic lab=CP}
C {lab_pin.sym} 820 640 0 1 {name=l126 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=MNB2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 610 0 1 {name=l127 sig_type=std_logic lab=CN}
C {lab_pin.sym} 980 640 0 0 {name=l128 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1020 670 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 640 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MPB2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 610 0 1 {name=l131 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 1180 640 0 0 {name=l132 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1220 670 0 1 {name=l133 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1220 640 0 1 {name=l134 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=MNC1
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 610 0 1 {name=l135 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 640 0 0 {name=l136 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1420 670 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 640 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPC1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l139 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} -20 800 0 0 {name=l140 sig_type=std_logic lab=CP}
C {lab_pin.sym} 20 830 0 1 {name=l141 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 800 0 1 {name=l142 sig_type=std_logic lab=VDDLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNC2
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 1 {name=l143 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 800 0 0 {name=l144 sig_type=std_logic lab=CN}
C {lab_pin.sym} 220 830 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPC2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 770 0 1 {name=l147 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 380 800 0 0 {name=l148 sig_type=std_logic lab=CN}
C {lab_pin.sym} 420 830 0 1 {name=l149 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 800 0 1 {name=l150 sig_type=std_logic lab=VDDLO}
