v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -80 100 -30 {lab=PLUS}
N 100 30 100 80 {lab=MINUS}
C {iopin.sym} -200 -40 0 0 {name=p1 lab=PLUS}
C {iopin.sym} -200 0 0 0 {name=p2 lab=MINUS}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1
model=cap_cmim
w=18.205e-6
l=18.205e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 100 -80 0 0 {name=p3 sig_type=std_logic lab=PLUS}
C {lab_pin.sym} 100 80 0 0 {name=p4 sig_type=std_logic lab=MINUS}
