* ------------------------------------------------------------------------------
* port_square.cir    LO square wave and RF tone on PORT
* ------------------------------------------------------------------------------
.param a_lo=0 a_rf=0
VLO PORT n1 pulse(0 {a_lo} 0 20p 20p {0.5/flo-20p} {1/flo})
VRF n1   0  sin(0 {a_rf} {frf})
