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
L 7 0 -60 0 -40 {}
L 7 -80 0 -60 0 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=D dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {D} 0 20 0 0 0.2 0.2 {hcenter=true}
T {G} -55 -4 0 0 0.2 0.2 {}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -62 0 0 0.25 0.25 {}
