v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ideal 1:2 impedance balun (turns 1:1.414) with a centre-tapped secondary.
The primary returns to CT. Common-mode current of the secondary flows into CT
and is not seen at the primary.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 -80 0 0 {name=p1 lab=P}
C {iopin.sym} -200 -40 0 0 {name=p2 lab=RFP}
C {iopin.sym} -200 0 0 0 {name=p3 lab=RFN}
C {iopin.sym} -200 40 0 0 {name=p4 lab=CT}
C {code_shown.sym} 0 0 0 0 {name=windings only_toplevel=false value="
E1 ep CT P CT 0.70710678
E2 en CT P CT -0.70710678
V1 ep RFP 0
V2 en RFN 0
F1 P CT V1 0.70710678
F2 P CT V2 -0.70710678
"}
