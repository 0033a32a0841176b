v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO2 is divided by two, split into two non-overlapping phases and boosted.
XBP drives LOP and XBN drives LON.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -580 -240 0 0 {name=p1 lab=LO2}
C {opin.sym} -560 -200 0 0 {name=p2 lab=LOP}
C {opin.sym} -560 -160 0 0 {name=p3 lab=LON}
C {iopin.sym} -600 -120 0 0 {name=p4 lab=VDDLO}
C {iopin.sym} -600 -80 0 0 {name=p5 lab=VSS}
C {hk_lo_divider.sym} 0 0 0 0 {name=xdiv}
C {lab_pin.sym} -100 -30 0 0 {name=l1 sig_type=std_logic lab=LO2}
C {lab_pin.sym} 100 -30 0 1 {name=l2 sig_type=std_logic lab=Q}
C {lab_pin.sym} 100 10 0 1 {name=l3 sig_type=std_logic lab=QB}
C {lab_pin.sym} 0 -90 0 0 {name=l4 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 0 90 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {hk_nonoverlap.sym} 300 0 0 0 {name=xno}
C {lab_pin.sym} 200 -30 0 0 {name=l6 sig_type=std_logic lab=Q}
C {lab_pin.sym} 200 10 0 0 {name=l7 sig_type=std_logic lab=QB}
C {lab_pin.sym} 400 -30 0 1 {name=l8 sig_type=std_logic lab=P1}
C {lab_pin.sym} 400 10 0 1 {name=l9 sig_type=std_logic lab=P2}
C {lab_pin.sym} 300 -90 0 0 {name=l10 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 300 90 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {hk_booster.sym} 600 -200 0 0 {name=xbp}
C {lab_pin.sym} 500 -230 0 0 {name=l12 sig_type=std_logic lab=P1}
C {lab_pin.sym} 700 -230 0 1 {name=l13 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 600 -290 0 0 {name=l14 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 600 -110 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {hk_booster.sym} 600 200 0 0 {name=xbn}
C {lab_pin.sym} 500 170 0 0 {name=l16 sig_type=std_logic lab=P2}
C {lab_pin.sym} 700 170 0 1 {name=l17 sig_type=std_logic lab=LON}
C {lab_pin.sym} 600 110 0 0 {name=l18 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 600 290 0 0 {name=l19 sig_type=std_logic lab=VSS}
