.subckt cell A B
R0 A B ten
.ends cell
