.. ----------------------------------------------------------------------------
.. design_review.rst    design review findings and their tests
.. ----------------------------------------------------------------------------

==========================================
Hokvane Downconverter Core, Design Review
==========================================

The plan of the downconverter core was read once against the requirements,
before any design work began. Three independent readings each looked for one
kind of fault across the whole design (normal operation, limits and mode
changes, and the budgets). The findings came from reading the plan and from a
schematic-level trial netlist, and the plan was corrected for each of them. A
second reading of the corrected plan found two further cases.

Each test or run is named where it is built in this release. Where it is not
built yet, the step of the plan that will run it is named instead.

1. Findings
===========

The findings of the design review and of the later steps are listed below
with the change made to the plan and the test or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Gain budget did not add up, and the worst corner for gain (ss, 0.81 V,
       85 C, bcs passives) was not locked
     - high
     - Corner slow_lowres locked. Gain budgeted stage by stage at 0.3 and
       1.2 GHz. MP at GMP lets ZL rise to 300 ohm. Cm kept at its size
       because of area.
     - Conversion bench at the four corners and frf, on the schematic:
       8.71 dB worst (slow_lowres, 1.2 GHz) with the sizes of finding 13
       (8.90 dB before). Again on the extracted core
       in the layout of the core
   * - 2
     - M1 sized for gm + gmb = 1/Rs gives 76 ohm per side with its drain
       load, so V1/V0 is 4 instead of kappa
     - high
     - M1 widened or given more current until Re(Zin) = Rs at 0.6 GHz
       (gm + gmb of about 24 to 30 mS). kappa stays R1/Rs.
     - The match bench prints Zin at 0.6 GHz. With the sizes of finding 13
       it was 58.2 - j14.6 ohm at typical and 50 to 66 ohm in real part
       over the corners. The sizing study widened M1 to 120 fingers at the
       same current (R1 350 ohm, kappa 7), which gives 53.5 - j17.7 ohm at
       typical and 46 to 61 ohm over the corners and the crossings (sizing
       study's document, sections 3 and 4). The match is no noise lever,
       because the gain from the port EMF to GM does not depend on Re(Zin)
       when gm2 Rs = gm3 R1
   * - 3
     - Row-end dummy on a signal diffusion appears as an extra device in LVS
     - high
     - Such a dummy is an off device in the schematic or sits on its own
       Activ island, chosen per cell. hk_cg_device draws its end dummies as
       off devices on the source diffusion (drain on S, gate, source and bulk
       on VSS). The end dummies of hk_cs_pair sit on VSS diffusion and are
       dropped by LVS.
     - LVS of hk_cg_device and hk_switch_quad in the signoff run, each with
       its off dummies on the signal diffusion
   * - 4
     - One open NMOS switch gate costs 0.3 to 0.6 dB in the trial (at most
       1.45 dB by analysis), which is inside the gain margin
     - high
     - The design is not weakened. switch_gate_open stays as a listed miss
       with this analysis. Binding row rf_feedthrough (at most -30 dB) added,
       with the entry switch_gate_open_feedthrough on the same patch.
     - Conversion bench with the patch at the four corners and frf, on the
       schematic, with the sizes of finding 13: gain 8.35 dB or more
       (listed miss), feedthrough -11.5 to +1.4 dB (caught). With the kept
       sizes of the sizing study the faults check of the signoff run reads
       a gain of 7.68 dB or more (slow_lowres, 1.2 GHz), still a miss. On
       the extracted core with the 4 pF Cc1 of finding 21 the faults check
       read 5.93 dB at slow_lowres and 1.2 GHz, caught by 0.07 dB. The
       balanced quad of finding 22 adds 0.07 dB of gain, and the patched
       core reads 6.02 dB there (0.48 dB under the core without the fault),
       a listed miss in signoff/pending. switch_gate_open_feedthrough is
       caught at every corner (+0.88 dB at fast, 0.3 GHz)
   * - 5
     - Kappa and CG-width faults fail in one direction only
     - medium
     - Kappa patch cuts M3 to 25 % of its fingers (6 of 24 with the sizes
       of finding 13). CG patch halves M1 alone and leaves its replica in
       hk_bias.
     - Noise and match benches with each patch at the four corners, on the
       schematic, with the sizes of finding 13: the noise figure fails at
       all four corners (5.02 to 6.49 dB), S11 at three and holds at fast
       (-10.36 dB). The faults check of the signoff run catches both
       entries on the schematic, and on the extracted core once the core is
       laid out
   * - 6
     - Volterra intercept 3 dB below the bench, with the gate coupling and
       gmb left out
     - medium
     - Zout = Rs/2 = 25 ohm for port power. Coupling transfer applied at each
       frequency a kernel carries. M1 derivatives taken in V0 with gate and
       bulk held.
     - Unit case with K1 = 1 and K3 = -1/3 (10 dBm for one half, 13 dBm at
       the port) in tests/test_volterra.py. Comparison with the two-tone
       bench at the present bias in the Volterra study's document, section
       5: within 1 dB at typical (+0.17 dB), 1.51 dB off at slow (a listed
       miss of the aim, from charge nonlinearity that the model leaves out)
   * - 7
     - Guard-ring check blind to an rppd without its ring
     - medium
     - The check requires a closed ptap ring around every rppd body. The
       fault is planted in hk_cs_pair.
     - Tests of hokvane.guardring drawing a kit rppd with and without a ring,
       and hk_rppd_20k with its ring removed. guard_ring_missing must fail
       the check in the signoff run.
   * - 8
     - Current tables disagreed and the spare current was overstated
     - medium
     - Current budget taken from the trial. MP is in the baseline and its
       noise cost is budgeted.
     - Supply bench at the four corners on the schematic: 9.41 mA worst
       (fast) with the sizes of finding 13 (9.38 mA before). Operating point by `make study-operating-point`.
       supply_current on the extracted core in the layout of the core
   * - 9
     - Noise figure above 5 dB at slow and slow_lowres before extraction once
       the fixes above were in (5.1 and 5.5 dB)
     - high
     - M2 widened to 240 um at about the same current, M1 to 160 um, MP
       lengthened to 1 um (4.4 and 4.7 dB in the trial), later set to
       0.5 um by finding 10. Gain and noise are
       swept together for more margin. If analysis and three recorded
       attempts show the row out of reach, it is printed as unmet with its
       best figure.
     - Noise bench at the four corners on the schematic: 4.68 dB worst
       (slow_lowres) with the sizes of finding 13 (4.64 dB with those of
       finding 10)

2. Cases from a second reading
==============================

The two cases below were found by a second reading of the corrected plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A
     - PMOS half of the ring never conducts, so a PMOS gate on the wrong LO
       phase passes LVS and all rows
     - high
     - Mixer common mode becomes a port of the core (VCM)
     - VCM is a port of hk_bias. Row pmos_ring_conversion (conversion at VCM
       near VDD - 0.15 V) in the core at schematic level
   * - B
     - Volterra model terminates second-order products in Rs = 50 ohm, but
       the balun centre tap shorts them
     - medium
     - Second-order kernels solved with a 0 ohm source, first and third order
       with Rs = 50 ohm
     - Unit test of A2 = 0 at V0 and the fault volterra_common_mode_source,
       in the Volterra study

2.1 Case A
----------

The mixer nodes sit at a common mode of about 0.15 V and an LO gate goes no
lower than 0 V, so the source-gate voltage of a PMOS switch is at most
0.15 V, which is below its threshold. A booster that lifts the high level of
the LO does not change this, because a PMOS switch is turned on by the low
level. The statement in the architecture, section 1, that the PMOS half takes
part once the LO is boosted does not hold.

With VCM near VDD - 0.15 V and the present LO, only the PMOS switches
conduct. A conversion run at that common mode must show conversion with the
same IF phase as the run at the normal common mode, where only the NMOS
switches conduct. The rule is part of the description of the switch quad and
the bias cell, and hk_bias brings VCM out as a port. The row
pmos_ring_conversion is listed as open in signoff/pending until the core at
schematic level and its conversion bench are built. The operating-point run is in section 3.

2.2 Case B
----------

The half-circuit of the reference terminates V0 in Rs at all orders
(Design of a Low-Voltage and Low-Distortion Mixer Through Volterra-Series
Analysis, Section III, equations (2) to (7)). In the core the second-order
currents of the two M1 devices are in phase, and the grounded centre tap of
the ideal balun is a short for them, so V0 carries no second-order voltage.
The node voltages for a second-order M1 current i2 are given below, with M1
matched to 50 ohm and R1 = 300 ohm.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Node
     - Core (0 ohm common-mode source)
     - Model with Rs = 50 ohm
   * - V0
     - 0
     - 25 ohm x i2
   * - V1
     - -R1 i2 = -300 ohm x i2
     - -150 ohm x i2

The difference moves the predicted CS gate bias of best IIP3. The comparison
with equation (13) is derived with the same split of source impedances. The
Volterra model (hokvane.volterra) solves its second-order kernels behind the
0 ohm common-mode source, with the common-mode network of the core taken from
an AC run that drives the CG gate bias. The test of A2 = 0 at V0 in
tests/test_volterra.py and the fault volterra_common_mode_source, which puts
Rs back under the second-order currents, cover the rule.

3. Operating-point run
======================

The on-resistance of one switch of the planned size was found at the slow
corner (ss, 0.81 V, 85 C) with 10 mV across it, by `make study-switch-ron`
(ngspice 45, deck benches/studies/switch_ron.spice). The NMOS gate is at VDD
and the PMOS gate at 0 V, which are the LO's two levels.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Common mode
     - NMOS, W = 20 um
     - PMOS, W = 40 um
   * - 0.15 V
     - 236 ohm
     - 21 Mohm
   * - 0.66 V (VDD - 0.15 V)
     - 44 Mohm
     - 247 ohm

At the planned common mode the PMOS switch is off by five orders of
magnitude, and at VDD - 0.15 V the roles swap, so the PMOS-only run can see
the phase of the PMOS gates.

4. Findings from the schematic
==============================

The findings below came from runs of the core at schematic level, and from
finding 17 on from runs of the extracted core. Findings 10, 13 and 21
changed the sizes of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - With MP and its replica at L = 1 um, the replica needs a VSG of
       0.78 V at 31 uA, so VBP sits at 0.12 V (typical) and 0.06 V (slow).
       The NMOS half of the mirror is then in triode, MP carries 0.61 mA
       instead of 1.2 mA and GMP falls to 0.27 V (typical) and 0.20 V
       (slow).
     - high
     - MP and its replica at L = 0.5 um, the replica 4 fingers and MP 96
       fingers (1:24), fed with IBCS/3 by the mirror. In the core VBP is
       0.30 V (typical) and 0.19 V (slow), MP carries 0.96 mA and GMP is
       0.32 V (typical) and 0.24 V (slow). The lower MP current against the
       plan comes from the mirror's VDS of 0.30 V against 0.55 V of the CS
       replica. GMP at slow leaves M2 little above its saturation voltage,
       which is an input to the sizing study.
     - Operating point of the core at the four corners, and the noise
       bench, which sees the larger gm of MP (7.3 mS at typical), in the
       sizing study

   * - 11
     - The two-tone row is read at -30 dBm per tone, where IM3 of the
       typical corner rises 3.56 dB per dB up to -25 dBm instead of 3. The
       figure at -30 dBm (-3.45 dBm) lies 0.63 dB below the intercept read
       at -45 dBm (-2.82 dBm), where the slope is 3.03 dB per dB.
     - low
     - None to the bench, because the level of the row is part of the
       locked specification. The figure at -30 dBm is the lower of the two,
       so the row errs on the safe side. The sizing study reads the
       intercept at both levels.
     - Two-tone bench at -45, -35, -30 and -25 dBm at typical (section 6
       of the two-tone bench's document). On the sizes of the sizing study
       the figure at -30 dBm is 1.09 dB above the one at -45 dBm at typical
       and 2.84 dB below it at slow (sizing study's document, section 4)

   * - 12
     - ZL carries 1.92 mA at typical and 2.11 mA at fast in the core, more
       than the 1.6 mA that hk_rppd_300 was drawn for. Its 2.0 um Metal1
       buses, rated at 1 mA/um, would carry more than their rating at fast.
     - medium
     - Buses of hk_rppd_300 widened to 3.0 um. The density study feeds R1
       and ZL with their currents at fast (1.33 and 2.11 mA), 28 % and 44 %
       of the rppd rating.
     - `make study-operating-point` and `make study-rppd`, and a test of
       the bus width in tests/test_rppd.py

   * - 13
     - IIP3 at the slow corner does not survive mismatch. A draw of seeds 1
       to 20 of the two-tone bench at slow gave -9.32 to -5.67 dBm, 8 of
       20 under the -8 dBm limit, and the nominal figure was -7.64 dBm. The
       locked iip3_mismatch row draws its samples at typical only, so no row
       saw it. At slow GMP sat at 0.24 V, which leaves M2 close to triode,
       and the threshold of the CS replica in hk_bias moved IIP3 most
       (0.81 dB per sigma by the Volterra model).
     - high
     - Row iip3_mismatch_slow (10 samples at slow). M2:M3 widened to
       144:24 fingers, MP to 144 fingers (36 times its replica) and IBCS
       lowered to 120 uA. GMP at slow rises to 0.29 V and IIP3 at slow to
       -3.14 dBm, and seeds 1 to 20 at slow give -6.03 dBm at worst.
     - Row iip3_mismatch_slow, and the draw of seeds 1 to 20 at slow, in
       the Volterra study's document (sections 6 and 7)

   * - 14
     - The netlist of a cell held a stale copy of a changed child, because
       the rule of a cell's netlist named only the cell's own schematic and
       symbol. A changed hk_cs_pair gave hk_downconverter the old sizes.
     - medium
     - The netlist of every cell depends on every schematic and symbol
       in xschem/.
     - `make netlists` after a change of hk_cs_pair rebuilds the netlist of
       hk_downconverter

   * - 15
     - A spine of the finger arrays is 0.6 um of Metal3 with one Via2 on
       each track. In the half the drain of the CS pair carries 3.05 mA at
       fast, 0.44 mA a row, over the 0.4 mA rating of a Via2, and M1's
       source and drain spines carry 1.32 mA, over the 1.2 mA of 0.6 um of
       Metal3 (SG13G2 Process Specification, section 2.15)
     - medium
     - The half lays a 3.0 um Metal3 column over each such spine for its
       whole length and adds four Via2 on every track of its net (two more
       on MP's drain).
     - The wire table of the layout document of the half (section 3), with
       the vias counted on the generated layout; the generator stops when a
       column gets no Via2

   * - 16
     - In the first layout of the half the path from Cc1's top plate to the
       gates of M2 held about 20 ohm. Its noise was 12 % of the output noise
       and NF at slow_lowres rose by 1.00 dB with the extracted half
     - high
     - G2 and G3 widened to 3 um with via arrays at every change of metal,
       six TopVia1 in each tongue pad, and 3 um columns with four more Via2
       on each gate bar of the CS pair (2 um on M1 and MP)
     - `make study-layout-cost`, attempts 1 and 2 of the layout document of
       the half (section 8)

   * - 17
     - With the kept layout of the half the extracted NF at slow_lowres is
       5.01 dB, 0.53 dB over the schematic and over the 5 dB limit.
       The cost lies in the wire resistance inside the cells, the sidewall
       capacitance of the strips and the per-finger fringe of the device
       model
     - high
     - Mended by finding 21. Three attempts on the half are recorded. On
       the whole core the figure was 5.01 dB at slow_lowres; IBCS of
       125 uA brought it to 4.91 dB but took IIP3 at slow under the limit
       in mismatch. With Cc1 at 4 pF and IBCS at 110 uA it is 4.78 dB
     - `make study-layout-cost`, `make study-loss-budget` and the layout
       document of the core, sections 7 and 8

   * - 18
     - The layout cost was first measured with the noise bench's gain at
       0.6 GHz only. The conversion bench at 1.2 GHz, where the row is
       least, gives 5.74 dB at slow_lowres with the extracted half,
       against 8.03 dB on the schematic, under the 6 dB limit. 84 % of
       the wiring capacitance of GM lies inside hk_cs_pair and
       hk_pmos_source
     - high
     - Mended by finding 21. On the whole core the gain at 1.2 GHz was
       5.45 dB at slow_lowres and 5.96 dB at slow; the bias and ZL
       attempts reached 5.58 dB there at most. With Cc1 at 4 pF it is
       6.43 and 6.79 dB
     - `make study-layout-gain` and `make study-layout-split` (layout
       document of the half, section 7), the layout document of the core,
       sections 7 and 8

   * - 19
     - The first layout of the core pinned VDD and VSS on the rails of the
       halves and on the supply buses of hk_bias. The extraction took the
       bias pin as the supply node, so the 6.4 mA of the halves ran through
       the 0.8 um left-edge column, GM sat 109 mV above the schematic and
       the noise figure at typical was 4.81 dB
     - high
     - Mended. VDD and VSS are pinned on the rails alone; GM now sits 32 mV
       below the schematic and the noise figure at typical is 4.09 dB
     - Layout document of the core, section 2; test of the pins' edges in
       tests/test_layout.py

   * - 20
     - A transient of the extracted core takes about 25 minutes (1306 MOS
       fingers, 7153 resistors) against under 2 minutes on the schematic,
       and the rows and faults need about 80 transients, so CI cannot hold
       the rows to the extracted core within its hour
     - high
     - Mended. The rows run on a finger-merged view of Magic's netlist
       (82 devices, every capacitor kept, the wire between the fingers of
       an array as one resistor), which reads them within 0.04 dB of
       Magic's netlist at 16 to 18 times the speed, and the transient
       benches run with KLU and shorter forms that move their figures by
       0.01 dB or less. The whole run holds every row to the extracted
       core, and CI took 33 minutes on two cores with the SOA scan
     - Layout document of the core, sections 5 and 9

   * - 21
     - The loss budget of the extracted core (its view against the
       schematic) puts 0.53 dB of the gain at 1.2 GHz in the capacitance of
       the CS gates and 0.37 dB in the extracted description of the CS
       pair, whose per-finger fringe the schematic divides by ng. Both load
       the gate of M2, which holds its gate-drain capacitance multiplied by
       a gain of about 7 to GM. Through the 2 pF Cc1 it took 0.54 of the RF
       voltage at 0.6 GHz, against 0.95 at the gate of M3
     - high
     - Cc1 of M2 is 4 pF (hk_cmim_array_4p over band A) and Cc2 of M3 is a
       2 pF row (hk_cmim_row_2p) over band B, so the half keeps its size.
       The larger gate signal of M2 moves the IIP3 optimum, and IBCS is
       110 uA. Gain at 1.2 GHz at slow_lowres 6.43 dB, noise figure at
       slow_lowres 4.78 dB, least IIP3 of the slow mismatch samples
       -6.91 dBm, supply current at fast 9.05 mA
     - `make study-loss-budget`; the whole signoff run on the extracted
       core; attempts in the layout document of the core, section 8

   * - 22
     - On the extracted core rf_feedthrough read -34 to -35 dB, 30 dB
       over the schematic. In the switch quad each IF track ran 0.30 um
       from the track of its own X node only, and C(XP,IFP) and
       C(XN,IFN) exceeded the cross pairs by 5.1 and 5.6 fF (hand figure
       5.31 fF). A die with a little more asymmetry would miss the row
     - high
     - Tracks XP, IF, XN in every row and spines IFN, XP, IFP, XN, IFN,
       LON, LOP, so each IF node couples to XP and XN alike (imbalance
       -0.06 fF). rf_feedthrough is -61.8 dB or lower at every corner and
       frf, and lo_leakage_dbm -103.2 dBm or lower
     - `python3 -m hokvane.layout.netcap ... --quad`; the whole signoff
       run; tests of the track and spine order in tests/test_layout.py;
       layout document of the core, section 6.1

The figures at L = 1 um come from a first operating-point run of hk_bias
with one half whose R1, ZL and Rb were ideal resistors. Those at L = 0.5 um
come from the operating point of the core. The operating point of the
whole core at the four corners is printed by `make study-operating-point`,
which runs benches/studies/operating_point.spice on the schematic with
`signoff sim --schematic`.

5. LO Path
==========

The plan of the LO path (architecture, section 11) was read twice before
its cells were built. The first reading was of a written proposal and the
second of the schematics as first built, each against the requirements
only. The findings are listed below with what was changed and what is
still open. The probes of both readings are plain ngspice decks on the
kit's models at the locked corners, with the quad of the core as load.

5.1 First Reading
-----------------

The proposal held a CMOS input buffer, a CML divider, a cross-coupled NOR
generator with a delay in each feedback path and a booster with a fixed
ratio of CB to its load and a cross-coupled well switch.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 52

   * - No.
     - Failing case
     - Severity
     - Change
   * - 23
     - The booster had no precharge of OUT, so with CB of 0.15 pF the high
       level reached 0.655 V at 0.81 V
     - high
     - CB sized for the unprecharged charge share, 15 um by 15 um (0.34 pF)
   * - 24
     - The boost window left out slow_lowres and the parasitics of X (about
       95 fF)
     - high
     - CB chosen on the bench at the locked corners (datasheet of the LO
       path, section 5)
   * - 25
     - A CMOS buffer of LO2 stopped toggling at 2.36 GHz at slow
     - high
     - The divider is clocked by LO2 itself and by LO2 through one inverter.
       Only the slave's clock edge sets the output, so the inverter's delay
       does not move the duty
   * - 26
     - The NOR generator's gap ran from 46 ps to 235 ps over the corners,
       and at slow a phase was lost with the delay in place
     - high
     - Open-loop generator, each phase ANDed with the other input inverted
       once, so the gap is one inverter delay
   * - 27
     - Mismatch of the phases' high times, 27 ps rms at slow, against about
       7.7 ps that the feedthrough allows
     - high
     - Open, see finding 32
   * - 28
     - A cross-coupled well switch does not switch, because the boost is
       under the PMOS threshold
     - medium
     - Switches driven by B and GP, with the cross-coupled pair kept for
       the time in between
   * - 29
     - LO current of 2.8 to 3.5 mA, and the whole block over 10 mA
     - high
     - Divider bias and tails trimmed; the rows stay open at fast
       (section 5.3)
   * - 30
     - No area plan against the 1,860 um2 that the core leaves; CI time;
       the fault of the generator's delay could not fail; start-up not
       defined
     - medium
     - The area row stands open until layout. With a signed gap the fault's
       row fails at typical and fast, but signoff lists it as a miss while
       the row fails at slow without it. RLS1 is 3 % longer than RLS2 so that the divider leaves
       its symmetric state. CI time in section 5.3

The reading's FO4 delays at ss, 0.81 V, 85 C (90 to 97 ps) came from a probe
whose m= on a subcircuit instance was ignored, so they were FO1 delays. With
explicit widths an FO3 inverter at that corner takes 150 to 170 ps, with
edges of 160 to 250 ps.

5.2 Second Reading
------------------

The second reading was of the schematics as first built. Its findings and
their state in this release are below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 52

   * - No.
     - Failing case
     - Severity
     - Change or state
   * - 31
     - Boost of 226 mV at typical and 205 mV at fast, and the plateau
       depends on CB less COUT rather than on a ratio
     - high
     - CB from 14 to 15 um, 253 mV at typical and 257 mV at fast. The
       plateau still depends on COUT, so extraction can move it. Precharge
       of OUT was tried and given up (datasheet of the LO path, section 6)
   * - 32
     - No output at slow and slow_lowres
     - high
     - Open, rows pending. Attempts in the datasheet of the LO path,
       section 6
   * - 33
     - LO current 3.16 mA at typical and 3.89 mA at fast
     - high
     - 2.75 mA at typical, 3.32 mA at fast; lo_supply_current open at fast
   * - 34
     - The fast peak is set by the coupling of GP into X and OUT, and a
       larger boost puts the quad's VGD near 1.6 V
     - medium
     - Peak 1.349 V at fast with CB of 15 um, quad VGD of 1.55 V with the
       switch nodes 0.2 V under VSS
   * - 35
     - High times of LOP and LON differ by 15 to 23 ps at typical in three
       of four mismatch seeds, and no row sees it
     - high
     - Row lo_high_time_mismatch of the project's own, open
   * - 36
     - MPO conducts for about 30 ps after GP rises while X is still
       boosted (hazard 3 on the falling edge)
     - medium
     - Open. A NOR of GP with B that orders the edges stretched the high
       time by about 120 ps and overlapped the phases
   * - 37
     - Well forward bias over 300 mV during the VDDLO ramp
     - medium
     - Cross-coupled pair MSWC, MSWD and 2 um switches, 286 to 300 mV
   * - 38
     - A gap read as the next rise after a fall passes an overlap
     - high
     - The bench reads the nearest opposite crossing and prints an overlap
       as negative; test case in tests/test_lopath.py
   * - 39
     - With LO2 stopped, the phases rest at an undefined state and draw
       0.94 mA
     - low
     - Open

5.3 Runs of the Plan's Findings 10 to 14
----------------------------------------

The plan's review named a run for each of its findings on the LO path. The
runs and their figures on the schematic are below.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Finding
     - Run
     - Result
   * - 10
     - Least X - VDDLO and every junction's forward bias at fast and slow
       with 40 and 60 % duty (lopath bench, `signoff sim
       signoff/frontend.toml lopath --schematic`)
     - fast: X - VDDLO at least -545 mV with both duties, forward margin
       80.2 mV over the last 10 periods, 286 mV of forward bias during the
       VDDLO ramp. slow: the path gives no output, the bench cannot read
       the record, and the ramp reaches 300 mV
   * - 11
     - Conversion bench of hk_frontend with 40 and 60 % duty at every
       corner (`make study-lo-duty`)
     - typical and fast: feedthrough -39.4 dB or lower with either duty,
       against -40.6 dB or lower at 50 %; gain within 0.07 dB of 50 %.
       slow: conversion at 0.3 GHz only, with feedthrough of -15.5 dB
       (40 %), -21.8 dB (60 %) and -16.6 dB (50 %)
   * - 12
     - Supply row at fast with VDDLO counted
     - 12.12 mA (core 8.80 mA, LO path 3.32 mA), 2.12 mA over the row, in
       signoff/pending
   * - 13
     - CI time on 2 cores with both configurations
     - 46 min 28 s for `.ci/run` on a clean clone pinned to 2 cores
       (commit aecced0), about 32 min for the core and 16 for the frontend,
       13.5 min under the 60-minute budget. The frontend exceeds its 15-min
       share by about 1 min; the lopath bench was cut from 40 ns records at
       2 ps to 22 ns at 4 ps and the frontend configuration leaves the core's
       cells to the core's run
   * - 14
     - SOA unit case with VDS of 1.51 V; the quad's VGD at fast under the
       0 dBm tone
     - tests/test_soa.py, test_vds_just_over_its_rating_fails: 1.51 V
       fails and 1.49 V passes. Quad NMOS S1 VGD 1.547 V at fast and
       0.6 GHz, 53 mV under 1.6 V (soa bench of hk_frontend)
