v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsbnoise bench, hokvane downconverter core} -400 -700 0 0 0.4 0.4 {}
T {Double-sideband noise figure at IFP-IFN from transient noise, LO at frf - 20 MHz. The port noise source VPN is 4 k T0 RS at 290 K, and python3 -m hokvane.bench.dsbnoise adds a source across every element that .noise shows above its threshold.} -400 -640 0 0 0.25 0.25 {}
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
C {res.sym} -600 -100 0 0 {name=RS value=50 m=1}
C {lab_pin.sym} -600 -130 0 0 {name=l18 sig_type=std_logic lab=PN}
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
C {vsource.sym} 0 300 0 0 {name=VLOP value="dc \{vdd\} pulse(\{vdd*(1-lo_run)\} \{vdd\} 0 20p 20p \{0.5/flo-20p\} \{1/flo\})"}
C {lab_pin.sym} 0 270 0 0 {name=l30 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 0 330 0 0 {name=l31 sig_type=std_logic lab=0}
C {vsource.sym} 100 300 0 0 {name=VLON value="dc 0 pulse(\{vdd*lo_run\} 0 0 20p 20p \{0.5/flo-20p\} \{1/flo\})"}
C {lab_pin.sym} 100 270 0 0 {name=l32 sig_type=std_logic lab=LON}
C {lab_pin.sym} 100 330 0 0 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} -700 -100 0 0 {name=VRF value="dc 0 ac 1"}
C {lab_pin.sym} -700 -130 0 0 {name=l34 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -700 -70 0 0 {name=l35 sig_type=std_logic lab=0}
C {vsource.sym} -800 -100 0 0 {name=VPN value="dc 0 trrandom(2 \{noise_step\} \{noise_step/2\} \{port_na\} 0)"}
C {lab_pin.sym} -800 -130 0 0 {name=l36 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -800 -70 0 0 {name=l37 sig_type=std_logic lab=PN}
C {code_shown.sym} 700 200 0 0 {name=control only_toplevel=false value="
.option rshunt=1e12
.param frf=6e8 ibcg=60u ibcs=110u
.param flo=\{frf-20e6\}
* lo_run = 0 holds LOP at VDD and LON at 0 V in the transient too
.param lo_run=1
* VPN is held by trrandom for noise_step, at a one-sided density of
* 4 k T0 RS well below 1/noise_step. Its values change half a step off
* the LO edges, because a change that falls on an edge stops the transient
* with a timestep too small.
.param noise_step=\{1/(18*flo)\}
.param port_na=\{sqrt(4*1.380649e-23*290*50/(2*noise_step))\}
.csparam frf=\{frf\}
"}
