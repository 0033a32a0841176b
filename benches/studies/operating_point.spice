* operating_point.spice    operating point of the core, static LO
* Prints the bias of one half and the bias cell, and writes VDS and VDSAT of
* every biased MOS device of hk_bias and both halves to oppoint_headroom.txt,
* which python3 -m hokvane.bench.headroom reads. The switches (on or off at a
* static LO) and the shorted dummies carry no bias and are left out.
xdut RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD 0 hk_downconverter
vdd vdd 0 {vdd}
ibcg vdd ibcg {ibcg}
ibcs vdd ibcs {ibcs}
rsp rfp 0 1m
rsn rfn 0 1m
vlop lop 0 {vdd}
vlon lon 0 0
cifp ifp 0 1p
cifn ifn 0 1p
rif ifp ifn 10k
.param ibcg=60u ibcs=110u
.control
set num_threads=1
op
let gmp    = v(xdut.gmp)
let v1     = v(xdut.x1.v1)
let vbcs   = v(ibcs)
let vbcg   = v(ibcg)
let vbp    = v(xdut.vbp)
let id_m1  = @n.xdut.x1.x1.xmm1.nsg13_lv_nmos[ids]
let gm_m1  = @n.xdut.x1.x1.xmm1.nsg13_lv_nmos[gm]
let gmb_m1 = @n.xdut.x1.x1.xmm1.nsg13_lv_nmos[gmb]
let gds_m1 = @n.xdut.x1.x1.xmm1.nsg13_lv_nmos[gds]
let id_m2  = @n.xdut.x1.x7.xmm2.nsg13_lv_nmos[ids]
let gm_m2  = @n.xdut.x1.x7.xmm2.nsg13_lv_nmos[gm]
let gds_m2 = @n.xdut.x1.x7.xmm2.nsg13_lv_nmos[gds]
let id_m3  = @n.xdut.x1.x7.xmm3.nsg13_lv_nmos[ids]
let gm_m3  = @n.xdut.x1.x7.xmm3.nsg13_lv_nmos[gm]
let gds_m3 = @n.xdut.x1.x7.xmm3.nsg13_lv_nmos[gds]
let id_mp  = @n.xdut.x1.x9.xmmp.nsg13_lv_pmos[ids]
let gm_mp  = @n.xdut.x1.x9.xmmp.nsg13_lv_pmos[gm]
let gds_mp = @n.xdut.x1.x9.xmmp.nsg13_lv_pmos[gds]
print gmp v1 vbcs vbcg vbp id_m1 gm_m1 gmb_m1 gds_m1 id_m2 gm_m2 gds_m2 id_m3 gm_m3 gds_m3 id_mp gm_mp gds_mp

* VDS and VDSAT of every biased device, as the PSP model prints them
let vds_m1_p   = @n.xdut.x1.x1.xmm1.nsg13_lv_nmos[vds]
let vdss_m1_p  = @n.xdut.x1.x1.xmm1.nsg13_lv_nmos[vdss]
let vds_m2_p   = @n.xdut.x1.x7.xmm2.nsg13_lv_nmos[vds]
let vdss_m2_p  = @n.xdut.x1.x7.xmm2.nsg13_lv_nmos[vdss]
let vds_m3_p   = @n.xdut.x1.x7.xmm3.nsg13_lv_nmos[vds]
let vdss_m3_p  = @n.xdut.x1.x7.xmm3.nsg13_lv_nmos[vdss]
let vds_mp_p   = @n.xdut.x1.x9.xmmp.nsg13_lv_pmos[vds]
let vdss_mp_p  = @n.xdut.x1.x9.xmmp.nsg13_lv_pmos[vdss]
let vds_m1_n   = @n.xdut.x2.x1.xmm1.nsg13_lv_nmos[vds]
let vdss_m1_n  = @n.xdut.x2.x1.xmm1.nsg13_lv_nmos[vdss]
let vds_m2_n   = @n.xdut.x2.x7.xmm2.nsg13_lv_nmos[vds]
let vdss_m2_n  = @n.xdut.x2.x7.xmm2.nsg13_lv_nmos[vdss]
let vds_m3_n   = @n.xdut.x2.x7.xmm3.nsg13_lv_nmos[vds]
let vdss_m3_n  = @n.xdut.x2.x7.xmm3.nsg13_lv_nmos[vdss]
let vds_mp_n   = @n.xdut.x2.x9.xmmp.nsg13_lv_pmos[vds]
let vdss_mp_n  = @n.xdut.x2.x9.xmmp.nsg13_lv_pmos[vdss]
let vds_mn1    = @n.xdut.x8.xmmn1.nsg13_lv_nmos[vds]
let vdss_mn1   = @n.xdut.x8.xmmn1.nsg13_lv_nmos[vdss]
let vds_mn2    = @n.xdut.x8.xmmn2.nsg13_lv_nmos[vds]
let vdss_mn2   = @n.xdut.x8.xmmn2.nsg13_lv_nmos[vdss]
let vds_mn3    = @n.xdut.x8.xmmn3.nsg13_lv_nmos[vds]
let vdss_mn3   = @n.xdut.x8.xmmn3.nsg13_lv_nmos[vdss]
let vds_mp1    = @n.xdut.x8.xmmp1.nsg13_lv_pmos[vds]
let vdss_mp1   = @n.xdut.x8.xmmp1.nsg13_lv_pmos[vdss]
* the model's own parameters of MN3, for a hand figure of its VDSAT
let temp_c     = $temp
let ids_mn3    = @n.xdut.x8.xmmn3.nsg13_lv_nmos[ids]
let gm_mn3     = @n.xdut.x8.xmmn3.nsg13_lv_nmos[gm]
let vgt_mn3    = @n.xdut.x8.xmmn3.nsg13_lv_nmos[vgt]
print temp_c ids_mn3 gm_mn3 vgt_mn3 vds_m1_p vdss_m1_p vds_m2_p vdss_m2_p vds_m3_p vdss_m3_p vds_mp_p vdss_mp_p vds_m1_n vdss_m1_n vds_m2_n vdss_m2_n vds_m3_n vdss_m3_n vds_mp_n vdss_mp_n vds_mn1 vdss_mn1 vds_mn2 vdss_mn2 vds_mn3 vdss_mn3 vds_mp1 vdss_mp1 > oppoint_headroom.txt
.endc
.end
