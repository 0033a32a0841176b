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
L 7 60 -20 80 -20 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 0 40 0 60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=D dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=G dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=S dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {D} 55 -24 0 1 0.2 0.2 {}
T {G} -55 -24 0 0 0.2 0.2 {}
T {S} -55 16 0 0 0.2 0.2 {}
T {VSS} 0 16 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -62 0 0 0.25 0.25 {hcenter=true}
