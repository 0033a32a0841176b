.. ----------------------------------------------------------------------------
.. dsb_noise.rst    DSB noise figure of the core from transient noise
.. ----------------------------------------------------------------------------

==================================================================
Hokvane Downconverter Core, DSB Noise Figure from Transient Noise
==================================================================

1. Design
=========

The dsbnoise bench holds the stretch row dsb_noise_figure
(dsbnoise.nf_dsb_db, at most 4.8 dB at typical and 0.6 GHz). The figure is
the double-sideband noise figure of the whole core at the IF output IFP-IFN,
with the LO switching at frf - 20 MHz. It is the IF noise density around
20 MHz with every noise source of the core and the port on, over the
density with the port source alone. The port run carries the port noise at
both sidebands (flo + 20 MHz and flo - 20 MHz) and at the sidebands of the
LO harmonics, as a Y-factor measurement with a broadband noise source
counts it. For a mixer that converts both sidebands equally, the
single-sideband figure is 3 dB above the DSB figure. The noise figure of
the transconductor (row noise_figure, .noise at GMP-GMN with the LO static)
is what the DSB figure of the core would be behind a noiseless ideal
commutator, so the DSB figure less that of the transconductor is the cost
of the switching ring.

.noise sees the core with the LO static and cannot show noise folded from
the LO harmonics, the noise of the switches while they commute or the duty
cycle. ngspice 45 gives device noise in .noise only, not in a transient, so
the bench places transient random sources sized against .noise on the
elements that hold most of the output noise. The devices themselves stay
the kit's devices, and the sources are part of the bench only.

The IF load of the benches (1 pF from each IF pin to VSS, 10 kohm between
IFP and IFN) is part of the bench. The 10 kohm resistor gets no source and
is noiseless in the transient, because the noise of a real IF load is not
charged to the mixer. Its share is also left out of every total of .noise
below. The port resistor is held at T0 = 290 K.

1.1 Sources
-----------

The bench is a command bench of signoff (``command = "python3 -m
hokvane.bench.dsbnoise"``, ``cell = "hk_downconverter"``). The testbench
benches/dsbnoise.sch holds the core, the port, the ideal balun, the LO, the
IF load, the bias and the port noise source VPN in series with RS, and no
analysis. The command includes signoff's header and netlist and takes the
steps below in $SIGNOFF_DIR.

1. It reads the netlist that signoff gives it and lists every noisy element
   of the core: each MOS device, rppd, cap_cmim and wire resistor, with the
   two nodes that a source is placed across (drain and source of a MOS
   device). A MOS device whose gate is on LOP or LON is a switch.
2. It runs .noise at IFP-IFN with the LO static, LOP high (a) and LON high
   (b), at frf and at 20 MHz. Every element whose share of the output noise
   is at least 0.1 % in any of the four runs gets a source.
3. It runs one .ac for each chosen element with 1 A across it and the RF
   source off, at the same two frequencies, and takes the element's noise
   current density as its .noise contribution over the squared
   transimpedance, ``S = onoise^2 / |Z|^2``. A switch is sized in the LO
   state in which it conducts, and any other element in the state in which
   its share at frf is larger.
4. It writes two transients (section 1.2), runs them side by side and reads
   the IF density (section 1.3).

The sizing runs inside the bench's own run, on the netlist of that run.
signoff renumbers the devices of the extracted view, and the share of each
element moves with the layout, so sources sized once and committed would
sit on the wrong elements after the next extraction. The sizing adds 20 s to
the run.

Each element source is a VCCS across the element, driven by a random
voltage of the same density on a node of its own. The source of a switch is
a B source whose current is further multiplied by the switch's gate drive,
``v(lop)/VDD`` for an NMOS on LOP and ``1 - v(lon)/VDD`` for a PMOS on LON,
because a switch that is off has no channel noise. With the LO static the
gate drive is 1 or 0, so the sizing is kept. VPN is 4 k T0 RS, the port
resistor at 290 K.

The random voltages are ngspice's ``trrandom(2 TS TD SIGMA 0)``, gaussian
values held for TS, rather than ``trnoise``. With ``.option seed=1`` (which
signoff writes into its header), with ``set rndseed=1`` in the control block
or in .spiceinit and with ``setseed 1``, two runs of one deck with a
``trnoise`` source drew different values every time, while ``trrandom``
drew the same values in every run of the same seed and other values under
another seed. A held value has the one-sided density ``2 SIGMA^2 TS
sinc^2(f TS)``, so ``SIGMA = sqrt(S / (2 TS))``. TS is 1/(18 flo), 95.8 ps
at 0.6 GHz, and the density is 1.1 % low at 0.6 GHz and 9 % low at the third
LO harmonic, equally for the port and every element. The values change half
a step after the LO edges (``TD = TS/2``). A change that fell on an LO edge
stopped the transient with a timestep too small, at 25 ns in the first
trial with TS = 100 ps, and so did two sources whose steps were written with
different roundings.

1.2 Transients
--------------

Both transients hold every source. In the port run the gains of the element
sources are 0, so both runs draw the same random values, and the port noise
is the same in both. The bench reads VPN from both runs in the middle of
every step and fails unless they agree. The transients run from 0 to
100 ns plus the record, with a fixed step of 20 ps and the KLU solver. The
conversion bench runs at 10 ps. At typical and 0.6 GHz on the extracted
core, 20 ps moved its gain from 9.982 dB to 9.974 dB (plain ngspice on a
copy of signoff's run deck) and took 8.4 s against 14.4 s.

1.3 Reading the density
-----------------------

The IF differential of each run is taken from 100 ns on, interpolated onto
the 20 ps grid and cut into Hann windows of 0.5 us (2 MHz resolution) one
after the other, each with its mean removed. The one-sided density of each
window is averaged over 10 to 30 MHz. A record that holds fewer than two
windows stops the bench.

The port density P comes from the port run. Because the port noise is the
same in both runs, the difference of the two records holds the other
sources alone, and its density R is read the same way. The figure is

.. code-block:: text

   nf_dsb_db = 10 log10(1 + R / P)

which leaves out the product of the port noise and the rest in the total,
whose mean is zero. The plain ratio of the densities of the two runs is
printed beside it as nf_dsb_plain_db. Each window is split into four
sub-bands, and the standard error of R / P is taken from the spread of
``R_b - (R/P) P_b`` over these batches. It is printed in dB as
nf_dsb_error_db.

The figures that the bench prints are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - nf_dsb_db
     - DSB noise figure at IFP-IFN, 10 to 30 MHz, row dsb_noise_figure
   * - nf_dsb_error_db
     - standard error of nf_dsb_db from the spread of the batches
   * - nf_dsb_plain_db, nf_dsb_plain_error_db
     - the plain ratio of the two densities and its standard error
   * - density_all, density_port
     - IF density of the two runs in V2/Hz
   * - windows, bins
     - windows of each record, and bins of all windows in the band
   * - sources
     - number of element sources
   * - share_covered_pct
     - share of the port and the chosen elements in .noise at frf (LOP high)
   * - record_us
     - record after the 100 ns of settling

2. Sizing
=========

The sizing below is that of the extracted core (its finger-merged view) at
typical and 0.6 GHz, from the runs of section 4. The shares are in percent
of the core and port noise at IFP-IFN in .noise, with LOP high, at 0.6 GHz
and at 20 MHz. The port holds 35.82 % at 0.6 GHz and 13.23 % at 20 MHz.
The 62 elements at or above 0.1 % in one of the four runs get sources, and
with the port they hold 97.54 % of the noise at 0.6 GHz (LOP high, 97.45 %
with LON high) and 99.05 % at 20 MHz. The largest element left without a
source is a wire of IFN (r112, 0.098 %), and the 2.46 % left out at
0.6 GHz would lower the DSB figure by about 0.1 dB if it reached the IF as
the rest does. On the schematic, 38 elements get sources and hold 99.86 %
with the port.

The elements are grouped below by their place in the core. The density is
the noise current of one element, the least and greatest of the group, and
the last column the density at 20 MHz over that at 0.6 GHz.

.. list-table::
   :header-rows: 1
   :widths: 24 8 11 11 22 12 12

   * - Group
     - Sources
     - Share at 0.6 GHz
     - Share at 20 MHz
     - Instances
     - Density (A2/Hz)
     - 20 MHz / 0.6 GHz
   * - M2, both halves
     - 6
     - 22.88
     - 9.75
     - x3, x6, x13, x38, x15, x43
     - 4.6e-24 to 3.9e-22
     - 1.28
   * - MP, both halves
     - 2
     - 10.21
     - 3.64
     - x0, x8
     - 1.9e-22
     - 1.07
   * - NMOS switches
     - 5
     - 10.02
     - 2.49
     - x5, x27 (LOP), x30, x25, x46 (LON)
     - 3.2e-23 to 1.6e-22
     - 1.000
   * - R1, both halves
     - 2
     - 5.34
     - 2.04
     - x39, x51
     - 4.8e-23
     - 1.009
   * - M3, both halves
     - 4
     - 3.29
     - 1.40
     - x10, x12, x36, x42
     - 1.8e-23 to 4.7e-23
     - 1.28
   * - ZL, both halves
     - 2
     - 2.91
     - 0.99
     - x1, x67
     - 5.6e-23
     - 1.018
   * - wires of the CS gates
     - 6
     - 2.79
     - 0.96
     - r2179, r2181, r2183, r2197, r2199, r2201
     - 2.2e-21 to 1.4e-20
     - 1.000
   * - wires of IFP and IFN
     - 3
     - 1.64
     - 0.39
     - r108, r134, r141
     - 1.1e-21 to 1.8e-21
     - 1.000
   * - wires of XP and XN
     - 8
     - 1.42
     - 0.36
     - r2530, r2534, r2539, r2550, r2553, r2560, r2561, r2575
     - 1.4e-21 to 6.0e-21
     - 1.000
   * - Rb units, both halves
     - 16
     - 0.44
     - 55.90
     - x19, x28, x37, x56 to x59, x63, x66, x69, x70, x74 to x76, x78, x81
     - 3.3e-24
     - 1.000
   * - M1, both halves
     - 2
     - 0.36
     - 0.02
     - x2, x4
     - 2.6e-22
     - 1.18
   * - wires of VBP
     - 2
     - 0.24
     - 0.08
     - r2586, r2588
     - 3.9e-21 to 4.1e-21
     - 1.000
   * - Rm units
     - 4
     - 0.17
     - 7.81
     - x17, x53, x73, x79
     - 3.3e-24
     - 1.000

The switches are sized where they conduct, and the shares of the LON
switches are those with LON high. The PMOS switches stay under 0.1 %,
because only the NMOS switches conduct at the mixer common mode of
0.15 V. Every resistor comes out at its thermal density 4 k T / R (the
Rb and Rm units at 3.32e-24 A2/Hz for 5 kohm at 27 C), which checks the
transfer runs.

Flicker noise does not matter at the IF. The switches carry no DC current,
and their density is the same at 20 MHz and at 0.6 GHz to four digits, so
their sources carry no 1/f part. M2 and M3 are 28 % noisier at 20 MHz
than at 0.6 GHz and M1 18 %, but the ring moves the transconductor's own
20 MHz noise to flo +- 20 MHz and its harmonics, away from the IF. What
reaches the IF from the transconductor is its noise near flo +- 20 MHz and
near the sidebands of the LO harmonics, where it is white. The Rb units
hold more than half of the static noise at 20 MHz, which with the LO static
passes from the CS gates through Cm and the closed switches. They get
sources all the same, at their thermal density.

3. Sizing Check with the LO Static
==================================

The sizing was checked at one point, with the LO static (LOP at VDD, LON
at 0 V, by ``lo_run = 0``) at typical and 0.6 GHz on the extracted core. Two
transients of 2.1 us ran side by side, one with the source of the largest
element alone (x3, the main part of M2 of the second half, with VPN off)
and one with the port source VPN alone. The IF density of each, from
100 ns on in 21 Hann windows of 0.1 us (10 MHz resolution), was averaged
over 0.4 to 0.8 GHz and set against the .noise contribution of the same
element at IFP-IFN, run at 41 points over the same band and read at the
same bins. The run was made by

.. code-block:: sh

   make study-dsb-sizing

at commit 39b3153 (2026-12-24), from a configuration of its own whose row
dsb_sizing holds the worse of the two ratios within 10 % of 1. The results
are given below, with the standard error of each ratio from the spread of
its batches.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source alone
     - Transient / .noise
     - Standard error
     - Windows
   * - x3 (M2, 9.79 % at 0.6 GHz)
     - 0.963
     - 0.044
     - 21
   * - VPN (port, 35.82 %)
     - 1.038
     - 0.049
     - 21

Both agree with .noise within 4 %, inside one standard error, and the row
printed 3.80 % against at most 10 %. The held values are expected to read
1.1 % low at 0.6 GHz (``sinc^2(f TS)``), inside the spread. The
target took 11 minutes on one core.

4. Figures
==========

The bench ran at typical and 0.6 GHz in the three runs below, on
2026-12-24. The short form is the bench of the signoff run (record of
1.5 us, three windows). The long form has a record of 20 us (40 windows).
The runs were made by the commands below, the first at commit 39b3153 and
the others before it, with the same decks (section 5).

.. code-block:: sh

   signoff sim signoff/downconverter.toml dsbnoise --corner typical \
     --out build/studies/dsbnoise/short
   make study-dsb-noise-long
   signoff sim build/studies/dsbnoise.toml dsbnoise_long --schematic --corner typical \
     --at frf=6e8 -j 1 --out build/studies/dsbnoise/long_schematic

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 16 16 11 11

   * - Run
     - Record
     - Bins
     - nf_dsb_db
     - nf_dsb_plain_db
     - Port density (V2/Hz)
     - Wall time
   * - extracted, short form
     - 1.5 us
     - 33
     - 5.26 +- 0.87 dB
     - 5.39 +- 0.87 dB
     - 1.12e-17
     - 3 min 52 s (2 cores)
   * - extracted, long form
     - 20 us
     - 440
     - 4.99 +- 0.25 dB
     - 4.97 +- 0.32 dB
     - 8.97e-18
     - 40 min 52 s (2 cores)
   * - schematic, long form
     - 20 us
     - 440
     - 3.72 +- 0.24 dB
     - 3.54 +- 0.31 dB
     - 1.42e-17
     - 30 min 29 s (1 core)

The uncertainties are one standard error. The DSB noise figure of the
extracted core at typical and 0.6 GHz is 4.99 dB +- 0.25 dB (long form),
0.19 dB over the stretch limit of 4.8 dB and within one standard error of
it. The short form reads 5.26 dB +- 0.87 dB, so a single CI run can place
the figure anywhere from about 4 to 6.5 dB, and the stretch row of the
signoff run is printed as met or missed by chance. The first 10 us of the
long record alone gave 4.81 dB +- 0.30 dB and the second 5.18 dB +- 0.38 dB.

The transconductor's noise figure from the noise bench at the same point
is 3.92 dB on the extracted core and 3.39 dB on the schematic (``signoff
sim signoff/downconverter.toml noise --corner typical``, with and without
``--schematic``). The switching ring thus adds 1.07 dB on the extracted
core and 0.33 dB on the schematic, each +- 0.25 dB.

The density ratio is flat over the IF band within its spread. The long
records read in other bands (same windows and estimator) give the figures
below.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Band
     - Extracted
     - Schematic
   * - 2 to 10 MHz
     - 4.78 +- 0.30 dB
     - 4.25 +- 0.32 dB
   * - 10 to 20 MHz
     - 5.19 +- 0.32 dB
     - 3.21 +- 0.23 dB
   * - 20 to 30 MHz
     - 5.26 +- 0.31 dB
     - 3.90 +- 0.32 dB
   * - 30 to 40 MHz
     - 4.53 +- 0.29 dB
     - 4.08 +- 0.30 dB
   * - 40 to 60 MHz
     - 4.57 +- 0.22 dB
     - 4.03 +- 0.22 dB
   * - 60 to 100 MHz
     - 4.64 +- 0.18 dB
     - 3.74 +- 0.16 dB
   * - 2 to 100 MHz
     - 4.70 +- 0.12 dB
     - 3.86 +- 0.11 dB

5. Running the Bench
====================

The short form runs in every signoff run, and alone with

.. code-block:: sh

   signoff sim signoff/downconverter.toml dsbnoise --corner typical

Its two transients run side by side, so it takes two cores for about
4 minutes, of which the sizing takes 20 s. A transient of the extracted
core with the sources takes about 0.12 s for each ns of record on one
core. The long form and the sizing check run with

.. code-block:: sh

   make study-dsb-noise-long
   make study-dsb-sizing

The long form took 41 minutes on two cores, and its uncertainty falls as
one over the square root of the record (``DSB_RECORD``, in us). The
long runs were made before commit 39b3153. The sizing and the decks of that
commit, run again on the header and netlist of each long run, gave decks
identical to those of the run.

6. Tests
========

tests/test_dsbnoise.py holds the post-processing and the sizing to short
cases. White noise of a known density is recovered within its stated
uncertainty, on a uniform and on a jittered time grid. Records of unequal
port and rest densities in both orders give the figure within three
standard errors, with the difference estimator and with the plain ratio.
A record one sample short of two windows, a record that starts after the
settling, a band above half the sample rate, a missing, garbled, truncated,
complex or non-finite raw file, a raw file without an IF node, port noise
that differs between the runs, an unknown noise vector, a total that the
elements do not add up to, a missing port share and a dead or missing
transfer each fail. The threshold is held at 1.01 and 0.99 of itself. One
test runs ngspice on a ``trrandom`` source into a resistor, recovers its
density within three standard errors and repeats the run to the same
values.
