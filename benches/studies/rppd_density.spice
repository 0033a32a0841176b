* rppd_density.spice    current density of the rppd cells at the slow and fast corners
* ------------------------------------------------------------------------------

* Run from a folder beside build/extracted (or the run folder's extracted/),
* with the kit's .spiceinit copied in and PDK=ihp-sg13g2.
*
* The currents are the planned ones. Rb and Rm carry almost no DC, so they
* are given the whole supply as a bound. The kit's rppd corners differ only
* in rsh_rppd (286 ohm in res_wcs, 234 ohm in res_bcs), so the corners are
* set with alterparam on the res_typ library.

.lib cornerRES.lib res_typ
.include ../extracted/hk_rppd_300.spice
.include ../extracted/hk_rppd_350.spice
.include ../extracted/hk_rppd_20k.spice
.include ../extracted/hk_rppd_10k.spice
.include ../extracted/hk_rppd_divider.spice
.param vdd=0.9 ir1=1.32m izl=2.04m

vdd vdd 0 {vdd}

* R1 and ZL, each from VDD into its largest current in the core (fast)
vr1 vdd r1p 0
xr1 r1p r1m 0 hk_rppd_350
ir1 r1m 0 {ir1}
vzl vdd zlp 0
xzl zlp zlm 0 hk_rppd_300
izl zlm 0 {izl}

* Rb and Rm across the supply
vrb vdd rbp 0
xrb rbp 0 0 hk_rppd_20k
vrm vdd rmp 0
xrm rmp 0 0 hk_rppd_10k

* common-mode divider
vdv vdd dvp 0
xdv dvp vcm 0 hk_rppd_divider

.control
set num_threads=1

* IMRPPD, SG13G2 Process Specification, section 2.8 (mA/um)
let rating = 1.2

* total resistor width carrying each current (um)
let width_300 = 4
let width_unit = 1

* ngspice compares no strings in an if, so the corners are numbered.
foreach index 1 2
  if $index = 1
    set corner = slow
    alterparam rsh_rppd = 286
    alterparam vdd = 0.81
    reset
    option temp = 85
  else
    set corner = fast
    alterparam rsh_rppd = 234
    alterparam vdd = 0.99
    reset
    option temp = -40
  end
  op
  let j_r1  = 1e3*abs(i(vr1))/width_300
  let j_zl  = 1e3*abs(i(vzl))/width_300
  let j_rb  = 1e3*abs(i(vrb))/width_unit
  let j_rm  = 1e3*abs(i(vrm))/width_unit
  let j_dv  = 1e3*abs(i(vdv))/width_unit
  let p_r1  = 100*j_r1/rating
  let p_zl  = 100*j_zl/rating
  let p_rb  = 100*j_rb/rating
  let p_rm  = 100*j_rm/rating
  let p_dv  = 100*j_dv/rating
  let ratio = v(vcm)/v(vdd)
  let r_zl  = (v(zlp) - v(zlm))/abs(i(vzl))
  echo "corner $corner: VDD $&v(vdd) V, rating $&rating mA/um"
  echo "  R1       hk_rppd_350      $&j_r1 mA/um    $&p_r1 % of rating"
  echo "  ZL       hk_rppd_300      $&j_zl mA/um    $&p_zl % of rating"
  echo "  Rb       hk_rppd_20k      $&j_rb mA/um    $&p_rb % of rating"
  echo "  Rm       hk_rppd_10k      $&j_rm mA/um    $&p_rm % of rating"
  echo "  divider  hk_rppd_divider  $&j_dv mA/um    $&p_dv % of rating"
  echo "  divider VCM $&v(vcm) V, VCM/VDD $&ratio, ZL $&r_zl ohm"
end
.endc

.end
