* hk_frontend in the form of the schematic netlist, one booster for each LO phase
.subckt hk_frontend RFP RFN LO2 IBCG IBCS IFP IFN VCM VDD VDDLO VSS
xcore RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS hk_downconverter
xlo LO2 LOP LON VDDLO VSS hk_lo_path
.ends hk_frontend

.subckt hk_downconverter RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS
XMN1 XP LOP IFP VSS sg13_lv_nmos w=20u l=0.13u ng=10 m=1
XMDP1 IFP VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
.ends hk_downconverter

.subckt hk_lo_path LO2 LOP LON VDDLO VSS
XMI PH1 LO2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRF1 PH1 PH2 VSS rhigh w=0.5e-6 l=20e-6 b=0 m=1
x1 PH1 LOP VDDLO VSS hk_booster
x2 PH2 LON VDDLO VSS hk_booster
.ends hk_lo_path

.subckt hk_booster IN OUT VDDLO VSS
XMN1 OUT IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMP1 OUT IN X X sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMB X OUT VDDLO X sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCB X IN cap_cmim w=10e-6 l=10e-6 m=1
.ends hk_booster
