.subckt cell A B
L0 A B 1n
.ends cell
