v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -80 0 0 {name=p1 lab=PLUS}
C {iopin.sym} -200 -40 0 0 {name=p2 lab=MINUS}
C {iopin.sym} -200 0 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RD1
w=2e-6
l=5.145e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 -30 0 -60 {lab=VSS}
N 0 30 0 60 {lab=VSS}
C {lab_pin.sym} 0 -60 0 0 {name=p4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 60 0 0 {name=p5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R1
w=2e-6
l=5.145e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 120 -30 120 -60 {lab=PLUS}
N 120 30 120 60 {lab=MINUS}
C {lab_pin.sym} 120 -60 0 0 {name=p6 sig_type=std_logic lab=PLUS}
C {lab_pin.sym} 120 60 0 0 {name=p7 sig_type=std_logic lab=MINUS}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R2
w=2e-6
l=5.145e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 240 -30 240 -60 {lab=PLUS}
N 240 30 240 60 {lab=MINUS}
C {lab_pin.sym} 240 -60 0 0 {name=p8 sig_type=std_logic lab=PLUS}
C {lab_pin.sym} 240 60 0 0 {name=p9 sig_type=std_logic lab=MINUS}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RD2
w=2e-6
l=5.145e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 360 -30 360 -60 {lab=VSS}
N 360 30 360 60 {lab=VSS}
C {lab_pin.sym} 360 -60 0 0 {name=p10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 60 0 0 {name=p11 sig_type=std_logic lab=VSS}
