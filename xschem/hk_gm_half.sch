v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One CG-CS half. M1 terminates the source at RF, R1 gives the CG gain at V1,
and M2 (from RF) and M3 (from V1) meet at GM through Cc, with Rb feeding VBCS.
The bottom plates of Cc face RF and V1, the lower-impedance side.} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=RF}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=GM}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=VBCG}
C {ipin.sym} -380 -280 0 0 {name=p4 lab=VBCS}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=VBP}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
C {hk_cg_device.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 80 -20 0 0 {name=l1 sig_type=std_logic lab=V1}
C {lab_pin.sym} -80 -20 0 0 {name=l2 sig_type=std_logic lab=VBCG}
C {lab_pin.sym} -80 20 0 0 {name=l3 sig_type=std_logic lab=RF}
C {lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {hk_rppd_350.sym} 0 -250 0 0 {name=x2}
C {lab_pin.sym} -80 -250 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -250 0 0 {name=l6 sig_type=std_logic lab=V1}
C {lab_pin.sym} 0 -190 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {hk_cmim_array_4p.sym} 250 0 0 0 {name=x3}
C {lab_pin.sym} 250 -50 0 0 {name=l8 sig_type=std_logic lab=G2}
C {lab_pin.sym} 250 50 0 0 {name=l9 sig_type=std_logic lab=RF}
C {hk_cmim_row_2p.sym} 250 -250 0 0 {name=x4}
C {lab_pin.sym} 250 -300 0 0 {name=l10 sig_type=std_logic lab=G3}
C {lab_pin.sym} 250 -200 0 0 {name=l11 sig_type=std_logic lab=V1}
C {hk_rppd_20k.sym} 500 0 0 0 {name=x5}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VBCS}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=G2}
C {lab_pin.sym} 500 60 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {hk_rppd_20k.sym} 500 -250 0 0 {name=x6}
C {lab_pin.sym} 420 -250 0 0 {name=l15 sig_type=std_logic lab=VBCS}
C {lab_pin.sym} 580 -250 0 0 {name=l16 sig_type=std_logic lab=G3}
C {lab_pin.sym} 500 -190 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {hk_cs_pair.sym} 750 0 0 0 {name=x7}
C {lab_pin.sym} 830 -20 0 0 {name=l18 sig_type=std_logic lab=GM}
C {lab_pin.sym} 670 -20 0 0 {name=l19 sig_type=std_logic lab=G2}
C {lab_pin.sym} 670 20 0 0 {name=l20 sig_type=std_logic lab=G3}
C {lab_pin.sym} 750 60 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {hk_rppd_300.sym} 750 -250 0 0 {name=x8}
C {lab_pin.sym} 670 -250 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 830 -250 0 0 {name=l23 sig_type=std_logic lab=GM}
C {lab_pin.sym} 750 -190 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {hk_pmos_source.sym} 1000 -250 0 0 {name=x9}
C {lab_pin.sym} 1000 -190 0 0 {name=l25 sig_type=std_logic lab=GM}
C {lab_pin.sym} 920 -250 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1000 -310 0 0 {name=l27 sig_type=std_logic lab=VDD}
