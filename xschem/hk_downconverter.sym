v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 7 -80 -100 -100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=RFP dir=inout}
L 7 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RFN dir=inout}
L 7 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=LOP dir=in}
L 7 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=LON dir=in}
L 7 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IBCG dir=inout}
L 7 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IBCS dir=inout}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IFP dir=inout}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=IFN dir=inout}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VCM dir=inout}
L 7 0 -140 0 -160 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
L 7 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {RFP} -75 -104 0 0 0.2 0.2 {}
T {RFN} -75 -64 0 0 0.2 0.2 {}
T {LOP} -75 -24 0 0 0.2 0.2 {}
T {LON} -75 16 0 0 0.2 0.2 {}
T {IBCG} -75 56 0 0 0.2 0.2 {}
T {IBCS} -75 96 0 0 0.2 0.2 {}
T {IFP} 75 -44 0 1 0.2 0.2 {}
T {IFN} 75 -4 0 1 0.2 0.2 {}
T {VCM} 75 36 0 1 0.2 0.2 {}
T {VDD} 0 -136 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 124 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -162 0 0 0.25 0.25 {hcenter=true}
