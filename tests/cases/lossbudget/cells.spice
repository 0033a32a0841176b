* The cells of a small view, for the tests of the loss budget
* hk_downconverter
.subckt hk_downconverter RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS
X0 VSS__1 x1_g2__1 gmp__1 VSS__2 sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=4
X1 VSS__1 x1_g3 gmp__2 VSS__2 sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=2
X2 VDD__1 vbp gmp__1 VDD__2 sg13_lv_pmos ad=0.38p as=0.38p l=0.5u pd=2.38u pre_layout=0 ps=2.38u w=2u m=3
X3 RFP__1 IBCG x1_v1__1 VSS__2 sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=5
X4 IBCG IBCG VSS__1 VSS__2 sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=2
X5 IFP__1 LOP xp__1 VSS__2 sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=2
X6 IFP__1 LON xp__1 VDD__2 sg13_lv_pmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=4
X7 IFP__1 VSS__3 VSS__3 VSS__2 sg13_lv_nmos ad=0.38p as=0.68p l=0.13u pd=2.38u pre_layout=0 ps=4.68u w=2u m=2
X8 VSS__3 VSS__3 VSS__1 VSS__2 sg13_lv_nmos ad=0.68p as=0 l=0.13u pd=4.68u pre_layout=0 ps=0 w=2u m=6
X9 VDD__1 VDD__1 VDD__2 VDD__2 sg13_lv_pmos ad=0.38p as=0 l=0.5u pd=2.38u pre_layout=0 ps=0 w=2u m=5
X12 VSS__1 x2_g2 gmn__1 VSS__2 sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=4
X13 RFN IBCG x2_v1 VSS__2 sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=5
X14 IFN LOP xn VSS__2 sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=2
X10 gmp__2 xp__1 cap_cmim l=18.205u w=18.205u m=8
X11 VDD__1 gmp__2 VSS__1 rppd b=0 l=4.37u postsim=1 w=2u m=2
R0 gmp gmp__1 1.5
R1 gmp__1 gmp__2 2.5
R2 VSS VSS__1 0.4
R3 VSS__1 VSS__2 0.6
R4 VSS__2 VSS__3 0.8
R5 x1_g2 x1_g2__1 7.5
R6 RFP RFP__1 1.2
R7 x1_v1 x1_v1__1 3.3
R8 0 net_floating 1e+15
R9 gmn gmn__1 2.0
C0 gmp__1 VSS__1 12e-15
C1 x1_g2__1 gmp__2 3e-15
C2 RFP__1 x1_v1__1 4e-15
C3 xp__1 IFP__1 2e-15
C4 net_floating IFP__1 0.5e-15
C5 gmn__1 xn 10e-15
C6 x2_g3 RFN 1e-15
C7 x2_v1 VSS__1 2e-15
.ends hk_downconverter
* balun
.subckt balun P RFP RFN CT
E1 RFP CT P 0 1
E2 CT RFN P 0 1
.ends balun
