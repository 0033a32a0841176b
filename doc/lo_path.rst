.. ----------------------------------------------------------------------------
.. lo_path.rst    datasheet of the LO path hk_lo_path
.. ----------------------------------------------------------------------------

==========================================
Hokvane LO Path, Datasheet
==========================================

1. Design
=========

hk_lo_path takes one CMOS LO at twice the LO frequency (LO2, 0 V to VDDLO,
0.56 to 2.36 GHz, duty 40 to 60 %) and drives the two gate nets of the
core's switch quad, LOP and LON, with non-overlapping phases whose high level
is boosted above VDDLO. It is supplied from its own pin VDDLO at the level of
VDD and shares VSS with the core. hk_frontend holds hk_downconverter,
unchanged, and hk_lo_path. The block is drawn and simulated at schematic
level. It has no layout yet, so every row of hk_frontend that needs one
stands open in signoff/pending.

The chain is a divider by two (hk_lo_divider), a non-overlapping phase
generator (hk_nonoverlap) and one booster (hk_booster) for each phase.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Function
   * - hk_lo_divider
     - CML master-slave divider clocked by LO2 and by LO2 through one
       inverter, 2 kohm rppd loads, 8 um pairs, 16 um tails mirrored from a
       diode fed by an rppd of 46 um from VDDLO. The slave changes state only
       when LO2 rises, so Q and QB keep 50 % duty for any duty of LO2. A
       resistively loaded pair (4.5 kohm) amplifies the slave outputs, and
       each side is AC coupled (7 um by 7 um MIM) into an inverter
       self-biased by a 54 kohm rhigh and squared up by two inverters.
   * - hk_nonoverlap
     - P1 is A ANDed with AB through one inverter, and P2 the same with the
       inputs swapped. The inverter rises one delay after its input falls,
       so each phase rises one delay late and falls at once, and both edges
       get the same gap.
   * - hk_booster
     - The phase drives GP (gate of MPO and of the lower pull-down device)
       through three inverters and the lower plate B of CB (15 um by 15 um
       MIM) through a branch one stage longer, so MPO conducts before X is
       lifted. MPO passes the boosted node X to OUT. MB recharges X to VDDLO
       while B is low. The pull-down is a stack of two NMOS, the upper one
       with its gate at VDDLO.
   * - hk_lo_path
     - The divider, the generator, XBP driving LOP and XBN driving LON.

The output is not precharged. When MPO turns on, X (at VDDLO) shares its
charge with OUT (at 0 V), and the rising edge of B then lifts both, so the
plateau is VDDLO (2 CB + CX) / (CB + CX + COUT), of which the edge of B
contributes VDDLO CB / (CB + CX + COUT). CB was sized for a boost of at
least 250 mV at typical and fast with the plateau at fast under 1.35 V
(section 5).

2. Ports
========

The ports of hk_lo_path are listed below. hk_frontend has the ports of the
core with LO2 and VDDLO in place of LOP and LON.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Description
   * - LO2
     - input
     - CMOS square wave, 0 V to VDDLO, at 2 flo, duty 40 to 60 %
   * - LOP, LON
     - output
     - gate nets of the quad, boosted phases at flo
   * - VDDLO
     - supply
     - 0.81 to 0.99 V, at the level of VDD
   * - VSS
     - supply
     - ground, shared with the core

3. Booster Hazards
==================

The plan names three hazards of the booster. The table gives how each is
answered here and where the answer falls short.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Hazard
     - Answer
     - Status
   * - X falls under VDDLO, so no fixed NWell is right for a PMOS on X
     - The NWell W of MB and MPO is switched. MSWA ties it to VDDLO while B
       is low, MSWB to X while GP is low, and the cross-coupled pair MSWC,
       MSWD holds it to the higher of the two in between.
     - Forward bias 110 to 117 mV in steady state, 286 to 300 mV during
       the VDDLO ramp (section 5.2)
   * - The pull-down sees the whole boosted level as VDS
     - MNU, with its gate at VDDLO, sits above MNL
     - Met, least SOA margin in section 5.3
   * - MPO must be off while its gate is high
     - The boost is present only while MPO conducts on the rising edge. On
       the falling edge GP rises one stage before B falls.
     - Not answered on the falling edge: MPO conducts for about 30 ps with
       X still boosted (design review, section 5)

4. Testbench
============

benches/lopath.sch loads hk_lo_path with the quad's own schematic, whose
channel nodes are held at VCM = 0.15 V, ramps VDDLO from 0 V in 4 ns and
drives LO2 at 2.36 GHz with 40 % and then 60 % duty. The post script
hokvane.bench.lopath reads the two records and prints the figures below over
the last 10 LO periods.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - nonoverlap_ps
     - least time from one phase falling through VCM + 0.25 V to the
       nearest rise of the other through it, both edges and duties,
       negative for an overlap (row lo_nonoverlap)
   * - boost_mv
     - least mean, over both phases and duties, of the middle half of each
       high pulse, less VDDLO (row lo_boost)
   * - forward_margin_mv
     - 300 mV less the largest forward bias of any source or drain junction
       of hk_lo_path (row junction_forward_margin)
   * - idd_ma
     - mean current from VDDLO, the larger duty (row lo_supply_current)
   * - high_max_v
     - greatest value of LOP and LON
   * - x_low_p_mv, x_low_n_mv
     - least X less VDDLO of each booster

5. Figures
==========

The figures below are on the schematic of hk_lo_path, from `signoff sim
signoff/frontend.toml lopath --schematic --corner typical,slow,slow_lowres,fast
--samples 0` at commit e1697fa, with records to 40 ns at a step of 2 ps.
The bench as committed (a ramp of 4 ns, records to 22 ns, a step of 4 ps)
reads the same figures within 0.06 ps and 0.4 mV at typical and fast.

5.1 Rows
--------

The path works at typical and fast and gives no output at slow and
slow_lowres, where LOP and LON never cross VCM + 0.25 V (section 6).

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - Figure
     - Limit
     - typical
     - fast
     - slow, slow_lowres
   * - nonoverlap_ps
     - at least 5
     - 58.2
     - 27.1
     - no output
   * - nonoverlap_ps at 40 / 60 % duty
     -
     - 63.0 / 58.2
     - 27.1 / 28.4
     - no output
   * - boost_mv
     - at least 250
     - 253.3
     - 256.7
     - no output
   * - high_max_v
     - aim at most 1.35
     - 1.236
     - 1.349
     - 0
   * - forward_margin_mv
     - at least 0
     - 97.8
     - 80.2
     - no output
   * - idd_ma
     - at most 3
     - 2.751
     - 3.324
     - no output
   * - x_low_p_mv, x_low_n_mv
     -
     - -511, -512
     - -545, -545
     - no output
   * - high_time_difference_ps
     - at most 7.7 (own row, mismatch)
     - 2.72
     - 0.94
     - no output

The rows lo_boost and lo_nonoverlap are met at typical and fast with 3 to
7 mV and 22 ps of margin, lo_supply_current is missed at fast by 0.32 mA,
and every LO row is missed at slow and slow_lowres. In 10 mismatch samples
at typical the high times of LOP and LON differ by 12.2 to 120.7 ps
(`--samples 10`, row lo_high_time_mismatch), while the gap stays at 48 ps
or more.

5.2 Boosted Node and Wells
--------------------------

X falls 511 to 545 mV under VDDLO when B falls, which is the case the
switched well is for. The largest forward bias of a junction of the booster
over the last 10 periods is VDDLO over W, 110 to 117 mV at typical and fast
with 40 and 60 % duty. During the VDDLO ramp the same junction reaches
286 mV at fast, 289 mV at typical and 300 mV at slow and slow_lowres. The
row reads the last 10 periods only, and the ramp figures come from plain
ngspice runs of the same netlist with a ramp of 10 ns.

5.3 hk_frontend
---------------

The conversion, supply and SOA benches of the core run on the schematic of
hk_frontend with LO2 at 2 flo (`signoff sim signoff/frontend.toml BENCH
--schematic --samples 0`, commit 42da001). The gain of the core's schematic
with the ideal LO of its bench is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Gain at 1.2 GHz
     - Core, ideal LO
     - Feedthrough, worst frf
     - Supply current
     - SOA margin
   * - typical
     - 13.00 dB
     - 10.55 dB
     - -40.6 dB
     - 10.63 mA
     - 125 mV
   * - fast
     - 12.98 dB
     - 11.44 dB
     - -41.1 dB
     - 12.12 mA
     - 53 mV
   * - slow
     - no output
     -
     - -16.6 dB (0.3 GHz)
     - 7.32 mA
     - 402 mV
   * - slow_lowres
     - no output
     - 9.19 dB
     - +11.9 dB (0.3 GHz)
     - 7.80 mA
     - 448 mV

The boosted LO adds 2.45 dB of gain at typical and 1.54 dB at fast at
1.2 GHz. At slow the path still converts at 0.3 GHz (12.29 dB, LO2 at
0.56 GHz) but not from 0.6 GHz up. The supply row counts VDDLO and misses
at typical and fast. With LO2 at 40 and 60 % duty the feedthrough stays at
-39.4 dB or lower at typical and fast, against -40.6 to -68.6 dB at 50 %,
so it moves by more than 3 dB at some frf in both directions (make target
outside CI, section 8).

The quad's worst terminal pair at fast under the 0 dBm tone is the VGD of
the NMOS switch S1, 1.547 V against 1.6 V (53 mV of margin, at 0.6 GHz), so
the SOA row of hk_frontend is set by the boosted LO on the quad and not by
a device of the path.

6. Slow Corners
===============

At ss, 0.81 V and 85 C an inverter loaded by three of its own size takes
150 to 170 ps with edges of 160 to 250 ps, because the two thresholds add
up to about 0.93 V, more than VDDLO. Half an LO period at 1.18 GHz is
424 ps, so a pulse loses most of its width in every stage that does not
switch rail to rail, and the small-signal gain of a self-biased inverter at
1.18 GHz falls to about 1. The divider itself toggles at slow and
slow_lowres, and at slow the whole path works with LO2 at 0.56 GHz (frf of
0.3 GHz, section 5.3) but not at 1.16 GHz. Attempts 1 to 7 were made with
plain ngspice runs of the path loaded by the quad at LO2 of 2.36 GHz, and
each left LOP and LON without a crossing of VCM + 0.25 V at slow unless
noted. Attempt 8 ran the conversion bench of hk_frontend.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - No.
     - Change
     - Result at slow
   * - 1
     - First build: CML divider, AC-coupled self-biased slicers, generator
       with two delay inverters, five-stage booster chain
     - Slicers swing 0.34 to 0.49 V; Q and QB stay near one rail
   * - 2
     - Resistively loaded gain pair between the divider and the slicers
     - Q swings 0.54 to 0.84 V, not enough for the generator
   * - 3
     - Divider tails of 32 um, one delay inverter in the generator,
       three-stage booster chain with B on its own branch
     - Q and QB rail to rail, but P1 and P2 leave the generator 265 to
       275 ps wide and die in the booster chain (GP reaches 0.40 V). The
       tails doubled the divider's current at fast, so they were cut back
       in the design
   * - 4
     - Booster chains of five sizings, fanouts from 1.3 to 3
     - No toggle in any
   * - 5
     - DC-coupled differential converter (cross-coupled PMOS loads), and a
       large-swing CML output stage driving inverters directly
     - Both NMOS of the converter conduct at the divider's common mode;
       outputs stuck low or at 0.55 V
   * - 6
     - Skewed NAND and output inverter in the generator, AND merged into the
       booster's input stage
     - Toggles at slow with a boost of 225 mV and a gap of 45 ps, but the
       phases overlap at typical and fast and the current is 3.86 mA at fast
   * - 7
     - Generator gated by the other booster's GP (break before make)
     - Gap of 186 ps at fast, one phase locked at typical
   * - 8
     - Divider bias of the first build (RB of 23 um instead of 46 um) on the
       design as committed
     - Converts at 0.6 GHz (13.02 dB, feedthrough -37.8 dB) but not at
       0.9 GHz. slow_lowres converts at 0.6 GHz with -11.0 dB of
       feedthrough. LO current 2.97 mA at typical and 3.65 mA at fast

The first build (commit 6a2423b, RB of 23 um and the generator with two
delay inverters) converted at slow up to 0.9 GHz (13.58 dB, -33.2 dB) and at
slow_lowres up to 0.6 GHz, though its LO bench at 1.18 GHz was dead there
too (the benches' document, section 5). The bias was halved and the
generator's delay shortened to bring the LO current at typical under 3 mA
and the boost over 250 mV, so the design as committed gives up the middle of
the band at slow. Neither design meets a row at slow at the frequencies of
the rows.

Attempt 6 shows the conflict. A delay that is short enough to leave a
pulse at slow is too short to keep the phases apart at fast, because the
delay and the booster's edges scale differently over the corners. A delay
that scales less with the corner (an RC stage) and a converter that stays
differential to the generator were not tried. The rows of hk_lo_path and
hk_frontend at slow and slow_lowres stand in signoff/pending with these
figures.

7. Hand Checks
==============

`make study-lo-hand` (benches/studies/lopath_hand.spice, commit 903e234)
takes the capacitances of one booster loaded by the quad from small-signal
runs at the operating point at typical, and forms the plateau, the supply
current and the gap by hand.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Quantity
     - Value
     - Note
   * - CB (cap_cmim, 15 um by 15 um)
     - 339.9 fF
     - 1.5 fF/um2 and 40 aF/um of perimeter
   * - CX, parasitics of X
     - 27.5 fF
     -
   * - COUT, quad gates and booster drains
     - 149.8 fF
     -
   * - Plateau, VDDLO (2 CB + CX) / (CB + CX + COUT)
     - 1.210 V
     - bench 1.153 V, 4.9 % high
   * - Plateau with X at 0.767 V when MPO turns on
     - 1.117 V
     - 3 % low
   * - Step of B, VDDLO CB / (CB + CX + COUT)
     - 581 mV
     - overlaps the charge sharing in the bench
   * - Current, C V f of OUT, X and B with the divider's DC current
     - 1.752 mA
     - bench 2.751 mA, 36 % low
   * - Current of the simulated generator and boosters with the divider
     - 2.597 mA
     - 5.6 % low
   * - Delay of the generator's inverter with ideal edges
     - 44.3 ps
     - gap at P1, P2 with ideal edges 70.8 ps

X is recharged by MB to 0.767 V, not to VDDLO, before MPO turns on, and with
that level the plateau agrees within 3 %. The current by hand leaves out the
switching of the driver chains and the generator, which the second
simulation holds. The gap at P1 and P2 is the inverter's delay plus the
NAND's asymmetry, 75.7 to 80.1 ps in the bench, where the edges of Q and QB
are slower than the ideal ones.

8. Faults
=========

The three faults of the plan are patches under tests/faults with [[fault]]
entries in signoff/frontend.toml. Each was run first at the four corners on
the schematic (`signoff sim signoff/frontend.toml lopath --schematic
--samples 0` on a patched copy, commit 3fcba66).

.. list-table::
   :header-rows: 1
   :widths: 24 18 29 29

   * - Fault
     - Row
     - typical
     - fast
   * - nonoverlap_delay_removed
     - lo_nonoverlap
     - -0.56 ps (fails)
     - -8.87 ps (fails)
   * - booster_capacitor_removed
     - lo_boost
     - no crossing of VCM + 0.25 V, row not measured (fails)
     - the same (fails)
   * - booster_well_on_vdd
     - junction_forward_margin
     - -47.0 mV (fails)
     - -64.9 mV (fails)

At slow and slow_lowres every row already fails without a fault, so these
corners tell nothing of the faults. For the same reason signoff finds no
item that goes from pass to fail under any of the three, and each stands in
signoff/pending as a listed miss until the path works at the slow corners. Without CB the plateau is the charge
share of X with OUT, about 0.14 V, so the phases never reach the level at
which the bench reads them.

9. Open Items
=============

The items below stand open in signoff/pending or in the design review of the
path (section 5 of the design review).

* No output at slow and slow_lowres at the frequencies of the rows (at slow
  LO2 of 0.56 GHz works and 1.16 GHz does not, section 6), so every LO row
  and every row of hk_frontend from 0.6 GHz up misses there.
* lo_supply_current misses at fast (3.32 mA), and supply_current of
  hk_frontend misses at typical (10.63 mA) and fast (12.12 mA).
* The high times of LOP and LON differ by up to 120.7 ps in 10 mismatch
  samples at typical (row lo_high_time_mismatch). Two samples at typical
  also put the boost at 230 to 244 mV, under the 250 mV of lo_boost, which
  the row holds without mismatch only.
* On the falling edge MPO conducts for about 30 ps while X is boosted.
* With LO2 stopped the phases rest in an undefined state and draw 0.94 mA.
* The plateau depends on COUT, so the wiring of the layout will lower it.
* No layout, LEF or Verilog-A model, and no IF two-tone bench.

The whole `.ci/run` with both configurations took 46 minutes 28 seconds on
2 cores on a clean clone of commit aecced0, of which the frontend's
signoff run took about 16 minutes.
