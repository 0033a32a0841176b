v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 40 -60 40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 -40 80 -40 {}
L 7 60 40 80 40 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=XP dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=XN dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=IFP dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=IFN dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LOP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=LON dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {XP} -55 -44 0 0 0.2 0.2 {}
T {XN} -55 36 0 0 0.2 0.2 {}
T {LOP} -55 -24 0 0 0.2 0.2 {}
T {LON} -55 16 0 0 0.2 0.2 {}
T {IFP} 55 -44 0 1 0.2 0.2 {}
T {IFN} 55 36 0 1 0.2 0.2 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -102 0 0 0.25 0.25 {hcenter=true}
