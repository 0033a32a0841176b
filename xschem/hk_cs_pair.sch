v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -30 120 -80 {lab=D}
N 60 0 80 0 {lab=G2}
N 120 30 120 80 {lab=VSS}
N 120 0 160 0 {lab=VSS}
N 420 -30 420 -80 {lab=D}
N 360 0 380 0 {lab=G3}
N 420 30 420 80 {lab=VSS}
N 420 0 460 0 {lab=VSS}
C {iopin.sym} -200 -80 0 0 {name=p1 lab=D}
C {ipin.sym} -180 -40 0 0 {name=p2 lab=G2}
C {ipin.sym} -180 0 0 0 {name=p3 lab=G3}
C {iopin.sym} -200 40 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2
l=0.13u
w=392u
ng=196
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3
l=0.13u
w=56u
ng=28
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -80 0 0 {name=p5 sig_type=std_logic lab=D}
C {lab_pin.sym} 60 0 0 0 {name=p6 sig_type=std_logic lab=G2}
C {lab_pin.sym} 120 80 0 0 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 0 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -80 0 0 {name=p9 sig_type=std_logic lab=D}
C {lab_pin.sym} 360 0 0 0 {name=p10 sig_type=std_logic lab=G3}
C {lab_pin.sym} 420 80 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=p12 sig_type=std_logic lab=VSS}
