v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The mirror MN3 sinks a third of IBCS from the MP replica.
The bypasses hold VBCG and VCM to VSS and VBP to VDD,
each with its top plate (PLUS) on the bias net.} 0 300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VBCG}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VBCS}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VBP}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VCM}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p7 sig_type=std_logic lab=VBCG}
C {lab_pin.sym} -20 0 0 0 {name=p8 sig_type=std_logic lab=VBCG}
C {lab_pin.sym} 20 30 0 1 {name=p9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=p11 sig_type=std_logic lab=VBCS}
C {lab_pin.sym} 180 0 0 0 {name=p12 sig_type=std_logic lab=VBCS}
C {lab_pin.sym} 220 30 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=p15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=p16 sig_type=std_logic lab=VBCS}
C {lab_pin.sym} 420 30 0 1 {name=p17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=p18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=p19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 0 0 0 {name=p20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -30 0 1 {name=p21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=p22 sig_type=std_logic lab=VDD}
C {hk_rppd_divider.sym} 0 200 0 0 {name=x1}
C {lab_pin.sym} 0 140 0 1 {name=p23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 200 0 1 {name=p24 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 260 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {hk_cmim_array_2p.sym} 200 200 0 0 {name=x2}
C {lab_pin.sym} 200 150 0 1 {name=p26 sig_type=std_logic lab=VBCG}
C {lab_pin.sym} 200 250 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {hk_cmim_array_2p.sym} 400 200 0 0 {name=x3}
C {lab_pin.sym} 400 150 0 1 {name=p28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 400 250 0 1 {name=p29 sig_type=std_logic lab=VDD}
C {hk_cmim_array_2p.sym} 600 200 0 0 {name=x4}
C {lab_pin.sym} 600 150 0 1 {name=p30 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 600 250 0 1 {name=p31 sig_type=std_logic lab=VSS}
