.. ----------------------------------------------------------------------------
.. layout_gm_half.rst    layout of the transconductor half hk_gm_half
.. ----------------------------------------------------------------------------

=====================================================
Hokvane Downconverter Core, Transconductor Half Layout
=====================================================

1. Design
=========

hk_gm_half is drawn by hokvane/layout/gm_half.py from the cells of its
schematic, placed as instances: hk_cg_device (M1), hk_cs_pair (M2:M3),
hk_pmos_source (MP), hk_cmim_array_4p (Cc1, 4 pF from G2 to RF),
hk_cmim_row_2p (Cc2, 2 pF from G3 to V1), two hk_rppd_20k (Rb), hk_rppd_350
(R1) and hk_rppd_300 (ZL). The half adds only wires and kit vias. The cell is
81.32 um by 72.95 um (5932 um2).

The core holds two halves, the second mirrored about the right edge, which is
the bias edge. RF faces the pad side at the bottom and GM faces the mixer at
the top. The VSS rail runs along the bottom and the VDD rail along the top,
both over the full width, so the rails of the two halves abut.

.. image:: img/hk_gm_half.png
   :width: 100%

The picture is written from the GDS by `make layout-plot`
(hokvane/layout/plot.py). The devices stand in two bands:

- The lower band holds Rb1 and Rb2 (turned, so their pads face up), M1 and
  the CS pair. Cc1 lies over this band and over the lower tracks, and its
  bottom plate is tapped by Via4 straight above M1's source column.
- The upper band holds MP at the outer edge, R1 over M1's drain and ZL over
  the drain of the CS pair, so V1 and GM run straight up on Metal3. Cc2, one
  row of four units, lies over this band. Its bottom plate is tapped above
  R1's lower pad, where V1 arrives.

Tracks run along x on Metal4. G2, G3, VBCG and VBCS lie between the lower
band and the top of Cc1. The tongue pads of both top plates, GM and VBP lie
between the caps. Cc1's tongue rises to its pad and Cc2's falls to its own.
Every other join is a Metal3 column. Cc2 ends 0.6 um under the Metal5 pad
and 1.64 um (TM1.b) under the TopMetal1 tongue that the core puts on the GM
port at the top edge.

2. Ports
========

The ports are labelled on metal at the cell edge, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 20 54

   * - Port
     - Metal
     - Edge
     - Place (um)
   * - RF
     - Metal3, Metal4
     - bottom
     - x 35.95 to 38.95, over the VSS rail
   * - GM
     - Metal3
     - top
     - x 30.91 to 33.91, over the VDD rail
   * - VBCG
     - Metal4
     - right
     - y 30.62 to 31.62
   * - VBCS
     - Metal4
     - right
     - y 29.02 to 30.02
   * - VBP
     - Metal4
     - right
     - y 48.01 to 50.01
   * - VSS
     - Metal1, Metal2
     - bottom
     - rail, y 0 to 3.0, full width
   * - VDD
     - Metal1, Metal2
     - top
     - rail, y 69.95 to 72.95, full width

3. Wires
========

Every wire that carries the DC of M1, M2 or MP is sized for its current at
the fast corner (M1 1.32 mA, M2 and M3 3.05 mA, MP 1.01 mA, ZL 2.04 mA, from
`make study-operating-point`). The ratings are those of the SG13G2 Process
Specification, section 2.15, at 105 C: Metal1 1 mA/um, Metal2 to Metal5
2 mA/um, Via1 to Via4 0.4 mA per via. The widths are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 14 14

   * - Wire
     - Current
     - Metal and width
     - Rating
     - Vias a row
   * - RF, M1's source to the port
     - 1.32 mA
     - Metal3 and Metal4, 3.0 um
     - 6.0 mA
     - 5 Via2
   * - V1, M1's drain to R1
     - 1.32 mA
     - Metal3, 3.0 um
     - 6.0 mA
     - 5 Via2
   * - GM, CS drain to ZL
     - 3.05 mA
     - Metal3, 3.0 um
     - 6.0 mA
     - 5 Via2
   * - GM track, MP's drain to the CS drain
     - 1.01 mA
     - Metal4, 3.0 um
     - 6.0 mA
     -
   * - MP's drain column
     - 1.01 mA
     - Metal3, 2.0 um
     - 4.0 mA
     - 3 Via2
   * - CS source, ring sides to the VSS rail
     - 3.05 mA
     - Metal2, 2.36 um each side
     - 4.7 mA a side
     -
   * - MP source, ring sides to the VDD rail
     - 1.01 mA
     - Metal2, 2.36 um each side
     - 4.7 mA a side
     -
   * - R1 and ZL, pad to the VDD rail
     - 2.04 mA
     - Metal2, 4.32 um
     - 8.6 mA
     -
   * - VDD and VSS rails
     - 4.37 mA
     - Metal1 and Metal2, 3.0 um each
     - 9.0 mA
     -

A spine of the finger arrays is 0.6 um of Metal3 with one Via2 on each of
its tracks. For the drain of the CS pair that via would carry 0.44 mA (a
seventh of 3.05 mA), over the 0.4 mA rating, and the spine alone would carry
1.2 mA at most. The column of the half lies over the spine for its whole
length, 3.0 um wide, and adds four Via2 on each track of its net, so a via
carries 0.09 mA. The same is done for M1's source and drain and MP's drain.
G2 and G3 are 3.0 um wide and VBP 2.0 um, for their resistance (section 8).
VBCG and VBCS carry no DC and are 1.0 um wide.

4. Coupling Capacitors
======================

Cc1 is 4 pF and Cc2 is 2 pF. Each divides its gate signal with the
capacitance of the gate node, and the gate of M2 holds far more than that of
M3: its own gate capacitance, its gate-drain capacitance multiplied by the
gain of about 7 to GM, the per-finger fringe of the extracted device model
and 96 fF of wiring. With Cc1 at 2 pF the gate of M2 took 0.54 of the RF
voltage at 0.6 GHz on the extracted core, against 0.95 for M3 at 2 pF, which
was the largest single loss of the core after extraction (layout document of
the core, sections 7 and 8). At 4 pF, M2 takes about 0.7 of it. Cc2 could
shrink to 1 pF for 0.2 dB of gain, but the 2 pF row fits over band B without
growing the half, and the extra unit keeps the noise figure 0.1 dB lower.

The bottom plate of each Cc (the Metal5 sheet) faces RF or V1 and the top
plate faces G2 or G3, because the bottom plate holds about twice the stray
capacitance of the top plate (19.0 against 9.6 fF in the extraction of
hk_cmim_array_2p) and RF and V1 are driven from a few tens of ohms, while G2
and G3 are held only by the 20 kohm Rb, where stray capacitance divides the
signal with Cc.

The SG13G2 Layout Rules (section 6.11) set no rule for devices or resistors
under a MIM, so Cc1 lies over M1, Rb1, Rb2 and the CS pair and Cc2 over MP, R1 and ZL. The Via4
that tap the bottom plates lie under the MIM. The rule MIM.i, which limited
Via4 under the bottom plate, was removed from the rules (change history,
revision 0.2), and the kit's KLayout deck passes it. Magic's rule deck still
holds it, but the signoff run takes the KLayout deck on this kit.

5. Checks
=========

`signoff run signoff/downconverter.toml` runs drc, lvs and pex on
hk_gm_half with the other cells. LVS flattens the cell and matches it with
the schematic netlist of the half and its cells (18 devices and 10 nets after
merging). The guard-ring check (`make guardring`) reports 524 gates and 20
rppd bodies enclosed, 9.13 um at worst, every one inside the ring of its own
cell.

6. Extracted Capacitance
========================

`make study-netcap` extracts the half with `signoff extract` (rc) and sums,
for RF and GM, the capacitance of every extracted capacitor between a piece
of the net and another net, and the drain and source areas and perimeters of
the MOS devices on the net. The hand estimate takes the main pieces of each
net from the drawn sizes, with the plate, fringe and sidewall values of the
kit's Magic extraction rules. Strips are 0.21 um of Metal1 on a 0.51 um pitch
(0.88 um for MP), 1.86 um long, and a track of a row is 0.65 um of Metal2
with its other net 0.3 um away. The table gives the two estimates in fF.

.. list-table::
   :header-rows: 1
   :widths: 56 22 22

   * - Piece
     - RF
     - GM
   * - drain or source strips, sidewall to their neighbours
     - 26.4 (65 strips of M1)
     - 49.3 (112 of M2:M3), 12.6 (72 of MP)
   * - tracks of the rows, sidewall and overlap
     - 13.9 (5 rows)
     - 27.6 (7 rows), 28.4 (6 rows of MP)
   * - columns, tracks and risers of the half
     - 3.9
     - 20.3
   * - bottom plate of Cc1 (Metal5 sheet), ZL's pad
     - 26.4
     - 1.1
   * - wiring, hand estimate
     - 70.6
     - 139.3
   * - wiring, extracted
     - 113.0
     - 206.7
   * - junction area, hand and extracted (um2)
     - 49.4 and 49.4
     - 139.8 and 139.8
   * - junction perimeter, hand and extracted (um)
     - 309.4 and 309.4
     - 875.8 and 875.8
   * - junctions at zero bias (CJORBOT and CJORSTI of the kit's PSP cards)
     - 56.0
     - 154.7
   * - net, hand estimate
     - 126.6
     - 294.0
   * - net, extracted
     - 169.0
     - 361.4

The hand estimate of the wiring is 0.62 (RF) and 0.67 (GM) of the extracted
figure. It leaves out the fringe from the strips to the gate poly beside
them, which the extraction holds as the couplings of RF to VBCG and V1 and of
GM to G2, G3 and VBP. The junction areas and perimeters are those of 0.38 um
strips of 2 um fingers, shared by two fingers, in both counts.

7. Layout Cost
==============

`make study-layout-cost` extracts hk_gm_half (rc) with `signoff extract` and
writes copies of the noise, match and twotone decks in which both halves of
the core are the extracted netlist (hokvane.bench.layoutdeck). Every other
cell stays its schematic. It runs both sets at typical, slow and slow_lowres
with `signoff sim --schematic` and prints the deltas
(hokvane.bench.layoutcost). The table below gives the figures of the kept
layout, from the run in build/studies/layoutcost/hk_gm_half.

.. code-block:: text

   figure            corner         schematic  extracted    delta  unit
   noise.nf_db       typical           3.5931     4.0934  +0.5003  dB
   noise.nf_db       slow              4.0900     4.6439  +0.5539  dB
   noise.nf_db       slow_lowres *     4.4758     5.0065  +0.5307  dB
   noise.gain_db     typical          11.2310     9.8543  -1.3767  dB
   noise.gain_db     slow             10.9125     9.5168  -1.3957  dB
   noise.gain_db     slow_lowres *     9.9091     8.6232  -1.2858  dB
   twotone.iip3_dbm  typical          -1.0596    -0.5540  +0.5056  dBm
   twotone.iip3_dbm  slow *           -1.5289     1.1678  +2.6967  dBm
   twotone.iip3_dbm  slow_lowres       0.8325     1.0422  +0.2098  dBm
   match.s11_db      typical         -12.7525   -13.7367  -0.9842  dB
   match.s11_db      slow *          -11.6603   -12.4146  -0.7543  dB
   match.s11_db      slow_lowres     -12.5881   -13.1761  -0.5879  dB

   * the corner at which the figure is judged; delta is extracted less schematic

The table was printed by `make study-layout-cost LAYOUT_COST_JOBS=6`. Each
two-tone run of the extracted core took 110 minutes, against 75 seconds on
the schematic, because every finger is a device of its own.

The noise figure at slow_lowres rises by 0.53 dB to 5.01 dB, which is more
than its whole margin of 0.52 dB and over the limit of 5 dB. The gain at the
GM nodes (the noise bench's figure at 0.6 GHz) falls by 1.3 to 1.4 dB. S11
improves, because the wiring capacitance of RF lowers the input resistance
toward 50 ohm.

IIP3 rises at every corner, by 2.70 dB at slow. With the extracted half the
tones at the GM nodes are 1.3 to 1.4 dB smaller, and at slow the upper IM3
sideband grows while the lower one shrinks (45.7 and 39.7 uV against 99.7
and 21.1 uV on the schematic). This reads as the cancellation of the third
order sitting nearer its best at the present bias. The Volterra study places
that peak by VBCS, and the sweep of the sizing study shows IIP3 at slow
moving by 1.5 dB for 3 uA of IBCS, so the gain in IIP3 is a shift of a
sharp peak rather than a margin to count on. The fast corner, the least on
the schematic (-2.40 dBm), was not run with the extracted half.

The noise bench gives the gain at the GM nodes. The conversion row is
least at 1.2 GHz, so `make study-layout-gain` runs the conversion bench there
and the PMOS ring at its row's 0.6 GHz, both at slow_lowres, with the
extracted half in both halves (a transient of the extracted core takes about
23 minutes). The figures are in dB.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Schematic
     - Extracted half
     - Delta
   * - conversion gain, 1.2 GHz (row conversion_gain, at least 6 dB)
     - 8.03
     - 5.74
     - -2.29
   * - transconductor stage, GM over RF, 1.2 GHz
     - 11.06
     - 8.91
     - -2.16
   * - coupling through Cm, X over GM, 1.2 GHz
     - -0.32
     - -0.32
     - 0.00
   * - commutation, IF over the switch input, 1.2 GHz
     - -2.71
     - -2.84
     - -0.13
   * - RF feedthrough, 1.2 GHz (row rf_feedthrough, at most -30 dB)
     - -113.0
     - -113.9
     - -0.8
   * - PMOS ring, 0.6 GHz (row pmos_ring_conversion, at least 0 dB)
     - 8.66
     - 7.35
     - -1.31

The half alone takes the conversion gain at 1.2 GHz under the limit of
6 dB. The loss lies in the transconductor, whose stage gain (the GM voltage
over the RF voltage) falls by 2.16 dB, while the commutation loses 0.13 dB.
The noise bench at 1.2 GHz shows the same loss at the GM nodes (7.53 to
5.42 dB), and its NF there rises from 4.81 to 5.72 dB. The noise_figure row
is read at 0.6 GHz only.

The noise bench also ran with mismatch, 10 samples with the configuration's
seeds, as the row noise_figure_mismatch draws them, by

.. code-block:: sh

   signoff sim build/studies/layoutcost/hk_gm_half/layoutcost.toml noise_schematic noise_layout \
     --schematic --samples 10 --corner typical,slow_lowres -j 3 \
     --out build/studies/layoutcost/hk_gm_half/mismatch

The row is drawn at typical. NF over the 10 samples is given below in dB.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Schematic
     - Extracted half
   * - typical
     - 3.52 to 3.66
     - 4.03 to 4.19
   * - slow_lowres
     - 4.40 to 4.55
     - 4.94 to 5.12

The row noise_figure_mismatch holds with the extracted half (4.19 dB at
worst, limit 5 dB). At slow_lowres, where no row draws mismatch, 5 of the 10
samples lie over 5 dB.

`make study-layout-split` splits the cost. It runs the noise bench at
slow_lowres, at 0.6 and 1.2 GHz, on copies of the extracted deck in which
one part of the parasitics is taken away (hokvane.bench.layoutdeck
--drop-capacitance NETS leaves out every wire capacitor with an end on the
nets, --short-resistance NETS sets the wire resistors inside the nets to
1 mohm). The table gives what each part costs, the whole extracted figure
less the figure without that part, in dB.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part of the extraction
     - NF, 0.6 GHz
     - Gain, 0.6 GHz
     - NF, 1.2 GHz
     - Gain, 1.2 GHz
   * - the whole, against the schematic
     - +0.53
     - -1.29
     - +0.92
     - -2.10
   * - wiring capacitance, every net
     - +0.18
     - -0.65
     - +0.48
     - -1.31
   * - wiring capacitance of GM
     - +0.06
     - -0.53
     - +0.12
     - -0.83
   * - wiring capacitance of G2
     - -0.01
     - -0.07
     - +0.01
     - -0.13
   * - wire resistance, every net
     - +0.31
     - -0.21
     - +0.36
     - -0.31
   * - wire resistance of G2
     - +0.13
     - -0.02
     - +0.12
     - -0.03
   * - wire resistance of VSS
     - +0.10
     - -0.12
     - +0.11
     - -0.14
   * - wire resistance of GM
     - +0.04
     - -0.06
     - +0.06
     - -0.09

The parts do not add up to the whole, because they act on one another, and
what the wiring leaves (about 0.4 dB of gain at 0.6 GHz and 0.5 dB at
1.2 GHz) is the kit's device model. An extracted finger is a device of its
own with ng = 1, and the model's outer fringe capacitance is divided by ng,
so a finger of the layout carries the full fringe that a 196-finger
schematic instance shares among its fingers.

The wiring capacitance of GM lies mostly inside the cells. `make
study-netcap` also extracts hk_cs_pair, hk_pmos_source and hk_rppd_300 alone
and prints the wiring of their GM nets by the other net. It gives 95.6 fF on the drain of the CS pair (75.8 fF of
it to VSS, the sidewalls of the drain strips and tracks to their source
neighbours), 78.4 fF on MP's drain (39.1 fF to VDD, 39.0 fF to VBP) and
1.7 fF on each end of ZL. Together that is 175.7 fF of the 206.7 fF of the
half, so the half's own wires hold 31 fF (15 %). Moving or narrowing them
could win back at most about 0.15 dB of the 0.83 dB at 1.2 GHz, which leaves
the row missed. The mend lies in the finger arrays of the CS pair and MP
(fewer strip sidewalls and tracks on the drain, a smaller MP at a higher
current density) or in the sizing of the GM node, which change cells and
sizes signed off before the half was laid out. The row stands in
signoff/pending with the figure above.

8. Attempts
===========

Each attempt was run with the noise and match decks of section 7 at the
three corners. NF and gain are those of the noise bench, S11 the worst over
the band. Attempts 1 to 3 were drawn from copies of the generator, and the
folders of their runs were not kept. The kept row is the run of section 7.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Layout
     - NF (dB), typical, slow, slow_lowres
     - Gain (dB), typical, slow, slow_lowres
     - S11 (dB), typical, slow, slow_lowres
   * - schematic
     - 3.59, 4.09, 4.48
     - 11.23, 10.91, 9.91
     - -12.75, -11.66, -12.59
   * - 1, as first drawn
     - 4.56, 5.10, 5.48
     - 9.73, 9.41, 8.52
     - -14.39, -12.94, -13.72
   * - 2, wide gate paths
     - 4.10, 4.65, 5.01
     - 9.85, 9.51, 8.62
     - -13.72, -12.41, -13.17
   * - 3, source straps and wider rails
     - 4.09, 4.64, 5.00
     - 9.86, 9.52, 8.63
     - -13.68, -12.38, -13.14
   * - kept, attempt 2 with a 1.0 um gap between the caps
     - 4.09, 4.64, 5.01
     - 9.85, 9.52, 8.62
     - -13.74, -12.41, -13.18

In the first layout the path from Cc1's top plate to the gates of M2 held
about 20 ohm (a 1 um Metal4 track, two Via3 on the 0.6 um spine and one
Via2 on each gate bar). Its noise was 12 % of the output noise, because it
lies in series with the signal from the port. Attempt 2 widened G2 and G3 to
3 um on Metal4 and Metal3, put six TopVia1 in each tongue pad, laid 3 um
Metal3 over the gate spines of the CS pair (2 um over those of M1 and MP)
with four more Via2 on every gate bar, and raised the caps by 1 um to make
room. The share of G2 fell to 3 %. Attempt 3 added two Metal3 straps over
the source tracks of the CS pair, down to the VSS rail, and widened both
rails to 6 um. NF fell by 0.01 dB for 500 um2, so it was dropped. The kept
layout is attempt 2 with the gap between the caps fixed at 1.0 um, centred
between M1's source and drain columns, so that the half can also be drawn
with the narrower M1 of the fault cg_width_halved.

The rest of the cost lies inside the cells: the sidewall capacitance of the
0.21 um Metal1 strips on their 0.51 um pitch, the one contact to each gate
on its bar and the per-finger fringe of the device model. Mending these
changes the finger arrays of hk_cs_pair and hk_cg_device, which were
signed off before the half was laid out, so the row stood in
signoff/pending with the figures of the kept layout. The coupling caps of
section 4 mended it after the core was laid out.

9. Not Covered
==============

- The conversion bench ran with the extracted half at 1.2 GHz and
  slow_lowres only, and the PMOS ring at slow_lowres only. The supply bench
  and the other frequencies and corners of the conversion row were not run
  with it.
- Mismatch was drawn on the extracted half with the noise bench only
  (section 7), not with the two-tone bench.
- The fault patches that change the half's sizes also draw it, and the
  faults check builds them with `make views` and judges the rows on the
  extracted core. `signoff run signoff/downconverter.toml --only drc,lvs`
  on a worktree of commit 028b263 (the half with the 4 pF Cc1) with each of
  cg_width_halved, cs_ratio_off_kappa, switch_gate_open and
  pmos_gate_phase_swapped applied passed drc and lvs for every cell. With
  the balanced switch quad, cg_width_halved and cs_ratio_off_kappa passed
  again on commit d416500, and switch_gate_open and pmos_gate_phase_swapped
  on the branch that brought the quad.
