* a .subckt that opens inside another, written for tests/test_netlist.py
.subckt outer A B
R0 A B 1k
.subckt inner A B
R0 A B 1k
.ends inner
.ends outer
