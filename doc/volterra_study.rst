.. ----------------------------------------------------------------------------
.. volterra_study.rst    Volterra model of the transconductor and IIP3 fix
.. ----------------------------------------------------------------------------

======================================================
Hokvane Downconverter Core, Volterra Study of the Gm
======================================================

1. Model
========

The model (hokvane.volterra) computes the third-order intercept of one
CG-CS half after "Design of a Low-Voltage and Low-Distortion Mixer Through
Volterra-Series Analysis", Section III, with the corrections of the design
review (Hokvane Downconverter Core, Design Review, finding 6 and case B).
The node voltages of each order are the kernels A1 to A3 at V0 (the source
of M1), B1 to B3 at V1 (the drain of M1) and K1 to K3 at the output GM. The
intercept is read as available power at the 50 ohm port,

.. math::

   \mathrm{IIP3} = \frac{|K_1|}{6 Z_{out} |K_3|}, \qquad Z_{out} = R_s / 2 = 25\ \Omega,

because each half sees the port EMF over the square root of 2 through the
1:2 balun. It is taken at both IM3 lines (2 f1 - f2 and 2 f2 - f1, with
f1 = 0.6 GHz and f2 = f1 + 1 MHz) and the lower is reported, as the
two-tone bench does.

The devices are described by their drain currents as two-dimensional Taylor
series up to the third order, listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Device
     - Controlling voltages
     - Held
   * - M1
     - V0 (source), V1 - V0 (drain)
     - gate at VBCG and bulk at VSS, so gmb is part of the V0 terms
   * - M2
     - gate (VBCS + T2 V0), drain GM
     - source at VSS
   * - M3
     - gate (VBCS + T3 V1), drain GM
     - source at VSS
   * - MP
     - drain GM
     - gate at VBP and source at VDD

First- and third-order kernels are solved with Rs = 50 ohm at V0. The
second-order currents of the two M1 devices are in phase, and the balun's
grounded centre tap holds V0 for them, so second-order kernels are solved
with a 0 ohm source (A2 = 0) on the common-mode network of the core. In
that network V1 also reaches the gate of M2 through the shared VBCS node
(X2). The Cc-Rb couplings T2 and T3 and the loads Y0, Y1 and YL are taken
at every frequency that a kernel carries (the tones, 1 MHz, the second
harmonics and the IM3 lines).

The study deck benches/volterra.sch runs, for each set, the operating point
of the core, DC sweeps of copies of M1, M2, M3 and MP, and AC runs of the
core. The copies are the project's cells (hk_cg_device and hk_cs_pair with
one gate at 0 V) and hk_pmos_source, held at the bias of half
P, so no ideal element enters the core. Each sweep is a grid of 21 by 21
points, +-25 mV in steps of 2.5 mV about the bias, run with reltol = 1e-6.
A fifth-degree polynomial is fitted by least squares and its terms up to the
third order are kept. The fit fails when the misfit exceeds 1e-4 of the
current span, or when its gm or gds differ by more than 1 % from those of
the simulator's operating point. The network comes from two AC runs: 1 V at
the port gives Y0, Y1, YL, T2 and T3 for the differential orders, and a
current into the CG bias node IBCG gives the common-mode network, which
fails when V0 moves by more than 1e-3 of V1. K1 of the model must equal the
AC response of the core within 1e-6.

The deck's sets are the present bias, 21 values of IBCS from 20 to 400 uA
(log spaced), and a shift of +-1 mV in the threshold (delvto) of each of
eight devices of half P and hk_bias, one at a time. A shift is scaled to one
Pelgrom sigma, A_VT / sqrt(W L), with A_VT from the kit's mismatch library
(sg13g2_lv_nmos_delvto_mm = 3.9 mV um and sg13g2_lv_pmos_delvto_mm =
2.2 mV um).

2. Running the Study
====================

The commands below build the study. The comparison is printed and never
gates CI. The plot needs matplotlib.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Command
     - What it does
   * - ``make test-volterra``
     - unit tests of the kernels, the fit, the readers and the comparison
   * - ``make study-volterra``
     - the deck at typical and slow, the two-tone bench at 16 values of
       IBCS from 25 to 330 uA at both corners, and the comparison
   * - ``make study-volterra-plot``
     - the plot of section 4 from the runs of ``make study-volterra``
   * - ``make study-volterra-shift``
     - the two-tone bench at slow with the threshold of mn2 or mn3 moved
       by one sigma (section 6)

The model of one run folder is printed by
``python3 -m hokvane.volterra FOLDER --table``, which also writes
volterra_model.txt with the coefficients, the bias sweep and the shifts.

3. Coefficients
===============

The coefficients of the present sizes at the present bias (IBCS = 120 uA)
are listed below, from ``make study-volterra``. c_jk multiplies x^j y^k,
with x the first and y the second controlling voltage of section 1, in
A/V^(j+k).

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11 11

   * - typical
     - c10
     - c01
     - c20
     - c11
     - c02
     - c30
     - c21
     - c12
     - c03
   * - M1
     - -1.872e-2
     - 1.077e-3
     - 0.1043
     - -1.027e-2
     - -2.19e-4
     - -0.2421
     - 1.577e-2
     - 3.72e-3
     - 3.0e-5
   * - M2
     - 3.348e-2
     - 2.481e-3
     - 0.1593
     - 2.120e-2
     - -6.45e-4
     - 0.2529
     - 4.504e-2
     - -1.277e-2
     - 5.3e-4
   * - M3
     - 5.579e-3
     - 4.135e-4
     - 2.655e-2
     - 3.533e-3
     - -1.07e-4
     - 4.215e-2
     - 7.506e-3
     - -2.13e-3
     - 8.8e-5
   * - MP
     - (9.81e-3)
     - 1.552e-4
     - (-2.28e-2)
     - (-1.23e-3)
     - 1.79e-4
     - (2.8e-4)
     - (3.10e-3)
     - (-1.85e-3)
     - 3.08e-4

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11 11

   * - slow
     - c10
     - c01
     - c20
     - c11
     - c02
     - c30
     - c21
     - c12
     - c03
   * - M1
     - -1.668e-2
     - 1.099e-3
     - 9.125e-2
     - -1.045e-2
     - -2.26e-4
     - -0.1890
     - 1.586e-2
     - 4.48e-3
     - 3.7e-5
   * - M2
     - 2.939e-2
     - 2.601e-3
     - 0.1364
     - 2.349e-2
     - -1.121e-3
     - 0.1818
     - 6.477e-2
     - -2.784e-2
     - 3.64e-3
   * - M3
     - 4.899e-3
     - 4.335e-4
     - 2.273e-2
     - 3.915e-3
     - -1.87e-4
     - 3.031e-2
     - 1.080e-2
     - -4.64e-3
     - 6.06e-4
   * - MP
     - (8.07e-3)
     - 1.239e-4
     - (-1.85e-2)
     - (-9.87e-4)
     - 1.47e-4
     - (1.6e-3)
     - (2.65e-3)
     - (-1.55e-3)
     - 2.67e-4

The gate of MP is held by its bypass, so only its drain terms (c01, c02,
c03) enter the kernels. The figures in parentheses are fitted but unused.
The c10 of M1 is gm + gmb with the sign of a current into the drain when
the source rises. At slow the drain terms of M2 (c12, c03) are four to
seven times those at typical, because GMP sits at 0.29 V, against 0.38 V at
typical, nearer the saturation voltage of M2.

4. IIP3 against the CS Gate Bias
================================

The model's IIP3 over its sweep of IBCS, at the present sizes, is listed
below (``make study-volterra``, run folders
build/studies/volterra/spec/volterra/typical and slow).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - IBCS (uA)
     - VBCS typical (V)
     - IIP3 typical (dBm)
     - VBCS slow (V)
     - IIP3 slow (dBm)
   * - 20.00
     - 0.4342
     - -1.61
     - 0.4533
     - -2.99
   * - 23.23
     - 0.4411
     - -0.83
     - 0.4605
     - -1.81
   * - 26.99
     - 0.4482
     - -0.64
     - 0.4680
     - -1.07
   * - 31.35
     - 0.4556
     - -0.96
     - 0.4757
     - -0.76
   * - 36.41
     - 0.4633
     - -1.56
     - 0.4838
     - -0.78
   * - 42.29
     - 0.4713
     - -2.11
     - 0.4921
     - -0.92
   * - 49.13
     - 0.4796
     - -2.43
     - 0.5009
     - -0.97
   * - 57.07
     - 0.4884
     - -2.41
     - 0.5100
     - -0.71
   * - 66.29
     - 0.4974
     - -2.01
     - 0.5195
     - 0.03
   * - 77.00
     - 0.5069
     - -1.15
     - 0.5294
     - 1.37
   * - 89.44
     - 0.5169
     - 0.32
     - 0.5398
     - 1.80
   * - 103.90
     - 0.5272
     - 2.12
     - 0.5507
     - -1.26
   * - 120.68
     - 0.5381
     - 0.51
     - 0.5622
     - -4.78
   * - 140.18
     - 0.5495
     - -2.92
     - 0.5741
     - -8.24
   * - 162.84
     - 0.5614
     - -6.32
     - 0.5867
     - -11.34
   * - 189.15
     - 0.5738
     - -9.80
     - 0.5999
     - -12.25
   * - 219.71
     - 0.5869
     - -12.35
     - 0.6138
     - -7.36
   * - 255.21
     - 0.6007
     - -11.20
     - 0.6284
     - -8.99
   * - 296.45
     - 0.6152
     - -6.82
     - 0.6439
     - -9.72
   * - 344.36
     - 0.6304
     - -9.74
     - 0.6602
     - -8.82
   * - 400.00
     - 0.6465
     - -9.50
     - 0.6775
     - -7.51

The two-tone bench at the same sizes, at 16 values of IBCS, gave the
figures below (``make study-volterra``, run folders
build/studies/volterra_bench/spec/twotone). VBCS is the vbcs_v that the
deck prints.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - IBCS (uA)
     - VBCS typical (V)
     - IIP3 typical (dBm)
     - VBCS slow (V)
     - IIP3 slow (dBm)
   * - 25
     - 0.4446
     - -3.31
     - 0.4642
     - -5.43
   * - 40
     - 0.4684
     - -2.87
     - 0.4891
     - -4.76
   * - 53.34
     - 0.4844
     - -2.74
     - 0.5059
     - -4.50
   * - 71.13
     - 0.5019
     - -1.96
     - 0.5242
     - -3.79
   * - 80
     - 0.5095
     - -1.27
     - 0.5321
     - -3.17
   * - 87
     - 0.5150
     - -0.57
     - 0.5379
     - -2.48
   * - 94.85
     - 0.5209
     - 0.48
     - 0.5441
     - -1.28
   * - 103
     - 0.5267
     - 2.06
     - 0.5501
     - 1.07
   * - 112
     - 0.5327
     - 1.64
     - 0.5564
     - -1.10
   * - 120
     - 0.5377
     - 0.47
     - 0.5617
     - -3.14
   * - 126.49
     - 0.5416
     - -0.60
     - 0.5659
     - -4.62
   * - 150
     - 0.5548
     - -4.32
     - 0.5798
     - -8.67
   * - 168.68
     - 0.5643
     - -6.96
     - 0.5898
     - -10.35
   * - 224.94
     - 0.5891
     - -10.93
     - 0.6161
     - -0.40
   * - 300
     - 0.6164
     - -4.26
     - 0.6451
     - -9.28
   * - 330
     - 0.6260
     - -8.15
     - 0.6555
     - -8.88

The model's sweep moves VBCS from 104 mV below to 109 mV above its present
value at typical, and from 108 mV below to 116 mV above at slow. The
bench's sweep moves it from 93 mV below to 88 mV above at typical, and from
97 mV below to 94 mV above at slow. The model and the
bench are plotted below. The dotted lines mark the present bias.

.. figure:: volterra_iip3.png

   IIP3 against VBCS at typical and slow, model and two-tone bench, at the
   present sizes (generated by ``make study-volterra-plot``).

Both show the cancellation peak of the CS path (M2 and M3 against the third
order of M1) near 0.53 V at typical and 0.54 to 0.55 V at slow, and a
second peak near 0.615 V, where GMP has fallen to about 0.12 V and M2 is
in triode. The present bias lies on the high side of the first peak,
where the bench's IIP3 falls by 0.35 to 0.39 dB per mV of VBCS at slow.

5. Comparison with the Two-Tone Bench
=====================================

The model's best VBCS (vertex of a parabola through the best point of the
sweep and its neighbours) and its IIP3 at the present bias are compared with
the bench below. The aims are 20 mV and 1 dB. The rows before the fix were
made at the sizes and bias before it (M2:M3 = 120:20 fingers, MP 96
fingers, IBCS = 150 uA), in a checkout of the commit that added the model,
with the deck's sweep from 40 to 400 uA and the bench at 13 values of IBCS
from 40 to 300 uA (run folders under build/studies of that checkout). That
bench sweep reached only 62 mV above the bias of the time at typical.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 12 12 12 12 12

   * - Sizes, corner
     - VBCS now (V)
     - Best VBCS, model (V)
     - Best VBCS, bench (V)
     - Difference
     - IIP3 now, model (dBm)
     - IIP3 now, bench (dBm)
     - Difference
   * - present, typical
     - 0.5377
     - 0.5278
     - 0.5284
     - -0.7 mV
     - 0.64
     - 0.47
     - +0.17 dB
   * - present, slow
     - 0.5617
     - 0.5360
     - 0.5504
     - -14.4 mV
     - -4.64
     - -3.14
     - -1.51 dB (miss)
   * - before, typical
     - 0.5548
     - 0.5316
     - 0.5333
     - -1.7 mV
     - -3.50
     - -3.45
     - -0.05 dB
   * - before, slow
     - 0.5797
     - 0.5390
     - 0.5560
     - -17.1 mV
     - -8.61
     - -7.64
     - -0.97 dB

Every best VBCS is within its aim. The IIP3 at the present bias misses its
aim at slow by 0.51 dB. The bias lies on a flank that falls 0.35 dB per mV,
so the miss is the same as a shift of the model's curve by about 4 mV. At
slow the bench's peak is narrower than the model's and lies 14 mV further
up, which points at a nonlinearity that the DC coefficients leave out. The
model holds its devices' charges linear.

The same comparison at 0.1 GHz, where the device capacitances matter less,
is listed below. It was run at slow by the commands below, with the deck's
sweep from 40 uA so that its points meet the bench's.

.. code-block:: sh

   signoff sim build/studies/volterra.toml volterra --schematic --corner slow \
       --at frf=1e8 --at perturb=0 --at ibcs_low=40u --out build/studies/volterra_100m
   signoff sim signoff/downconverter.toml twotone --schematic --samples 0 --corner slow \
       --at frf=1e8 --at ibcs=40u,71.13u,120u,126.49u,224.94u \
       --out build/studies/volterra_100m_bench

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - IBCS (uA)
     - VBCS (V)
     - Model (dBm)
     - Bench (dBm)
     - Difference
   * - 40
     - 0.4890
     - -0.55
     - -0.08
     - -0.47 dB
   * - 71.13
     - 0.5241
     - 0.54
     - 0.98
     - -0.44 dB
   * - 120
     - 0.5617
     - -6.77
     - -7.10
     - +0.33 dB
   * - 126.49
     - 0.5659
     - -7.97
     - -8.19
     - +0.22 dB
   * - 224.94
     - 0.6160
     - -6.81
     - -2.94
     - -3.87 dB

At 0.1 GHz the model meets the bench within 0.5 dB from 40 to 126 uA,
across the peak. The model's best VBCS there is 0.5302 V. Only the point in
the second peak (M2 in triode) is off, by 3.9 dB. The gap at 0.6 GHz on the
low side of the first peak (up to 4 dB at 40 uA, where the bench falls and
the model stays flat) is therefore charge nonlinearity, mostly of the
gate and junction capacitances of M1, M2 and M3, which the model does not
hold.

6. Sensitivity to Mismatch
==========================

The shift of IIP3 for a threshold shift of one Pelgrom sigma in one device
is listed below, from the model at the present sizes and bias (run folders
of ``make study-volterra``) and, at slow, before the fix. mn1 to mn3 and
mp1 are the CG replica, the CS replica, the mirror and the MP replica in
hk_bias.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Device
     - Sigma (mV)
     - Typical (dB/sigma)
     - Slow (dB/sigma)
     - Slow before the fix (dB/sigma)
   * - mn2
     - 3.12
     - -0.86
     - -0.87
     - -0.81
   * - mn3
     - 5.41
     - -0.41
     - -0.52
     - -0.41
   * - m3
     - 1.56 (1.71 before)
     - +0.28
     - +0.19
     - +0.15
   * - m2
     - 0.64 (0.70 before)
     - +0.12
     - +0.17
     - +0.18
   * - mn1
     - 3.82
     - +0.22
     - +0.04
     - -0.02
   * - mp1
     - 1.10
     - +0.05
     - +0.06
     - +0.05
   * - m1
     - 0.86
     - -0.03
     - -0.00
     - +0.01
   * - mp
     - 0.18 (0.22 before)
     - -0.01
     - -0.01
     - -0.01

The CS replica mn2 moves IIP3 most. Its threshold sets VBCS against the
thresholds of M2 and M3, so its offset acts as a shift of the CS gate bias
along the flank of section 4. The mirror mn3 comes second, through the
current of MP and so the voltage at GMP. The offsets within the half (M2
against M3, M1 against its replica) matter little, because M2, M3 and M1
are large. The root sum of squares over the eight devices is 0.93 dB at
slow before the fix, against the sigma of 1.00 dB of the draw of 20 seeds.

The two largest were checked with the two-tone bench at slow
(``make study-volterra-shift``, run folders build/studies/volterra_shift),
which moves delvto of one device on top of the kit's value before the
transient.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Device
     - Shift (mV)
     - IIP3 at -sigma (dBm)
     - IIP3 at +sigma (dBm)
     - Bench (dB/sigma)
     - Model (dB/sigma)
   * - mn2
     - 3.12
     - -2.03
     - -4.20
     - -1.09
     - -0.87
   * - mn3
     - 5.41
     - -2.42
     - -3.84
     - -0.71
     - -0.52

The bench confirms the order and the sense of both. Its slopes are 25 to
37 % steeper than the model's, in line with its sharper peak. A shift of
+3.12 mV in mn2 raised VBCS by 2.93 mV.

7. The Fix
==========

Before the fix the bias at slow (VBCS = 0.580 V) lay 41 mV above the
model's peak, on the steep flank, and GMP sat at 0.24 V, close to the
saturation voltage of M2. Nominal IIP3 at slow was -7.64 dBm, 0.36 dB inside
the limit, with a sigma of 1.00 dB from mismatch. Two levers follow from
sections 4 and 6. The bias can move towards the peak, which costs gm of M2
and so noise, or GMP can rise, which shrinks the drain terms of M2 and
moves the peak towards the bias. The attempts are listed below. The aim is a
nominal IIP3 of at least -5 dBm at slow and every one of seeds 1 to 20 at
slow at -8 dBm or better, with no other row newly failing.

.. list-table::
   :header-rows: 1
   :widths: 5 27 24 10 10 10 14

   * - No.
     - Change
     - Reason
     - IIP3 slow (dBm)
     - NF slow_lowres (dB)
     - Supply fast (mA)
     - Result
   * - 1
     - IBCS 150 to 112 uA
     - bias to the bench's peak at both corners (section 4 before the fix)
     - +0.23
     - 5.04
     - 8.12
     - noise_figure fails (limit 5 dB)
   * - 2
     - mirror MN3 2 to 4 fingers, so MP carries twice the current
     - GMP up through more MP current
     - -2.43
     - 4.65
     - 10.12
     - supply_current fails (limit 10 mA), and MN3 is in triode at slow
       (VDS 0.113 V against VDSAT 0.173 V)
   * - 3
     - MP 96 to 144 fingers (36 times its replica)
     - GMP up through MP at the same mirror current
     - -3.53
     - 4.75
     - 9.80
     - meets, with 0.25 dB of noise margin
   * - 4
     - M2:M3 120:20 to 144:24 fingers, IBCS 125 uA
     - same gm of M2 at a lower VBCS, for noise
     - -8.03
     - 4.52
     - 9.22
     - iip3 fails, GMP falls to 0.22 V at slow
   * - 5
     - attempts 3 and 4 together, IBCS 120 uA
     - more MP current lifts GMP (0.29 V at slow), the wider pair keeps the
       noise
     - -3.14
     - 4.68
     - 9.41
     - chosen

Attempts 1 to 4 were run with
``signoff sim signoff/downconverter.toml twotone noise supply --schematic
--samples 0 --corner slow,slow_lowres,fast --at ibcs=...`` in checkouts of
the commit that added the model, with the change made to the schematics.
The MN3 figures of attempt 2 come from the operating-point deck
(benches/studies/operating_point.spice, which prints them) at slow. Those
run folders were not kept. Attempt 5 is the present design, and its figures
come from the runs below.

Every bench was run on the schematic at the four corners, with the mismatch
rows, by
``signoff sim signoff/downconverter.toml conversion supply pmosring noise
match twotone --schematic -j 4``, before the fix (in the checkout of the
commit that added the model) and after it. The worst figure of each row at
each corner is listed below, after the fix and, in parentheses, before it.

.. list-table::
   :header-rows: 1
   :widths: 24 10 19 19 19 19

   * - Row
     - Limit
     - typical
     - slow
     - slow_lowres
     - fast
   * - conversion_gain (dB)
     - >= 6
     - 10.23 (10.49)
     - 9.63 (9.61)
     - 8.71 (8.90)
     - 10.91 (11.26)
   * - rf_feedthrough (dB)
     - <= -30
     - -74.5 (-74.1)
     - -74.1 (-74.9)
     - -74.8 (-76.6)
     - -85.7 (-85.3)
   * - noise_figure (dB)
     - <= 5
     - 3.77 (3.71)
     - 4.28 (4.29)
     - 4.68 (4.64)
     - 3.19 (3.11)
   * - iip3 (dBm)
     - >= -8
     - 0.47 (-3.45)
     - -3.14 (-7.64)
     - 0.67 (-3.20)
     - 3.18 (-0.05)
   * - s11 (dB)
     - <= -10
     - -14.54 (-14.90)
     - -12.78 (-12.89)
     - -13.77 (-13.98)
     - -15.54 (-16.20)
   * - supply_current (mA)
     - <= 10
     - 8.51 (8.48)
     - 7.61 (7.59)
     - 8.02 (8.03)
     - 9.41 (9.38)
   * - pmos_ring_conversion (dB)
     - >= 0
     - 10.89 (11.01)
     - 10.28 (10.07)
     - 9.18 (9.22)
     - 11.53 (11.76)
   * - GMP at the operating point (V)
     -
     - 0.377 (0.324)
     - 0.287 (0.236)
     - 0.336 (0.289)
     - 0.475 (0.419)

The mismatch rows gave the figures below in the same runs.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Row
     - Limit
     - After the fix
     - Before the fix
   * - noise_figure_mismatch, typical, 10 samples
     - <= 5 dB
     - 3.69 to 3.86 dB
     - 3.65 to 3.79 dB
   * - iip3_mismatch, typical, 10 samples
     - >= -8 dBm
     - -1.09 to 2.01 dBm
     - -5.05 to -1.60 dBm
   * - iip3_mismatch_slow, slow, 10 samples
     - >= -8 dBm
     - -5.10 to -0.68 dBm
     - -8.92 to -5.67 dBm (seed 10 fails)

The draw of seeds 1 to 20 at slow
(``signoff sim signoff/downconverter.toml twotone --schematic --samples 20
--corner slow``) is compared below with the draw that found the fault.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Design
     - Nominal
     - Worst (seed)
     - Mean
     - Sigma
     - Below -8 dBm
   * - before the fix
     - -7.64 dBm
     - -9.32 dBm (17)
     - -7.64 dBm
     - 1.00 dB
     - 8 of 20
   * - after the fix
     - -3.14 dBm
     - -6.03 dBm (17)
     - -3.16 dBm
     - 1.49 dB
     - 0 of 20

The aim is met. The worst seed is the same before and after, and keeps
1.97 dB to the limit. The sigma has grown from 1.00 to 1.49 dB. The model
accounts for less of the growth: its root sum of squares over the eight
devices of section 6 goes from 0.93 to 1.05 dB at slow. With the bench's
slopes for mn2 and mn3 (section 6) in place of the model's it is 1.33 dB.
The devices of half N, which the model does not shift, are the likely rest,
and this was not run.

The dominant offset, that of the CS replica mn2 (6 fingers, sigma
3.12 mV), is the next lever if extraction takes the margin. Four times its
area halves its sigma. That change is in hk_bias and was not tried here.

8. Limits of the Model
======================

The limits below were found in the runs of this study.

* The device charges are held linear. At 0.6 GHz this costs up to 1.5 dB
  at the present bias (slow) and up to 4 dB at the lowest biases, while at
  0.1 GHz the model meets the bench within 0.5 dB across the first peak.
* Only the devices of half P and hk_bias are shifted for the sensitivity.
  Those of half N act on IIP3 through the common mode and the other IM3
  line and are not counted.
* The best VBCS is the vertex of a parabola through three points of a
  log-spaced sweep. At the slow corner of the bench the peak is narrower
  than the spacing (5 to 6 mV), so the bench's best VBCS carries a few mV of
  uncertainty.
* The comparison with the bench is printed and never gates CI. Its miss at
  slow (section 5) stands as written.

9. The Study with the 4 pF Cc1
==============================

After layout, Cc1 of M2 grew from 2 to 4 pF and Cc2 of M3 stayed at 2 pF
(layout document of the core, section 8). The larger Cc1 raises the signal
at the gate of M2, which changes the second-order terms that K3 holds, so
the study was run again on these sizes with `make study-volterra
VOLTERRA_JOBS=3` (2026-12-24, commit 2f98b38, schematic, 110 uA added to
the bench's sweep). The comparison printed is given below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 12 12 12 12 12

   * - Corner
     - VBCS at 110 uA (V)
     - Best VBCS, model (V)
     - Best VBCS, bench (V)
     - Difference
     - IIP3 now, model (dBm)
     - IIP3 now, bench (dBm)
     - Difference
   * - typical
     - 0.5115
     - 0.5168
     - 0.5168
     - 0.0 mV
     - +0.24
     - +1.23
     - -0.99 dB
   * - slow
     - 0.5342
     - 0.5258
     - 0.5923
     - -66.5 mV (miss)
     - -2.68
     - -1.69
     - +0.99 dB

At slow the bench has two peaks of nearly the same height: -0.52 dBm at
0.5342 V (110 uA) and -0.45 dBm at 0.5898 V (224.94 uA), and the tool takes
the higher one. The model finds the first, 8 mV under the bench's. The
second peak lies where the supply row fails, so it is no candidate. The
kept IBCS of 110 uA puts the slow corner on the bench's first peak and the
typical corner 5 mV under its best VBCS. On the extracted core the
whole signoff run gave -3.18 dBm at slow and +2.31 dBm at typical at this
bias (datasheet of the core, section 4). The plot of section 4 was
not drawn again and shows the sizes before this change.
