* dsbnoise case bench
xdut RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD 0 hk_downconverter
VDD1 VDD 0 {vdd}
RS PN PORT 50 m=1
RIF IFP IFN 10k m=1
.param frf=6e8

.subckt hk_downconverter RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS
x1 XP IFP LOP LON VDD VSS hk_switch_half
.ends

.subckt hk_switch_half X IF LOA LOB VDD VSS
XMN1 X LOA IF VSS sg13_lv_nmos w=20u l=0.13u ng=10 m=1
.ends
.end
