v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO path bench, hokvane front end} -400 -700 0 0 0.4 0.4 {}
T {hk_lo_path driving the switch quad, whose channels sit at VCM. VDDLO ramps over 4 ns and LO2 runs at 2 flo with duty 40 % and then 60 %. The deck writes both records, and hokvane.bench.lopath reads the phase gap, high times, boost, junction bias and VDDLO current from the last 10 LO periods.} -400 -640 0 0 0.25 0.25 {}
C {hk_lo_path.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -30 0 0 {name=l1 sig_type=std_logic lab=LO2}
C {lab_pin.sym} 100 -30 0 1 {name=l2 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 100 10 0 1 {name=l3 sig_type=std_logic lab=LON}
C {lab_pin.sym} 0 -90 0 0 {name=l4 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} 0 90 0 0 {name=l5 sig_type=std_logic lab=0}
C {hk_switch_quad.sym} 400 0 0 0 {name=xquad}
C {lab_pin.sym} 320 -40 0 0 {name=l6 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 40 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 -20 0 0 {name=l8 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 320 20 0 0 {name=l9 sig_type=std_logic lab=LON}
C {lab_pin.sym} 480 -40 0 1 {name=l10 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 480 40 0 1 {name=l11 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 400 -100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 100 0 0 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} -300 200 0 0 {name=VDDLO value="pwl(0 0 4n \{vdd\})"}
C {lab_pin.sym} -300 170 0 0 {name=l14 sig_type=std_logic lab=VDDLO}
C {lab_pin.sym} -300 230 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} -200 200 0 0 {name=VDD1 value=\{vdd\}}
C {lab_pin.sym} -200 170 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 230 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} -100 200 0 0 {name=VCM1 value=\{vcm\}}
C {lab_pin.sym} -100 170 0 0 {name=l18 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 230 0 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=VLO2 value="pulse(0 \{vdd\} 0 20p 20p \{duty/(2*flo)-20p\} \{1/(2*flo)\})"}
C {lab_pin.sym} -400 170 0 0 {name=l20 sig_type=std_logic lab=LO2}
C {lab_pin.sym} -400 230 0 0 {name=l21 sig_type=std_logic lab=0}
C {code_shown.sym} 700 -300 0 0 {name=control only_toplevel=false value="
.option rshunt=1e12
.param flo=1.18e9 vcm=0.15 duty=0.5
.csparam flo_hz=\{flo\}
.csparam vddlo_v=\{vdd\}
.csparam threshold_v=\{vcm+0.25\}
.control
set num_threads=1
set filetype=binary
option klu

* setup for the post script
let periods = 10
print flo_hz vddlo_v threshold_v periods > lopath_setup.txt

* runs at 40 and 60 % duty of LO2
* VDDLO is up at 4 ns, so the last 10 LO periods (8.5 ns) start 9.5 ns
* after it. Runs with a ramp of 10 ns to 40 ns at a step of 2 ps gave the
* same figures within 0.06 ps and 0.4 mV at typical and fast. Only the last
* 12 ns are kept, which hold one period more than the post script reads.
* Each plot is destroyed once written, so that a run that fails leaves no
* time vector behind for the check of the next.
let stop = 22n
let start = 10n
alterparam duty = 0.4
reset
tran 4p $&stop $&start 4p
if vecmax(time) > stop - 1f
  write lopath_d40.raw
else
  echo lopath: the transient at 40 % duty ends early
  quit 1
end
destroy all

alterparam duty = 0.6
reset
tran 4p $&stop $&start 4p
if vecmax(time) > stop - 1f
  write lopath_d60.raw
else
  echo lopath: the transient at 60 % duty ends early
  quit 1
end
destroy all
.endc
"}
