* ------------------------------------------------------------------------------
* no_port.cir    the port net misnamed
* ------------------------------------------------------------------------------
VLO RFIN 0 sin(0 1m {flo})
VRF SRC  0 sin(0 1m {frf})
RS  SRC RFIN 50
