v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 7 -80 0 -60 0 {}
L 7 60 0 80 0 {}
L 7 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PLUS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=MINUS dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {PLUS} -55 -6 0 0 0.2 0.2 {}
T {MINUS} 55 -6 0 1 0.2 0.2 {}
T {VSS} 0 16 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -62 0 0 0.25 0.25 {hcenter=true}
