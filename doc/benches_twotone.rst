.. ----------------------------------------------------------------------------
.. benches_twotone.rst    two-tone IIP3 testbench of the downconverter core
.. ----------------------------------------------------------------------------

===================================================
Hokvane Downconverter Core, Two-Tone IIP3 Testbench
===================================================

1. Design
=========

The twotone testbench measures the third-order input intercept of the
transconductor for the iip3 row (twotone.iip3_dbm, at least -8 dBm at
frf = 0.6 GHz). Two sine sources in series drive the 50 ohm port resistor RS,
one at frf and one at frf + 1 MHz. Each has an EMF amplitude of
sqrt(8 x 50 ohm x P) for the available power P given by pin_dbm. The port
feeds RFP and RFN through the ideal 1:2 balun. The LO is static (LOP at
{vdd}, LON at 0 V), and the IF load and the ideal bias currents are those of
every bench of the core. The output is the differential voltage GMP-GMN,
probed as v(xdut.gmp) - v(xdut.gmn).

The parameters of the deck are listed below. signoff overrides frf and vdd,
and any of them can be set with ``--at``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Parameter
     - Default
     - Use
   * - frf
     - 6e8
     - lower tone, the upper tone is at frf + 1 MHz
   * - pin_dbm
     - -30
     - available power of each tone at the port, in dBm
   * - ibcg, ibcs
     - 60u, 115u
     - bias reference currents

The transient runs with a fixed step of 1/(40 (frf + 1 MHz)), which is
41.6 ps at the row, given as both the print step and the largest step, with
reltol = 1e-4 and the KLU solver (`option klu` ahead of `tran`; ngspice 45
refuses KLU in .noise, so it is set in the transient decks alone). The post
script requires 36 steps a period of the highest line that it reads
(2 f2 - f1). On the extracted core at slow (finger-merged view), IIP3 was
-4.028 dBm with 1/(160 f2) and -4.019 dBm with 1/(40 f2), and the run time
fell from 178 s to 52 s (plain ngspice on copies of signoff's run deck,
before the final form of the view; layout document of the core, section 5).
The waveform is kept from just before 300 ns to just after 1300 ns. The
window from 300 ns to 1300 ns is exactly 1 us, so it holds a whole number
of periods of both tones and of every intermodulation product when frf is a
whole number of MHz. The gate coupling of the CS devices
(Cc into Rb) settles with a time constant of about 55 ns. In a trial deck
(run once with ``ngspice -b`` and not kept in the repository), moving the window
start from 300 ns to 400 ns moved the IIP3 of either side by less than
0.02 dB, while a start at 200 ns moved the upper side by 0.085 dB.

The deck writes two files into its run folder. twotone_vout.txt holds the
time and the output voltage at every time point in the window, with 16
digits. twotone_setup.txt holds pin_dbm, the two tone frequencies and the
window. The post script ``python3 -m hokvane.bench.twotone`` reads both from
$SIGNOFF_DIR and prints the figures.

The amplitude of each line is read by an integral over the window at its
exact frequency. The trapezoid rule runs on the time points of the
simulator, and the window edges are interpolated.

.. math::

   A(f) = \frac{2}{T} \left| \int_{t_0}^{t_0 + T} v(t)\, e^{-j 2 \pi f t}\, dt \right|

Each IM3 line is compared with its neighbouring tone, which is the same as
Pin + (Pfund - PIM3)/2 with both levels in dB.

.. math::

   \mathrm{IIP3_{lower}} = P_{in} + 10 \log_{10} \frac{A(f_1)}{A(2 f_1 - f_2)}
   \qquad
   \mathrm{IIP3_{upper}} = P_{in} + 10 \log_{10} \frac{A(f_2)}{A(2 f_2 - f_1)}

iip3_dbm is the lower of the two. The integrals are taken on the
simulator's own time points because resampling onto a uniform grid is not
exact. In a trial at -45 dBm with reltol = 1e-5 (two trial decks, not kept in the repository), the simulator took ten irregular steps, and linear resampling then moved the lower IM3 by 0.8 dB
and the upper by 2 dB. The integrals agreed with the run at reltol = 1e-4
within 0.001 dB.

2. Figures
==========

The post script prints the figures below. Amplitudes are differential peak
values at GMP-GMN.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Figure
     - Unit
     - Definition
   * - iip3_dbm
     - dBm
     - lower of iip3_lower_dbm and iip3_upper_dbm, judged by the rows iip3, iip3_mismatch and iip3_mismatch_slow
   * - iip3_lower_dbm
     - dBm
     - intercept from the IM3 line at 2 f1 - f2 and the tone at f1
   * - iip3_upper_dbm
     - dBm
     - intercept from the IM3 line at 2 f2 - f1 and the tone at f2
   * - tone1_mv, tone2_mv
     - mV
     - tone amplitudes at f1 = frf and f2 = frf + 1 MHz
   * - im3_lower_uv, im3_upper_uv
     - uV
     - IM3 amplitudes at 2 f1 - f2 and 2 f2 - f1
   * - floor_uv
     - uV
     - RMS amplitude of the quiet lines of section 3

The deck itself prints vbcs_v, the CS gate bias (net IBCS) at the first
kept time point, just before 300 ns. The net is the bypassed diode node of
the CS replica, so it holds its operating point there (0.53771 V at typical
against 0.53768 V from the operating point of the Volterra study deck). The
Volterra study reads it from each run of a sweep of IBCS.

3. Input checks
===============

The post script refuses a waveform that cannot give a sound intercept. The
limits are listed below. On a failure it prints a message that names the
file or the limit, prints no figure and exits with status 1, so signoff
records the run as not measured.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Limit
   * - window start
     - at least 200 ns
   * - window coverage
     - the waveform starts at or before the window and ends at or after it
   * - whole periods
     - every tone and IM3 line within 1e-6 cycles of a whole number in the window
   * - time step
     - at most 1/(100 f) in the window, with f the highest line read (16.6 ps at the row)
   * - numerical floor
     - each IM3 line at least 20 dB above the floor
   * - tone order
     - 0 < 50 (f2 - f1) < f1
   * - files
     - both present, the waveform headed time and vout, every value a finite number, time increasing

The floor is the RMS amplitude of the lines at f1 - k (f2 - f1) for k = 21 to
50. Only products of order 43 and more fall there, so these lines hold the
numerical residue and what is left of the settling. The floor is never taken
below 1e-12 of the larger tone, so a line that is exactly zero fails. The
tests in tests/test_twotone.py cover each check just inside and just past
its limit, synthetic tones recovered within 0.1 % on uniform and jittered
time points, unequal IM3 sides in both orders and missing, empty, truncated,
garbled and binary files.

4. Accuracy
===========

The table below compares the bench at its own step with copies of the deck
at half the step (and reltol = 1e-5) and at the largest step that the post
script accepts. The copies are not kept in the repository. They were run at the typical corner with the commands of
section 5 and ``--at pin_dbm=-45,-30``.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Deck
     - iip3_lower_dbm at -45 dBm
     - iip3_upper_dbm at -45 dBm
     - iip3_lower_dbm at -30 dBm
     - iip3_upper_dbm at -30 dBm
   * - bench, 10.4 ps, reltol 1e-4
     - -2.8211
     - -1.1802
     - -3.4529
     - -2.1357
   * - 5.2 ps, reltol 1e-5
     - -2.8219
     - -1.1820
     - -3.4532
     - -2.1356
   * - 16.5 ps, reltol 1e-4
     - -2.8201
     - -1.1781
     - -3.4515
     - -2.1327

At -45 dBm the lower IM3 line is 0.859 uV and the floor 0.0003 uV, 69 dB
apart, and at -30 dBm they are 175.8 uV and 0.061 uV. The tone amplitudes
were checked against an .ac run of the same netlist at 600 MHz
(a trial deck, not kept in the repository), which gives 3.9888 V per volt of EMF at
GMP-GMN. At -45 dBm the EMF is 3.5566 mV, so the tone should be 14.187 mV,
and the bench reads 14.184 mV. The .ac run also gives 0.7818 V at RFP-RFN per
volt of EMF, so the gain from RFP-RFN to GMP-GMN is 14.2 dB.

5. Results
==========

The figures below are from the schematic at frf = 0.6 GHz and -30 dBm per
tone. They were run with a configuration that includes the project's
sign-off configuration and adds the bench entry below.

.. code-block:: toml

   [[bench]]
   name = "twotone"
   deck = "build/benches/twotone.spice"
   post = "python3 -m hokvane.bench.twotone"

.. code-block:: sh

   make build/benches/twotone.spice
   signoff sim signoff/downconverter.toml twotone --schematic \
       --corner typical,slow,slow_lowres,fast --samples 0 --at frf=6e8

The results per corner are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - iip3_dbm
     - iip3_lower_dbm
     - iip3_upper_dbm
     - tone1_mv
     - tone2_mv
     - im3_lower_uv
     - im3_upper_uv
   * - typical
     - 0.47
     - 0.47
     - 6.47
     - 78.87
     - 78.86
     - 70.9
     - 17.8
   * - slow
     - -3.14
     - -3.14
     - -0.18
     - 75.26
     - 75.27
     - 155.0
     - 78.4
   * - slow_lowres
     - 0.67
     - 0.67
     - 5.55
     - 67.05
     - 67.05
     - 57.5
     - 18.7
   * - fast
     - 3.18
     - 3.18
     - 9.54
     - 82.76
     - 82.73
     - 39.8
     - 9.2

The lower side is the worse one at every corner. The slow corner meets the
row by 4.86 dB. The mismatch runs of the rows iip3_mismatch (typical) and
iip3_mismatch_slow (slow), 10 samples each, gave iip3_dbm from -1.09 to
2.01 dBm and from -5.10 to -0.68 dBm. These figures are those of the sizes
of the Volterra study (M2:M3 = 144:24 fingers, MP 144 fingers, IBCS =
120 uA), from the run of every bench at the four corners in the Volterra
study's document, section 7. The figures of the present sizes are in the
sizing study's document, section 4. Before the Volterra study (M2:M3 =
120:20, MP 96 fingers, IBCS = 150 uA) the bench gave -3.45, -7.64, -3.20
and -0.05 dBm at typical, slow, slow_lowres and fast. One run takes 64 s to 66 s on one core at every
corner.

6. Slope check
==============

The bench was run at the typical corner at four levels with
``signoff sim signoff/downconverter.toml twotone --schematic --corner
typical --samples 0 --at frf=6e8 --at pin_dbm=-45,-35,-30,-25``. The levels are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - pin_dbm
     - tone1_mv
     - im3_lower_uv
     - im3_upper_uv
     - iip3_lower_dbm
     - iip3_upper_dbm
   * - -45
     - 14.18
     - 0.8588
     - 0.5882
     - -2.82
     - -1.18
   * - -35
     - 44.80
     - 28.25
     - 19.79
     - -3.00
     - -1.45
   * - -30
     - 79.39
     - 175.8
     - 129.8
     - -3.45
     - -2.14
   * - -25
     - 138.99
     - 1364
     - 1140
     - -4.92
     - -4.14

From -45 to -35 dBm the lower IM3 line rises 30.3 dB (3.03 dB per dB), so the
floor does not reach it at the smallest level. From -30 to -25 dBm it rises
from 175.8 uV to 1364 uV, 17.8 dB or 3.56 dB per dB, and the upper line
rises 3.77 dB per dB. The tone rises 4.86 dB over the same step. The slope
above 3 does not change with the step or reltol (section 4), so it belongs
to the circuit. Higher-order terms of the distortion-cancelling stage add to
IM3 from about -35 dBm, and the figure at -30 dBm reads 0.63 dB below the
intercept at -45 dBm. At the slow corner the same runs (``--corner slow``)
gave iip3_dbm of -7.13, -7.29, -7.64 and -8.11 dBm at -45, -35, -30 and
-25 dBm, a slope of 3.12 dB per dB from -30 to -25 dBm.

As a hand check of the arithmetic at the typical corner, -30 dBm +
10 log10(79.39 mV / 175.8 uV) = -30 + 26.55 = -3.45 dBm, which is the
printed iip3_dbm.
