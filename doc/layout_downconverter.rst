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
The core adds only wires and kit vias. It is 174.71 um by 161.07 um, and its
bounding box of 28,140 um2 meets the active area row (at most 30,000 um2).
The cells alone take 23,400 um2.

.. image:: img/hk_downconverter.png
   :width: 100%

The picture is written from the GDS by `make layout-plot`. The core is
built in three rows from the pad side up:

- The two halves abut at their bias edge, where their VBCG, VBCS and VBP
  tracks meet. RF faces the bottom edge and GM the top.
- The two Cm lie above the halves, with the switch quad between them and an
  Rm under the inner edge of each. The quad and the Cm are symmetric about
  the axis midway between the XP and XN spines of the quad (x = 89.105 um),
  so XP and XN are mirror images. The halves abut 6.2 um left of that axis,
  where three Metal3 columns take the bias nets of the halves up past the quad.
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

XP, XN, IF and LO leave the quad on its Metal3 spines. XP and XN run down to
their Metal4 tracks, which are mirror images 2.0 um wide. Each track takes
the MINUS end of its Rm and ends under its Cm sheet, into which Via4 tap it.
The XP track crosses the three bias columns and the XN track crosses nothing.
IF and LO run up to the channel. IFP and IFN run right to the right edge,
and LOP and LON run right to their columns in row 3 and up to the top edge.
The two LO wires are 74.7 um and 73.7 um long and the two IF wires differ by
5.8 um, the spacing of their spines in the quad.

The LO pair is kept away from RF and GM as below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Between
     - Spacing or shield
   * - LO spines and the top plate of Cm (GMN)
     - 3.64 um, the quad's own spacing to the sheet gap (1.0 um) and the plate inset
   * - LO tracks and the Cm row
     - 5.8 um, with the VSS track and the IF pair under a second VSS track
   * - LO and RF
     - over 80 um, RF leaves the bottom edge
   * - LO and IF tracks
     - a VSS track between them; IFP and IFN cross the LO spines on Metal4 (four crossings of 0.6 um by 0.8 um)

The halves draw their 8.8 mA at the fast corner through the rails, whose
pins lie at the left edge. Each rail is 3.0 um of Metal1 and Metal2 (9 mA at
the ratings of the half's layout document, section 3), and Metal3 is added
over both rails on the left, up to the GM column on VDD and the RF column on
VSS, where the whole current flows (15 mA). The rail vias of the half stay
0.12 um off its sides, so the vias of two halves that abut keep V1.b.
hk_bias, the quad and the Rm carry no more than 0.3 mA of supply current. Their
supplies come from the rails over the left-edge columns (VSS 0.8 um, VDD 1.6 um),
the two VSS tracks of the channel and Metal2 straps on the rings.

4. Checks
=========

`make signoff-layout` runs `signoff run signoff/downconverter.toml -D
core_layout=build/gds/hk_downconverter.gds --only drc,lvs,pex`, which `make
test` and so CI run before the whole run. drc, lvs and pex pass for
hk_downconverter. LVS flattens the core and matches it with the schematic
netlist (58 devices and 22 nets after merging). The extracted netlist holds
1306 MOS fingers, 7153 resistors and 1162 capacitors. The guard-ring check
(`make guardring`) reports 1206 gates and 56 rppd bodies enclosed, worst
distance 9.13 um.

The whole run leaves the core's layout out (core_layout is empty), so its
rows are held to the schematic and stand open in signoff/pending. A transient
of the extracted core took 25 minutes (the conversion bench at typical and
0.6 GHz) against under 2 minutes on the schematic, and the rows and faults
need about 80 transients, far more than CI's hour on two cores.

5. Rows after Extraction
========================

The table gives the rows on the extracted core (rc) next to the schematic,
from `signoff sim signoff/downconverter.toml BENCH -D
core_layout=build/gds/hk_downconverter.gds --samples 0` with the corners
given, run on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 30 18 17 17 18

   * - Row (limit)
     - Corner
     - Schematic
     - Extracted
     - Margin
   * - noise_figure (at most 5 dB)
     - typical
     - 3.59 dB
     - 4.09 dB
     - 0.91 dB
   * -
     - slow
     - 4.09 dB
     - 4.67 dB
     - 0.33 dB
   * -
     - slow_lowres
     - 4.48 dB
     - 5.02 dB
     - missed by 0.02 dB
   * -
     - fast
     - 3.03 dB
     - 3.43 dB
     - 1.57 dB
   * - noise_figure_mismatch (at most 5 dB, 10 samples)
     - typical
     - 3.66 dB
     - 4.16 dB
     - 0.84 dB
   * - s11 (at most -10 dB)
     - typical
     - -12.75 dB
     - -13.43 dB
     - 3.43 dB
   * -
     - slow
     - -11.66 dB
     - -12.43 dB
     - 2.43 dB
   * -
     - slow_lowres
     - -12.59 dB
     - -13.21 dB
     - 3.21 dB
   * -
     - fast
     - -13.03 dB
     - -13.94 dB
     - 3.94 dB

The transient benches ran once on the extracted core, at the corner where
each row is least (`make study-core-transients`, 25 minutes a run). The
schematic figures are from the same command with --schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - Row (limit)
     - Corner
     - Schematic
     - Extracted
     - Margin
   * - conversion_gain (at least 6 dB)
     - slow_lowres, 1.2 GHz
     - 8.03 dB
     - 5.45 dB
     - missed by 0.55 dB
   * - rf_feedthrough (at most -30 dB)
     - slow_lowres, 1.2 GHz
     - -113.0 dB
     - -37.7 dB
     - 7.7 dB
   * - supply_current (at most 10 mA)
     - fast
     - 8.98 mA
     - 9.24 mA
     - 0.76 mA

Of the 2.57 dB of conversion gain that the layout costs at slow_lowres and
1.2 GHz, the transconductor stage (RF to GM) loses 1.85 dB, Cm (GM to XP)
0.42 dB and the switches 0.30 dB. The feedthrough rises from the numerical
floor of the schematic to -37.7 dB, still inside its limit. The two-tone
bench at slow and the PMOS ring at slow_lowres were started on the extracted
core but had not finished when this was written, so IIP3 has no extracted
figure of the core.

The noise bench's gain at 0.6 GHz falls from 9.91 dB to 8.65 dB at
slow_lowres. A fresh draw of 20 mismatch samples of the noise bench at
slow_lowres (`--samples 20 --seed 7`) gives 4.93 to 5.19 dB, with 14 samples
over 5 dB. That corner is not one of the mismatch row's, which holds typical,
and the draw is a score for the row noise_figure at slow_lowres.

The noise cost is that of the extracted halves (layout document of the half,
sections 7 and 8, 5.01 dB with the halves alone), so the mend lies in the
finger arrays of hk_cs_pair and hk_cg_device and in the GM wiring inside
hk_cs_pair and hk_pmos_source, which the three recorded attempts on the half
did not reach.

6. Simulation Time
==================

The time of an extracted transient was split on the decks that `make
study-layout-cost` wrote for the extracted half (552 fingers and 3006 wire
resistors a half), run at typical with plain ngspice on copies of signoff's
run decks. These runs lie outside the repository and were not repeated on
the extracted core. The table gives analysis time per simulated ns.

.. list-table::
   :header-rows: 1
   :widths: 58 20 22

   * - Deck and settings
     - s/ns
     - Speed-up
   * - two-tone, default solver
     - 4.86
     - 1.0
   * - two-tone, .options klu
     - 2.05
     - 2.4
   * - two-tone, klu, step 1/(40 f2), full length
     - 0.50
     - 9.7
   * - two-tone, klu, wire nodes and equal fingers merged
     - 0.074
     - 66
   * - conversion, default solver, full length
     - 7.13
     - 1.0
   * - conversion, klu, 10 ps step, full length
     - 1.62
     - 4.4

KLU gave the same figures (IIP3 -0.554 dBm with both solvers, gain 8.878 dB
with both), but ngspice 45 refuses .noise with KLU, so it can only go into the
transient decks. A step of 1/(40 f2) moved IIP3 by 0.01 dB on the schematic
and on the extracted half, and a 10 ps step moved the conversion gain by
0.01 dB, but the two-tone post script requires 100 steps a period. Even with
both, the extracted two-tone bench takes about 11 minutes a run and the
conversion bench about 3, against the 1.5 minutes a run that CI's budget
leaves. The rest of the time lies in the number of MOS fingers, each a PSP103
instance: merging equal fingers gave a further factor of 19, but that deck
also loses the wire resistance (the waveform moved by 3.5 %), so it is no
setting for sign-off.
