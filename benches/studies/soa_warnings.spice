* soa_warnings.spice    ngspice's own SOA warnings of the kit's lv MOS models
* ------------------------------------------------------------------------------

* Run beside the kit's .spiceinit with PDK=ihp-sg13g2 (make study-soa-warnings).
*
* The kit's model library sets SWSOA = 0, which switches the PSP model's own
* check off. The deck drives one NMOS and one PMOS past their ratings with
* the kit as shipped, then with swsoa = 1, and once more between the stated
* 1.5 V and VDS_MAX. Cases 1 to 4 are operating points, where a warning that
* fires is printed once for each Newton iteration. Case 5 is a transient in
* which the drains pulse from 1.2 V to 2.0 V for 1 ns.

.lib cornerMOSlv.lib mos_tt
.param vds=2.0 vgs=1.2 vpeak=0 swsoa=0
.option rshunt=1e12

* NMOS, drain over its rating
vdn dn 0 dc {vds} pulse({vds} {vpeak} 2n 100p 100p 1n 10n)
vgn gn 0 {vgs}
XMN dn gn 0 0 sg13_lv_nmos w=1u l=0.13u

* PMOS, source and bulk at 0 V, drain and gate pulled under them
vdp dp 0 dc {-vds} pulse({-vds} {-vpeak} 2n 100p 100p 1n 10n)
vgp gp 0 {-vgs}
XMP dp gp 0 0 sg13_lv_pmos w=2u l=0.13u

.control
set num_threads=1

echo "case 1: kit as shipped (SWSOA 0), VDS 2.0 V"
op

echo "case 2: swsoa 1, VDS 2.0 V"
alterparam swsoa = 1
reset
op

echo "case 3: swsoa 1, VDS 1.55 V"
alterparam vds = 1.55
reset
op

echo "case 4: swsoa 1, VDS 1.55 V, VGS 1.7 V"
alterparam vgs = 1.7
reset
op

echo "case 5: swsoa 1, transient, VDS pulsed from 1.2 V to 2.0 V for 1 ns"
alterparam vds = 1.2
alterparam vgs = 1.2
alterparam vpeak = 2.0
reset
tran 10p 5n
echo "end of cases"
.endc

.end
