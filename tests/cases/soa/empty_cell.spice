* hk_frontend with the empty hk_lo_path that xschem writes for a missing schematic
.subckt hk_frontend RFP RFN LO2 IBCG IBCS IFP IFN VCM VDD VDDLO VSS
xcore RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS hk_downconverter
xlo LO2 LOP LON VDDLO VSS hk_lo_path
.ends hk_frontend

.subckt hk_downconverter RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS
XMN1 XP LOP IFP VSS sg13_lv_nmos w=20u l=0.13u ng=10 m=1
.ends hk_downconverter

.subckt hk_lo_path LO2 LOP LON VDDLO VSS
.ends hk_lo_path
