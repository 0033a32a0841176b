v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=P dir=inout}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=RFP dir=inout}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=RFN dir=inout}
L 7 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=CT dir=inout}
T {P} -75 -4 0 0 0.2 0.2 {}
T {RFP} 75 -24 0 1 0.2 0.2 {}
T {RFN} 75 16 0 1 0.2 0.2 {}
T {CT} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -82 0 0 0.25 0.25 {hcenter=true}
