* switch_ron_typical.spice    switch on-resistance at the typical corner
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.param vdd=0.9 vcm=0.15
.option rshunt=1e12
.temp 27

vdd vdd 0 {vdd}

* NMOS half, gate at the LO high level
vcn n1 0 {vcm}
vdn n2 n1 0.01
XMN n2 vdd n1 0 sg13_lv_nmos w=20u l=0.13u ng=10

* PMOS half, gate at the LO low level, bulk on VDD
vcp p1 0 {vcm}
vdp p2 p1 0.01
XMP p2 0 p1 vdd sg13_lv_pmos w=40u l=0.13u ng=20

.control
set num_threads=1
foreach level 0.15 0.75
  alterparam vcm=$level
  reset
  op
  let ron_nmos = 0.01/abs(i(vdn))
  let ron_pmos = 0.01/abs(i(vdp))
  echo "vcm = $level"
  print ron_nmos ron_pmos
end
.endc

.end
