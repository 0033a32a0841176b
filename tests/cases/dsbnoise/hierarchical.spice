* hk_downconverter in the form of the schematic netlist
.subckt hk_downconverter RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS
x1 RFP IBCG IBCS VBP GMP VDD VSS hk_gm_half
x7 XP XN IFP IFN LOP LON VDD VSS hk_switch_quad
.ends

.subckt hk_gm_half RF VBCG VBCS VBP GM VDD VSS
XMM2 GM G2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=196
x8 VDD GM VSS hk_rppd_300
.ends

.subckt hk_rppd_300 PLUS MINUS VSS
XRR1 PLUS MINUS VSS rppd w=2e-6 l=4.37e-6 m=1 b=0
.ends

.subckt hk_switch_quad XP XN IFP IFN LOP LON VDD VSS
XMMN1 XP LOP IFP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=10
XMMN3 XN LON IFP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=10
XMMP1 XP LON IFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=20
.ends
