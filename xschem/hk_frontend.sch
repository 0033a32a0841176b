v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The core is placed unchanged. hk_lo_path takes LO2 at twice the LO
frequency from VDDLO and drives the core's LOP and LON.} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -600 -240 0 0 {name=p1 lab=RFP}
C {iopin.sym} -600 -200 0 0 {name=p2 lab=RFN}
C {ipin.sym} -580 -160 0 0 {name=p3 lab=LO2}
C {iopin.sym} -600 -120 0 0 {name=p4 lab=IBCG}
C {iopin.sym} -600 -80 0 0 {name=p5 lab=IBCS}
C {iopin.sym} -600 -40 0 0 {name=p6 lab=IFP}
C {iopin.sym} -600 0 0 0 {name=p7 lab=IFN}
C {iopin.sym} -600 40 0 0 {name=p8 lab=VCM}
C {iopin.sym} -600 80 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 120 0 0 {name=p10 lab=VDDLO}
C {iopin.sym} -600 160 0 0 {name=p11 lab=VSS}
C {hk_downconverter.sym} 200 0 0 0 {name=xcore}
C {lab_pin.sym} 100 -100 0 0 {name=l1 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 100 -60 0 0 {name=l2 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 100 -20 0 0 {name=l3 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 100 20 0 0 {name=l4 sig_type=std_logic lab=LON}
C {lab_pin.sym} 100 60 0 0 {name=l5 sig_type=std_logic lab=IBCG}
C {lab_pin.sym} 100 100 0 0 {name=l6 sig_type=std_logic lab=IBCS}
C {lab_pin.sym} 300 -40 0 1 {name=l7 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 300 40 0 1 {name=l9 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 200 -160 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 160 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {hk_lo_path.sym} -200 0 0 0 {name=xlo}
C {lab_pin.sym} -300 -30 0 0 {name=l12 sig_type=std_logic lab=LO2}
C {lab_pin.sym} -100 -30 0 1 {name=l13 sig_type=std_logic lab=LOP}
C {lab_pin.sym} -100 10 0 1 {name=l14 sig_type=std_logic lab=LON}
C {lab_pin.sym} -200 -90 0 0 {name=l15 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} -200 90 0 0 {name=l16 sig_type=std_logic lab=VSS}
