* ------------------------------------------------------------------------------
* threshold_shift.spice    one device's threshold moved, for the two-tone bench
* ------------------------------------------------------------------------------
* The lines go in front of the two-tone deck's own control block, so that its
* transient runs with delvto of one device moved by dvt on top of the kit's
* value (which holds the mismatch draw of a sample). device picks the device:
* 1 mn2 (CS replica), 2 mn3 (mirror), 3 m2, 4 m3, all of half P or hk_bias.
.param dvt=0 device=1
.csparam dvt={dvt}
.csparam device={device}
.control
set shift_names = ( mn2 mn3 m2 m3 )
set shift_devices = ( n.xdut.x8.xmmn2.nsg13_lv_nmos n.xdut.x8.xmmn3.nsg13_lv_nmos n.xdut.x1.x7.xmm2.nsg13_lv_nmos n.xdut.x1.x7.xmm3.nsg13_lv_nmos )
set shift_device = $shift_devices[$&device]
set shift_name = $shift_names[$&device]
let delvto_base = @{$shift_device}[delvto]
let delvto_shifted = delvto_base + dvt
alter $shift_device delvto = $&delvto_shifted
echo shifted device $shift_name
print delvto_base delvto_shifted
.endc
