v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 7 -80 -90 -100 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=RFP dir=inout}
L 7 -80 -50 -100 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=RFN dir=inout}
L 7 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=LO2 dir=in}
L 7 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=IBCG dir=inout}
L 7 -80 70 -100 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=IBCS dir=inout}
L 7 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=IFP dir=inout}
L 7 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=IFN dir=inout}
L 7 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VCM dir=inout}
L 7 -20 -130 -20 -150 {}
B 5 -22.5 -152.5 -17.5 -147.5 {name=VDD dir=inout}
L 7 20 -130 20 -150 {}
B 5 17.5 -152.5 22.5 -147.5 {name=VDDLO dir=inout}
L 7 0 130 0 150 {}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {RFP} -75 -94 0 0 0.2 0.2 {}
T {RFN} -75 -54 0 0 0.2 0.2 {}
T {LO2} -75 -14 0 0 0.2 0.2 {}
T {IBCG} -75 26 0 0 0.2 0.2 {}
T {IBCS} -75 66 0 0 0.2 0.2 {}
T {IFP} 75 -94 0 1 0.2 0.2 {}
T {IFN} 75 -54 0 1 0.2 0.2 {}
T {VCM} 75 -14 0 1 0.2 0.2 {}
T {VDD} -20 -126 0 0 0.2 0.2 {hcenter=true}
T {VDDLO} 20 -126 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 114 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 60 -152 0 0 0.25 0.25 {}
