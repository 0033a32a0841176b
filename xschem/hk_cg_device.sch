v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {XMD stands for the eight row-end dummy gates (8 x 2 um),
which are drawn as off devices. Their outer diffusion is the
signal net S, so the drain is on S and the gate, source and
bulk are on VSS.} 340 120 0 0 0.3 0.3 {}
N 120 -30 120 -80 {lab=D}
N 60 0 80 0 {lab=G}
N 120 30 120 80 {lab=S}
N 120 0 160 0 {lab=VSS}
N 420 -30 420 -80 {lab=S}
N 360 0 380 0 {lab=VSS}
N 420 30 420 80 {lab=VSS}
N 420 0 460 0 {lab=VSS}
C {iopin.sym} -200 -80 0 0 {name=p1 lab=D}
C {ipin.sym} -180 -40 0 0 {name=p2 lab=G}
C {iopin.sym} -200 0 0 0 {name=p3 lab=S}
C {iopin.sym} -200 40 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1
l=0.13u
w=240u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MD
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -80 0 0 {name=p5 sig_type=std_logic lab=D}
C {lab_pin.sym} 60 0 0 0 {name=p6 sig_type=std_logic lab=G}
C {lab_pin.sym} 120 80 0 0 {name=p7 sig_type=std_logic lab=S}
C {lab_pin.sym} 160 0 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -80 0 0 {name=p9 sig_type=std_logic lab=S}
C {lab_pin.sym} 360 0 0 0 {name=p10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 80 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=p12 sig_type=std_logic lab=VSS}
