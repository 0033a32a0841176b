.. ----------------------------------------------------------------------------
.. cmim_capacitance.rst    cap_cmim unit arrays and their extracted value
.. ----------------------------------------------------------------------------

=================================================
Hokvane Downconverter Core, cap_cmim Unit Arrays
=================================================

1. Design
=========

The coupling capacitors Cc, the bias bypasses and the mixer coupling
capacitors Cm are built from one unit, a square cap_cmim of 18.205 um drawn by
the kit's cmim PCell. The 2 pF cell holds 2 x 2 units and the 4 pF cell
4 x 2 units, all in parallel. The units are spaced at the minimum MIM spacing
of 0.6 um on one Metal5 sheet, which is the common bottom plate and encloses
every MIM by 0.6 um. One TopMetal1 sheet joins the top plates and stays inside
the outer MIM edges. No dummy units are placed, because none of these
capacitors relies on matching between units.

A unit of 500 fF was chosen over smaller units because the spacing and
enclosure cost area in every gap. With 16 units of 9.075 um the 2 pF cell
would take 1545 um2 instead of 1460 um2.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 52

   * - Port
     - Layer
     - Description
   * - PLUS
     - TopMetal1
     - top plate, labelled over the whole TopMetal1 sheet
   * - MINUS
     - Metal5
     - bottom plate, labelled on the left edge of the Metal5 sheet

2. Sign-off
===========

Both cells pass drc (the kit's main and extra rules), lvs and pex in the
signoff run. LVS compares the merged MIM area of the layout with the
schematic, which is one cap_cmim of the unit size with m = 4 or m = 8. The
areas reported by signoff are given below.

.. list-table::
   :header-rows: 1
   :widths: 24 10 22 22

   * - Cell
     - Units
     - Size (um)
     - area_um2
   * - hk_cmim_array_2p
     - 4
     - 38.21 x 38.21
     - 1460.0
   * - hk_cmim_array_4p
     - 8
     - 75.82 x 38.21
     - 2897.1

Seven 2 pF and two 4 pF cells take 16014 um2, which is 614 um2 above the
15400 um2 that the area budget of the architecture gives for Cc, Cm and the
bypasses.

3. Capacitance
==============

The hand value of a cell is N (Ca w l + Cp 2 (w + l)), with Ca = 1.5 fF/um2
and Cp = 0.04 fF/um from the typical-corner cap_cmim model. A unit of
18.205 um gives 500.05 fF. The extracted netlist is measured by an .ac run at
1 MHz with PLUS driven and MINUS held at AC ground by its own source, and
C = Im(I)/(2 pi f) is taken from the current into MINUS. The substrate
capacitance of PLUS is therefore left out of the plate-to-plate value.

The hand and extracted values at the typical corner are compared below. The
difference equals the wiring capacitance between the plates that Magic
extracts, which comes from the TopMetal1 sheet over the Metal5 gaps.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 12 16 16

   * - Cell
     - Hand (fF)
     - Extracted (fF)
     - Difference
     - PLUS to substrate (fF)
     - MINUS to substrate (fF)
   * - hk_cmim_array_2p
     - 2000.18
     - 2004.56
     - +0.22 %
     - 5.2
     - 14.6
   * - hk_cmim_array_4p
     - 4000.37
     - 4008.86
     - +0.21 %
     - 7.9
     - 27.0

The deck fails when either cell is more than 2 % from its hand value, which
catches a missing unit or a lost plate connection. The parasitic share of the
plate-to-plate value is 0.22 % in both cells. Both substrate values are below
1 % of the capacitance. The bottom plate carries about three times the
substrate capacitance of the top plate, so MINUS should go to the
lower-impedance side where there is a choice.

4. Runs
=======

The signoff figures above were made by `signoff run
signoff/downconverter.toml --only drc,lvs,pex`, and the capacitance by
`make study-cmim-capacitance`, which extracts both arrays to build/extracted
and runs benches/studies/cmim_capacitance.spice in build/studies beside the
kit's .spiceinit. The deck exits with status 1 when either array is more
than 2 % off its hand value.

The slow and fast corners were not run. Their capacitor values scale Ca by
0.9 and 1.1 in the model, which the wiring capacitance does not follow.
