v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {soa bench, hokvane frontend} -400 -700 0 0 0.4 0.4 {}
T {Safe-operating scan. VDD and VDDLO ramp together from 0 V in tramp with the bias currents and LO2 running at 2 flo, and the port drives pin_dbm at frf.
The transient, the saved nodes and the runs at 0.6 and 1.2 GHz are written by python3 -m hokvane.bench.soa.} -400 -640 0 0 0.25 0.25 {}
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
C {vsource.sym} -300 200 0 0 {name=VDD1 value="pwl(0 0 \{tramp\} \{vdd\})"}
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
C {vsource.sym} 100 300 0 0 {name=VDDLO1 value="pwl(0 0 \{tramp\} \{vdd\})"}
C {lab_pin.sym} 100 270 0 0 {name=l32 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 100 330 0 0 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} -700 -100 0 0 {name=VRF value="sin(0 \{vemf\} \{frf\})"}
C {lab_pin.sym} -700 -130 0 0 {name=l34 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -700 -70 0 0 {name=l35 sig_type=std_logic lab=0}
C {code_shown.sym} 700 200 0 0 {name=control only_toplevel=false value="
.option rshunt=1e12
.param frf=6e8 ibcg=60u ibcs=110u pin_dbm=0 tramp=100n duty=0.5
.param flo=\{frf-20e6\}
.param vemf=\{sqrt(400*1e-3*10**(pin_dbm/10))\}
"}
