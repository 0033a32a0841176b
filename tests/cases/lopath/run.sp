* LO path bench, run at tt, 0.9 V, 27 C
.lib cornerMOSlv.lib mos_tt
.param vdd=0.9
.include cells.spice
xdut LO2 LOP LON VDDLO 0 hk_lo_path
xquad VCM VCM VCM VCM LOP LON VDD 0 hk_switch_quad
VDDLO VDDLO 0 pwl(0 0 4n {vdd})
VDD1 VDD 0 {vdd}
VCM1 VCM 0 {vcm}
VLO2 LO2 0 pulse(0 {vdd} 0 20p 20p {duty/(2*flo)-20p} {1/(2*flo)})
.param flo=1.18e9 vcm=0.15 duty=0.5
.control
tran 4p 22n 10n 4p
write lopath_d40.raw
.endc
.end
