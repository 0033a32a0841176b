* ------------------------------------------------------------------------------
* stand_in.cir    conversion bench nets without the core
* ------------------------------------------------------------------------------
.param vdd=0.9

* products of the other figures
VIFC ifc 0 1
VIFS ifs 0 0.5
VFTC ftc 0 1m
VFTS fts 0 0
VRFC rfc 0 0.2
VRFS rfs 0 0.1
VGMC gmc 0 1
VGMS gms 0 0
VXC  xc  0 0.8
VXS  xs  0 0.4

* LO edges, which set breakpoints of the transient
VLOP LOP 0 pulse(0 {vdd} 0 20p 20p {0.5/flo-20p} {1/flo})
VLON LON 0 pulse({vdd} 0 0 20p 20p {0.5/flo-20p} {1/flo})
