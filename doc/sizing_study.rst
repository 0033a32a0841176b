.. ----------------------------------------------------------------------------
.. sizing_study.rst    noise and headroom margins of the core before layout
.. ----------------------------------------------------------------------------

================================================
Hokvane Downconverter Core, Sizing Study
================================================

1. Design
=========

The study sizes the transconductor for noise margin on the schematic, with
every other row held to at least half of the margin it had before, and
brings every biased device at least 50 mV above its saturation voltage. The
sizes below are kept. The sizes before are those of the Volterra study
(commit c625211). After the core was laid out, Cc1 of M2 grew to 4 pF and
IBCS fell to 110 uA to mend the gain and noise figure of the extracted core
(layout document of the core, section 8). The figures of this study are
those of the schematic with the sizes below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Item
     - Before
     - Kept
     - Cell
   * - M1 (CG)
     - 80 fingers in 4 rows
     - 120 fingers in 5 rows
     - hk_cg_device
   * - R1
     - 300 ohm
     - 350 ohm
     - hk_rppd_350
   * - M2:M3
     - 144:24 fingers, kappa 6
     - 196:28 fingers, kappa 7
     - hk_cs_pair
   * - MP
     - kit device, 144 fingers, L = 0.5 um
     - 144 fingers, L = 0.5 um
     - hk_pmos_source
   * - CG replica
     - 4 fingers
     - 6 fingers
     - hk_bias
   * - CS replica, mirror
     - 6 and 2 fingers
     - 8 and 2 fingers
     - hk_bias
   * - IBCG, IBCS
     - 60 uA, 120 uA
     - 60 uA, 115 uA
     - testbenches

R1 and the finger ratio of the CS pair move together, so the noise of M1
still cancels (gm2/gm3 = R1/Rs = 7). M1 and its replica grow by the same
factor, so M1 keeps its current of 1.2 mA and runs at a higher gm/ID. The CS
replica grows to 8 fingers while IBCS falls to 115 uA, so the CS pair runs at
14.4 uA per finger against 20 uA before and reaches a higher gm/ID with
about the same current. The mirror keeps 2 fingers and sinks IBCS/4 (28.75 uA)
from the MP replica, so MP carries 36 times that (1.04 mA nominal) against
IBCS/3 before, and its gm falls with its current. The supply current falls
from 9.41 to 8.98 mA at fast.

2. Noise of the Half
====================

The noise bench reads the total output noise at GMP-GMN over the part of the
port resistor at 290 K. The study deck benches/studies/noise_contributions.spice
runs the same circuit with one `.noise` point and prints the share of each
device group in the total (`make study-noise-share`). The shares at
slow_lowres, the worst corner for noise, are given below in percent.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Source
     - Before
     - Kept
   * - port resistor (290 K)
     - 34.0
     - 35.7
   * - M2
     - 30.3
     - 31.7
   * - MP
     - 14.8
     - 12.5
   * - R1
     - 7.9
     - 7.3
   * - M3
     - 5.1
     - 4.6
   * - ZL
     - 4.6
     - 4.7
   * - mixer (switches and Rm)
     - 1.8
     - 1.9
   * - Rb
     - 1.3
     - 1.4
   * - M1
     - 0.04
     - 0.12
   * - noise figure
     - 4.68 dB
     - 4.48 dB

The shares before come from the study deck on a copy of the tree at the
sizes before, the kept ones from `make study-noise-share` (build/studies/
noiseshare). The noise figure from the deck's port share equals that of the
noise bench at every corner (4.48 dB at slow_lowres in both runs), and the
groups of the table hold 99.9 % of the total. M1's own noise cancels to 0.1 % of the total, so the match of M1
is no noise lever. When gm2 Rs = gm3 R1, the transconductance from the port
EMF to the output is gm2 at any Re(Zin), because V0 and V1 trade off against
each other.

A noise figure of 4.0 dB needs the port resistor to hold 39.8 % of the total,
so every other source together must come down from 180 % to 151 % of the
port's share. M2 alone holds 89 % of it. Its noise over the port's is
gamma (T/T0)/(gm2 Rs), with T/T0 = 1.235 at 85 C. With gamma near 1.1 and
gm2 of 35 mS that is 0.78, and halving it takes twice the gm2. At the same
current that is a gm/ID beyond weak inversion, and at twice the current the
supply row fails (M2 carries 2.4 mA of the 3.9 mA of a half). A wider M2
loads the RF node through Cc and GMP with its capacitance, which costs S11
and gain at 1.2 GHz (attempts 2 and 5). MP holds 35 % of the port's share.
Its gm can fall only with its current or with a larger VSG. The current sets
the DC drop of ZL and with it the headroom of M2, and VSG sets the headroom
of the mirror MN3, because VBP = VDD - VSG of MP and its replica (attempt 1).

3. Attempts
===========

Every attempt was run on a copy of the tree with the sizes changed in the
schematics, by

.. code-block:: sh

   signoff sim build/studies/crossings.toml noise match supply conversion oppoint \
     --schematic --samples 0 --corner typical,slow,slow_lowres,fast,fast_hot_low -j 2

with IBCG and IBCS given by `--at` where they moved. The worst-case limits
that an attempt had to keep are half of each row's margin before the study,
taken over the four corners and the five crossings: gain at least 7.28 dB,
S11 at most -11.39 dB, IIP3 at least -5.60 dBm, supply current at most
9.71 mA. Each table gives NF, the worst S11 over the band, the least gain over
the four frequencies, the supply current and the least headroom of section 6.

3.1 Before
----------

The sizes of the Volterra study, from the run of every bench at the four
corners in the Volterra study's document (section 7) and the run of the
crossings of section 5.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - NF (dB)
     - S11 (dB)
     - Gain (dB)
     - IDD (mA)
     - Headroom (mV)
   * - typical
     - 3.77
     - -14.54
     - 10.23
     - 8.51
     - 163.9
   * - slow
     - 4.28
     - -12.78
     - 9.63
     - 7.61
     - 52.5
   * - slow_lowres
     - 4.68
     - -13.77
     - 8.71
     - 8.02
     - 52.5
   * - fast
     - 3.19
     - -15.54
     - 10.91
     - 9.41
     - 292.7
   * - fast_hot_low
     - 4.66
     - -14.16
     - 8.57
     - 8.70
     - 118.2

3.2 Attempt 1, MP at a higher current density
---------------------------------------------

MP at 96 fingers and the mirror at 3 fingers, so MP keeps its current at 1.5
times the density and a lower gm/ID. NF fell by 0.10 dB, but VSG of MP and
its replica rose by 45 mV, so VBP fell to 0.17 V at slow and the mirror MN3
kept 8 mV over its saturation voltage. MP's noise cannot fall by VSG while
the mirror sits under VBP, so this attempt was dropped. MP and its replica
at L = 0.6 um with the CS pair of attempt 2 gave 0.03 dB and left MN3 55 mV.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - NF (dB)
     - S11 (dB)
     - Gain (dB)
     - IDD (mA)
     - Headroom (mV)
   * - typical
     - 3.68
     - -14.44
     - 10.34
     - 8.47
     - 118.7
   * - slow
     - 4.19
     - -12.68
     - 9.70
     - 7.56
     - 7.8
   * - slow_lowres
     - 4.58
     - -13.67
     - 8.79
     - 7.97
     - 7.8
   * - fast
     - 3.09
     - -15.43
     - 11.04
     - 9.38
     - 249.0
   * - fast_hot_low
     - 4.55
     - -14.08
     - 8.63
     - 8.65
     - 69.8

3.3 Attempt 2, CS pair twice as wide at the same current
--------------------------------------------------------

M2:M3 at 288:48 fingers, IBCS at 60 uA and the mirror at 4 fingers, so the
pair carries its current at half the density and MP keeps its current. gm2
rose by 21 % and NF fell by 0.25 dB. The gate capacitance of M2 divides the
signal with Cc and loads GMP, so the gain at 1.2 GHz fell to 6.92 dB at
fast_hot_low, under the 7.28 dB floor, and S11 rose to -11.50 dB at slow.
The attempt was dropped for gain.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - NF (dB)
     - S11 (dB)
     - Gain (dB)
     - IDD (mA)
     - Headroom (mV)
   * - typical
     - 3.55
     - -12.43
     - 8.50
     - 8.48
     - 180.1
   * - slow
     - 4.01
     - -11.50
     - 8.07
     - 7.48
     - 71.6
   * - slow_lowres
     - 4.43
     - -12.24
     - 7.10
     - 7.92
     - 71.6
   * - fast
     - 3.01
     - -12.69
     - 9.04
     - 9.50
     - 308.1
   * - fast_hot_low
     - 4.40
     - -12.41
     - 6.92
     - 8.75
     - 130.4

3.4 Attempt 3, M1 matched at the same current
---------------------------------------------

M1 at 120 fingers and its replica at 6 fingers. Re(Zin) at 0.6 GHz fell from
63 to 57 ohm at slow_lowres, and S11 improved by 0.2 to 0.3 dB at the slow
corners. At typical and fast Re(Zin) fell under 50 ohm and S11 lost 0.3 and
1.3 dB. NF rose by 0.03 dB, as section 2 expects.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - NF (dB)
     - S11 (dB)
     - Gain (dB)
     - IDD (mA)
     - Headroom (mV)
   * - typical
     - 3.79
     - -14.23
     - 10.49
     - 8.56
     - 163.9
   * - slow
     - 4.30
     - -13.00
     - 9.83
     - 7.64
     - 52.5
   * - slow_lowres
     - 4.71
     - -14.04
     - 8.96
     - 8.05
     - 52.5
   * - fast
     - 3.21
     - -14.26
     - 11.23
     - 9.49
     - 292.7
   * - fast_hot_low
     - 4.68
     - -14.22
     - 8.82
     - 8.77
     - 118.2

3.5 Attempt 4, kappa of 8
-------------------------

R1 at 400 ohm (two 800 ohm segments) and M3 at 18 fingers, so kappa is 8
(the remedy of the architecture's noise budget), with IBCG at 72 uA to bring
Re(Zin) back down. The shares of R1 and M3 fall as Rs/R1 and 1/kappa. NF fell
by 0.16 dB at the hot corners, and S11 at slow came to -11.45 dB, which keeps
the floor by 0.06 dB.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - NF (dB)
     - S11 (dB)
     - Gain (dB)
     - IDD (mA)
     - Headroom (mV)
   * - typical
     - 3.64
     - -13.27
     - 10.15
     - 8.51
     - 163.9
   * - slow
     - 4.13
     - -11.45
     - 9.52
     - 7.61
     - 52.5
   * - slow_lowres
     - 4.52
     - -12.68
     - 8.69
     - 8.04
     - 52.5
   * - fast
     - 3.07
     - -14.66
     - 10.88
     - 9.44
     - 292.7
   * - fast_hot_low
     - 4.50
     - -12.79
     - 8.49
     - 8.69
     - 118.2

3.6 Attempt 5, kappa of 8 with a wider CS pair
----------------------------------------------

Attempt 4 with M2:M3 at 192:24 fingers, the CS replica at 8 fingers, IBCS at
124 uA, M1 as in attempt 3 and IBCG at 72 uA. NF came to 4.36 dB, the best
of the study, but S11 at slow rose to -11.04 dB, past the floor. The same
sizes at IBCG = 60 uA gave the same S11, because the input capacitance of
the wider M2 sets S11 at 1.2 GHz rather than Re(Zin). The attempt was
dropped for S11.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - NF (dB)
     - S11 (dB)
     - Gain (dB)
     - IDD (mA)
     - Headroom (mV)
   * - typical
     - 3.49
     - -12.12
     - 9.55
     - 8.41
     - 190.6
   * - slow
     - 3.99
     - -11.04
     - 8.90
     - 7.45
     - 86.2
   * - slow_lowres
     - 4.36
     - -12.07
     - 8.18
     - 7.95
     - 86.2
   * - fast
     - 2.93
     - -12.47
     - 10.33
     - 9.42
     - 293.8
   * - fast_hot_low
     - 4.35
     - -12.05
     - 7.90
     - 8.63
     - 123.2

3.7 Attempt 6, kappa of 7, kept
-------------------------------

Kappa of 7 with the wider pair and the matched M1 of section 1, which keeps
S11 above its floor. At IBCS = 120 uA it gave NF 4.42 dB, but IIP3 at slow
sat on the steep side of its peak (-3.51 dBm nominal, and -6.53 dBm for
sample 10 of iip3_mismatch_slow, 0.02 dB from the floor of -6.55 dBm). A
sweep of IBCS at four corners put the peak of IIP3 near 110 uA at slow and
near 120 uA at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - Corner
     - 112 uA
     - 115 uA
     - 117 uA
     - 120 uA
   * - typical
     - -1.58
     - -1.03
     - -0.60
     - 0.21
   * - slow
     - 0.01
     - -1.52
     - -2.38
     - -3.50
   * - slow_cold
     - -4.81
     - -3.85
     - -3.05
     - -2.69
   * - fs_hot_low
     - -0.25
     - -1.42
     - -2.11
     - -3.06

The table gives IIP3 in dBm from `signoff sim build/studies/crossings.toml
twotone --schematic --samples 0 --corner ... --at ibcs=112u,115u,117u` on the
copy of attempt 6. IBCS = 115 uA is kept. It costs 0.05 dB of NF and
brings the worst sample of iip3_mismatch_slow to -5.18 dBm. The figures of
the kept sizes are in section 4.

The aim of 4.0 dB is not met. The best NF that keeps every row within half
of its margin is 4.48 dB at slow_lowres, 0.20 dB under the 4.68 dB before.
Section 2 gives the reason. The row stands in signoff/pending with this
figure.

4. Figures of the Kept Sizes
============================

The figures below come from

.. code-block:: sh

   signoff sim signoff/downconverter.toml conversion supply pmosring noise match twotone \
     --schematic -j 3
   make study-crossings CROSSINGS_JOBS=3

on the kept sizes. Gain is the least of the four frequencies, S11 the worst
over the band and Re(Zin) the real part at 0.6 GHz.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 12 12 12

   * - Corner
     - NF (dB)
     - IIP3 (dBm)
     - S11 (dB)
     - Re(Zin) (ohm)
     - Gain (dB)
     - IDD (mA)
   * - typical
     - 3.59
     - -1.06
     - -12.75
     - 53.5
     - 9.42
     - 8.04
   * - slow
     - 4.09
     - -1.53
     - -11.66
     - 60.5
     - 8.82
     - 7.13
   * - slow_lowres
     - 4.48
     - 0.83
     - -12.59
     - 58.4
     - 8.03
     - 7.58
   * - fast
     - 3.03
     - -2.40
     - -13.03
     - 46.0
     - 10.15
     - 8.98
   * - slow_cold
     - 2.78
     - -3.86
     - -11.93
     - 51.3
     - 10.67
     - 7.02
   * - fast_hot_low
     - 4.46
     - 2.21
     - -12.69
     - 57.0
     - 7.80
     - 8.27
   * - fast_highres
     - 2.68
     - -2.75
     - -12.48
     - 47.0
     - 11.07
     - 8.50
   * - sf_hot_low
     - 4.30
     - 2.46
     - -12.07
     - 59.7
     - 8.36
     - 7.54
   * - fs_hot_low
     - 4.27
     - -1.42
     - -12.13
     - 59.1
     - 8.10
     - 7.77

Every row is met at every corner and crossing. The rows are compared below
with their worst figures before the study, over the same nine conditions.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18 20

   * - Row
     - Limit
     - Before
     - Kept
     - Half-margin floor
   * - conversion_gain
     - >= 6 dB
     - 8.57 dB
     - 7.80 dB
     - 7.28 dB
   * - rf_feedthrough
     - <= -30 dB
     - -60.8 dB
     - -61.1 dB
     - -45.4 dB
   * - noise_figure
     - <= 5 dB
     - 4.68 dB
     - 4.48 dB
     - (aim 4.0 dB)
   * - iip3
     - >= -8 dBm
     - -3.21 dBm
     - -3.86 dBm
     - -5.60 dBm
   * - s11
     - <= -10 dB
     - -12.78 dB
     - -11.66 dB
     - -11.39 dB
   * - supply_current
     - <= 10 mA
     - 9.41 mA
     - 8.98 mA
     - 9.71 mA
   * - pmos_ring_conversion
     - >= 0 dB
     - 9.07 dB
     - 8.45 dB
     - 4.54 dB
   * - noise_figure_mismatch
     - <= 5 dB
     - 3.86 dB
     - 3.66 dB
     - 4.43 dB
   * - iip3_mismatch
     - >= -8 dBm
     - -1.09 dBm
     - -2.55 dBm
     - -4.55 dBm
   * - iip3_mismatch_slow
     - >= -8 dBm
     - -5.10 dBm
     - -5.18 dBm
     - -6.55 dBm

The mismatch rows draw 10 samples with the fixed seeds of the configuration,
at typical (noise_figure_mismatch, iip3_mismatch) and at slow
(iip3_mismatch_slow). Mismatch was not run at the crossings.

The two-tone row is read at -30 dBm per tone (design review, finding 11).
At -45 dBm the intercept of the kept sizes is -2.15 dBm at typical and
+1.31 dBm at slow, against -1.06 and -1.53 dBm at -30 dBm, from `signoff sim
signoff/downconverter.toml twotone --schematic --samples 0 --corner
typical,slow --at pin_dbm=-45,-30`. At slow the row still errs on the safe
side, by 2.84 dB. At typical the figure at -30 dBm lies 1.09 dB above the one
at -45 dBm, so there the row reads high. The worst corner of the row is not
typical, and typical keeps 5.85 dB over the limit at -45 dBm.

5. Crossings
============

The crossings of architecture section 4 run in a configuration of the
project's own, build/studies/crossings.toml, which `make` writes. It
includes signoff/downconverter.toml and adds the five corners below, with
the study decks of sections 2 and 6, so no locked file changes.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 14 20

   * - Crossing
     - MOS
     - VDD
     - Temperature
     - Resistors, capacitors
   * - slow_cold
     - ss
     - 0.81 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 0.81 V
     - 85 C
     - bcs
   * - fast_highres
     - ff
     - 0.99 V
     - -40 C
     - wcs
   * - sf_hot_low
     - sf
     - 0.81 V
     - 85 C
     - typical
   * - fs_hot_low
     - fs
     - 0.81 V
     - 85 C
     - typical

The architecture names the resistors only for fast_highres, so slow_cold
takes those of slow, fast_hot_low those of fast and the skewed corners the
typical ones. Every bench ran once at each crossing, by

.. code-block:: sh

   make study-crossings CROSSINGS_JOBS=3
   make study-operating-point CROSSINGS_JOBS=2
   make study-noise-share CROSSINGS_JOBS=2

Before the study the crossings gave NF 4.66 dB (fast_hot_low), IIP3
-3.21 dBm (fs_hot_low), S11 -13.25 dB (sf_hot_low), gain 8.57 dB
(fast_hot_low, 1.2 GHz) and 9.00 mA (fast_highres), from the same target on
the sizes before. The kept sizes give the figures of section 4. No crossing
misses a row, so none is kept as a row of the project's configuration.

6. Bias Headroom
================

`make study-operating-point` runs benches/studies/operating_point.spice at
the four corners and the five crossings. The deck writes the PSP model's
vds and vdss of every biased device of hk_bias and both halves, and the
post script python3 -m hokvane.bench.headroom prints vds - vdss of each in
mV and the least. PSP prints both in the device's own polarity, so for MP
and MP1 they are VSD and VSDSAT. The switches and the shorted dummies carry
no bias and are left out. The table of the kept sizes is below, in mV.

.. list-table::
   :header-rows: 1
   :widths: 14 9 9 9 9 9 9 9 9 9

   * - Device
     - typical
     - slow
     - slow_lowres
     - fast
     - slow_cold
     - fast_hot_low
     - fast_highres
     - sf_hot_low
     - fs_hot_low
   * - M1
     - 340.7
     - 250.2
     - 300.7
     - 447.2
     - 303.2
     - 254.6
     - 387.4
     - 261.9
     - 238.0
   * - M2, M3
     - 199.5
     - 109.5
     - 158.8
     - 302.4
     - 145.4
     - 130.8
     - 245.1
     - 133.2
     - 103.8
   * - MP
     - 356.7
     - 333.3
     - 284.0
     - 378.9
     - 385.6
     - 288.6
     - 436.2
     - 300.3
     - 322.2
   * - MN1
     - 348.5
     - 362.1
     - 362.1
     - 348.3
     - 466.8
     - 237.1
     - 348.3
     - 328.6
     - 266.0
   * - MN2
     - 364.3
     - 379.2
     - 379.2
     - 361.6
     - 478.9
     - 254.9
     - 361.6
     - 346.1
     - 283.9
   * - MN3
     - 205.1
     - 95.5
     - 95.5
     - 332.1
     - 98.4
     - 160.4
     - 332.1
     - 154.3
     - 98.0
   * - MP1
     - 351.2
     - 347.3
     - 347.3
     - 349.2
     - 432.7
     - 259.0
     - 349.2
     - 279.1
     - 328.0

The two halves are alike on the schematic. The least is 95.5 mV (MN3 at
slow), against the aim of 50 mV. Before the study it was 52.5 mV (MN3 at
slow and slow_lowres), 56.0 mV at fs_hot_low and 59.3 mV at slow_cold.
MN3 gained headroom because the lower current density of the CS replica
lowers VBCS and with it the saturation voltage of the mirror (166 to 158 mV
at slow), and the lower MP current lowers VSG and lifts VBP (0.219 to
0.253 V at slow).

The saturation voltage that the model prints was compared once with a hand
figure. `python3 -m hokvane.bench.headroom --hand` takes MN3's printed gm,
ID and vgt (VGS - VTH) at slow and finds the slope factor n and inversion
coefficient IC of the EKV model that give both the printed gm/ID and vgt.
VDSAT = 2 Ut sqrt(IC + 1/4) + 3 Ut is then 170.6 mV against 157.8 mV
printed (1.08), and 185.9 against 166.1 mV (1.12) on the sizes before. The
hand figure is a check of scale. At -40 C no slope factor from 1 to 3 fits
the printed pair, so the check is made at slow only.

7. The Current-Source Cell
==========================

MP is the cell hk_pmos_source, 144 fingers of 2 um at L = 0.5 um in 6 rows
of 24, drawn by the finger-array generator with an end dummy at each row end
and an ntap ring on VDD. Source and ring are both VDD, so the dummies are
shorted and left out of the schematic, as in hk_cs_pair. Its ports are D, G
and VDD, and hk_gm_half places it as x9. The drc, lvs and pex checks of
`signoff run signoff/downconverter.toml --only drc,lvs,pex` pass for it, and
the guard-ring check reports 156 gates enclosed within 7.75 um.

The array generator (hokvane/layout/array.py) was split into one function
per step (plan_array, draw_rows, draw_bars, draw_dummies, plan_ring,
draw_tracks and draw_spines), and its bare dimensions were named. Every
cell built before the split was compared with its build after it by a
KLayout XOR of every layer and a LayoutDiff. All ten came out identical
(XOR area 0, same labels), before the sizes of section 1 were changed.

8. Not Covered
==============

- The Volterra study's document was not rewritten for the kept sizes. Its
  deck and comparison were run once on them (section 9), but the mismatch
  draw of seeds 1 to 20 and the threshold shifts were not repeated.
- Mismatch was drawn at typical and slow only, with the seeds of the
  configuration, not at the crossings.
- Every figure is on the schematic. The half and the core have no layout
  yet.

9. Volterra Model at the Kept Sizes
===================================

The study deck copies MP as the cell hk_pmos_source now. `make
study-volterra VOLTERRA_JOBS=6` ran the model and the two-tone sweep over
IBCS at typical and slow on the kept sizes. Far from the present bias the
iip3 row misses (down to -11.6 dBm at 225 uA), so the target takes exit
status 1 of that sweep. The comparison is given below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 16 20 20

   * - Corner
     - VBCS now
     - Best VBCS, model
     - Best VBCS, bench
     - IIP3 now, model
     - IIP3 now, bench
   * - typical
     - 0.5144 V
     - 0.5217 V
     - 0.5224 V
     - -1.60 dBm
     - -1.06 dBm
   * - slow
     - 0.5373 V
     - 0.5293 V
     - 0.5336 V
     - -1.86 dBm
     - -1.53 dBm

Every comparison is within the aims of the Volterra study (20 mV and 1 dB).
The present bias sits 7 mV under the best at typical and 4 mV over it at
slow, which is where the sweep of section 3.7 put it.

The first run of the deck on the kept sizes stopped in the model's reader.
One MP sweep (set mn2_plus at typical) lay on odd half-steps of the 2.5 mV
grid, and counting its points by rounding v / step folded pairs together
(19 values instead of 21). The reader now counts from the least value, and
the file is a case of tests/test_volterra.py.

