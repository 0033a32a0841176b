v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {match bench, hokvane downconverter core} -400 -700 0 0 0.4 0.4 {}
T {Reflection at the 50 ohm port from 0.3 to 1.2 GHz in 31 points with the LO static. S11 = 2 V(PORT) - 1 for a source EMF of 1 V behind RS.} -400 -640 0 0 0.25 0.25 {}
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
C {vsource.sym} 0 300 0 0 {name=VLOP value=\{vdd\}}
C {lab_pin.sym} 0 270 0 0 {name=l30 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 0 330 0 0 {name=l31 sig_type=std_logic lab=0}
C {vsource.sym} 100 300 0 0 {name=VLON value=0}
C {lab_pin.sym} 100 270 0 0 {name=l32 sig_type=std_logic lab=LON}
C {lab_pin.sym} 100 330 0 0 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} -700 -100 0 0 {name=VRF value="dc 0 ac 1"}
C {lab_pin.sym} -700 -130 0 0 {name=l34 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -700 -70 0 0 {name=l35 sig_type=std_logic lab=0}
C {code_shown.sym} 700 200 0 0 {name=control only_toplevel=false value="
.option rshunt=1e12
.param ibcg=60u ibcs=110u
.control
set num_threads=1

* 30 MHz steps, so point 10 is 0.6 GHz
ac lin 31 0.3e9 1.2e9
let s11 = 2*v(port) - 1
let s11_curve = db(s11)
let zin = 50*v(port)/(1 - v(port))

* worst point
let s11_db = vecmax(s11_curve)
let s11_worst_ghz = vecmax((s11_curve ge s11_db)*real(frequency))/1e9

* 0.6 GHz
let f_600_ghz = real(frequency[10])/1e9
let zin_re_600 = real(zin[10])
let zin_im_600 = imag(zin[10])
let s11_db_600 = s11_curve[10]
print s11_db s11_worst_ghz f_600_ghz zin_re_600 zin_im_600 s11_db_600
.endc
"}
