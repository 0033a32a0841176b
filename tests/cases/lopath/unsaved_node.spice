* hk_lo_path
.subckt hk_lo_path LO2 LOP LON VDDLO VSS
xbp LO2 LOP VDDLO VSS hk_booster
xbn LO2 LON VDDLO VSS hk_booster
XMI VSS LO2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
CL LOP LON 5f
.ends

* hk_booster
.subckt hk_booster IN OUT VDDLO VSS
.param wb=1u
XMN OUT IN VSS VSS sg13_lv_nmos w={wb} l=0.13u ng=1 m=1
XMP OUT IN x x
+ sg13_lv_pmos w={2*wb} l=0.13u ng=1 m=1
XC x OUT cap_cmim w=10u l=10u m=1
RX x VDDLO 20k
XMK VDDLO IN mid VDDLO sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends

* hk_switch_quad
.subckt hk_switch_quad XP XN IFP IFN LOP LON VDD VSS
XMN1 XP LOP IFP VSS sg13_lv_nmos w=20u l=0.13u ng=10 m=1
XMP1 XP LON IFP VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1
.ends
