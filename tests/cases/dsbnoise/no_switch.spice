* hk_downconverter in the form of the finger-merged view, flat nodes and arrays
.subckt hk_downconverter RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD VSS
X0 VDD__label10xt11 gmp__a_1164_10456t1 VSS__label9xt527 rppd b=0 l=4.37u postsim=1 w=2u m=2
X1 IFP__label7xt11__joined10 VDD__label10xt1 xp__a_14995_15118t30__joined11 VSS__label9xt645__joined12
+ sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=10
X2 IFP VSS xp VDD__label10xt16 sg13_lv_pmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=20
X3 gmp__a_1164_10456t189__joined44 xp cap_cmim l=18.205u w=18.205u m=8
X4 VSS__label9xt44 x1_g2 gmp VSS__label9xt43 sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u pre_layout=0 ps=2.38u w=2u m=168
R0 IFP IFP__label7xt11__joined10 1.3
R1 LOP LOP__label1xt4 0.4
R2 xp xp__a_14995_15118t30__joined11 2.1
C0 xp VSS 1.2f
.ends
