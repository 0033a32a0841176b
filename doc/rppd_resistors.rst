.. ----------------------------------------------------------------------------
.. rppd_resistors.rst    rppd resistor cells of the downconverter core
.. ----------------------------------------------------------------------------

==============================================
Hokvane Downconverter Core, rppd Resistor Cells
==============================================

1. Design
=========

Every resistor of the core is built from straight rppd segments drawn by the
kit's SG13_dev PCell rppd with b = 0. Segments stand side by side in one row,
0.36 um apart, and are joined in Metal1 at their heads. Each row has one dummy
segment at each end, with both heads strapped to the ptap guard ring, which is
the VSS port. The ring is closed and stands 0.4 um clear of every shape
inside it.

R1 and ZL share hk_rppd_300, two 2 um segments in parallel between two Metal1
buses. The 2 um width follows the kit's recommendation for precision rppd
resistors. Rb, Rm and the common-mode divider share one 5 kohm unit segment
of 1 um width, so that the divider ratio is set by matched units (5 on top
and 1 at the bottom, VCM = VDD/6). The unit is 1 um wide rather than 2 um to
keep the resistors inside their 2,000 um2 area budget (a 2 um unit is 38 um
long and roughly triples each cell). Rb and Rm carry almost no DC, and the
divider depends on the ratio alone, which the unit width does not change.

Straight segments avoid the bent-resistor difference between the PCell's l
and the length that LVS reports. The PCell draws EXTBlock over the body and
both heads, so every GDS holds it without any addition. The PCell's own
unlabelled pin shapes and its value text are removed after the segments are
flattened into the cell.

The segment lengths follow from the kit's rppd model at the typical corner.

.. math::

   R_{seg} = R_s \frac{l}{w + 12\,\mathrm{nm}} + 2 \frac{R_z}{w}

Here R_s is 260 ohm/sq (rsh_rppd of res_typ) and R_z is 35 ohm um at each
end (rzspec). The 12 nm are the 6 nm that the kit's rppd subcircuit adds to
w plus the 6 nm of the model's xw. The lengths are rounded to the 5 nm grid.

2. Cells
========

The cells and their segments are listed below. The area is the
CELL.area_um2 figure of the signoff run in section 4.

.. list-table::
   :header-rows: 1
   :widths: 18 22 12 16 14 18

   * - Cell
     - Use
     - Value
     - Segments (w x l)
     - Dummies
     - Area
   * - hk_rppd_300
     - ZL
     - 300 ohm
     - 2 in parallel, 2 x 4.37 um
     - 2
     - 141.68 um2
   * - hk_rppd_350
     - R1
     - 350 ohm
     - 2 in parallel, 2 x 5.145 um
     - 2
     - 150.25 um2
   * - hk_rppd_20k
     - Rb
     - 20 kohm
     - 4 in series, 1 x 19.19 um
     - 2
     - 221.13 um2
   * - hk_rppd_10k
     - Rm
     - 10 kohm
     - 2 in series, 1 x 19.19 um
     - 2
     - 159.63 um2
   * - hk_rppd_divider
     - common-mode divider
     - 25 kohm over 5 kohm
     - 5 + 1 in series, 1 x 19.19 um
     - 2
     - 290.38 um2

The ports are listed below. Every port is labelled on Metal1 (pin shape and
text). PLUS, MINUS, VDD and VCM sit on Metal1 pads at the heads, and VSS is
labelled on the left side of the ring.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Port order
     - Note
   * - hk_rppd_300, hk_rppd_350, hk_rppd_20k, hk_rppd_10k
     - PLUS MINUS VSS
     - VSS is the ring and the substrate
   * - hk_rppd_divider
     - VDD VCM VSS
     - the bottom unit ends on the ring

3. Layout and schematic
=======================

The generators are in hokvane.layout.rppd. hk_rppd_300 and hk_rppd_350 have
a 3.0 um Metal1 bus on each side, because ZL carried up to 2.11 mA in the
core before the sizing study and carries 2.04 mA now (fast corner,
`make study-operating-point`) and Metal1 is rated at 1 mA/um (SG13G2 Process
Specification, section 2.15). The other ports have
0.8 um pads for a Via1 from above. Every segment in a row is 0.36 um from
its neighbour, so the SalBlock of neighbours overlaps. A gap between 0.4 and
0.82 um would leave a SalBlock notch below Sal.b.

Each schematic is drawn in xschem with the kit's rppd symbol, one instance
per segment at the segment's w and l with b = 0 and the body on VSS. The
dummies are drawn as rppd instances with both ends and the body on VSS, so
LVS drops them in both netlists as shorted devices. LVS merges the series
and parallel segments and compares the merged length, so a wrong l in one
schematic instance fails. A trial with one segment of hk_rppd_10k at
l = 25 um in the schematic (signoff run with --only lvs) failed with
L = 44.19 um against 38.38 um.

The netlists that xschem writes for LVS carry the kit symbol's value
expression as an ideal resistor value, which ngspice cannot simulate as an
rppd. The studies of sections 5 and 6 therefore run the netlists that
signoff extracts.

4. Sign-off
===========

The cells were built and checked with the commands below.

.. code-block:: sh

   make views
   signoff run signoff/downconverter.toml --only drc,lvs,pex
   make guardring

The results are given below. The guard-ring distance is the largest distance
from a point of an rppd body to the inner edge of its ring, against a limit
of 10 um.

.. list-table::
   :header-rows: 1
   :widths: 20 12 22 16 14 16

   * - Cell
     - drc
     - lvs
     - pex (wiring)
     - Ring check
     - Ring distance
   * - hk_rppd_300
     - pass
     - pass, 4 devices
     - 8.22 fF
     - pass, 4 bodies
     - 4.96 um
   * - hk_rppd_20k
     - pass
     - pass, 6 devices
     - 21.42 fF
     - pass, 6 bodies
     - 4.32 um
   * - hk_rppd_10k
     - pass
     - pass, 4 devices
     - 14.57 fF
     - pass, 4 bodies
     - 2.96 um
   * - hk_rppd_divider
     - pass
     - pass, 8 devices
     - 28.02 fF
     - pass, 8 bodies
     - 5.68 um

5. Resistance
=============

``make study-rppd`` extracts the five cells to build/extracted and runs
benches/studies/rppd_resistance.spice and rppd_density.spice in
build/studies, beside the kit's .spiceinit. The first deck measures the
cells at the typical corner (res_typ, 27 C). The two-terminal cells are
probed with 10 mV and the divider is driven from 0.9 V.

The table compares the simulated values with the formula of section 1
(5000.2 ohm for the unit segment, 599.7 ohm for the wide segment and
699.9 ohm for the segment of R1).

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Quantity
     - Hand
     - Extracted, ngspice
     - Difference
   * - hk_rppd_300
     - 299.86 ohm
     - 299.856 ohm
     - below 0.01 %
   * - hk_rppd_350
     - 349.93 ohm
     - 349.93 ohm
     - below 0.01 %
   * - hk_rppd_20k
     - 20,000.9 ohm
     - 20,000.9 ohm
     - below 0.01 %
   * - hk_rppd_10k
     - 10,000.5 ohm
     - 10,000.5 ohm
     - below 0.01 %
   * - divider, VDD to VCM
     - 25,001.2 ohm
     - 25,001.2 ohm
     - below 0.01 %
   * - divider, VCM to VSS
     - 5,000.24 ohm
     - 5,000.24 ohm
     - below 0.01 %
   * - divider, VCM/VDD
     - 1/6 = 0.166667
     - 0.166666
     - below 0.001 %

The hand figures use the model's own constants, so the agreement shows that
the extracted w, l and segment topology are those intended. The SG13G2
Process Specification (section 2.8) gives a line width delta of 6 nm instead
of 12 nm, which puts the unit segment at 5,029.6 ohm, 0.6 % above the model.
The sheet resistance spreads from 234 to 286 ohm/sq between the kit's bcs and
wcs corners, so every absolute value moves by about +-10 %, while the divider
ratio stays at 1/6.

6. Current density
==================

The kit rates rppd at 1.2 mA per um of width (IMRPPD, 11 years at 105 C,
SG13G2 Process Specification, section 2.8). The PCell's Imax uses the same
figure. benches/studies/rppd_density.spice drives the extracted cells at the
slow corner (wcs, 85 C, 0.81 V) and the fast corner (bcs, -40 C, 0.99 V). R1
and ZL are fed from VDD with their largest currents in the core, 1.32 and
2.04 mA at the fast corner of `make study-operating-point` on the sizes of
the sizing study (1.33 and 2.11 mA before it). Rb and
Rm carry almost no DC, so each is given the whole supply as a bound. The
divider is driven from the VDD of the corner. The deck is the second one that
``make study-rppd`` runs.

The table gives the current per um of total resistor width (4 um for
hk_rppd_300 and hk_rppd_350, 1 um for the others).

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Resistor
     - slow
     - fast
     - Share of rating (worst)
   * - R1, hk_rppd_350, 1.32 mA
     - 0.330 mA/um
     - 0.330 mA/um
     - 28 %
   * - ZL, hk_rppd_300, 2.04 mA
     - 0.510 mA/um
     - 0.510 mA/um
     - 43 %
   * - Rb, hk_rppd_20k, whole supply
     - 0.036 mA/um
     - 0.055 mA/um
     - 4.6 %
   * - Rm, hk_rppd_10k, whole supply
     - 0.073 mA/um
     - 0.111 mA/um
     - 9.2 %
   * - divider
     - 0.024 mA/um
     - 0.037 mA/um
     - 3.1 %

By hand, the divider draws 0.81 V over 33.3 kohm (24.3 uA) at the slow corner
and 0.99 V over 26.8 kohm (36.9 uA) at the fast corner, as simulated. VCM is
0.135 V and 0.165 V there. R1 and ZL are given the currents of the
schematic's operating point, so the density is measured again on the
extracted core.

The heads and the Metal1 of hk_rppd_300 are checked by hand against the
ratings of section 2.15 of the SG13G2 Process Specification. Each head of a
2 um segment carries at most 1.02 mA through a contact bar that the PCell
rates as 6 contacts of 0.3 mA (1.8 mA). Each 3.0 um Metal1 bus carries at
most 2.04 mA against 3.0 mA. Via1 is rated at 0.4 mA, so the level above must
land at least 6 Via1 on each bus of ZL.
