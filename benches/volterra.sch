v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Volterra sweep deck, hokvane downconverter core} -400 -700 0 0 0.4 0.4 {}
T {Operating point, device sweeps and small-signal response of half P for the Volterra model, LO static. Each set is one CS bias or one device shifted in threshold. hokvane.volterra reads the files.} -400 -640 0 0 0.25 0.25 {}
C {hk_downconverter.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -100 0 0 {name=l1 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -100 -60 0 0 {name=l2 sig_type=std_logic lab=RFN}
C {lab_pin.sym} -100 -20 0 0 {name=l3 sig_type=std_logic lab=LOP}
C {lab_pin.sym} -100 20 0 0 {name=l4 sig_type=std_logic lab=LON}
C {lab_pin.sym} -100 60 0 0 {name=l5 sig_type=std_logic lab=IBCG}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=IBCS}
C {lab_pin.sym} 100 -40 0 0 {name=l7 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 100 0 0 0 {name=l8 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 100 40 0 0 {name=l9 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 -160 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 160 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -300 200 0 0 {name=VDD1 value=\{vdd\}}
C {lab_pin.sym} -300 170 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 230 0 0 {name=l13 sig_type=std_logic lab=0}
C {isource.sym} -200 200 0 0 {name=IBCG1 value=\{ibcg\}}
C {lab_pin.sym} -200 170 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 230 0 0 {name=l15 sig_type=std_logic lab=IBCG}
C {isource.sym} -100 200 0 0 {name=IBCS1 value=\{ibcs\}}
C {lab_pin.sym} -100 170 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 230 0 0 {name=l17 sig_type=std_logic lab=IBCS}
C {isource.sym} 0 -300 0 0 {name=IACG value="dc 0 ac 0"}
C {lab_pin.sym} 0 -330 0 0 {name=l38 sig_type=std_logic lab=IBCG}
C {lab_pin.sym} 0 -270 0 0 {name=l39 sig_type=std_logic lab=0}
C {vsource.sym} -800 -100 0 0 {name=VRF1 value="dc 0 ac 1"}
C {lab_pin.sym} -800 -130 0 0 {name=l18 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -800 -70 0 0 {name=l19 sig_type=std_logic lab=0}
C {res.sym} -600 -100 0 0 {name=RS value=50 m=1}
C {lab_pin.sym} -600 -130 0 0 {name=l22 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -600 -70 0 0 {name=l23 sig_type=std_logic lab=PORT}
C {balun.sym} -400 -100 0 0 {name=xbalun}
C {lab_pin.sym} -500 -100 0 0 {name=l24 sig_type=std_logic lab=PORT}
C {lab_pin.sym} -300 -120 0 0 {name=l25 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -300 -80 0 0 {name=l26 sig_type=std_logic lab=RFN}
C {lab_pin.sym} -400 -20 0 0 {name=l27 sig_type=std_logic lab=0}
C {capa.sym} 300 200 0 0 {name=CIFP value=1p m=1}
C {lab_pin.sym} 300 170 0 0 {name=l28 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 300 230 0 0 {name=l29 sig_type=std_logic lab=0}
C {capa.sym} 400 200 0 0 {name=CIFN value=1p m=1}
C {lab_pin.sym} 400 170 0 0 {name=l30 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 400 230 0 0 {name=l31 sig_type=std_logic lab=0}
C {res.sym} 500 200 0 0 {name=RIF value=10k m=1}
C {lab_pin.sym} 500 170 0 0 {name=l32 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 500 230 0 0 {name=l33 sig_type=std_logic lab=IFN}
C {vsource.sym} 0 300 0 0 {name=VLOP value=\{vdd\}}
C {lab_pin.sym} 0 270 0 0 {name=l34 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 0 330 0 0 {name=l35 sig_type=std_logic lab=0}
C {vsource.sym} 100 300 0 0 {name=VLON value=0}
C {lab_pin.sym} 100 270 0 0 {name=l36 sig_type=std_logic lab=LON}
C {lab_pin.sym} 100 330 0 0 {name=l37 sig_type=std_logic lab=0}
C {code_shown.sym} 700 -300 0 0 {name=control only_toplevel=false value="
* copies of M1, M2, M3 and MP, held at the operating point of half P
xc1 c1d c1g c1s 0 hk_cg_device
vc1d c1d 0 0.5
vc1g c1g 0 0.5
vc1s c1s 0 0
xc2 c2d c2g 0 0 hk_cs_pair
vc2d c2d 0 0.3
vc2g c2g 0 0.55
xc3 c3d 0 c3g 0 hk_cs_pair
vc3d c3d 0 0.3
vc3g c3g 0 0.55
xcp cpd cpg cps hk_pmos_source
vcpd cpd 0 0.3
vcpg cpg 0 0.3
vcps cps 0 0.9

.option rshunt=1e12
.param frf=6e8 spacing=1e6 ibcg=60u ibcs=110u ibcs_low=20u ibcs_high=400u bias_points=21
.param half_window=0.025 grid_step=0.0025 perturb=1 delta_vt=1m
.csparam frf=\{frf\}
.csparam spacing=\{spacing\}
.csparam ibcs_ref=\{ibcs\}
.csparam ibcs_low=\{ibcs_low\}
.csparam ibcs_high=\{ibcs_high\}
.csparam bias_points=\{bias_points\}
.csparam half_window=\{half_window\}
.csparam grid_step=\{grid_step\}
.csparam perturb=\{perturb\}
.csparam delta_vt=\{delta_vt\}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set appendwrite
set numdgt=15

set names   = ( m1 m2 m3 mp mn1 mn2 mn3 mp1 )
set devices = ( n.xdut.x1.x1.xmm1.nsg13_lv_nmos n.xdut.x1.x7.xmm2.nsg13_lv_nmos n.xdut.x1.x7.xmm3.nsg13_lv_nmos n.xdut.x1.x9.xmmp.nsg13_lv_pmos n.xdut.x8.xmmn1.nsg13_lv_nmos n.xdut.x8.xmmn2.nsg13_lv_nmos n.xdut.x8.xmmn3.nsg13_lv_nmos n.xdut.x8.xmmp1.nsg13_lv_pmos )
set copies  = ( n.xc1.xmm1.nsg13_lv_nmos n.xc2.xmm2.nsg13_lv_nmos n.xc3.xmm3.nsg13_lv_nmos n.xcp.xmmp.nsg13_lv_pmos )
let device_count = 8
let k = 1
while k <= device_count
  set dev = $devices[$&k]
  set name = $names[$&k]
  let w_\{$name\} = @\{$dev\}[w]
  let l_\{$name\} = @\{$dev\}[l]
  let k = k + 1
end
print frf spacing ibcs_ref bias_points half_window grid_step perturb delta_vt w_m1 l_m1 w_m2 l_m2 w_m3 l_m3 w_mp l_mp w_mn1 l_mn1 w_mn2 l_mn2 w_mn3 l_mn3 w_mp1 l_mp1 > volterra_setup.txt
let copy_count = 4

let sets = 1 + bias_points + 2 * device_count * perturb
let s = 0
while s < sets
  setplot const
  let ibias = ibcs_ref
  let polarity = 0
  if s = 0
    set tag = nominal
  end
  if s > 0 & s <= bias_points
    let ibias = ibcs_low * (ibcs_high / ibcs_low) ^ ((s - 1) / (bias_points - 1))
    let index = s - 1
    set tag = bias\{$&index\}
  end
  if s > bias_points
    let j = s - bias_points - 1
    let d = floor(j / 2)
    let polarity = 1 - 2 * (j - 2 * d)
    let n = d + 1
    set dev = $devices[$&n]
    set name = $names[$&n]
    if polarity > 0
      set tag = \{$name\}_plus
    else
      set tag = \{$name\}_minus
    end
    let base = @\{$dev\}[delvto]
    let shifted = base + polarity * delta_vt
    alter $dev delvto = $&shifted
    if d < copy_count
      set copy = $copies[$&n]
      alter $copy delvto = $&shifted
    end
  end
  alter ibcs1 dc = $&ibias

  op
  set opplot = $curplot
  let vdd_v   = v(vdd)
  let ibcs_a  = ibias
  let vbcs    = v(ibcs)
  let vbcg    = v(ibcg)
  let v0      = v(rfp)
  let v1      = v(xdut.x1.v1)
  let vg2     = v(xdut.x1.g2)
  let vg3     = v(xdut.x1.g3)
  let vgm     = v(xdut.gmp)
  let vbp     = v(xdut.vbp)
  let shift   = polarity * delta_vt
  let id_m1   = @n.xdut.x1.x1.xmm1.nsg13_lv_nmos[ids]
  let gm_m1   = @n.xdut.x1.x1.xmm1.nsg13_lv_nmos[gm]
  let gmb_m1  = @n.xdut.x1.x1.xmm1.nsg13_lv_nmos[gmb]
  let gds_m1  = @n.xdut.x1.x1.xmm1.nsg13_lv_nmos[gds]
  let id_m2   = @n.xdut.x1.x7.xmm2.nsg13_lv_nmos[ids]
  let gm_m2   = @n.xdut.x1.x7.xmm2.nsg13_lv_nmos[gm]
  let gds_m2  = @n.xdut.x1.x7.xmm2.nsg13_lv_nmos[gds]
  let id_m3   = @n.xdut.x1.x7.xmm3.nsg13_lv_nmos[ids]
  let gm_m3   = @n.xdut.x1.x7.xmm3.nsg13_lv_nmos[gm]
  let gds_m3  = @n.xdut.x1.x7.xmm3.nsg13_lv_nmos[gds]
  let id_mp   = @n.xdut.x1.x9.xmmp.nsg13_lv_pmos[ids]
  let gds_mp  = @n.xdut.x1.x9.xmmp.nsg13_lv_pmos[gds]
  print vdd_v ibcs_a vbcs vbcg v0 v1 vg2 vg3 vgm vbp shift id_m1 gm_m1 gmb_m1 gds_m1 id_m2 gm_m2 gds_m2 id_m3 gm_m3 gds_m3 id_mp gds_mp > volterra_op_\{$tag\}.txt

  * M1 in source and drain, gate and bulk held
  * The device models have inner nodes, so the sweeps need a tight reltol
  * for currents clean to the fifth order.
  option reltol=1e-6
  alter vc1g dc = $&vbcg
  let s_lo = v0 - half_window
  let s_hi = v0 + half_window + grid_step / 2
  let d_lo = v1 - half_window
  let d_hi = v1 + half_window + grid_step / 2
  dc vc1s $&s_lo $&s_hi $&grid_step vc1d $&d_lo $&d_hi $&grid_step
  let vx = v(c1s)
  let vy = v(c1d)
  let idrain = -i(vc1d)
  wrdata volterra_m1_\{$tag\}.txt vx vy idrain
  setplot $opplot

  * M2 and M3 in gate and drain, each with the other's gate at 0 V
  alter vc2d dc = $&vgm
  alter vc3d dc = $&vgm
  let g_lo = vg2 - half_window
  let g_hi = vg2 + half_window + grid_step / 2
  let d_lo = vgm - half_window
  let d_hi = vgm + half_window + grid_step / 2
  dc vc2g $&g_lo $&g_hi $&grid_step vc2d $&d_lo $&d_hi $&grid_step
  let vx = v(c2g)
  let vy = v(c2d)
  let idrain = -i(vc2d)
  wrdata volterra_m2_\{$tag\}.txt vx vy idrain
  setplot $opplot
  let g_lo = vg3 - half_window
  let g_hi = vg3 + half_window + grid_step / 2
  dc vc3g $&g_lo $&g_hi $&grid_step vc3d $&d_lo $&d_hi $&grid_step
  let vx = v(c3g)
  let vy = v(c3d)
  let idrain = -i(vc3d)
  wrdata volterra_m3_\{$tag\}.txt vx vy idrain
  setplot $opplot

  * MP in gate and drain, source at VDD
  alter vcps dc = $&vdd_v
  let g_lo = vbp - half_window
  let g_hi = vbp + half_window + grid_step / 2
  dc vcpg $&g_lo $&g_hi $&grid_step vcpd $&d_lo $&d_hi $&grid_step
  let vx = v(cpg)
  let vy = v(cpd)
  let idrain = -i(vcpd)
  wrdata volterra_mp_\{$tag\}.txt vx vy idrain
  setplot $opplot

  option reltol=1e-3

  * differential response to 1 V at the port, at the tones, their sums and the products
  let f1 = frf
  let f2 = frf + spacing
  let fl = 2 * f1 - f2
  let fu = 2 * f2 - f1
  let f11 = 2 * f1
  let f22 = 2 * f2
  set frequencies = ( $&spacing $&f1 $&f2 $&fl $&fu $&f11 $&f22 )
  set even = ( $&spacing $&f11 $&f22 )
  alter @vrf1[acmag] = 1
  alter @iacg[acmag] = 0
  foreach f $frequencies
    ac lin 1 $f $f
    let v0 = v(rfp)
    let v1 = v(xdut.x1.v1)
    let g2 = v(xdut.x1.g2)
    let g3 = v(xdut.x1.g3)
    let gm = v(xdut.gmp)
    wrdata volterra_ac_\{$tag\}.txt v0 v1 g2 g3 gm
  end

  * common-mode response to the CG gate, as second-order currents of M1 see it
  alter @vrf1[acmag] = 0
  alter @iacg[acmag] = 1
  foreach f $even
    ac lin 1 $f $f
    let vg = v(ibcg)
    let v0 = v(rfp)
    let v1 = v(xdut.x1.v1)
    let g2 = v(xdut.x1.g2)
    let g3 = v(xdut.x1.g3)
    let gm = v(xdut.gmp)
    wrdata volterra_acc_\{$tag\}.txt vg v0 v1 g2 g3 gm
  end
  setplot $opplot

  if s > bias_points
    alter $dev delvto = $&base
    if d < copy_count
      alter $copy delvto = $&base
    end
  end
  setplot const
  let s = s + 1
end
.endc
"}
