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
channel nodes are held at VCM = 0.15 V, ramps VDDLO from 0 V in 10 ns and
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
