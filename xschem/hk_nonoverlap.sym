v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 7 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=A dir=in}
L 7 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=AB dir=in}
L 7 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=P1 dir=out}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=P2 dir=out}
L 7 0 -70 0 -90 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDDLO dir=inout}
L 7 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {A} -75 -34 0 0 0.2 0.2 {}
T {AB} -75 6 0 0 0.2 0.2 {}
T {P1} 75 -34 0 1 0.2 0.2 {}
T {P2} 75 6 0 1 0.2 0.2 {}
T {VDDLO} 0 -66 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 54 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 60 -92 0 0 0.25 0.25 {}
