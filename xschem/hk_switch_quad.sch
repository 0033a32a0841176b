v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The bottom row holds the row-end dummy gates, drawn as off devices.
Their outer diffusion is an IF node, so each has its drain on IFP or
IFN and its gate, source and bulk on VSS (NMOS) or VDD (PMOS).} 0 300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=XP}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=XN}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=IFP}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=IFN}
C {ipin.sym} -280 -40 0 0 {name=p5 lab=LOP}
C {ipin.sym} -280 0 0 0 {name=p6 lab=LON}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 80 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p9 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=p10 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 20 30 0 1 {name=p11 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 20 0 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=p13 sig_type=std_logic lab=XN}
C {lab_pin.sym} 180 0 0 0 {name=p14 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 220 30 0 1 {name=p15 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 220 0 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=p17 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 0 0 0 {name=p18 sig_type=std_logic lab=LON}
C {lab_pin.sym} 420 30 0 1 {name=p19 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 420 0 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=p21 sig_type=std_logic lab=XN}
C {lab_pin.sym} 580 0 0 0 {name=p22 sig_type=std_logic lab=LON}
C {lab_pin.sym} 620 30 0 1 {name=p23 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 620 0 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=p25 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 -200 0 0 {name=p26 sig_type=std_logic lab=LON}
C {lab_pin.sym} 20 -230 0 1 {name=p27 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 20 -200 0 1 {name=p28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -170 0 1 {name=p29 sig_type=std_logic lab=XN}
C {lab_pin.sym} 180 -200 0 0 {name=p30 sig_type=std_logic lab=LON}
C {lab_pin.sym} 220 -230 0 1 {name=p31 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 220 -200 0 1 {name=p32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP3
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -170 0 1 {name=p33 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 -200 0 0 {name=p34 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 420 -230 0 1 {name=p35 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 420 -200 0 1 {name=p36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP4
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -170 0 1 {name=p37 sig_type=std_logic lab=XN}
C {lab_pin.sym} 580 -200 0 0 {name=p38 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 620 -230 0 1 {name=p39 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 620 -200 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MDN1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=p41 sig_type=std_logic lab=IFP}
C {lab_pin.sym} -20 200 0 0 {name=p42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MDN2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=p45 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 180 200 0 0 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MDP1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 230 0 1 {name=p49 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 380 200 0 0 {name=p50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 170 0 1 {name=p51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=p52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MDP2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=p53 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 580 200 0 0 {name=p54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 170 0 1 {name=p55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=p56 sig_type=std_logic lab=VDD}
