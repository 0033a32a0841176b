v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The two halves drive the switch quad through Cm. Rm holds XP and XN at VCM,
which the divider in hk_bias sets to VDD/6 and which is a port, so a testbench
can move the mixer common mode. IBCG and IBCS are the replicas' diode nodes,
so the net IBCS is the CS gate bias VBCS.} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=RFP}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=RFN}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=LOP}
C {ipin.sym} -380 -280 0 0 {name=p4 lab=LON}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=IFP}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=IFN}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=IBCG}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=IBCS}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VCM}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
C {hk_gm_half.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -60 0 0 {name=l1 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -100 -20 0 0 {name=l2 sig_type=std_logic lab=IBCG}
C {lab_pin.sym} -100 20 0 0 {name=l3 sig_type=std_logic lab=IBCS}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 100 0 0 0 {name=l5 sig_type=std_logic lab=GMP}
C {lab_pin.sym} 0 -120 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 120 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {hk_gm_half.sym} 0 -300 0 0 {name=x2}
C {lab_pin.sym} -100 -360 0 0 {name=l8 sig_type=std_logic lab=RFN}
C {lab_pin.sym} -100 -320 0 0 {name=l9 sig_type=std_logic lab=IBCG}
C {lab_pin.sym} -100 -280 0 0 {name=l10 sig_type=std_logic lab=IBCS}
C {lab_pin.sym} -100 -240 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 100 -300 0 0 {name=l12 sig_type=std_logic lab=GMN}
C {lab_pin.sym} 0 -420 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -180 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {hk_cmim_array_4p.sym} 300 0 0 0 {name=x3}
C {lab_pin.sym} 300 -50 0 0 {name=l15 sig_type=std_logic lab=GMP}
C {lab_pin.sym} 300 50 0 0 {name=l16 sig_type=std_logic lab=XP}
C {hk_cmim_array_4p.sym} 300 -300 0 0 {name=x4}
C {lab_pin.sym} 300 -350 0 0 {name=l17 sig_type=std_logic lab=GMN}
C {lab_pin.sym} 300 -250 0 0 {name=l18 sig_type=std_logic lab=XN}
C {hk_rppd_10k.sym} 550 0 0 0 {name=x5}
C {lab_pin.sym} 470 0 0 0 {name=l19 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 630 0 0 0 {name=l20 sig_type=std_logic lab=XP}
C {lab_pin.sym} 550 60 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {hk_rppd_10k.sym} 550 -300 0 0 {name=x6}
C {lab_pin.sym} 470 -300 0 0 {name=l22 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 630 -300 0 0 {name=l23 sig_type=std_logic lab=XN}
C {lab_pin.sym} 550 -240 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {hk_switch_quad.sym} 850 -150 0 0 {name=x7}
C {lab_pin.sym} 770 -190 0 0 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 770 -110 0 0 {name=l26 sig_type=std_logic lab=XN}
C {lab_pin.sym} 930 -190 0 0 {name=l27 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 930 -110 0 0 {name=l28 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 770 -170 0 0 {name=l29 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 770 -130 0 0 {name=l30 sig_type=std_logic lab=LON}
C {lab_pin.sym} 850 -250 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 -50 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {hk_bias.sym} 300 300 0 0 {name=x8}
C {lab_pin.sym} 220 280 0 0 {name=l33 sig_type=std_logic lab=IBCG}
C {lab_pin.sym} 220 320 0 0 {name=l34 sig_type=std_logic lab=IBCS}
C {lab_pin.sym} 380 280 0 0 {name=l35 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 320 0 0 {name=l36 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 300 220 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 380 0 0 {name=l38 sig_type=std_logic lab=VSS}
