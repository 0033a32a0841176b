* rppd_resistance.spice    resistance of the extracted rppd cells, typical corner
* ------------------------------------------------------------------------------

* Run from a folder beside build/extracted (or the run folder's extracted/),
* with the kit's .spiceinit copied in and PDK=ihp-sg13g2.

.lib cornerRES.lib res_typ
.include ../extracted/hk_rppd_300.spice
.include ../extracted/hk_rppd_350.spice
.include ../extracted/hk_rppd_20k.spice
.include ../extracted/hk_rppd_10k.spice
.include ../extracted/hk_rppd_divider.spice
.param vdd=0.9 vprobe=0.01
.temp 27

* two-terminal cells, PLUS at a small probe voltage above MINUS and VSS
v300 p300 0 {vprobe}
x300 p300 0 0 hk_rppd_300
v350 p350 0 {vprobe}
x350 p350 0 0 hk_rppd_350
v20k p20k 0 {vprobe}
x20k p20k 0 0 hk_rppd_20k
v10k p10k 0 {vprobe}
x10k p10k 0 0 hk_rppd_10k

* divider from VDD
vdd vdd 0 {vdd}
xdiv vdd vcm 0 hk_rppd_divider

.control
set num_threads=1
op
let r300    = v(p300)/abs(i(v300))
let r350    = v(p350)/abs(i(v350))
let r20k    = v(p20k)/abs(i(v20k))
let r10k    = v(p10k)/abs(i(v10k))
let idiv    = abs(i(vdd))
let rtop    = (v(vdd) - v(vcm))/idiv
let rbottom = v(vcm)/idiv
let ratio   = v(vcm)/v(vdd)
echo "cell              resistance"
echo "hk_rppd_300       $&r300 ohm"
echo "hk_rppd_350       $&r350 ohm"
echo "hk_rppd_20k       $&r20k ohm"
echo "hk_rppd_10k       $&r10k ohm"
echo "divider top       $&rtop ohm"
echo "divider bottom    $&rbottom ohm"
echo "divider VCM/VDD   $&ratio"
echo "divider VCM       $&v(vcm) V"
.endc

.end
