* operating_point.spice    operating point of the core, static LO
xdut RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD 0 hk_downconverter
vdd vdd 0 {vdd}
ibcg vdd ibcg 60u
ibcs vdd ibcs 120u
rsp rfp 0 1m
rsn rfn 0 1m
vlop lop 0 {vdd}
vlon lon 0 0
cifp ifp 0 1p
cifn ifn 0 1p
rif ifp ifn 10k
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
let id_mp  = @n.xdut.x1.xmmp.nsg13_lv_pmos[ids]
let gm_mp  = @n.xdut.x1.xmmp.nsg13_lv_pmos[gm]
let gds_mp = @n.xdut.x1.xmmp.nsg13_lv_pmos[gds]
let vds_mn3  = @n.xdut.x8.xmmn3.nsg13_lv_nmos[vds]
let vdss_mn3 = @n.xdut.x8.xmmn3.nsg13_lv_nmos[vdss]
print gmp v1 vbcs vbcg vbp vds_mn3 vdss_mn3 id_m1 gm_m1 gmb_m1 gds_m1 id_m2 gm_m2 gds_m2 id_m3 gm_m3 gds_m3 id_mp gm_mp gds_mp
.endc
.end
