.. ----------------------------------------------------------------------------
.. soa_scan.rst    transient safe-operating scan of the downconverter core
.. ----------------------------------------------------------------------------

===============================================
Hokvane Downconverter Core, Safe-Operating Scan
===============================================

1. Design
=========

The soa bench holds the row soa_margin (soa.margin_mv, at least 0 mV). It
drives the core through a supply ramp and a 0 dBm tone and finds, for every
MOS device, the largest absolute voltage between each pair of its terminals
over the transient. The margin of a pair is its rating less that voltage,
and soa.margin_mv is the least margin over every device, pair and run.

The bench is a command bench of signoff (``command = "python3 -m
hokvane.bench.soa"``, ``cell = "hk_downconverter"``), so signoff runs it once
for each corner and sample, from the project's root, with its own header and
netlist. The scan takes the following steps.

- It reads the ratings of sg13_lv_nmos and sg13_lv_pmos from the kit's model
  files at run time (section 2).
- It reads the netlist that signoff gives it ($SIGNOFF_NETLIST), walks the
  core from hk_downconverter down and lists every instance of sg13_lv_nmos
  and sg13_lv_pmos with its four nodes, named as ngspice saves them. The
  same code reads the schematic netlist, whose devices sit in subcircuits
  (xdut.x7.xmmdp1), and the extracted view, which is flat and holds arrays
  with m = N (xdut.x53). The extracted devices are renumbered by signoff, so
  the list always comes from the netlist of the run.
- It writes one deck for each run around build/benches/soa.spice (the
  xschem testbench benches/soa.sch), with the header and the netlist
  included and a `.save` of exactly the nodes of the list, runs ngspice in
  $SIGNOFF_DIR and reads the binary waveform that each run writes.
- It prints the five least margins, one line for each device, and the
  figures.

An instance that the scan cannot resolve (a cell that is neither in the
netlist nor a device that it knows, a device line with the wrong number of
nodes, an element other than R, C, L or X) stops the scan with an error.
It does not skip the instance.

2. Ratings
==========

The MOS ratings are taken from the model cards that the kit's device
subcircuits use. The subcircuits sg13_lv_nmos and sg13_lv_pmos of the
SG13G2_dev model library (PSP 103.6) place the model cards
sg13g2_lv_nmos_psp and sg13g2_lv_nmos_psp_rf, and sg13g2_lv_pmos_psp and
sg13g2_lv_pmos_psp_rf. Each card carries the six parameters below, and the
least value over the cards of a device is its rating. The values read by
the scan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 14 14 44

   * - Pair
     - Parameter
     - NMOS
     - PMOS
     - Source
   * - VGS
     - VGS_MAX
     - 1.6 V
     - 1.6 V
     - model cards
   * - VGD
     - VGD_MAX
     - 1.6 V
     - 1.6 V
     - model cards
   * - VGB
     - VGB_MAX
     - 1.6 V
     - 1.6 V
     - model cards
   * - VDS
     - VDS_MAX, stated maximum
     - 1.5 V
     - 1.5 V
     - model cards (1.6 V) and the group header (1.5 V)
   * - VDB
     - VDB_MAX
     - 1.6 V
     - 1.6 V
     - model cards
   * - VSB
     - VSB_MAX
     - 1.6 V
     - 1.6 V
     - model cards

The header of each group Low Voltage (lv) MOS Transistors in the
parameter library states a maximum drain-source voltage of 1.5 V, while
VDS_MAX (1.6 V) is the threshold of the model's own warning, so VDS is held
to the stated 1.5 V as the rating of the device. The scan fails when the
library, a subcircuit, a model card, one of the six parameters or the
stated maximum cannot be found.

The passive ratings are taken from the SG13G2 Process Specification,
Rev. 1.2, chapter 2 (Process Control Parameters). The scan prints their
margins as information, and no row holds them.

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 42

   * - Device
     - Parameter
     - Rating
     - Source
   * - cap_cmim
     - BVMIM
     - 15 V
     - section 2.12 (MIM Capacitor), the minimum (target 23 V)
   * - rppd
     - IMRPPD
     - 1.2 mA/um
     - section 2.8 (Rppd), the maximum, for 11 years at 105 C

The scan also knows rhigh, which the LO path uses, as a resistor and holds
no rating for it. The cap_cmim figure is the largest voltage between the
two terminals of any array. The rppd figure is the largest body current of any segment over its
drawn width, read as the output ibody of the kit's r3_cmc device inside
each rppd (the current of one segment, also in an array with m > 1). The
rating is a lifetime figure for a steady current, and the scan compares the
peak of the transient with it, which is the harsher reading.

3. Stimulus
===========

The testbench reuses the sources, the balun and the load of every bench
of the core (benches/README.md). Its parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Definition
   * - VDD
     - pwl from 0 V to the corner's VDD in tramp = 100 ns, then held
       (0.90 V typical, 0.81 V slow and slow_lowres, 0.99 V fast)
   * - Bias
     - ideal currents from VDD into IBCG (60 uA) and IBCS (115 uA) from 0 s
   * - LO
     - LOP and LON from 0 V to the corner's VDD, 20 ps edges, 50 % duty,
       at frf - 20 MHz, running from 0 s
   * - RF
     - 0 dBm available power (EMF amplitude 0.632 V) at frf through RS = 50 ohm
       and the ideal 1:2 balun, from 0 s
   * - IF load
     - 1 pF from each IF output to VSS and 10 kohm between IFP and IFN
   * - VCM
     - open, the divider of hk_bias sets it

The LO swings to the full VDD of the corner from the start of the ramp,
which is the harsher case for a LO buffer on another supply. Note that the
scan checks that v(vdd) starts at 0 V and holds SIGNOFF_VDD within 1 mV
after 100 ns, so every corner runs at its own VDD.

The scan runs the deck twice. Each transient has a fixed step, given as
both the print step and the largest step, `option klu` ahead of `tran`
and `set num_threads=1`.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Run
     - frf
     - LO
     - Step
     - Length
   * - rf0g6
     - 0.6 GHz
     - 0.58 GHz
     - 20 ps
     - 500 ns
   * - rf1g2
     - 1.2 GHz
     - 1.18 GHz
     - 10 ps
     - 500 ns

The steps give about 80 points in an RF period. On the schematic at fast,
rf0g6 with 20 ps read the five worst values within 0.16 mV of a 5 ps run,
and rf1g2 with 10 ps within 0.3 mV (scratch runs of the scan's own decks in
plain ngspice, not kept in the repository).

The length is set by settling. The CS gate coupling (Cc into Rb, a time
constant of about 55 ns) settles within about 1 mV by 300 ns. The 0 dBm tone
also pulls the common mode of the ring (XP, XN and the IF nodes) down
through Rm, and that settles with a time constant of about 85 ns, so the
worst VDS of the IF dummies still grows after 300 ns. On the extracted core
at fast, runs to 600 ns read the least margin 1.0 mV lower than at 500 ns
at 0.6 GHz and 0.7 mV lower at 1.2 GHz, and 500 ns is kept as the length
with that residue. The largest gate voltage of M3 falls at the end of the
ramp (100.6 ns), where its gate overshoots through Cc.

The scan of hk_frontend runs the same code on a testbench of its own,
benches/soa_frontend.sch, as the command ``python3 -m hokvane.bench.soa
--bench build/benches/soa_frontend.spice --cell hk_frontend --supply
vddlo``. VDDLO has its own source with the ramp of VDD, and LO2 runs from
0 V to the corner's VDD at 2 flo with 50 % duty from 0 s, so LOP and LON
come from hk_lo_path. The runs, steps and length are those of the core.
Each net named by ``--supply`` is saved and checked like VDD, so a deck
whose VDDLO does not ramp with VDD stops the scan.

4. Results
==========

The figures below were made with the commands below, after `make views`.

.. code-block:: sh

   taskset -c 4-7 signoff sim signoff/downconverter.toml soa \
       --corner typical,slow,slow_lowres,fast --samples 0 -j 2 --out build/studies/soa
   taskset -c 4-7 signoff sim signoff/downconverter.toml soa --schematic \
       --corner typical,slow,slow_lowres,fast --samples 0 -j 1 --out build/studies/soa_schematic

The row is met at every corner, on the extracted core and on the schematic.
The whole signoff run (`signoff run signoff/downconverter.toml -j 3`) gave
the same four values on the extracted core, 349.743 mV at fast being the
least. The least margins per corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Extracted
     - Set by
     - Schematic
     - Set by
   * - typical
     - 408.9 mV
     - M3 of half x1, VGB, rf0g6
     - 385.2 mV
     - M3 of half x2, VGS, rf1g2
   * - slow
     - 424.4 mV
     - M3 of half x1, VGB, rf0g6
     - 398.7 mV
     - M3 of half x2, VGS, rf0g6
   * - slow_lowres
     - 463.8 mV
     - M3 of half x1, VGB, rf0g6
     - 442.9 mV
     - M3 of half x2, VGS, rf1g2
   * - fast
     - 349.7 mV
     - MDP1 (IFP dummy), VDS, rf0g6
     - 303.1 mV
     - MDP1 (IFP dummy), VDS, rf0g6

The extracted view holds 40 MOS devices against 26 in the schematic. The
view keeps the finger on the piece that carries a net's own name as a
device of its own and leaves dummies apart (layout document of the core,
section 5), so M3 of half x1 appears as X39 and X10. In the view drain and
source are in net order, and the source and bulk of M3 are two pieces of
VSS, so its worst pair reads VGB there and VGS in the schematic. The
schematic of the extracted devices below is taken from their nets (a gate
on x1_g3 is M3 of half x1).

The five least margins on the extracted core, one line for each device,
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 8 12 12 14

   * - Corner
     - Device
     - In the schematic
     - Pair
     - Worst
     - Margin
     - Run
   * - typical
     - X39
     - M3, half x1
     - VGB
     - 1.1911 V
     - 408.9 mV
     - rf0g6
   * -
     - X10
     - M3, half x1
     - VGB
     - 1.1911 V
     - 408.9 mV
     - rf0g6
   * -
     - X22
     - M3, half x2
     - VGB
     - 1.1875 V
     - 412.5 mV
     - rf0g6
   * -
     - X15
     - M3, half x2
     - VGB
     - 1.1875 V
     - 412.5 mV
     - rf0g6
   * -
     - X53
     - MDP1, IFP dummy of the quad
     - VDS
     - 1.0384 V
     - 461.6 mV
     - rf0g6
   * - slow
     - X10
     - M3, half x1
     - VGB
     - 1.1756 V
     - 424.4 mV
     - rf0g6
   * -
     - X39
     - M3, half x1
     - VGB
     - 1.1756 V
     - 424.4 mV
     - rf0g6
   * -
     - X22
     - M3, half x2
     - VGB
     - 1.1725 V
     - 427.5 mV
     - rf0g6
   * -
     - X15
     - M3, half x2
     - VGB
     - 1.1725 V
     - 427.5 mV
     - rf0g6
   * -
     - X53
     - MDP1, IFP dummy of the quad
     - VDS
     - 0.9271 V
     - 572.9 mV
     - rf0g6
   * - slow_lowres
     - X10
     - M3, half x1
     - VGB
     - 1.1362 V
     - 463.8 mV
     - rf0g6
   * -
     - X39
     - M3, half x1
     - VGB
     - 1.1362 V
     - 463.8 mV
     - rf0g6
   * -
     - X15
     - M3, half x2
     - VGB
     - 1.1329 V
     - 467.1 mV
     - rf0g6
   * -
     - X22
     - M3, half x2
     - VGB
     - 1.1329 V
     - 467.1 mV
     - rf0g6
   * -
     - X53
     - MDP1, IFP dummy of the quad
     - VDS
     - 0.9371 V
     - 562.9 mV
     - rf0g6
   * - fast
     - X53
     - MDP1, IFP dummy of the quad
     - VDS
     - 1.1503 V
     - 349.7 mV
     - rf0g6
   * -
     - X66
     - MDP2, IFN dummy of the quad
     - VDS
     - 1.1478 V
     - 352.2 mV
     - rf0g6
   * -
     - X10
     - M3, half x1
     - VGB
     - 1.2012 V
     - 398.8 mV
     - rf0g6
   * -
     - X39
     - M3, half x1
     - VGB
     - 1.2012 V
     - 398.8 mV
     - rf0g6
   * -
     - X22
     - M3, half x2
     - VGB
     - 1.1971 V
     - 402.9 mV
     - rf0g6

The five least margins on the schematic are listed below, with the device
names of signoff's schematic netlist.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 12 12 14

   * - Corner
     - Device
     - Pair
     - Worst
     - Margin
     - Run
   * - typical
     - xdut.x2.x7.xmm3
     - VGS
     - 1.2148 V
     - 385.2 mV
     - rf1g2
   * -
     - xdut.x1.x7.xmm3
     - VGS
     - 1.2140 V
     - 386.0 mV
     - rf1g2
   * -
     - xdut.x7.xmmdp2
     - VDS
     - 1.0823 V
     - 417.7 mV
     - rf0g6
   * -
     - xdut.x7.xmmdp1
     - VDS
     - 1.0817 V
     - 418.3 mV
     - rf0g6
   * -
     - xdut.x7.xmmn2
     - VGD
     - 1.0846 V
     - 515.4 mV
     - rf0g6
   * - slow
     - xdut.x2.x7.xmm3
     - VGS
     - 1.2013 V
     - 398.7 mV
     - rf0g6
   * -
     - xdut.x1.x7.xmm3
     - VGS
     - 1.2004 V
     - 399.6 mV
     - rf0g6
   * -
     - xdut.x7.xmmdp2
     - VDS
     - 0.9689 V
     - 531.1 mV
     - rf0g6
   * -
     - xdut.x7.xmmdp1
     - VDS
     - 0.9680 V
     - 532.0 mV
     - rf0g6
   * -
     - xdut.x7.xmmn3
     - VGD
     - 0.9719 V
     - 628.1 mV
     - rf0g6
   * - slow_lowres
     - xdut.x2.x7.xmm3
     - VGS
     - 1.1571 V
     - 442.9 mV
     - rf1g2
   * -
     - xdut.x1.x7.xmm3
     - VGS
     - 1.1563 V
     - 443.7 mV
     - rf1g2
   * -
     - xdut.x7.xmmdp2
     - VDS
     - 0.9781 V
     - 521.9 mV
     - rf0g6
   * -
     - xdut.x7.xmmdp1
     - VDS
     - 0.9779 V
     - 522.1 mV
     - rf0g6
   * -
     - xdut.x7.xmmn2
     - VGD
     - 0.9812 V
     - 618.8 mV
     - rf0g6
   * - fast
     - xdut.x7.xmmdp1
     - VDS
     - 1.1969 V
     - 303.1 mV
     - rf0g6
   * -
     - xdut.x7.xmmdp2
     - VDS
     - 1.1966 V
     - 303.4 mV
     - rf0g6
   * -
     - xdut.x2.x7.xmm3
     - VGS
     - 1.2262 V
     - 373.8 mV
     - rf1g2
   * -
     - xdut.x1.x7.xmm3
     - VGS
     - 1.2253 V
     - 374.7 mV
     - rf1g2
   * -
     - xdut.x7.xmmn1
     - VGD
     - 1.1988 V
     - 401.2 mV
     - rf0g6

Two stresses set the margin. The gate of M3 is coupled through Cc to V1,
the drain of the CG device, which rises with VDD while Rb holds the gate to
VBCS, so the gate overshoots to about 1.2 V at the end of the ramp. The IF
nodes swing below VSS with the 0 dBm tone, which takes the IF dummy PMOS
devices (gate, source and bulk on VDD) past VDD in VDS. The dummies lead at
fast, where VDD is highest. The schematic reads 21 to 47 mV less margin
than the extracted core. At fast its IF dummies reach 1.197 V in VDS
against 1.150 V in the view.

The passive figures on the extracted core are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - cmim_margin_v
     - rppd_margin_ma_um
     - Largest rppd density
     - Segment
   * - typical
     - 14.354 V
     - 0.330 mA/um
     - 0.870 mA/um
     - X54, R1 of half x1
   * - slow
     - 14.347 V
     - 0.461 mA/um
     - 0.739 mA/um
     - X54, R1 of half x1
   * - slow_lowres
     - 14.330 V
     - 0.321 mA/um
     - 0.879 mA/um
     - X54, R1 of half x1
   * - fast
     - 14.355 V
     - 0.175 mA/um
     - 1.025 mA/um
     - X54, R1 of half x1

The largest cap_cmim voltage is 0.67 V (Cc of a half). The rppd figure is
the peak of R1 with the 0 dBm tone on top of its bias. Its mean over the
last IF period at fast is about 0.49 mA/um (0.98 mA in each 2 um segment).

One run of the scan takes 147 s to 158 s on the extracted core (51 s to
60 s for rf0g6 and 95 s to 103 s for rf1g2) and 52 s to 60 s on the
schematic, with three simulations at once on four cores. The sim of the
four corners of the extracted core with -j 2 took 5 min 18 s.

The scan of hk_frontend ran on its schematic with hk_lo_path of the branch
lopath (commit 6a2423b), 114 devices, with the command below.

.. code-block:: sh

   signoff sim signoff/frontend.toml soa --schematic \
       --corner typical,slow,slow_lowres,fast -j 2 --out build/try_soa

The row is met at every corner. The least margins are listed below, each
set in run rf0g6 by a switch of the quad whose gate takes a boosted LO
phase and whose drain is a switch node under VSS.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Margin
     - Device
     - Pair
     - Worst
   * - typical
     - 192.7 mV
     - xdut.xcore.x7.xmmn1
     - VGD
     - 1.4073 V
   * - slow
     - 254.6 mV
     - xdut.xcore.x7.xmmn4
     - VGD
     - 1.3454 V
   * - slow_lowres
     - 307.3 mV
     - xdut.xcore.x7.xmmn2
     - VGS
     - 1.2927 V
   * - fast
     - 137.4 mV
     - xdut.xcore.x7.xmmn4
     - VGD
     - 1.4626 V

Note that the divider of that hk_lo_path does not toggle at slow and
slow_lowres with LO2 at 2.36 GHz (doc/benches_conversion.rst, section 5),
so run rf1g2 at those corners holds both LO phases high. The four corners
took 8 min 7 s with -j 2, about 4 min of simulation for each corner.

5. Figures and Input Checks
===========================

The scan prints the figures below. Every other line that it prints starts
with ``soa:`` and holds no equals sign, so signoff reads no figure from it.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Figure
     - Unit
     - Definition
   * - margin_mv
     - mV
     - least of rating less largest absolute pair voltage, row soa_margin
   * - devices
     -
     - number of MOS devices scanned
   * - cmim_margin_v
     - V
     - BVMIM less the largest cap_cmim voltage
   * - rppd_margin_ma_um
     - mA/um
     - IMRPPD less the largest rppd body current over the segment width

The scan exits with status 1, prints no figure and names the cause on any
of the failures below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Failure
   * - environment
     - SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_VDD not set, PDK_ROOT not set or no such kit
   * - ratings
     - a library, subcircuit, model card, rating parameter or stated maximum VDS not found
   * - netlist
     - no netlist, no hk_downconverter, no or two instances of it in the bench, an unresolved instance or element, an empty subcircuit, a garbled line
   * - bench deck
     - no title line, or a .control block of its own
   * - simulation
     - ngspice missing, a status other than 0, a line of the log starting with Error, ERROR or "Warning from checkvalid", a step that is too small, more than 20 minutes
   * - waveform
     - no file, not a binary raw file, a garbled header or count, too few bytes, non-finite values, time not increasing
   * - run
     - time not from 0 to 500 ns, a step above the run's step, VDD or a net of --supply not ramped to SIGNOFF_VDD, a device node or rppd current not in the waveform

6. Tests
========

tests/test_soa.py holds the short tests below, with inputs in
tests/cases/soa (listed in its README).

- A VDS 1 mV over its 1.5 V rating gives -1 mV and 1 mV under gives +1 mV.
- Unequal worst values on two devices, and on two runs, give the right
  device and run in both orders.
- A missing waveform, a garbled variable line, a garbled point count, a
  truncated waveform, a device node missing from the waveform, a device
  line with three nodes, an unknown cell, an unknown element, an empty
  subcircuit and a missing rating each fail.
- The ratings read from the kit are those of section 2, and case libraries
  show that the least card and the stated maximum are taken.
- A flat case in the form of the extracted view and a hierarchical case in
  the form of the schematic resolve to the expected nodes.
- In a case of hk_frontend read with the kit's ratings, the pull-down
  NMOS of a booster at a VDS of 1.51 V reads -10 mV and fails, and the IF
  dummy PMOS of the quad at 1.49 V reads +10 mV, in both orders (design
  review, finding 14). The case also resolves the nodes of hk_lo_path.
- A VDDLO that is named by ``--supply`` and does not ramp, or is missing
  from the waveform, fails the run.

The hand figure is taken with the RF source off (pin_dbm = -200), where
the IF nodes settle at VCM = VDD/6 of the divider. The dummy PMOS MDP1 of
the quad has its drain on IFP and gate, source and bulk on VDD, so its VDS
is VDD/6 - VDD = -0.75 V at 0.9 V. The NMOS switch MN1 (XP to IFP, gate
LOP) has VGS = VDD - VCM = 0.75 V while LOP is high. The test runs the
scan's deck for 800 ns on a copy of the bench and its own copy of the
core, at typical and 0.9 V, because the ring common mode needs about
800 ns to settle without the tone. Over the last 50 ns the scan read
VDS = -0.7494 V for MDP1 (worst 0.7503 V) and VGS = 0.7493 V for MN1 with
LOP high, with a mean VDS magnitude under 0.1 mV. A drain read as the
source, or a gate read as the drain, would be off by 0.75 V or more. Over the whole run the
worst VDS of MDP1 is 0.802 V, at the end of the ramp, where VDD is up and
the IF common mode still lags.

The test of a boosted supply runs the scan command on the same copies with
a header at VDD = 1.8 V, the level that a clock booster of the next release
could reach, and requires a negative margin. It gave margin_mv = -617.3 mV,
set by MDP1 in VDS (2.117 V, run rf0g6), in 53 s. A command that meets a
failing simulation (a header that names no library) must exit non-zero.
Both tests need ngspice and fail when it is not on PATH.

7. ngspice's Own SOA Warnings
=============================

The kit's model cards carry the ratings and a switch SWSOA, which the
model library sets to 0. The study deck benches/studies/soa_warnings.spice
(`make study-soa-warnings`, ngspice 45 and the kit's PSP model) drives one
NMOS and one PMOS past their ratings. What was seen is listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Warnings printed
   * - kit as shipped (SWSOA = 0), VDS 2.0 V
     - none
   * - swsoa = 1, VDS 2.0 V
     - 16, "Vds=2 has exceeded Vds_max=1.6" and the same for Vdb, for both devices
   * - swsoa = 1, VDS 1.55 V
     - none, though over the stated 1.5 V
   * - swsoa = 1, VDS 1.55 V, VGS 1.7 V
     - 16, for Vgs and Vgb
   * - swsoa = 1, transient, VDS pulsed from 1.2 V to 2.0 V for 1 ns
     - 976

With the kit as shipped the warnings never fire. With swsoa = 1 they fire
at VDS_MAX and not at the stated 1.5 V, once for each Newton iteration
and time point. Each line starts with "OSDI(debug)", so a signoff run is
not voided by them. The scan is the check, and the warnings are only a
second opinion.
