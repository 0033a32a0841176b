.. ----------------------------------------------------------------------------
.. benches_noise_match.rst    noise and match testbenches of the core
.. ----------------------------------------------------------------------------

====================================================
Hokvane Downconverter Core, Noise and Match Benches
====================================================

1. Design
=========

Both benches drive hk_downconverter from the 50 ohm port through the ideal
1:2 balun, with the LO static (LOP at VDD, LON at 0 V), the IF load and the
ideal bias currents of the other benches. The source is an AC source of
1 V EMF behind RS = 50 ohm. Every figure is computed in ngspice's control
language, so neither bench has a post script.

The noise bench (benches/noise.sch) gives nf_db, the total output noise at
GMP-GMN over the part due to the port resistor, at frf. It runs .noise at frf
twice, first with every source and then with RS made noiseless (noisy = 0).
The share of RS is the difference of the two output noise densities, and
nf_db is 10 log10 of the total over that share. A third run, .ac at frf,
gives the transfer from the port EMF to GMP-GMN, from which the bench prints
the hand value 4 k T0 RS |H|^2 and the noise temperature of RS beside the
figure.

RS is held at T0 = 290 K by its instance temperature offset dtemp, which is
set to 16.85 C less the circuit temperature before the first run. The
instance parameter temp = 16.85 is not used, because ngspice 45 adds the
nominal temperature in Celsius to the noise temperature of a resistor given
temp (it gives 317 K at every corner, and the share of RS 9.3 % high). The
bench reads the operating point of GMP and GMN before any .noise run, so
that a missing output net stops the run. Given an unknown output net,
.noise makes a new node of it and reports 0 dB.

The match bench (benches/match.sch) gives s11_db, the largest value of
20 log10 |S11| over 31 linear points from 0.3 to 1.2 GHz (30 MHz apart, both
ends included). With 1 V EMF behind 50 ohm the reflection is
S11 = 2 V(PORT) - 1, and the input impedance is
Zin = 50 V(PORT) / (1 - V(PORT)). The bench also prints the frequency of the
worst point and Zin and S11 at 0.6 GHz (the eleventh point).

The figures that each bench prints are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Bench
     - Figure
     - Meaning
   * - noise
     - nf_db
     - noise figure at GMP-GMN in dB, row noise_figure (at most 5 dB)
   * - noise
     - gain_db
     - port EMF to GMP-GMN at frf, from .ac
   * - noise
     - noise_total
     - output noise density at GMP-GMN in V2/Hz
   * - noise
     - noise_port
     - share of RS in noise_total, by difference
   * - noise
     - noise_port_hand
     - 4 k T0 RS |H|^2 from gain_db
   * - noise
     - port_temp_k
     - noise temperature of RS implied by noise_port and gain_db
   * - noise
     - gmp_dc_v, gmn_dc_v
     - operating point of GMP and GMN
   * - match
     - s11_db
     - worst 20 log10 |S11| from 0.3 to 1.2 GHz, row s11 (at most -10 dB)
   * - match
     - s11_worst_ghz
     - frequency of that point
   * - match
     - zin_re_600, zin_im_600
     - real and imaginary part of Zin at 0.6 GHz in ohm
   * - match
     - s11_db_600
     - 20 log10 |S11| at 0.6 GHz

2. Running the Benches
======================

Both benches are run on the schematic at the four corners with the command
below, after `make benches`. The noise bench runs at frf = 0.6 GHz, which the
limits file sets for its row. The same command also runs the ten mismatch
samples of the row noise_figure_mismatch at each corner.

.. code-block:: sh

   signoff sim signoff/downconverter.toml noise match --schematic \
       --corner typical,slow,slow_lowres,fast

3. Figures on the Schematic
===========================

The figures of this section and section 4 were measured on the sizes before the
Volterra study (M2:M3 = 120:20 fingers, MP 96 fingers, IBCS = 150 uA). The
figures of the present sizes (M1 120 fingers, R1 350 ohm, M2:M3 = 196:28
fingers, IBCS = 115 uA), from a run of every bench at the four corners and
the five crossings, are in the sizing study's document, section 4.

The noise figures per corner are given below. Mismatch is the range of nf_db
over the ten samples of each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 18 18 10 12

   * - Corner
     - nf_db
     - gain_db
     - noise_port (V2/Hz)
     - noise_port_hand (V2/Hz)
     - T (K)
     - Mismatch (dB)
   * - typical
     - 3.715
     - 12.017
     - 1.27408e-17
     - 1.27408e-17
     - 290.0
     - 3.654 to 3.794
   * - slow
     - 4.294
     - 11.361
     - 1.09538e-17
     - 1.09538e-17
     - 290.0
     - 4.255 to 4.343
   * - slow_lowres
     - 4.640
     - 10.541
     - 9.06984e-18
     - 9.06985e-18
     - 290.0
     - 4.588 to 4.725
   * - fast
     - 3.110
     - 12.524
     - 1.43195e-17
     - 1.43195e-17
     - 290.0
     - 3.039 to 3.193

The worst noise figure is 4.640 dB at slow_lowres, 0.36 dB inside the limit,
and the worst mismatch sample is 4.725 dB at the same corner.

The match figures per corner are given below. The worst point lies at the
top of the band, 1.2 GHz, at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 18 18 18

   * - Corner
     - s11_db
     - Worst at (GHz)
     - Zin at 0.6 GHz (ohm)
     - s11_db_600
     - S11 from Zin
   * - typical
     - -14.896
     - 1.2
     - 59.41 - j13.59
     - -16.484
     - -16.484
   * - slow
     - -12.894
     - 1.2
     - 67.70 - j17.05
     - -13.695
     - -13.695
   * - slow_lowres
     - -13.978
     - 1.2
     - 64.58 - j13.95
     - -15.147
     - -15.147
   * - fast
     - -16.205
     - 1.2
     - 51.17 - j10.60
     - -19.589
     - -19.589

The worst S11 is -12.89 dB at the slow corner, 2.9 dB inside the limit.
Re(Zin) at 0.6 GHz lies between 51 and 68 ohm, above 50 ohm at every
corner, so M1 is still narrower than a match at 0.6 GHz needs.

4. Hand Checks
==============

The share of the port resistor was checked by hand at the typical corner and
0.6 GHz. The .ac run gives 12.0168 dB from the port EMF to GMP-GMN, so
|H| = 3.9888. With 4 k T0 RS = 4 x 1.380649e-23 x 290 x 50 = 8.0078e-19 V2/Hz
the hand value is 8.0078e-19 x 3.9888^2 = 1.2741e-17 V2/Hz, against
1.2741e-17 V2/Hz from the two .noise runs. The same check at the fast corner
(-40 C) gives 1.43195e-17 V2/Hz by hand and 1.43195e-17 V2/Hz from .noise,
so RS is at 290 K there too. The per-element contribution of RS that
ngspice prints (onoise_rs) agrees with the difference of the two runs to
ten digits at all four corners.

S11 at 0.6 GHz was checked by hand at the typical corner from the printed
Zin = 59.413 - j13.585 ohm.

.. math::

   S_{11} = \frac{Z_{in} - 50}{Z_{in} + 50}
          = \frac{9.413 - j13.585}{109.413 - j13.585}
          = 0.0999 - j0.1118

Its magnitude is 0.1499, or -16.484 dB, against -16.484 dB from the bench.
