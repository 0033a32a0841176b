.. ----------------------------------------------------------------------------
.. benches_conversion.rst    conversion, supply and PMOS ring benches
.. ----------------------------------------------------------------------------

==============================================================
Hokvane Downconverter Core, Conversion, Supply and PMOS Ring
==============================================================

1. Design
=========

The three benches run the whole core in transient with the LO switching
from 0 V to VDD at frf - 20 MHz (20 ps edges, 50 % duty), the IF load of
1 pF from each IF output to VSS and 10 kohm between them, and the ideal bias
currents IBCG = 60 uA and IBCS = 110 uA drawn from VDD. The RF tone of
-40 dBm available power comes from the 50 ohm port through the ideal 1:2
balun. Each tone is read over exactly one IF period (50 to 100 ns) by
behavioural sources that multiply the waveform by cos and sin at the exact
frequency, and by `meas integ` of the products. The window holds a whole
number of periods of the RF, the LO and the IF at every frf of the rows,
because all of them are multiples of 20 MHz.

The transients run to 100 ns with a fixed step of 10 ps and the KLU solver.
Both were chosen on the extracted core (its finger-merged view, layout
document of the core, section 5) at slow_lowres and 1.2 GHz, with plain
ngspice on copies of signoff's run decks. A step of 10 ps with KLU gave a
gain of 5.456 dB where 5 ps with the default solver gave 5.463 dB, in 23 s
against 93 s (on an earlier form of the view). Reading the window from 50
to 100 ns in place of 100 to 150 ns moved the gain from 5.4497 dB to
5.4495 dB there, and from 9.3525 dB to 9.3523 dB at typical and 0.3 GHz,
and the runs fell from 24 s to 16 s and from 19 s to 13 s.

The figures that the benches print are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 24 62

   * - Bench
     - Figure
     - Meaning
   * - conversion
     - gain_db
     - IF (20 MHz) of IFP-IFN over the RF at RFP-RFN, row conversion_gain
   * - conversion
     - feedthrough_db
     - frf component of IFP-IFN over the RF at RFP-RFN, row rf_feedthrough
   * - conversion
     - stage_gm_db
     - GMP-GMN at frf over RFP-RFN
   * - conversion
     - stage_cm_db
     - XP-XN at frf over GMP-GMN
   * - conversion
     - stage_switch_db
     - IF of IFP-IFN over XP-XN at frf
   * - conversion
     - lo_leakage_dbm
     - power at flo delivered into the 50 ohm port (section 4)
   * - supply
     - idd_ma
     - mean current of the VDD source from 50 to 100 ns, LO at 1.18 GHz,
       row supply_current. The bias sources draw from VDD, so it holds
       IBCG and IBCS.
   * - pmosring
     - inphase_gain_db
     - IF of the PMOS ring projected on the IF phase of the NMOS ring, over
       the RF, row pmos_ring_conversion (-200 when the projection is not
       positive)
   * - pmosring
     - nmos_gain_db, pmos_gain_db
     - magnitude of the conversion in the two runs
   * - pmosring
     - nvcm, pvcm
     - mixer common mode in the two runs

The pmosring bench runs the conversion twice. The first run leaves VCM to
the divider in hk_bias, so only the NMOS switches conduct. The second run
holds VCM at VDD - 0.15 V through a 1 ohm resistor (1e12 ohm in the first
run), so only the PMOS switches conduct. The PMOS of each transmission gate
takes the LO phase opposite to its NMOS, so both runs must give the same IF
phase.

2. Figures on the Schematic
===========================

The figures of this section and section 3 were measured on the sizes before the
Volterra study (M2:M3 = 120:20 fingers, MP 96 fingers, IBCS = 150 uA). The
figures of the present sizes (M1 120 fingers, R1 350 ohm, M2:M3 = 196:28
fingers, Cc1 2 pF, IBCS = 115 uA), from a run of every bench at the four
corners and the five crossings, are in the sizing study's document,
section 4. Those of the extracted core with Cc1 at 4 pF and IBCS at 110 uA
are in the datasheet of the core.

The figures below were made by the commands

.. code-block:: sh

   make benches
   signoff sim signoff/downconverter.toml conversion --schematic
   signoff sim signoff/downconverter.toml supply --schematic
   signoff sim signoff/downconverter.toml pmosring --schematic

which run every corner. The conversion gain and feedthrough in dB at each
corner and frf are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12 12

   * - Corner
     - Gain 0.3
     - Gain 0.6
     - Gain 0.9
     - Gain 1.2
     - Feed 0.3
     - Feed 0.6
     - Feed 0.9
     - Feed 1.2
   * - typical
     - 11.06
     - 11.04
     - 10.80
     - 10.50
     - -85.6
     - -97.7
     - -74.1
     - -109.6
   * - slow
     - 10.19
     - 10.14
     - 9.91
     - 9.61
     - -86.9
     - -99.2
     - -74.9
     - -111.3
   * - slow_lowres
     - 9.27
     - 9.29
     - 9.13
     - 8.90
     - -87.6
     - -99.9
     - -76.6
     - -112.0
   * - fast
     - 11.80
     - 11.80
     - 11.57
     - 11.26
     - -85.3
     - -97.2
     - -91.1
     - -109.0

The worst gain is 8.90 dB (slow_lowres, 1.2 GHz), 2.9 dB above the limit,
and the worst feedthrough is -74.1 dB (typical, 0.9 GHz). The supply
current and the PMOS ring figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - idd_ma
     - nmos_gain_db
     - pmos_gain_db
     - inphase_gain_db
     - nvcm (V)
     - pvcm (V)
   * - typical
     - 8.48
     - 11.04
     - 11.01
     - 11.01
     - 0.150
     - 0.750
   * - slow
     - 7.59
     - 10.14
     - 10.08
     - 10.07
     - 0.135
     - 0.660
   * - slow_lowres
     - 8.03
     - 9.29
     - 9.23
     - 9.22
     - 0.135
     - 0.660
   * - fast
     - 9.38
     - 11.80
     - 11.76
     - 11.76
     - 0.165
     - 0.840

The supply current is 9.38 mA at the fast corner, 0.62 mA inside the limit.
It is higher than the 7.8 mA of the current budget at typical (8.48 mA),
because M2 and M3 draw 2.88 mA per half against the budget's 2.55 mA.

3. Conversion Gain by Hand
==========================

The gain at typical and 0.6 GHz is compared stage by stage with a hand
calculation. The small-signal figures come from `make study-operating-point`
(typical): gm1 = 16.76 mS, gmb1 = 1.96 mS, gds1 = 1.08 mS, gm2 = 31.55 mS,
gds2 = 2.47 mS, gm3 = 5.26 mS, gds3 = 0.41 mS and gds of MP = 0.11 mS. The
switch on-resistance is 108 ohm at typical (`make study-switch-ron`). The
coupling through Cc is taken as 0.86 for M2 and 0.97 for M3, the figures of
the Volterra plan.

* CG gain: V1/V0 = (gm1 + gmb1 + gds1) R1 / (1 + gds1 R1) = 4.49.
* Transconductance of a half: 0.86 gm2 + 0.97 gm3 x 4.49 = 50.0 mS.
* Load at GMP: ZL = 300 ohm, the output conductances (2.99 mS) and the Cm
  branch, 1/(j w Cm) + Ron + 1/(j w 1 pF) = 108 - j332 ohm, in parallel give
  a magnitude of 130 ohm. The node capacitance at GMP is left out.
* Cm to the switch node: ``|108 - j265| / |108 - j332|`` = 0.821.
* Switch node to IF: 2/pi for ideal commutation.

The hand figures and those that the conversion bench prints at typical and
0.6 GHz are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stage
     - Hand
     - Bench
     - Difference
   * - RFP-RFN to GMP-GMN
     - 16.2 dB
     - 13.6 dB
     - 2.6 dB
   * - Cm to the switch node
     - -1.7 dB
     - -0.9 dB
     - 0.8 dB
   * - Switch node to IF
     - -3.9 dB
     - -1.7 dB
     - 2.2 dB
   * - Total
     - 10.6 dB
     - 11.0 dB
     - 0.4 dB

The total agrees within 0.4 dB and every stage within 2.6 dB, so a factor
of 2 (6 dB) in any stage would show. The first stage is lower in the bench
because the hand calculation leaves out the drain capacitance at GMP and the
Miller capacitance of M2 and M3, which load GMP. The switch stage of the
bench lies 2.2 dB above the 2/pi of ideal commutation into a
high-impedance load, which this hand model does not explain. The trial of
the plan gave -1.5 to -2.8 dB for the same stage.

4. LO Leakage at the RF Port
============================

The conversion bench prints lo_leakage_dbm, the power at flo that the core
delivers into the 50 ohm port. V(PORT) is read at flo over the window of the
other figures (50 to 100 ns, T = 50 ns). With C and S the integrals of
V(PORT) cos(2 pi flo t) and V(PORT) sin(2 pi flo t) over the window, the
amplitude and the power are

.. code-block:: text

   |V| = 2/T x sqrt(C^2 + S^2)
   P   = |V|^2 / (2 x 50 ohm)

and P is printed in dBm. The EMF of the port holds no flo, so the whole of V(PORT) at flo appears across RS. The LO is a
square wave and also leaks its harmonics, which fall on other whole numbers
of cycles in the window and are not read. The products with cos and sin are
vectors of the control block rather than behavioural sources, so the circuit
that the other figures are read from is unchanged. The deck exits with
status 1 and prints no figure when frf is off the 20 MHz grid, when the
transient ends before 100 ns, or when PORT carries no flo at all, which would
print -inf. Note that `meas integ` alone would integrate a short transient
up to its last point without a warning.

The figure was checked on the schematic at typical and 0.6 GHz by the
command

.. code-block:: sh

   make study-lo-leakage

which runs the bench alone and then a copy of its deck with RS moved from SRC
to a node INJ and a sine EMF at flo (580 MHz) placed between INJ and SRC
(benches/studies/lo_injection.spice), at -40 and -80 dBm available power. The
port passes the injected EMF by the divider abs(Zin / (Zin + RS)), which the
copy reads from the RF tone at frf in the same run (0.5358). The hand value is
thus the available power of the injected EMF plus 20 log10(2 x 0.5358) =
0.60 dB. The study's own row holds the figure within 0.1 dB of it. The hand
values and the figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Injected EMF
     - Hand value
     - lo_leakage_dbm
     - Difference
   * - none
     -
     - -160.79 dBm
     -
   * - -40 dBm
     - -39.400 dBm
     - -39.348 dBm
     - 0.052 dB
   * - -80 dBm
     - -79.400 dBm
     - -79.349 dBm
     - 0.051 dB

Without the tone the schematic reads the numerical residue of a symmetric
core behind the ideal balun, which passes no common mode. The figure follows
the injected tone over 40 dB and lies 0.05 dB above the hand value at both
levels. The divider falls with frequency, so it is larger at flo than at
frf, in the direction of the difference. An .ac of the copy with the LO static
gave 0.5302 at 580 MHz and 0.5287 at 600 MHz (plain ngspice on a copy of
signoff's run deck), 0.03 dB apart. The same .ac lies 0.12 dB below the
divider that the switching core shows at 600 MHz, so the hand value takes the
divider from the RF tone. That divider is read by the same integrals as the
figure, and the scale of the integrals is held by
tests/test_bench_conversion.py, which recovers known tones at PORT within
0.05 dB.

The figure at the four corners was measured by the commands

.. code-block:: sh

   signoff sim signoff/downconverter.toml conversion --corner typical,slow,slow_lowres,fast \
     --at frf=3e8,6e8,9e8,1.2e9 -j 2 --out build/loleak
   signoff sim signoff/downconverter.toml conversion --schematic --corner typical,slow,slow_lowres,fast \
     --at frf=3e8,6e8,9e8,1.2e9 -j 2 --out build/loleak_schematic

on the extracted core (its finger-merged view) and on the schematic. The
figures in dBm are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Corner
     - 0.3 GHz
     - 0.6 GHz
     - 0.9 GHz
     - 1.2 GHz
     - Schematic, worst
   * - typical
     - -121.53
     - -110.83
     - -105.20
     - -101.40
     - -154.33 (1.2 GHz)
   * - slow
     - -121.91
     - -111.17
     - -105.42
     - -101.56
     - -154.44 (1.2 GHz)
   * - slow_lowres
     - -123.36
     - -112.38
     - -106.46
     - -102.48
     - -157.79 (1.2 GHz)
   * - fast
     - -121.67
     - -110.87
     - -105.22
     - -101.48
     - -154.93 (0.6 GHz)

The leakage of the extracted core is worst at 1.2 GHz at every corner and
rises by about 20 dB from 0.3 to 1.2 GHz. The worst figure is -101.40 dBm
(typical, 1.2 GHz), 41 dB below the -60 dBm that the next release will lock.
The schematic reads between -173 and -154 dBm, its numerical residue, so the
leakage of the extracted core comes from its layout.

5. Benches of hk_frontend
=========================

The conversion and supply benches of hk_frontend
(benches/conversion_frontend.sch and benches/supply_frontend.sch) are those
of the core with hk_frontend in place of hk_downconverter. One pulse source
drives LO2 from 0 V to VDD at 2 flo with 20 ps edges, high for the fraction
duty of its period (0.5 by default), and VDDLO has its own source at VDD.
signoff/frontend.toml runs them as the benches conversion and supply, with
the window, step and solver of section 1.

hk_lo_path starts from rest, so the conversion bench checks that its LO
has settled before the window. It reads the mean of LOP + LON over the
first ten and over the last ten LO periods of the window, and it stops the
run when the two differ by more than 2 mV. On the schematic of hk_lo_path
of the branch lopath (commit 6a2423b) the mean came within 2 mV of its
final value 12.5 ns after the start at typical and 1.2 GHz, and 2.5 ns
after it at fast and 0.3 GHz. It moved by at most 0.06 mV across the window
wherever the LO ran, so the window stays at 50 to 100 ns.

The benches print the figures of section 1 and those below.

.. list-table::
   :header-rows: 1
   :widths: 14 24 62

   * - Bench
     - Figure
     - Meaning
   * - conversion
     - lo_early, lo_late
     - mean of LOP + LON over the first and the last ten LO periods of the
       window
   * - conversion
     - lo_drift_mv
     - magnitude of their difference, at most 2 mV
   * - supply
     - idd_ma
     - mean current of the VDD and VDDLO sources together from 50 to 100 ns,
       LO at 1.18 GHz, row supply_current of hk_frontend
   * - supply
     - idd_core_ma, idd_lo_ma
     - the VDD source (with IBCG and IBCS) and the VDDLO source apart

The figures on the schematic of hk_frontend with hk_lo_path of commit
6a2423b were measured by the commands below.

.. code-block:: sh

   signoff sim signoff/frontend.toml conversion --schematic --corner typical,slow,slow_lowres,fast \
     --at frf=3e8,6e8,9e8,1.2e9 -j 2 --out build/try_conv_all
   signoff sim signoff/frontend.toml supply --schematic --corner typical,slow,slow_lowres,fast \
     -j 2 --out build/try_supply

The gain and the feedthrough in dB are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - 0.3 GHz
     - 0.6 GHz
     - 0.9 GHz
     - 1.2 GHz
   * - typical
     - 12.18, -42.3
     - 12.50, -49.3
     - 12.81, -46.0
     - 12.89, -42.9
   * - slow
     - 12.23, -61.4
     - 13.21, -35.2
     - 13.58, -33.2
     - no LO
   * - slow_lowres
     - 11.40, -47.6
     - 12.50, -29.8
     - 9.77, -10.6
     - no LO
   * - fast
     - 12.77, -39.1
     - 12.69, -38.3
     - 12.60, -41.6
     - 12.56, -61.5

At slow and slow_lowres with LO2 at 2.36 GHz the divider of hk_lo_path did
not toggle. Its outputs stayed between 0.5 and 0.85 V, both LO phases sat
at about 1.05 V, and the settling check stopped the run. With the check
taken out of a copy of the deck, slow_lowres at 1.2 GHz read a gain of
-92 dB, against 9.19 dB for the core with its ideal LO on the schematic.
The feedthrough follows the duty of the LO, and it misses -30 dB at
slow_lowres and 0.6 and 0.9 GHz. The LO leakage lay between -159 and
-132 dBm.

The supply current is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - idd_ma
     - idd_core_ma
     - idd_lo_ma
     - Core alone
   * - typical
     - 11.53 mA
     - 7.88 mA
     - 3.65 mA
     -
   * - slow
     - 7.54 mA
     - 6.99 mA
     - 0.55 mA
     -
   * - slow_lowres
     - 8.01 mA
     - 7.42 mA
     - 0.59 mA
     -
   * - fast
     - 13.18 mA
     - 8.80 mA
     - 4.38 mA
     - 8.80 mA

The VDDLO current at slow and slow_lowres is that of a divider that does
not toggle. At fast the block draws 13.18 mA against the limit of 10 mA,
and the LO path alone draws more than the 3 mA of lo_supply_current.
