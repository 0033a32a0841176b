v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {conversion bench, hokvane frontend} -400 -700 0 0 0.4 0.4 {}
T {Gain, RF feedthrough and LO leakage at the port, with LO2 at 2 flo driving hk_lo_path (high for duty of its period). The tones are read by integrals over one IF period from 50 to 100 ns, once the LO has settled.} -400 -640 0 0 0.25 0.25 {}
C {hk_frontend.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -90 0 0 {name=l1 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -100 -50 0 0 {name=l2 sig_type=std_logic lab=RFN}
C {lab_pin.sym} -100 -10 0 0 {name=l3 sig_type=std_logic lab=LO2}
C {lab_pin.sym} -100 30 0 0 {name=l4 sig_type=std_logic lab=IBCG}
C {lab_pin.sym} -100 70 0 0 {name=l5 sig_type=std_logic lab=IBCS}
C {lab_pin.sym} 100 -90 0 1 {name=l6 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 100 -50 0 1 {name=l7 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 100 -10 0 1 {name=l8 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 -150 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l10 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 0 150 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -300 200 0 0 {name=VDD1 value=\{vdd\}}
C {lab_pin.sym} -300 170 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 230 0 0 {name=l13 sig_type=std_logic lab=0}
C {isource.sym} -200 200 0 0 {name=IBCG1 value=\{ibcg\}}
C {lab_pin.sym} -200 170 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 230 0 0 {name=l15 sig_type=std_logic lab=IBCG}
C {isource.sym} -100 200 0 0 {name=IBCS1 value=\{ibcs\}}
C {lab_pin.sym} -100 170 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 230 0 0 {name=l17 sig_type=std_logic lab=IBCS}
C {res.sym} -600 -100 0 0 {name=RS value=50 m=1}
C {lab_pin.sym} -600 -130 0 0 {name=l18 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -600 -70 0 0 {name=l19 sig_type=std_logic lab=PORT}
C {balun.sym} -400 -100 0 0 {name=xbalun}
C {lab_pin.sym} -500 -100 0 0 {name=l20 sig_type=std_logic lab=PORT}
C {lab_pin.sym} -300 -120 0 0 {name=l21 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -300 -80 0 0 {name=l22 sig_type=std_logic lab=RFN}
C {lab_pin.sym} -400 -20 0 0 {name=l23 sig_type=std_logic lab=0}
C {capa.sym} 300 200 0 0 {name=CIFP value=1p m=1}
C {lab_pin.sym} 300 170 0 0 {name=l24 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 300 230 0 0 {name=l25 sig_type=std_logic lab=0}
C {capa.sym} 400 200 0 0 {name=CIFN value=1p m=1}
C {lab_pin.sym} 400 170 0 0 {name=l26 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 400 230 0 0 {name=l27 sig_type=std_logic lab=0}
C {res.sym} 500 200 0 0 {name=RIF value=10k m=1}
C {lab_pin.sym} 500 170 0 0 {name=l28 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 500 230 0 0 {name=l29 sig_type=std_logic lab=IFN}
C {vsource.sym} 0 300 0 0 {name=VLO2 value="pulse(0 \{vdd\} 0 20p 20p \{duty/(2*flo)-20p\} \{1/(2*flo)\})"}
C {lab_pin.sym} 0 270 0 0 {name=l30 sig_type=std_logic lab=LO2}
C {lab_pin.sym} 0 330 0 0 {name=l31 sig_type=std_logic lab=0}
C {vsource.sym} 100 300 0 0 {name=VDDLO1 value=\{vdd\}}
C {lab_pin.sym} 100 270 0 0 {name=l32 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 100 330 0 0 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} -700 -100 0 0 {name=VRF value="sin(0 \{vemf\} \{frf\})"}
C {lab_pin.sym} -700 -130 0 0 {name=l34 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -700 -70 0 0 {name=l35 sig_type=std_logic lab=0}
C {bsource.sym} 700 0 0 0 {name=BIFC VAR=V FUNC="(v(IFP)-v(IFN))*cos(2*pi*20e6*time)"}
C {lab_pin.sym} 700 -30 0 0 {name=l36 sig_type=std_logic lab=ifc}
C {lab_pin.sym} 700 30 0 0 {name=l37 sig_type=std_logic lab=0}
C {bsource.sym} 800 0 0 0 {name=BIFS VAR=V FUNC="(v(IFP)-v(IFN))*sin(2*pi*20e6*time)"}
C {lab_pin.sym} 800 -30 0 0 {name=l38 sig_type=std_logic lab=ifs}
C {lab_pin.sym} 800 30 0 0 {name=l39 sig_type=std_logic lab=0}
C {bsource.sym} 900 0 0 0 {name=BFTC VAR=V FUNC="(v(IFP)-v(IFN))*cos(2*pi*\{frf\}*time)"}
C {lab_pin.sym} 900 -30 0 0 {name=l40 sig_type=std_logic lab=ftc}
C {lab_pin.sym} 900 30 0 0 {name=l41 sig_type=std_logic lab=0}
C {bsource.sym} 1000 0 0 0 {name=BFTS VAR=V FUNC="(v(IFP)-v(IFN))*sin(2*pi*\{frf\}*time)"}
C {lab_pin.sym} 1000 -30 0 0 {name=l42 sig_type=std_logic lab=fts}
C {lab_pin.sym} 1000 30 0 0 {name=l43 sig_type=std_logic lab=0}
C {bsource.sym} 1100 0 0 0 {name=BRFC VAR=V FUNC="(v(RFP)-v(RFN))*cos(2*pi*\{frf\}*time)"}
C {lab_pin.sym} 1100 -30 0 0 {name=l44 sig_type=std_logic lab=rfc}
C {lab_pin.sym} 1100 30 0 0 {name=l45 sig_type=std_logic lab=0}
C {bsource.sym} 1200 0 0 0 {name=BRFS VAR=V FUNC="(v(RFP)-v(RFN))*sin(2*pi*\{frf\}*time)"}
C {lab_pin.sym} 1200 -30 0 0 {name=l46 sig_type=std_logic lab=rfs}
C {lab_pin.sym} 1200 30 0 0 {name=l47 sig_type=std_logic lab=0}
C {bsource.sym} 1300 0 0 0 {name=BGMC VAR=V FUNC="(v(xdut.xcore.GMP)-v(xdut.xcore.GMN))*cos(2*pi*\{frf\}*time)"}
C {lab_pin.sym} 1300 -30 0 0 {name=l48 sig_type=std_logic lab=gmc}
C {lab_pin.sym} 1300 30 0 0 {name=l49 sig_type=std_logic lab=0}
C {bsource.sym} 1400 0 0 0 {name=BGMS VAR=V FUNC="(v(xdut.xcore.GMP)-v(xdut.xcore.GMN))*sin(2*pi*\{frf\}*time)"}
C {lab_pin.sym} 1400 -30 0 0 {name=l50 sig_type=std_logic lab=gms}
C {lab_pin.sym} 1400 30 0 0 {name=l51 sig_type=std_logic lab=0}
C {bsource.sym} 1500 0 0 0 {name=BXC VAR=V FUNC="(v(xdut.xcore.XP)-v(xdut.xcore.XN))*cos(2*pi*\{frf\}*time)"}
C {lab_pin.sym} 1500 -30 0 0 {name=l52 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1500 30 0 0 {name=l53 sig_type=std_logic lab=0}
C {bsource.sym} 1600 0 0 0 {name=BXS VAR=V FUNC="(v(xdut.xcore.XP)-v(xdut.xcore.XN))*sin(2*pi*\{frf\}*time)"}
C {lab_pin.sym} 1600 -30 0 0 {name=l54 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1600 30 0 0 {name=l55 sig_type=std_logic lab=0}
C {code_shown.sym} 700 200 0 0 {name=control only_toplevel=false value="
.option rshunt=1e12
.param frf=6e8 ibcg=60u ibcs=110u pin_dbm=-40 duty=0.5
.param flo=\{frf-20e6\}
.param vemf=\{sqrt(400*1e-3*10**(pin_dbm/10))\}
.csparam frf=\{frf\}
.csparam flo=\{flo\}
.control
set num_threads=1
option klu

* window checks
* The window holds whole periods of the IF, frf and flo only when frf is a
* multiple of 20 MHz. meas integ stops at the last point of a short transient
* without a warning, so the end of the record is checked too, to 1 fs because
* the last time point can fall short of 100 ns by rounding.
let lo_cycles = flo*50n
if abs(lo_cycles - floor(lo_cycles + 0.5)) > 1e-6
  echo conversion: frf off the 20 MHz grid, no whole LO periods in the window
  quit 1
end
tran 10p 100n 0 10p
if 100n - vecmax(time) > 1f
  echo conversion: transient ends before the window
  quit 1
end

* LO settling
* hk_lo_path starts from rest, so the mean of LOP + LON over the first ten LO
* periods of the window must equal that over the last ten within 2 mV.
let lo_sum = v(xdut.lop) + v(xdut.lon)
let early_end = 50n + 10/flo
let late_start = 100n - 10/flo
meas tran lo_early avg lo_sum from=50n to=$&early_end
meas tran lo_late avg lo_sum from=$&late_start to=100n
let lo_drift_mv = 1e3*abs(lo_late - lo_early)
print lo_drift_mv
if lo_drift_mv > 2
  echo conversion: LOP + LON of hk_lo_path move by more than 2 mV across the window
  quit 1
end

meas tran ifc integ v(ifc) from=50n to=100n
meas tran ifs integ v(ifs) from=50n to=100n
meas tran ftc integ v(ftc) from=50n to=100n
meas tran fts integ v(fts) from=50n to=100n
meas tran rfc integ v(rfc) from=50n to=100n
meas tran rfs integ v(rfs) from=50n to=100n
meas tran gmc integ v(gmc) from=50n to=100n
meas tran gms integ v(gms) from=50n to=100n
meas tran xc integ v(xc) from=50n to=100n
meas tran xs integ v(xs) from=50n to=100n

* LO at the port
* The products are vectors of the control block, not B sources, so the circuit
* solved is exactly that of the other figures.
let port_lo_cos = v(port)*cos(2*pi*flo*time)
let port_lo_sin = v(port)*sin(2*pi*flo*time)
meas tran loc integ port_lo_cos from=50n to=100n
meas tran los integ port_lo_sin from=50n to=100n

let rf = sqrt(rfc^2 + rfs^2)
let gm = sqrt(gmc^2 + gms^2)
let x = sqrt(xc^2 + xs^2)
let if = sqrt(ifc^2 + ifs^2)
let gain_db = 20*log10(if/rf)
let feedthrough_db = 20*log10(sqrt(ftc^2 + fts^2)/rf)
let stage_gm_db = 20*log10(gm/rf)
let stage_cm_db = 20*log10(x/gm)
let stage_switch_db = 20*log10(if/x)
print gain_db feedthrough_db stage_gm_db stage_cm_db stage_switch_db

* The EMF holds no flo, so all of V(PORT) at flo is delivered into RS. A dead
* port would print -inf, which meets any max, so it stops the run instead.
let lo_port_v = 2/50n*sqrt(loc^2 + los^2)
if lo_port_v = 0
  echo conversion: no signal at flo on PORT
  quit 1
end
let lo_leakage_dbm = 10*log10(lo_port_v^2/(2*50)/1m)
print lo_leakage_dbm
.endc
"}
