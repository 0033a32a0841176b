.subckt cell A B
R0 A B 10
