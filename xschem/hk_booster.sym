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
B 5 -102.5 -32.5 -97.5 -27.5 {name=IN dir=in}
L 7 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=OUT dir=out}
L 7 0 -70 0 -90 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDDLO dir=inout}
L 7 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {IN} -75 -34 0 0 0.2 0.2 {}
T {OUT} 75 -34 0 1 0.2 0.2 {}
T {VDDLO} 0 -66 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 54 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 60 -92 0 0 0.25 0.25 {}
