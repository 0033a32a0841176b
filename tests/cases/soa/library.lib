* lv MOS subcircuits in the form of the kit's model library
.param SWSOA = 0

.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1
.include parameters.lib
.if (rfmode == 0)
    Nsg13_lv_nmos d g s b case_lv_nmos
    + w=w l=l nf='ng' mult='m'
.else
    Nsg13_lv_nmos d g s b case_lv_nmos_rf
    + w=w l=l nf='ng' mult='m'
.endif
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.34u ng=1 m=1
.include parameters.lib
Nsg13_lv_pmos d g s b case_lv_pmos
+ w=w l=l nf='ng' mult='m'
.ends

.subckt clamp_case VDD VSS
Nclamp VDD VSS VSS VSS case_lv_nmos w=1u l=1u
.ends clamp_case
