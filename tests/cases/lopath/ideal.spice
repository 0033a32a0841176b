* lopath records from ngspice
.subckt booster out vddlo
Bx x 0 V = v(vddlo) + 0.4
Ro out 0 1meg
.ends
.subckt path lop lon vddlo
xbp lop vddlo booster
xbn lon vddlo booster
.ends
VDDLO vddlo 0 0.9
RL vddlo 0 300
VP lop 0 pulse(0 1.2 100p 30p 30p 440p 1n)
VN lon 0 pulse(0 1.2 595p 30p 30p 440p 1n)
xdut lop lon vddlo path
.control
set filetype=binary
tran 1p 12n 0 1p
write lopath_d40.raw
write lopath_d60.raw
.endc
.end
