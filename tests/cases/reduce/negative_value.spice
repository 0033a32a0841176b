.subckt cell A B
R0 A B -5
.ends cell
