v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-tone bench, hokvane downconverter core} -400 -700 0 0 0.4 0.4 {}
T {IIP3 at GMP-GMN with the LO static. Two tones of pin_dbm each at frf and frf + 1 MHz. The deck writes the 1 us window, and hokvane.bench.twotone reads the tones from it.} -400 -640 0 0 0.25 0.25 {}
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
C {vsource.sym} -800 -100 0 0 {name=VRF1 value="sin(0 \{vemf\} \{frf\})"}
C {lab_pin.sym} -800 -130 0 0 {name=l18 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -800 -70 0 0 {name=l19 sig_type=std_logic lab=MID}
C {vsource.sym} -800 0 0 0 {name=VRF2 value="sin(0 \{vemf\} \{frf+1e6\})"}
C {lab_pin.sym} -800 -30 0 0 {name=l20 sig_type=std_logic lab=MID}
C {lab_pin.sym} -800 30 0 0 {name=l21 sig_type=std_logic lab=0}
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
.option rshunt=1e12 reltol=1e-4
.param frf=6e8 ibcg=60u ibcs=110u pin_dbm=-30
.param vemf=\{sqrt(400*1e-3*10**(pin_dbm/10))\}
.csparam pin_dbm=\{pin_dbm\}
.csparam tone1_hz=\{frf\}
.csparam tone2_hz=\{frf+1e6\}
.control
set num_threads=1

* window and step
* The window starts at 300 ns because the CS gate coupling (Cc into Rb)
* settles with about 55 ns, and a window from 200 ns moves the upper IM3 by 2 %.
* A step of 1/(40 f2) moved IIP3 by under 0.01 dB against 1/(160 f2).
let window_start_s = 300n
let window_s = 1u
let step = 1/(40*tone2_hz)
let save = window_start_s - 2*step
let stop = window_start_s + window_s + 2*step
option klu
tran $&step $&stop $&save $&step

* waveform and setup for the post script
* Times are written in full, because they give the weights of the tone integrals.
let vout = v(xdut.gmp) - v(xdut.gmn)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata twotone_vout.txt vout
print pin_dbm tone1_hz tone2_hz window_start_s window_s > twotone_setup.txt

* CS gate bias at the first kept time point, for bias sweeps
let vbcs_v = v(ibcs)[0]
print vbcs_v
.endc
"}
