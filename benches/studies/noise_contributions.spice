* noise_contributions.spice    share of each noise source at GMP - GMN, static LO
* The circuit is the noise bench's: 50 ohm port, ideal 1:2 balun, IF load.
* The port resistor is held at 290 K as there; its share and every other
* device's are printed as fractions of the total output noise at frf.
xdut RFP RFN LOP LON IBCG IBCS IFP IFN VCM VDD 0 hk_downconverter
vdd vdd 0 {vdd}
ibcg vdd ibcg {ibcg}
ibcs vdd ibcs {ibcs}
rs src port 50
xbalun port rfp rfn 0 balun
cifp ifp 0 1p
cifn ifn 0 1p
rif ifp ifn 10k
vlop lop 0 {vdd}
vlon lon 0 0
vrf src 0 dc 0 ac 1
.subckt balun P RFP RFN CT
E1 ep CT P CT 0.70710678
E2 en CT P CT -0.70710678
V1 ep RFP 0
V2 en RFN 0
F1 P CT V1 0.70710678
F2 P CT V2 -0.70710678
.ends
.option rshunt=1e12
.param frf=6e8 ibcg=60u ibcs=110u
.csparam frf={frf}
.control
set num_threads=1
op
let offset = 16.85 - $temp
alter rs dtemp = $&offset
noise v(xdut.gmp, xdut.gmn) vrf lin 1 $&frf $&frf 1

* shares in percent of the total, both halves together
setplot noise1
let total = onoise_spectrum^2
let share_m1 = 100*(onoise_n.xdut.x1.x1.xmm1.nsg13_lv_nmos^2 + onoise_n.xdut.x1.x1.xmmd.nsg13_lv_nmos^2 + onoise_n.xdut.x2.x1.xmm1.nsg13_lv_nmos^2 + onoise_n.xdut.x2.x1.xmmd.nsg13_lv_nmos^2)/total
let share_r1 = 100*(onoise_n.xdut.x1.x2.xrr1.nr1^2 + onoise_n.xdut.x1.x2.xrr2.nr1^2 + onoise_n.xdut.x2.x2.xrr1.nr1^2 + onoise_n.xdut.x2.x2.xrr2.nr1^2)/total
let share_rb = 100*(onoise_n.xdut.x1.x5.xrr1.nr1^2 + onoise_n.xdut.x1.x5.xrr2.nr1^2 + onoise_n.xdut.x1.x5.xrr3.nr1^2 + onoise_n.xdut.x1.x5.xrr4.nr1^2 + onoise_n.xdut.x1.x6.xrr1.nr1^2 + onoise_n.xdut.x1.x6.xrr2.nr1^2 + onoise_n.xdut.x1.x6.xrr3.nr1^2 + onoise_n.xdut.x1.x6.xrr4.nr1^2 + onoise_n.xdut.x2.x5.xrr1.nr1^2 + onoise_n.xdut.x2.x5.xrr2.nr1^2 + onoise_n.xdut.x2.x5.xrr3.nr1^2 + onoise_n.xdut.x2.x5.xrr4.nr1^2 + onoise_n.xdut.x2.x6.xrr1.nr1^2 + onoise_n.xdut.x2.x6.xrr2.nr1^2 + onoise_n.xdut.x2.x6.xrr3.nr1^2 + onoise_n.xdut.x2.x6.xrr4.nr1^2)/total
let share_m2 = 100*(onoise_n.xdut.x1.x7.xmm2.nsg13_lv_nmos^2 + onoise_n.xdut.x2.x7.xmm2.nsg13_lv_nmos^2)/total
let share_m3 = 100*(onoise_n.xdut.x1.x7.xmm3.nsg13_lv_nmos^2 + onoise_n.xdut.x2.x7.xmm3.nsg13_lv_nmos^2)/total
let share_zl = 100*(onoise_n.xdut.x1.x8.xrr1.nr1^2 + onoise_n.xdut.x1.x8.xrr2.nr1^2 + onoise_n.xdut.x2.x8.xrr1.nr1^2 + onoise_n.xdut.x2.x8.xrr2.nr1^2)/total
let share_mp = 100*(onoise_n.xdut.x1.x9.xmmp.nsg13_lv_pmos^2 + onoise_n.xdut.x2.x9.xmmp.nsg13_lv_pmos^2)/total
let share_mixer = 100*(onoise_n.xdut.x7.xmmn1.nsg13_lv_nmos^2 + onoise_n.xdut.x7.xmmn2.nsg13_lv_nmos^2 + onoise_n.xdut.x7.xmmn3.nsg13_lv_nmos^2 + onoise_n.xdut.x7.xmmn4.nsg13_lv_nmos^2 + onoise_n.xdut.x7.xmmp1.nsg13_lv_pmos^2 + onoise_n.xdut.x7.xmmp2.nsg13_lv_pmos^2 + onoise_n.xdut.x7.xmmp3.nsg13_lv_pmos^2 + onoise_n.xdut.x7.xmmp4.nsg13_lv_pmos^2 + onoise_n.xdut.x5.xrr1.nr1^2 + onoise_n.xdut.x5.xrr2.nr1^2 + onoise_n.xdut.x6.xrr1.nr1^2 + onoise_n.xdut.x6.xrr2.nr1^2)/total
let share_bias = 100*(onoise_n.xdut.x8.xmmn1.nsg13_lv_nmos^2 + onoise_n.xdut.x8.xmmn2.nsg13_lv_nmos^2 + onoise_n.xdut.x8.xmmn3.nsg13_lv_nmos^2 + onoise_n.xdut.x8.xmmp1.nsg13_lv_pmos^2)/total
let share_port = 100*onoise_rs^2/total
let share_sum = share_m1 + share_r1 + share_rb + share_m2 + share_m3 + share_zl + share_mp + share_mixer + share_bias + share_port

* must equal nf_db of the noise bench
let nf_db = 10*log10(100/share_port)
print share_port share_m1 share_r1 share_rb share_m2 share_m3 share_zl share_mp share_mixer share_bias share_sum nf_db
.endc
.end
