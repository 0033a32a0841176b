* ------------------------------------------------------------------------------
* dead_port.cir    the port held at 0 V
* ------------------------------------------------------------------------------
VPORT PORT 0 0
VRF   SRC  0 sin(0 1m {frf})
RS    SRC  PORT 50
