v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noise bench, hokvane downconverter core} -400 -700 0 0 0.4 0.4 {}
T {Noise figure at GMP-GMN at frf with the LO static. The port resistor is held at 290 K, and its share is the total less a second run with it noiseless.} -400 -640 0 0 0.25 0.25 {}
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
.param frf=6e8 ibcg=60u ibcs=110u
.csparam frf=\{frf\}
.control
set num_threads=1

* output nets
* The operating point of GMP and GMN is read first, so that a missing net stops
* the run. .noise alone takes an unknown output net as a new node and gives 0 dB.
op
let gmp_dc_v = v(xdut.gmp)
let gmn_dc_v = v(xdut.gmn)
print gmp_dc_v gmn_dc_v

* port resistor at 290 K
* The port resistor is offset from the circuit temperature with dtemp, because
* ngspice 45 adds the nominal temperature in Celsius to the noise temperature of
* a resistor given temp= on its instance (temp=16.85 gives 317 K in .noise).
let offset = 16.85 - $temp
alter RS dtemp = $&offset

* all sources, then the port resistor noiseless
noise v(xdut.gmp, xdut.gmn) VRF lin 1 $&frf $&frf
set allplot = $curplot
alter RS noisy = 0
noise v(xdut.gmp, xdut.gmn) VRF lin 1 $&frf $&frf
set restplot = $curplot

* transfer from the port EMF, for the hand check
ac lin 1 $&frf $&frf
let gain = mag(v(xdut.gmp, xdut.gmn))

* noise figure
let noise_total = \{$allplot\}.onoise_spectrum^2
let noise_port = noise_total - \{$restplot\}.onoise_spectrum^2
let noise_port_hand = 4*1.380649e-23*290*50*gain^2
let port_temp_k = noise_port/(4*1.380649e-23*50*gain^2)
let gain_db = 20*log10(gain)
let nf_db = 10*log10(noise_total/noise_port)
print gain_db noise_total noise_port noise_port_hand port_temp_k nf_db
.endc
"}
