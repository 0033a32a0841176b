v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -20 -5 20 -5 {}
L 4 -20 5 20 5 {}
L 4 0 -20 0 -5 {}
L 4 0 5 0 20 {}
L 7 0 -50 0 -30 {}
L 7 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=PLUS dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=MINUS dir=inout}
T {PLUS} 5 -28 0 0 0.2 0.2 {}
T {MINUS} 5 16 0 0 0.2 0.2 {}
T {@symname} 45 -10 0 0 0.25 0.25 {}
T {@name} 45 -30 0 0 0.25 0.25 {}
