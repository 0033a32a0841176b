* lopath_hand.spice    hand figures of the LO booster and phase gap
* ------------------------------------------------------------------------------

* The cells are cut from the lopath bench's netlist by make study-lo-hand,
* because the LVS netlists of build/xschem call the kit's devices with M,
* which ngspice cannot do. hk_booster_probed is hk_booster with X and B on
* ports, so that current can be injected there.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include lo_hand_cells.spice
.temp 27
.option rshunt=1e12

.param vdd=0.9 vcm=0.15 flo=1.18e9 edge=20p

* plateau of LOP and fall of X below VDDLO in the lopath bench at typical
.param vplateau=1.153 xdrop=0.511

.csparam vddlo_v={vdd}
.csparam flo_hz={flo}
.csparam xdrop_v={xdrop}

vdd  vdd  0 {vdd}
vcm  vcm  0 {vcm}
vlon lon  0 0

* ------------------------------------------------------------------------------
* Capacitances
* ------------------------------------------------------------------------------

* CB alone
xcb  cbp 0 cap_cmim w=15e-6 l=15e-6
icb  0 cbp dc 0 ac 1

* IN low, current into OUT
vinlo inlo 0 0
xblo  inlo outlo vdd 0 xlo blo hk_booster_probed
xqlo  vcm vcm vcm vcm outlo lon vdd 0 hk_switch_quad
iout  0 outlo dc 0 ac 1

* IN low, current into X
vinx inx 0 0
xbx  inx outx vdd 0 xx bx hk_booster_probed
xqx  vcm vcm vcm vcm outx lon vdd 0 hk_switch_quad
ix   0 xx dc 0 ac 1

* X and OUT float while IN is high, so an ideal choke of 100 H from the
* plateau of the lopath bench sets their bias. A resistor would do for the
* current into OUT, but it would ground CB for the current into B. The choke
* takes 0.003 fF off either figure at 10 MHz.
vplat plat 0 {vplateau}

* IN high, current into OUT
vinhi inhi 0 {vdd}
xbhi  inhi outhi vdd 0 xhi bhi hk_booster_probed
xqhi  vcm vcm vcm vcm outhi lon vdd 0 hk_switch_quad
lbhi  outhi plat 100
itot  0 outhi dc 0 ac 1

* IN high, current into B
vinb inb 0 {vdd}
xbb  inb outb vdd 0 xb bb hk_booster_probed
xqb  vcm vcm vcm vcm outb lon vdd 0 hk_switch_quad
lbb  outb plat 100
ib   0 bb dc 0 ac 1

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

* CK held low, on a supply of its own
vdiv vddiv 0 {vdd}
xdiv 0 q qb vddiv 0 hk_lo_divider

* ------------------------------------------------------------------------------
* Non-overlap generator
* ------------------------------------------------------------------------------

* ideal quadrature of the divider, loaded by both boosters and the quad, all
* on a supply of their own
vsw  vddsw 0 {vdd}
va   a  0 pulse(0 {vdd} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
vab  ab 0 pulse({vdd} 0 0 {edge} {edge} {0.5/flo-edge} {1/flo})
xno  a ab p1 p2 vddsw 0 hk_nonoverlap
xbp  p1 lopg vddsw 0 hk_booster
xbn  p2 long vddsw 0 hk_booster
xqg  vcm vcm vcm vcm lopg long vdd 0 hk_switch_quad

.control
set num_threads=1

* divider current
* The figure is carried to the plot of the .ac in a variable, because each
* analysis opens a plot of its own.
op
let current_divider_ma = -i(vdiv)*1e3
set divider_ma = "$&current_divider_ma"

* capacitances at 10 MHz
ac lin 1 10meg 10meg
let omega    = 2*pi*frequency
let cb_f     = real(imag(1/v(cbp))/omega)
let cout_f   = real(imag(1/v(outlo))/omega)
let cbx_f    = real(imag(1/v(xx))/omega)
let cx_f     = cbx_f - cb_f
let ctotal_f = real(imag(1/v(outhi))/omega)
let cbnode_f = real(imag(1/v(bb))/omega)

* A failed analysis leaves no vector, and an if on a missing vector takes its
* else branch, which stops the run.
let current_divider_ma = $divider_ma
if cb_f > 0 & cx_f > 0 & cout_f > 0 & ctotal_f > 0 & cbnode_f > 0 & current_divider_ma > 0
  print cb_f cx_f cout_f ctotal_f cbnode_f
else
  echo lopath_hand: no capacitance or divider current from the op and .ac
  quit 1
end

* hand figures
let plateau_hand_v     = vddlo_v*(2*cb_f + cx_f)/ctotal_f
let step_hand_mv       = 1e3*vddlo_v*cb_f/ctotal_f
let current_out_ma     = 2*flo_hz*cout_f*plateau_hand_v*1e3
let current_x_ma       = 2*flo_hz*cbx_f*xdrop_v*1e3
let current_b_ma       = 2*flo_hz*cbnode_f*vddlo_v*1e3
let current_hand_ma    = current_out_ma + current_x_ma + current_b_ma + current_divider_ma
print plateau_hand_v step_hand_mv
print current_out_ma current_x_ma current_b_ma current_divider_ma current_hand_ma

* phase gap
* A failed meas leaves its vector as it was, so each one starts at 1 s and
* the run stops if any is still there. The third edges are taken, after the
* start-up of the boosters.
tran 1p 4n 0 1p
let gap_fall = 1
let gap_rise = 1
let delay    = 1
let supply   = 1
let from     = 4n - 2/flo_hz
meas tran supply avg i(vsw) from=$&from to=4n
meas tran gap_fall trig v(p1) val=0.45 fall=3 targ v(p2) val=0.45 rise=3
meas tran gap_rise trig v(p2) val=0.45 fall=3 targ v(p1) val=0.45 rise=3
meas tran delay trig v(ab) val=0.45 fall=3 targ v(xno.da) val=0.45 rise=3
if gap_fall >= 1 | gap_rise >= 1 | delay >= 1 | supply >= 1
  echo lopath_hand: a measure of the transient failed
  quit 1
end
let gap_fall_ps = gap_fall*1e12
let gap_rise_ps = gap_rise*1e12
let gap_ps      = gap_fall_ps
if gap_rise_ps < gap_ps
  let gap_ps = gap_rise_ps
end
let delay_ps    = delay*1e12
print gap_fall_ps gap_rise_ps gap_ps delay_ps

* supply of the non-overlap generator and both boosters, over the last two
* periods, with the divider's DC current for the whole path
let current_switching_ma = -supply*1e3
let current_path_ma      = current_switching_ma + $divider_ma
print current_switching_ma current_path_ma
.endc

.end
