# ------------------------------------------------------------------------------
# hk_downconverter.yaml    CACE datasheet of the downconverter core
# ------------------------------------------------------------------------------

# The limits mirror rows of signoff/downconverter.limits.toml, which CACE
# cannot read; each parameter's description names its row, and
# tests/test_cace_datasheet.py holds the two files equal. The templates in
# cace/templates are made from the benches by make cace-templates. The layout
# source (rcx) is the finger-merged view of Magic's netlist that signoff
# simulates, which make puts at CACE's rcx netlist path after the GDS is built.

name: hk_downconverter
description: Inductorless CG-CS downconverter core, 0.3 to 1.2 GHz RF to a 20 MHz IF, IHP SG13G2 at 0.9 V
PDK: ihp-sg13g2
cace_format: 5.2
authorship: {}

paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/cace/netlist
  templates: cace/templates
  scripts: cace/scripts
  runs: build/cace/runs

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pins:
  RFP:
    description: RF input, from a 50 ohm source through a 1:2 balun with its centre tap at VSS
    type: signal
    direction: input
  RFN:
    description: RF input, opposite phase of RFP
    type: signal
    direction: input
  LOP:
    description: LO, rail to rail, 50 % duty, 20 ps edges, at frf - 20 MHz
    type: signal
    direction: input
    Vmin: 0
    Vmax: vdd
  LON:
    description: LO, opposite phase of LOP
    type: signal
    direction: input
    Vmin: 0
    Vmax: vdd
  IFP:
    description: IF at 20 MHz, loaded with 1 pF to VSS and 10 kohm to IFN
    type: signal
    direction: output
  IFN:
    description: IF, opposite phase of IFP
    type: signal
    direction: output
  IBCG:
    description: bias reference of the CG devices, 60 uA into the pin
    type: signal
    direction: input
  IBCS:
    description: bias reference of the CS devices, 110 uA into the pin
    type: signal
    direction: input
  VCM:
    description: mixer common mode, VDD/6 from the divider in hk_bias
    type: signal
    direction: output
  VDD:
    description: supply
    type: power
    direction: inout
    Vmin: 0.81
    Vmax: 0.99
  VSS:
    description: ground
    type: ground
    direction: inout

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

# A corner sets the models, VDD and temperature together (build/cace/corners,
# from the locked corners and the five crossings of architecture section 4).
# VDD and temperature are conditions of their own in the supply sweep only.
# frf, IBCS and the other bench parameters keep the bench's default unless a
# parameter sets them.
default_conditions:
  corner:
    display: Corner
    description: typical, slow, slow_lowres and fast (locked) and the five crossings
    typical: typical
  vdd:
    display: VDD
    unit: V
    typical: 0.9
  temperature:
    display: Temperature
    unit: "°C"
    typical: 27

# ------------------------------------------------------------------------------
# Rows of the specification
# ------------------------------------------------------------------------------

parameters:
  conversion_gain:
    display: Conversion gain
    description: row conversion_gain of the locked limits
    spec:
      gain_db:
        display: Conversion gain
        unit: dB
        minimum:
          value: 6
    tool:
      ngspice:
        template: conversion.sch
        variables: [gain_db, feedthrough_db, lo_leakage_dbm]
    conditions:
      corner:
        enumerate: &corners [typical, slow, slow_lowres, fast, slow_cold, fast_hot_low, fast_highres, sf_hot_low, fs_hot_low]
      frf:
        display: RF frequency
        unit: GHz
        enumerate: [0.3, 0.6, 0.9, 1.2]

  rf_feedthrough:
    display: RF feedthrough
    description: row rf_feedthrough of the locked limits
    spec:
      feedthrough_db:
        display: RF feedthrough
        unit: dB
        maximum:
          value: -30
    tool:
      ngspice:
        template: conversion.sch
        variables: [gain_db, feedthrough_db, lo_leakage_dbm]
    conditions:
      corner:
        enumerate: *corners
      frf:
        display: RF frequency
        unit: GHz
        enumerate: [0.3, 0.6, 0.9, 1.2]

  noise_figure:
    display: Noise figure
    description: row noise_figure of the locked limits
    spec:
      nf_db:
        display: Noise figure
        unit: dB
        maximum:
          value: 5
    tool:
      ngspice:
        template: noise.sch
        variables: [nf_db]
    conditions:
      corner:
        enumerate: *corners
      frf:
        display: RF frequency
        unit: GHz
        enumerate: [0.6]

  iip3:
    display: IIP3
    description: row iip3 of the locked limits
    spec:
      iip3_dbm:
        display: IIP3
        unit: dBm
        minimum:
          value: -8
    tool:
      ngspice:
        template: twotone.sch
        variables: [vbcs_v]
        script: twotone.py
        script_variables: &twotone [iip3_dbm, iip3_lower_dbm, iip3_upper_dbm, tone1_mv, tone2_mv, im3_lower_uv, im3_upper_uv, floor_uv]
    conditions:
      corner:
        enumerate: *corners
      frf:
        display: RF frequency
        unit: GHz
        enumerate: [0.6]

  # The bench writes S11 at 31 points from 0.3 to 1.2 GHz, and the row is the
  # worst of them.
  s11:
    display: S11
    description: row s11 of the locked limits
    spec:
      s11_curve:
        display: S11
        unit: dB
        maximum:
          value: -10
    tool:
      ngspice:
        template: match.sch
        variables: [frequency, s11_curve]
    variables:
      frequency:
        display: Frequency
        unit: Hz
    conditions:
      corner:
        enumerate: *corners
    plot:
      s11_band:
        title: S11 over the band at the corners
        xaxis: frequency
        yaxis: s11_curve
        limits: true
        grid: true

  # The supply bench writes the current in mA, and CACE would scale a limit
  # given with the unit mA to amperes, so the unit stands in the name.
  supply_current:
    display: Supply current (mA)
    description: row supply_current of the locked limits
    spec:
      idd_ma:
        display: Supply current (mA)
        maximum:
          value: 10
    tool:
      ngspice:
        template: supply.sch
        variables: [idd_ma]
    conditions:
      corner:
        enumerate: *corners

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

  conversion_gain_band:
    display: Conversion gain over the band
    description: conversion bench from 0.3 to 1.2 GHz, limits of the rows conversion_gain and rf_feedthrough
    spec:
      gain_db:
        display: Gain over the band
        unit: dB
        minimum:
          value: 6
      feedthrough_db:
        display: Feedthrough over the band
        unit: dB
        maximum:
          value: -30
    variables:
      gain_db:
        display: Conversion gain
    tool:
      ngspice:
        template: conversion.sch
        variables: [gain_db, feedthrough_db, lo_leakage_dbm]
    conditions:
      corner:
        enumerate: *corners
      frf:
        display: RF frequency
        unit: GHz
        enumerate: &band [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
    plot:
      gain_band:
        title: Conversion gain over the band at the corners
        xaxis: frf
        yaxis: gain_db
        limits: true
        grid: true

  noise_figure_band:
    display: Noise figure over the band
    description: noise bench from 0.3 to 1.2 GHz, limit of the row noise_figure
    spec:
      nf_db:
        display: Noise figure over the band
        unit: dB
        maximum:
          value: 5
    tool:
      ngspice:
        template: noise.sch
        variables: [nf_db]
    variables:
      nf_db:
        display: Noise figure
    conditions:
      corner:
        enumerate: *corners
      frf:
        display: RF frequency
        unit: GHz
        enumerate: *band
    plot:
      noise_figure_band:
        title: Noise figure over the band at the corners
        xaxis: frf
        yaxis: nf_db
        limits: true
        grid: true

  # Every frf is a whole number of MHz, so the window of the twotone bench
  # holds whole periods of each line.
  iip3_band:
    display: IIP3 over the band
    description: twotone bench from 0.3 to 1.2 GHz, limit of the row iip3
    spec:
      iip3_dbm:
        display: IIP3 over the band
        unit: dBm
        minimum:
          value: -8
    tool:
      ngspice:
        template: twotone.sch
        variables: [vbcs_v]
        script: twotone.py
        script_variables: *twotone
    variables:
      iip3_dbm:
        display: IIP3
    conditions:
      corner:
        enumerate: *corners
      frf:
        display: RF frequency
        unit: GHz
        enumerate: [0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2]
    plot:
      iip3_band:
        title: IIP3 over the band at the corners
        xaxis: frf
        yaxis: iip3_dbm
        limits: true
        grid: true

  # IBCS spans the range of the Volterra study (VOLTERRA_IBCS in the Makefile)
  # and holds the kept 110 uA. The points are about evenly spaced, because
  # CACE labels every point on the axis. The sweep runs at the locked corners.
  iip3_bias:
    display: IIP3 over the CS bias
    description: twotone bench at 0.6 GHz over IBCS, limit of the row iip3
    spec:
      iip3_dbm:
        display: IIP3 over IBCS
        unit: dBm
        minimum:
          value: -8
    tool:
      ngspice:
        template: twotone.sch
        variables: [vbcs_v]
        script: twotone.py
        script_variables: *twotone
    variables:
      iip3_dbm:
        display: IIP3
    conditions:
      corner:
        enumerate: [typical, slow, slow_lowres, fast]
      frf:
        display: RF frequency
        unit: GHz
        enumerate: [0.6]
      ibcs:
        display: IBCS
        unit: uA
        enumerate: [25, 50, 80, 110, 140, 170, 200, 250, 300, 330]
    plot:
      iip3_bias:
        title: IIP3 at 0.6 GHz over IBCS at the locked corners
        xaxis: ibcs
        yaxis: iip3_dbm
        limits: true
        grid: true

  supply_current_sweep:
    display: Supply current over VDD and temperature (mA)
    description: supply bench at tt with typical resistors and capacitors, limit of the row supply_current
    spec:
      idd_ma:
        display: Supply current over VDD and temperature (mA)
        maximum:
          value: 10
    tool:
      ngspice:
        template: supply_sweep.sch
        variables: [idd_ma]
    variables:
      idd_ma:
        display: Supply current (mA)
    conditions:
      corner:
        enumerate: [typical]
      vdd:
        enumerate: [0.81, 0.9, 0.99]
      temperature:
        enumerate: [-40, 27, 85]
    plot:
      supply_current_sweep:
        title: Supply current over VDD and temperature, tt
        xaxis: vdd
        yaxis: idd_ma
        limits: true
        grid: true

  # The short run of CI
  supply_current_typical:
    display: Supply current at typical (mA)
    description: supply bench at the typical corner, limit of the row supply_current
    spec:
      idd_ma:
        display: Supply current at typical (mA)
        maximum:
          value: 10
    tool:
      ngspice:
        template: supply.sch
        variables: [idd_ma]
    conditions:
      corner:
        enumerate: [typical]
