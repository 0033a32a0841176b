* hk_downconverter in the form of the schematic netlist, devices in subcircuits
.subckt hk_switch_half X IF LOA LOB VDD VSS
XMN1 X LOA IF VSS sg13_lv_nmos w=20u l=0.13u ng=10 m=1
XMP1 X LOB IF VDD sg13_lv_pmos w=40u l=0.13u ng=20 m=1
.ends hk_switch_half

.subckt hk_rppd_case PLUS MINUS VSS
XR1 PLUS MINUS VSS rppd w=2e-6 l=4.37e-6 b=0 m=1
.ends

.subckt hk_downconverter RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS
x1 XP IFP LOP LON VDD VSS hk_switch_half
x2 XN IFN LON LOP VDD VSS hk_switch_half
x3 VDD GMP VSS hk_rppd_case
XC1 GMP XP cap_cmim w=18.205e-6 l=18.205e-6 m=8
XMB IBCG IBCG 0 VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1
.ends hk_downconverter
