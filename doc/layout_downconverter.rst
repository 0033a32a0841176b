.. ----------------------------------------------------------------------------
.. layout_downconverter.rst    layout of the core hk_downconverter
.. ----------------------------------------------------------------------------

==========================================
Hokvane Downconverter Core, Core Layout
==========================================

1. Design
=========

hk_downconverter is drawn by hokvane/layout/downconverter.py from the cells
of its schematic, placed as instances: two hk_gm_half (the second mirrored),
two hk_cmim_array_4p (Cm), two hk_rppd_10k (Rm), hk_switch_quad and hk_bias.
The core adds only wires and kit vias. It is 175.33 um by 161.07 um, and its
bounding box of 28,240 um2 meets the active area row (at most 30,000 um2).

.. image:: img/hk_downconverter.png
   :width: 100%

The picture is written from the GDS by `make layout-plot`. The core is
built in three rows from the pad side up:

- The two halves abut at their bias edge, where their VBCG, VBCS and VBP
  tracks meet. RF faces the bottom edge and GM the top.
- The two Cm lie above the halves, with the switch quad between them and an
  Rm under the inner edge of each. The quad and the Cm are symmetric about
  the axis midway between the XP and XN spines of the quad (x = 89.405 um),
  so XP and XN are mirror images. The halves abut 8.085 um left of that axis,
  where three Metal3 columns take the bias nets of the halves up past the quad.
  The left Cm sheet ends 0.2 um short of the first of these columns.
- A channel of six Metal4 tracks (VSS, IFP, IFN, VSS, LOP, LON) lies above
  the Cm, and hk_bias above it, with the LO columns to its right.

The top plate of each Cm faces GM, as in the schematic, and leaves its plate
on a TopMetal1 tongue down to a pad on the GM port of its half. The bottom
plate (the Metal5 sheet) faces XP or XN, which is driven from the low
impedance of the switches, so it takes the larger stray capacitance.

2. Pins
=======

The pins are labelled in the top cell, one edge for each function.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 48

   * - Pin
     - Edge
     - Metal
     - Place
   * - RFP, RFN
     - bottom
     - Metal4
     - RF port of each half, 3.0 um wide
   * - IBCG, IBCS, VCM
     - left
     - Metal4
     - buses of hk_bias, run out to the edge
   * - VDD, VSS
     - left
     - Metal2
     - left ends of the VDD and VSS rails of the halves
   * - LOP, LON
     - top
     - Metal3
     - columns from the LO tracks, 1.0 um wide
   * - IFP, IFN
     - right
     - Metal4
     - right ends of the IF tracks

VDD and VSS are pinned on the rails alone. A first draw also pinned them on
the supply buses of hk_bias, and the extraction then took the bias pin as
the supply node, so the 6.4 mA of the halves flowed through the 0.8 um
left-edge column: GM sat 109 mV above the schematic and the noise figure at
typical was 4.81 dB. With the rails as the only pins, GM sits 32 mV below the
schematic at typical and the noise figure is 4.09 dB.

3. Routing
==========

XP, XN, IF and LO leave the quad on its Metal3 spines (section 6.1). XP and
XN run down to their Metal4 tracks, which are mirror images 2.0 um wide.
Each track takes the MINUS end of its Rm and ends under its Cm sheet, into
which Via4 tap it. The XP track crosses the three bias columns and the XN
track crosses nothing. IF and LO run up to the channel, IFN from both of its
spines. IFP and IFN run right to the right edge, and LOP and LON run right
to their columns in row 3 and up to the top edge. The LO spines lie at the
right of the quad, away from the bias columns on its left.

The LO pair is kept away from RF and GM as below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Between
     - Spacing or shield
   * - LO spines and the top plate of Cm (GMN)
     - 4.2 um, the quad's own spacing to the sheet gap and the plate inset
   * - LO tracks and the Cm row
     - 5.8 um, with the VSS track and the IF pair under a second VSS track
   * - LO and RF
     - over 80 um, RF leaves the bottom edge
   * - LO and IF tracks
     - a VSS track between them; IFP and IFN cross the LO spines on Metal4 (four crossings of 0.6 um by 0.8 um)

The halves draw their 8.8 mA at the fast corner through the rails, whose
pins lie at the left edge. Each rail is 3.0 um of Metal1 and Metal2 (9 mA at
the ratings of the half's layout document, section 3), and Metal3 is added
over both rails on the left, where the whole current flows (15 mA), up to
0.6 um short of the first Metal3 column of the left half on each rail (the
GM column on VDD, the RF column on VSS). The generator finds that column in
the half, so a half with other sizes keeps M3.b. The rail vias of the half stay
0.12 um off its sides, so the vias of two halves that abut keep V1.b.
hk_bias, the quad and the Rm carry no more than 0.3 mA of supply current. Their
supplies come from the rails over the left-edge columns (VSS 0.8 um, VDD 1.6 um),
the two VSS tracks of the channel and Metal2 straps on the rings.

4. Checks
=========

The whole signoff run holds the core's layout: drc, lvs and pex pass for
hk_downconverter, and every row of the specification runs on its extracted
netlist. LVS flattens the core and matches Magic's extraction with the
schematic netlist. The guard-ring check (`make guardring`) reports 1206
gates and 56 rppd bodies enclosed, worst distance 9.13 um.

The rows do not run on Magic's netlist itself, which holds 1306 MOS fingers,
7161 wire resistors and 1162 capacitors, and takes about 4 minutes for one
conversion transient and 14 for one two-tone transient. They run on its
finger-merged view (section 5), which signoff takes through `extracted =
"$core_extracted"`. signoff checks that view against the schematic (device
sizes included, 91 devices and 11 ports) and that it holds at least half of
Magic's capacitance (it holds all of it, 1948 fF).

5. Finger-Merged View
=====================

`make reduced` runs `signoff extract` for Magic's netlist of the core
(build/extracted) and `python3 -m hokvane.reduce`, which writes the view
(build/reduced/hk_downconverter.spice). The view is made as below.

- Fingers of one model and size whose terminals lie on the same nets are one
  array. Drain and source are put in net order, with their areas and
  perimeters, because the fingers of a row alternate. The pieces of wire
  that an array's fingers sit on are joined, net by net, and the array is
  written once with m = fingers. Pieces of two different nets are never
  joined.
- A finger on the piece that carries its net's own name stays a device of
  its own on that piece, so a probe of the net (v(xdut.gmp)) reads where it
  reads in Magic's netlist. On GMP that piece is one finger's drain, 13 ohm
  from the rest of the net.
- A dummy with every terminal on one net carries no current, and its pieces
  are left apart, because joining them would short the supply rail across
  the core.
- Joining the pieces shorts the wire between the fingers. Each joined
  cluster is therefore fed through one more resistor, the difference between
  the resistance that the fingers see with equal currents (the mean voltage
  of their pieces for 1 A shared equally, with the other terminals and pins
  of the net at 0 V) and the resistance of the joined cluster. tests/
  test_reduce.py checks the four values of a small case against a hand
  calculation.
- Every other resistor and every capacitor is kept. Capacitors between two
  pieces of one cluster would join one node to itself and are dropped; on
  the core there are none.

On the core the view holds 82 devices, 2767 resistors (66 of them ahead of
joined clusters) and 896 capacitors with the whole 1948.5 fF of Magic's
netlist. The resistors added are 0.16 ohm or less, apart from two of about
0.5 ohm on the PMOS of the quad (an LOP gate and an XN drain) and three of 3
to 4 ohm on the sources of the replicas in hk_bias, which carry 60 to
120 uA.

The table compares the two netlists at the corner where each row is least,
from `make study-core-views` (one run each, 2026-12-23, on the sources of
the datasheet's run, on two cores with the transients one at a time).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 14 20

   * - Figure, corner
     - Magic
     - View
     - Change
     - Time, Magic / view
   * - noise_figure, typical
     - 4.090 dB
     - 4.079 dB
     - -0.011 dB
     -
   * - noise_figure, slow
     - 4.666 dB
     - 4.653 dB
     - -0.012 dB
     -
   * - noise_figure, slow_lowres
     - 5.020 dB
     - 5.006 dB
     - -0.014 dB
     -
   * - noise_figure, fast
     - 3.435 dB
     - 3.424 dB
     - -0.010 dB
     -
   * - s11, four corners
     - -13.940 to -12.428 dB
     - -13.946 to -12.432 dB
     - -0.006 dB at most
     -
   * - conversion_gain, slow_lowres, 1.2 GHz
     - 5.440 dB
     - 5.449 dB
     - +0.009 dB
     - 250 s / 15 s
   * - rf_feedthrough, slow_lowres, 1.2 GHz
     - -37.61 dB
     - -37.64 dB
     - -0.03 dB
     -
   * - supply_current, fast
     - 9.242 mA
     - 9.245 mA
     - +0.003 mA
     -
   * - pmos_ring_conversion, slow_lowres
     - 7.166 dB
     - 7.170 dB
     - +0.003 dB
     - 468 s / 26 s
   * - iip3, slow
     - -4.233 dBm
     - -4.196 dBm
     - +0.037 dB
     - 820 s / 51 s

Magic places each coupling capacitor on one piece of its net, and two
extractions of one GDS place some of them on other pieces. The view follows,
so two whole runs on the same sources differed by up to 0.06 dB
(iip3_mismatch_slow -7.25 and -7.31 dBm at its worst sample, the noise
figure at slow_lowres 5.010 and 5.006 dB).

The view reads the noise figure 0.010 to 0.014 dB low. On an earlier
extraction its DC at GMP and GMN lay within 0.11 mV of Magic's, and its
output noise 0.2 % under it, at slow_lowres. Earlier forms of the view showed where the differences came
from. Joining every piece, the probe's included, read 4.872 dB there,
because the 13 ohm strip between the probed drain and the rest of GMP
holds 2.7 % of the output noise in Magic's netlist. Keeping the probe's
piece but joining without the added resistors read 5.006 dB with GMP 1.4 mV
high, from the IR drop of the CS sources that the joined rail lost.

6. Rows after Extraction
========================

The whole signoff run holds every row to the view of the extracted core at
the four corners, and the mismatch rows to it in their samples. The worst
figures are below, and doc/downconverter.rst gives every row at every
corner next to the schematic. The figures are from the whole signoff run that
made the table of doc/downconverter.rst, that of commit 4ca030d on eight
cores (2026-12-24), with Cc1 at 4 pF, Cc2 at 2 pF and IBCS at 110 uA
(section 8) and the balanced switch quad (section 6.1).

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Row (limit)
     - Worst point
     - Figure
     - Margin
   * - conversion_gain (at least 6 dB)
     - slow_lowres, 1.2 GHz
     - 6.50 dB
     - 0.50 dB
   * -
     - slow, 1.2 GHz
     - 6.86 dB
     - 0.86 dB
   * - rf_feedthrough (at most -30 dB)
     - fast, 1.2 GHz
     - -61.78 dB
     - 31.78 dB
   * - noise_figure (at most 5 dB)
     - slow_lowres
     - 4.78 dB
     - 0.22 dB
   * - iip3 (at least -8 dBm)
     - slow
     - -3.15 dBm
     - 4.85 dB
   * - s11 (at most -10 dB)
     - slow
     - -12.05 dB
     - 2.05 dB
   * - supply_current (at most 10 mA)
     - fast
     - 9.05 mA
     - 0.95 mA
   * - active_area (at most 30,000 um2)
     - bounding box
     - 28,240 um2
     - 1,760 um2
   * - soa_margin (at least 0 mV)
     - fast
     - 340.2 mV
     - 340.2 mV
   * - noise_figure_mismatch (10 samples)
     - typical, sample 9
     - 4.01 dB
     - 0.99 dB
   * - iip3_mismatch (10 samples)
     - typical, sample 7
     - -0.49 dBm
     - 7.51 dB
   * - iip3_mismatch_slow (10 samples)
     - slow, sample 7
     - -6.84 dBm
     - 1.16 dB
   * - pmos_ring_conversion (at least 0 dB)
     - slow_lowres
     - 8.45 dB
     - 8.45 dB
   * - noise_figure_mismatch_slow_lowres (10 samples, the project's own)
     - slow_lowres, sample 9
     - 4.86 dB
     - 0.14 dB

The planted faults run on the extracted core as well. Each layout fault
patches the generator and the schematic alike, and `make views` rebuilds
the GDS, Magic's netlist and the view from the patched sources. With the
balanced quad the patched trees of all four layout faults pass drc and lvs
(layout document of the half, section 9). The figures below are from the
same whole signoff run.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Fault
     - Patch
     - Extracted core
   * - cg_width_halved
     - M1 60 of 120 fingers
     - caught by s11, -8.91 dB at slow
   * - cs_ratio_off_kappa
     - M3 4 of 28 fingers, M2 220
     - caught by noise_figure, 5.34 to 6.70 dB over the four corners
   * - switch_gate_open
     - no Via2 from the LOP spine to the gate bar of S1's NMOS
     - listed miss, conversion_gain 6.02 dB at slow_lowres and 1.2 GHz
       (0.48 dB under the core without the fault)
   * - switch_gate_open_feedthrough
     - the same patch
     - caught by rf_feedthrough, +0.88 dB at fast, 0.3 GHz
   * - pmos_gate_phase_swapped
     - PMOS gates on the NMOS phase
     - caught by pmos_ring_conversion, -200 dB

An open NMOS gate costs one IF node one of its two paths, 0.48 dB here,
while the core keeps 0.50 dB of margin at slow_lowres and 1.2 GHz. With
the 4 pF Cc1 and the first quad the entry was caught by 0.07 dB (5.93 dB
at that point, commit 028b263), and the balanced quad, which adds 0.07 dB
of gain, turned it into a miss. The design is not weakened to catch it.
It stands in signoff/pending as a listed miss, and
switch_gate_open_feedthrough catches the same patch at every corner and
frequency (design review, finding 4).

6.1 Balance of the Switch Quad
------------------------------

A balanced ring passes almost none of the RF to the IF, because each IF
node couples to XP and XN alike. The first quad ran its Metal2 tracks
IFP, XP, XN in the IFP rows and XP, XN, IFN in the IFN rows, and its Metal3
spines IFP, XP, XN, IFN. Each IF track lay 0.30 um from the track of its
own X node and from no track of the other, so rf_feedthrough on the
extracted core read -34 to -35 dB against -57 to -67 dB on the schematic.

Each row of hk_switch_quad now runs its tracks XP, IF, XN from the bottom
up, so every IF track has XP and XN at 0.30 um on its two sides. The spines
run IFN, XP, IFP, XN, IFN, LON, LOP from the left at a 1.62 um pitch over
the full height of both arrays, so each IF spine has one XP and one XN
spine beside it (IFN takes two spines). The orders are inputs of the array
generator (track_order and spine_order of ArraySpec) that only the quad
sets, and the GDS of every other array is unchanged by a KLayout XOR of
every layer. An order with the LO spines on both sides of the quad
(LOP, IFN, XP, IFP, XN, IFN, LON) balanced the LO as well, but it put LOP
beside the VBCG column of the core and read -48.6 dB at fast and 0.3 GHz.
Taking the 1.65 fF of LO coupling to the bias and VCM nets out of that view
gave -61.0 dB, so LO on the CG bias mixes RF back to the IF pins, and the
LO spines were kept on the right.

The couplings of the four X-to-IF pairs are printed by `python3 -m
hokvane.layout.netcap build/reduced/hk_downconverter.spice --quad`, and
the table gives them on the view of the first and of the balanced quad.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Quad
     - C(XP,IFP)
     - C(XN,IFP)
     - C(XN,IFN)
     - C(XP,IFN)
     - Imbalance
   * - first
     - 13.11 fF
     - 8.03 fF
     - 13.53 fF
     - 7.97 fF
     - +10.64 fF
   * - balanced
     - 13.65 fF
     - 13.87 fF
     - 14.05 fF
     - 13.90 fF
     - -0.06 fF

The imbalance is C(XP,IFP) - C(XN,IFP) + C(XN,IFN) - C(XP,IFN), the
difference that reaches the IF pins. C(XP,XN) fell from 12.3 to 1.9 fF,
because XP and XN are no longer neighbouring spines.

The excess of the first quad was compared with a hand figure. Each IF node
had three runs of 10.50 um beside its own X track, with Metal2 tracks
0.33 um wide and 0.30 um apart (measured on hk_switch_quad.gds with
klayout.db). The kit's Magic extraction rules (defaultsidewall allm2 in
ihp-sg13g2-extract.tech, nominal variant) divide 40.981 aF/um by the
spacing less 0.033 um, which gives 0.153 fF/um and 4.83 fF for the three
runs. The Metal3 spines of an IF node and its own X node face each other
over 16.04 um at 1.32 um and add 0.47 fF (37.679 aF/um over the spacing
less 0.045 um), so the hand figure is 5.31 fF.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 16 16 16

   * - Netlist
     - IF node
     - C to own X
     - C to other X
     - Excess
     - Hand
   * - core view
     - IFP
     - 13.11 fF
     - 8.03 fF
     - 5.08 fF
     - 5.31 fF
   * - core view
     - IFN
     - 13.53 fF
     - 7.97 fF
     - 5.56 fF
     - 5.31 fF
   * - hk_switch_quad alone
     - IFP
     - 13.09 fF
     - 7.76 fF
     - 5.33 fF
     - 5.31 fF
   * - hk_switch_quad alone
     - IFN
     - 13.13 fF
     - 7.80 fF
     - 5.33 fF
     - 5.31 fF

The quad alone (`signoff extract`, `--pairs` of netcap, since the cell
names its nets in upper case) meets the hand figure within 0.02 fF. In the
core each IF node stays within 5 % of it, the rest coming from wiring
outside the quad. A Magic extraction of two lone Metal2 tracks 0.30 um
apart gave 0.152 fF/um, which fits an offset of 0.030 um in place of
0.033 um, 1 % of the figure.

The table gives rf_feedthrough and lo_leakage_dbm at each corner, worst
over the four frf, on the view of each quad. The first quad's figures are
from `signoff sim signoff/downconverter.toml conversion --corner
typical,slow,slow_lowres,fast --at frf=3e8,6e8,9e8,1.2e9` on commit
22f28d5 (feedthrough, build/ft_before of the quad's worktree) and on the
same sources with the LO leakage figure (build/loleak of its worktree),
those of the balanced quad from the whole signoff run of commit 4ca030d.
lo_leakage_dbm is the power at flo delivered into the 50 ohm port
(doc/benches_conversion.rst, section 4). It is a printed figure of the
core, and the next release holds it under -60 dBm.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Feedthrough, first
     - Feedthrough, balanced
     - LO leakage, first
     - LO leakage, balanced
   * - typical
     - -34.66 dB
     - -64.02 dB
     - -101.40 dBm
     - -104.24 dBm
   * - slow
     - -34.71 dB
     - -64.10 dB
     - -101.56 dBm
     - -103.18 dBm
   * - slow_lowres
     - -35.35 dB
     - -64.63 dB
     - -102.48 dBm
     - -104.02 dBm
   * - fast
     - -33.82 dB
     - -61.78 dB
     - -101.48 dBm
     - -106.19 dBm

The feedthrough meets the aim of -50 dB at every corner and frf. The worst
LO leakage lies at 1.2 GHz at every corner on both quads, and the X tracks
beside the LO gate bars did not raise it. The conversion gain at
slow_lowres and 1.2 GHz rose from 6.43 to 6.50 dB with the balanced quad.

7. Loss Budget
==============

The loss budget splits the difference between the view and the schematic
at slow_lowres, where both missed rows are least. There the conversion gain
at 1.2 GHz is 5.45 dB on the view and 8.01 dB on the schematic, and the
noise figure 5.006 dB and 4.476 dB. `python3 -m hokvane.bench.lossbudget`
copies the view's run folders of the conversion and noise benches once for
each line, takes one part of the layout away from the view and runs the two
decks again in ngspice. A line drops the wire capacitors on its nets, sets
the wire resistors inside its nets to 1e-3 ohm, or writes the finger arrays
of its devices as the schematic does (one device of w = N x 2 um and ng = N
in place of m = N fingers with their own diffusion areas and
pre_layout=0). Shorted dummies are left as they are.

The nets are named as in the view. GM is gmp and gmn, G2 and G3 are the CS
gates x1_g2, x2_g2, x1_g3 and x2_g3, V1 is the CG drain (x1_v1, x2_v1),
and the quad nets are xp, xn, IFP, IFN, LOP and LON. The MP line also
takes the MP replica of hk_bias, whose gate is vbp as well. Three check
lines take away all capacitance, all wire resistance and both. The 1e15 ohm
resistors that tie floating pieces to ground are kept in every line. The
tool runs the unchanged view as well and stops when its figures differ from
those of the view's run folder by more than 0.001 dB.

The table is from `make study-loss-budget` (LOSS_JOBS = 2), run on
2026-12-23 on commit 3f6a78f of the worktree, in build/studies/lossbudget.
A change is the line less the view. The lines overlap, because a capacitor
between the nets of two lines is taken away in both, so the sum of the
single lines counts some parts twice and the remainder (the total less the
sum) is no separate part of the layout. The check lines are not in the sum.
The study took 3 min 47 s, with the tool's 38 ngspice runs two at a time.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Line
     - Gain, dB
     - Change, dB
     - NF, dB
     - Change, dB
   * - view
     - 5.45
     -
     - 5.006
     -
   * - capacitance of GM
     - 6.37
     - +0.92
     - 4.935
     - -0.071
   * - capacitance of the CS gates
     - 5.98
     - +0.53
     - 4.903
     - -0.103
   * - capacitance of Cm and quad nets
     - 5.86
     - +0.41
     - 5.004
     - -0.002
   * - capacitance of RF and V1
     - 5.85
     - +0.40
     - 4.966
     - -0.040
   * - resistance of VSS
     - 5.41
     - -0.04
     - 4.974
     - -0.033
   * - resistance of G2
     - 5.48
     - +0.03
     - 4.880
     - -0.126
   * - resistance of G3
     - 5.45
     - +0.00
     - 5.002
     - -0.005
   * - resistance of GM
     - 5.51
     - +0.06
     - 4.879
     - -0.127
   * - resistance of the quad nets
     - 5.42
     - -0.02
     - 5.004
     - -0.002
   * - resistance of VDD
     - 5.50
     - +0.05
     - 5.007
     - +0.000
   * - resistance of RF and V1
     - 5.59
     - +0.14
     - 4.996
     - -0.010
   * - CS pair as schematic devices
     - 5.82
     - +0.37
     - 4.962
     - -0.044
   * - MP as schematic devices
     - 5.42
     - -0.03
     - 5.007
     - +0.001
   * - M1 as schematic devices
     - 5.52
     - +0.07
     - 4.983
     - -0.023
   * - quad as schematic devices
     - 5.43
     - -0.02
     - 5.006
     - +0.000
   * - check: all capacitance dropped
     - 7.28
     - +1.83
     - 4.821
     - -0.185
   * - check: all resistance shorted
     - 5.69
     - +0.25
     - 4.699
     - -0.307
   * - check: both
     - 7.52
     - +2.07
     - 4.538
     - -0.468
   * - sum of the single lines
     -
     - +2.87
     -
     - -0.584
   * - schematic (total)
     - 8.01
     - +2.56
     - 4.476
     - -0.530
   * - remainder
     -
     - -0.30
     -
     - +0.053

The wiring capacitance holds most of the gain. All of it is worth 1.83 of
the 2.56 dB, GM alone 0.92 dB and the CS gates 0.53 dB. The wire
resistance is worth only 0.25 dB of gain, but 0.31 of the 0.53 dB of noise
figure, most of it in GM and G2 (0.13 dB each). With every parasitic taken
away the view is still 0.49 dB short of the schematic in gain and 0.062 dB
above it in noise figure. The CS pair written as the schematic writes it
gains 0.37 dB. For a device of ng fingers the kit computes the shared
diffusion itself and divides the outer fringe term cfrw by ng, so part of
the schematic's gain rests on that description of its devices and not on
the absence of wiring.

The budget points at the gate of M2, which section 8 takes up. The table
below is the same study on the kept design (Cc1 4 pF, Cc2 2 pF, IBCS
110 uA), `make study-loss-budget` run on 2026-12-24 on commit 171c8b8, as
the tool printed it. The study took 3 min 38 s.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Line
     - Gain, dB
     - Change, dB
     - NF, dB
     - Change, dB
   * - view
     - 6.43
     -
     - 4.781
     -
   * - capacitance of GM
     - 7.49
     - +1.05
     - 4.711
     - -0.070
   * - capacitance of the CS gates
     - 7.07
     - +0.64
     - 4.624
     - -0.156
   * - capacitance of Cm and quad nets
     - 6.90
     - +0.47
     - 4.777
     - -0.004
   * - capacitance of RF and V1
     - 6.97
     - +0.54
     - 4.683
     - -0.098
   * - resistance of VSS
     - 6.40
     - -0.03
     - 4.742
     - -0.038
   * - resistance of G2
     - 6.48
     - +0.04
     - 4.633
     - -0.148
   * - resistance of G3
     - 6.44
     - +0.00
     - 4.776
     - -0.004
   * - resistance of GM
     - 6.49
     - +0.06
     - 4.670
     - -0.110
   * - resistance of the quad nets
     - 6.40
     - -0.03
     - 4.779
     - -0.002
   * - resistance of VDD
     - 6.48
     - +0.05
     - 4.783
     - +0.002
   * - resistance of RF and V1
     - 6.57
     - +0.14
     - 4.770
     - -0.010
   * - CS pair as schematic devices
     - 6.72
     - +0.28
     - 4.753
     - -0.028
   * - MP as schematic devices
     - 6.40
     - -0.03
     - 4.782
     - +0.001
   * - M1 as schematic devices
     - 6.50
     - +0.07
     - 4.759
     - -0.022
   * - quad as schematic devices
     - 6.41
     - -0.02
     - 4.781
     - +0.000
   * - check: all capacitance dropped
     - 8.56
     - +2.13
     - 4.539
     - -0.242
   * - check: all resistance shorted
     - 6.68
     - +0.25
     - 4.464
     - -0.316
   * - check: both
     - 8.81
     - +2.38
     - 4.250
     - -0.530
   * - sum of the single lines
     -
     - +3.22
     -
     - -0.687
   * - schematic (total)
     - 9.19
     - +2.76
     - 4.204
     - -0.577
   * - remainder
     -
     - -0.46
     -
     - +0.111

The schematic gains more from the larger Cc1 than the view (9.19 against
8.01 dB at 1.2 GHz), so the total cost of the layout grows to 2.76 dB while
the view itself gains 0.98 dB. The CS gates now take 0.64 dB and their
extracted device description 0.28 dB, and GM remains the largest single
line (1.05 dB).

8. Mending the Missed Rows
==========================

Two rows missed on the extracted core, both at the slow corners: the
conversion gain at 1.2 GHz (5.45 dB at slow_lowres, 5.96 dB at slow) and
the noise figure at slow_lowres (5.01 dB). The loss budget (section 7)
places most of the gain in the wiring capacitance of GM and of the CS
gates and in the extracted description of the CS pair. The last two load
one node, the gate of M2, which holds the gate-drain capacitance of M2
multiplied by a gain of about 7 to GM. A probe of the view at slow_lowres
and 0.6 GHz read 0.54 of the RF voltage at the gate of M2 through its
2 pF Cc1, against 0.95 at the gate of M3 through Cc2. The gate of M2 is
therefore the lever: a larger Cc1 wins back both the divider's loss and
part of the noise figure, because the CS path carries the signal that
cancels M1's noise.

8.1 Attempts
------------

Each attempt below was run with every row at the four corners by
`signoff run signoff/downconverter.toml --only spec -j 4` in a copy of the
tree whose schematics hold the attempt's sizes, on the view of the layout as
first drawn with the devices of the attempt set in it
(`-D core_extracted=`). Attempts 1 to 3 change the m of the cap_cmim
units of Cc1 and Cc2 in the view, attempt 4 the m of the finger arrays of
M2, M3 and the CS replica (M2:M3 168:24, replica 7 fingers). The wiring of
these views is that of the first layout. The kept design was then laid out
(layout document of the half, section 4), and its column is the whole
signoff run of commit 028b263 on eight cores. The as-laid-out column is the
CI trial of commit d8cb4d8 (section 6 before this change). The table gives
the worst value of each row over the corners, frequencies and samples.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row (limit)
     - As laid out, Cc1 2 pF, Cc2 2 pF, IBCS 115 uA
     - 1. Cc1 4 pF, Cc2 1 pF, 115 uA
     - 2. Cc1 4 pF, Cc2 2 pF, 115 uA
     - 3. Cc1 4 pF, Cc2 2 pF, 110 uA
     - 4. M2:M3 168:24, 115 uA
     - Kept, laid out, 110 uA
   * - conversion_gain, dB (at least 6)
     - 5.45
     - 6.49
     - 6.67
     - 6.59
     - 5.82
     - 6.43
   * - rf_feedthrough, dB (at most -30)
     - -35.33
     - -33.97
     - -33.64
     - -33.70
     - -34.89
     - -33.79
   * - noise_figure, dB (at most 5)
     - 5.006
     - 4.773
     - 4.670
     - 4.722
     - 5.087
     - 4.778
   * - iip3, dBm (at least -8)
     - -4.20
     - -4.47
     - -4.95
     - -3.36
     - -3.40
     - -3.18
   * - s11, dB (at most -10)
     - -12.43
     - -12.14
     - -12.20
     - -12.24
     - -12.69
     - -12.07
   * - supply_current, mA (at most 10)
     - 9.25
     - 9.25
     - 9.25
     - 9.05
     - 9.27
     - 9.05
   * - soa_margin, mV (at least 0)
     - 349.8
     - 337.7
     - 339.6
     - 339.2
     - 336.0
     - 340.3
   * - noise_figure_mismatch, dB (at most 5)
     - 4.21
     - 4.04
     - 3.95
     - 4.00
     - 4.29
     - 3.95
   * - iip3_mismatch, dBm (at least -8)
     - -1.35
     - -1.53
     - -1.91
     - -0.54
     - -0.88
     - -0.93
   * - iip3_mismatch_slow, dBm (at least -8)
     - -7.31
     - -7.54
     - -7.95
     - -6.73
     - -6.52
     - -6.91
   * - pmos_ring_conversion, dB (at least 0)
     - 7.17
     - 8.33
     - 8.58
     - 8.53
     - 7.53
     - 8.41
   * - noise_figure_mismatch_slow_lowres, dB (at most 5)
     - 5.14
     - 4.92
     - 4.81
     - 4.87
     - 5.24
     - 4.82

The worst point of conversion_gain is slow_lowres at 1.2 GHz, of the noise
figure slow_lowres, of IIP3 slow and of the feedthrough fast at 0.3 GHz, in
every column. The area is 28,140 um2 in every column.

Attempt 1 meets every row, and attempt 2 adds 0.18 dB of gain and takes
0.10 dB off the noise figure for one more pF on the gate of M3. In both the
larger signal at the gate of M2 moves the CS bias of best IIP3 (Volterra
study, section 4) down, and the least IIP3 of the slow mismatch samples
falls to -7.54 and -7.95 dBm, within 0.5 dB of the limit. An IBCS sweep of
attempt 1 on the view at slow (`signoff sim ... twotone --at ibcs=...`)
gave -3.10, -4.83, -6.30 and -7.54 dBm for that least at 100, 105, 110 and
115 uA, and the noise figure at slow_lowres 4.95, 4.88, 4.83 and 4.77 dB.
Attempt 3 takes attempt 2 to 110 uA, where the mismatch samples of IIP3
keep 1.3 dB from the limit and the noise figure keeps 0.28 dB, and the
lower current lowers the supply current at fast by 0.2 mA. Attempt 4 is
the smaller CS pair that a schematic probe had favoured. It gains 0.37 dB
at 1.2 GHz but raises the noise figure to 5.09 dB, because gm2 falls with
the width at the same current.

The kept design is attempt 3 laid out: Cc1 is one 4 pF array over band A
and Cc2 a 2 pF row over band B, so the half shrinks to 5932 um2. The kept
layout reads 0.16 dB less gain and 0.06 dB more noise figure than attempt 3
at slow_lowres. Its wiring differs from that of attempt 3 most on RF, which
takes 51 fF more from the larger bottom plate of Cc1 (166 against 115 fF of
wiring on RFP, `python3 -m hokvane.layout.netcap` on both views), while V1
takes 15 fF less (117 against 132 fF).

8.2 Earlier attempts on bias and load
-------------------------------------

The runs below came before the loss budget. They used the view of the first
layout (`signoff sim` with `--at`, or plain ngspice on copies of its run
decks where the view itself was changed).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - Gain, slow_lowres / slow, 1.2 GHz
     - Noise figure, slow_lowres
     - Other rows
   * - as laid out (IBCS 115 uA, IBCG 60 uA)
     - 5.45 / 5.96 dB
     - 5.006 dB
     -
   * - IBCS 125 uA
     - 5.55 / 5.97 dB
     - 4.914 dB
     - IIP3 at slow -6.89 dBm, 5 of 10 mismatch samples under -8 dBm; supply 9.63 mA
   * - IBCS 135 uA
     - 5.58 / 5.84 dB
     - 4.845 dB
     - supply 10.01 mA at fast
   * - IBCG 55 uA / 65 uA
     -
     - 5.011 / 5.002 dB
     - IIP3 at slow -4.14 / -4.24 dBm
   * - ZL 250, 270, 360 ohm (view changed)
     - 5.36, 5.41, 5.42 / 6.01, 6.01, 5.72 dB
     - 4.941, 4.965, 5.106 dB
     - GMP at 0.333, 0.314, 0.242 V
   * - analysis: Cm 6 pF (view changed)
     - 5.55 / 6.04 dB
     -
     -
   * - analysis: GM wiring capacitance halved (view changed)
     - 5.91 / 6.46 dB
     -
     -
   * - analysis: neutralizing caps from each gate of M2 to the other
       half's GM, 50 to 200 fF (view changed)
     - 5.60 to 5.84 dB at slow_lowres
     - 5.08 to 5.29 dB
     -

IBCG is a weak lever (0.009 dB for 10 uA). ZL of 300 ohm gives the most
gain at slow_lowres: a larger ZL pulls GMP down towards the triode edge of
M2, a smaller one lowers the load. The neutralizing caps cancel part of the
Miller capacitance of M2 for the differential signal, but they feed GM of
one half into the gate of the other and spoil the cancellation of M1's
noise.

8.3 Bias of the CS pair
-----------------------

The supply current spreads from 7.15 mA at slow to 9.05 mA at fast with
fixed reference currents. The operating point of the schematic at the four
corners (the noise decks of `signoff sim ... noise --schematic` with the
op results printed, IBCS 110 uA) shows why. The CS replica sets its current
at its own drain voltage, VBCS, while M2 and M3 sit at GM. The mirror ratio
of M2 is 24.5, so 2.70 mA.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - VBCS, V
     - GM, V
     - M2, mA
     - Of the ratio
   * - typical
     - 0.512
     - 0.362
     - 2.31
     - 86 %
   * - slow
     - 0.534
     - 0.280
     - 2.04
     - 76 %
   * - slow_lowres
     - 0.534
     - 0.329
     - 2.17
     - 80 %
   * - fast
     - 0.495
     - 0.452
     - 2.59
     - 96 %

A bias that held the replica's drain at GM would give M2 its ratio current
at every corner. At slow that is 0.66 mA more in M2, and MP, which is
mirrored from the same reference and also short of its ratio at slow
(0.72 against 0.99 mA), would carry 0.27 mA more. The other 0.48 mA would
flow in ZL and pull GM down by about 0.14 V to about 0.14 V, under the
VDSAT of M2 (0.157 V at slow). At 0.81 V the CS pair has no headroom for
its full ratio current, so the spread is what keeps it in saturation at
slow, and the bias scheme was not changed. The IBCS attempts of section 8.2
show the same limit from the other side.

9. Simulation Time and CI
=========================

On the view a conversion transient takes about 16 s and a two-tone
transient about 50 s on one core, against 4 and 14 minutes on Magic's
netlist (section 5). The transient benches run with the KLU solver, a fixed
step of 10 ps (conversion, supply and PMOS ring) or 1/(40 f2) (two-tone),
and the conversion benches read one IF period from 50 to 100 ns. Each of
these forms moved its figures by 0.01 dB or less, shown in the bench
documents. No row, corner or sample count was cut.

The whole signoff run holds 84 values of the rows, 10 more for the row of
the project's own at slow_lowres, four runs of the SOA scan (doc/soa_scan.rst,
about 150 s each) and the seven faults, whose builds extract the patched
core again. `.ci/run` on a clean clone with CI=true, an empty HOME and two
cores (`taskset` to two cores) took 32 min 48 s on commit d8cb4d8 and ended
with SIGNOFF OPEN (spec 1404 s, faults 440 s). Before the SOA scan it took
20 min 14 s (spec 784 s, faults 382 s), and on all eight cores of this
machine 11 min 56 s, while other simulations shared four of the cores.
With the SOA scan, on all eight cores and nothing else running, it took
11 min 51 s on commit 8c7a399 (spec 330 s, faults 259 s).

With the coupling caps of section 8 (commit 2f98b38), `.ci/run` on a clean
clone with CI=true, an empty HOME and `taskset -c 0,1` took 31 min 44 s and
ended with SIGNOFF PASS (spec 1302 s, faults 466 s), while other studies ran
on the other six cores. The whole signoff run of commit 028b263 on all
eight cores took 10 min 26 s. With the balanced switch quad and the tests of the LO
leakage figure and the netlist reader (commit 53e5a1f) the same CI run took
29 min 57 s and ended with SIGNOFF OPEN on the listed miss of
switch_gate_open (spec 1256 s, faults 426 s).
