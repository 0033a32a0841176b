v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS current source MP of one half: source and bulk on VDD, gate VBP,
drain GM. The end dummies are shorted on VDD and are not drawn here.} -200 -200 0 0 0.3 0.3 {}
N 120 -30 120 -80 {lab=VDD}
N 60 0 80 0 {lab=G}
N 120 30 120 80 {lab=D}
N 120 0 160 0 {lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p1 lab=D}
C {ipin.sym} -180 -40 0 0 {name=p2 lab=G}
C {iopin.sym} -200 0 0 0 {name=p3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP
l=0.5u
w=288u
ng=144
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -80 0 0 {name=p4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 0 0 0 {name=p5 sig_type=std_logic lab=G}
C {lab_pin.sym} 120 80 0 0 {name=p6 sig_type=std_logic lab=D}
C {lab_pin.sym} 160 0 0 1 {name=p7 sig_type=std_logic lab=VDD}
