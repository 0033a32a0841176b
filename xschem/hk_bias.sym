v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 -20 80 -20 {}
L 7 60 20 80 20 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBCG dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VBCS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VCM dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VBCG} -55 -24 0 0 0.2 0.2 {}
T {VBCS} -55 16 0 0 0.2 0.2 {}
T {VBP} 55 -24 0 1 0.2 0.2 {}
T {VCM} 55 16 0 1 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -82 0 0 0.25 0.25 {hcenter=true}
