* soa case bench
xdut RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD 0 hk_downconverter
VDD1 VDD 0 pwl(0 0 {tramp} {vdd})
RS SRC PORT 50 m=1
xbalun PORT RFP RFN 0 balun
.param frf=6e8 tramp=100n

.subckt hk_downconverter RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS
x1 XP IFP LOP LON VDD VSS hk_switch_half
.ends

.subckt hk_switch_half X IF LOA LOB VDD VSS
XMN1 X LOA IF VSS sg13_lv_nmos w=20u l=0.13u ng=10 m=1
.ends

.subckt balun P RFP RFN CT
E1 ep CT P CT 0.70710678
V1 ep RFP 0
.ends
.end
