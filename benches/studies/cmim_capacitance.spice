* cmim_capacitance.spice    extracted cap_cmim arrays against hand values
* ------------------------------------------------------------------------------

.lib cornerCAP.lib cap_typ
.include ../extracted/hk_cmim_array_2p.spice
.include ../extracted/hk_cmim_array_4p.spice
.temp 27

* PLUS driven, MINUS held at AC ground by its own source
v2p   plus2  0 dc 0 ac 1
vm2p  minus2 0 dc 0
x2p   plus2 minus2 hk_cmim_array_2p

v4p   plus4  0 dc 0 ac 1
vm4p  minus4 0 dc 0
x4p   plus4 minus4 hk_cmim_array_4p

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*frequency

* between the plates, and seen at PLUS with the substrate grounded too
let c2p_ff    = real(imag(i(vm2p))/omega*1e15)
let c4p_ff    = real(imag(i(vm4p))/omega*1e15)
let c2p_in_ff = real(-imag(i(v2p))/omega*1e15)
let c4p_in_ff = real(-imag(i(v4p))/omega*1e15)

* hand values: unit side in um, CJ in fF/um2 and CJSW in fF/um of cmim_core
let unit      = 18.205
let ca        = 1.5
let cp        = 0.04
let hand_unit = ca*unit*unit + cp*2*(unit + unit)
let hand2p_ff = 4*hand_unit
let hand4p_ff = 8*hand_unit

let diff2p_pct = 100*(c2p_ff - hand2p_ff)/hand2p_ff
let diff4p_pct = 100*(c4p_ff - hand4p_ff)/hand4p_ff
print hand_unit
print hand2p_ff c2p_ff diff2p_pct c2p_in_ff
print hand4p_ff c4p_ff diff4p_pct c4p_in_ff

* verdict, so that a wrong or empty netlist stops a make run
let limit_pct = 2
if abs(diff2p_pct) > limit_pct | abs(diff4p_pct) > limit_pct
  echo "cmim_capacitance: FAIL, extracted value off the hand value by more than 2 %"
  quit 1
end
echo "cmim_capacitance: PASS"
.endc

.end
