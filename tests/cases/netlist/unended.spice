* a .subckt without its .ends, written for tests/test_netlist.py
.subckt open A B
R0 A B 1k
