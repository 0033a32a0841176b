v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RF dir=inout}
L 7 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBCG dir=in}
L 7 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBCS dir=in}
L 7 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBP dir=in}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=GM dir=inout}
L 7 0 -100 0 -120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 7 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {RF} -75 -64 0 0 0.2 0.2 {}
T {VBCG} -75 -24 0 0 0.2 0.2 {}
T {VBCS} -75 16 0 0 0.2 0.2 {}
T {VBP} -75 56 0 0 0.2 0.2 {}
T {GM} 75 -4 0 1 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -122 0 0 0.25 0.25 {hcenter=true}
