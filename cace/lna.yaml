# CACE 2.13 datasheet of the LNA. CACE runs the LNA's xschem testbenches, each with one code block appended by
# `make cace` (gamlay.characterise), on the schematic's netlist. Each parameter is a row of the specification
# with its own name, limit and unit; a stretch row never fails CACE.

name: lna
description: Three-stage stagger-tuned cascode LNA for 57 to 66 GHz on npn13G2
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  netlist: build/cace/netlist
  templates: build/cace/templates
  scripts: cace/scripts
  runs: build/cace/runs
  documentation: build/cace/doc

pins:
  RFIN:
    description: RF input, 50 ohm
    type: signal
    direction: input
  RFOUT:
    description: RF output, 50 ohm
    type: signal
    direction: output
  VDD:
    description: supply, 1.71 to 1.89 V
    type: power
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout
  IREF1:
    description: reference current of stage 1
    type: signal
    direction: input
  IREF2:
    description: reference current of stage 2
    type: signal
    direction: input
  IREF3:
    description: reference current of stage 3
    type: signal
    direction: input

# the specification's corners are paired, and CACE sweeps a full product, so one condition names them
default_conditions:
  corner:
    display: Corner
    description: corner of the specification, or the typical corner with the kit's mismatch libraries
    typical: typical
  iterations:
    display: Sample
    description: mismatch seed
    typical: 1

parameters:
  s21_60g:
    display: s21_60g
    description: forward gain at 60 GHz
    unit: dB
    spec:
      s21_60g_db:
        minimum:
          value: 15
    tool:
      ngspice:
        template: sp_tb.sch
        format: ascii
        suffix: .data
        variables: [s21_60g_db]
    conditions:
      row:
        enumerate: [s21_60g]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  s21_flat:
    display: s21_flat
    description: peak of S21 over the whole 1-200 GHz sweep, less the least S21 from 57 to 66 GHz
    unit: dB
    spec:
      s21_droop_db:
        maximum:
          value: 3
    tool:
      ngspice:
        template: sp_tb.sch
        format: ascii
        suffix: .data
        variables: [s21_droop_db]
    conditions:
      row:
        enumerate: [s21_flat]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  nf_band:
    display: nf_band
    description: greatest noise figure from 57 to 66 GHz, from .noise, with the 50 ohm source referred to 290 K
    unit: dB
    spec:
      nf_max_db:
        maximum:
          value: 6.5
    tool:
      ngspice:
        template: noise_tb.sch
        format: ascii
        suffix: .data
        variables: [nf_max_db]
    conditions:
      row:
        enumerate: [nf_band]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  s11_band:
    display: s11_band
    description: greatest input reflection from 57 to 66 GHz
    unit: dB
    spec:
      s11_max_db:
        maximum:
          value: -10
    tool:
      ngspice:
        template: sp_tb.sch
        format: ascii
        suffix: .data
        variables: [s11_max_db]
    conditions:
      row:
        enumerate: [s11_band]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  mu_min:
    display: mu_min
    description: least Edwards-Sinsky mu from 1 to 200 GHz; the row means mu above 1
    spec:
      mu_min:
        minimum:
          value: 1
    tool:
      ngspice:
        template: sp_tb.sch
        format: ascii
        suffix: .data
        variables: [mu_min]
    conditions:
      row:
        enumerate: [mu_min]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  s21_60g_mc:
    display: s21_60g_mc
    description: forward gain at 60 GHz in each of 30 fixed-seed mismatch samples
    unit: dB
    spec:
      s21_60g_db:
        minimum:
          value: 15
    tool:
      ngspice:
        template: sp_tb.sch
        format: ascii
        suffix: .data
        variables: [s21_60g_db]
        collate: iterations
    conditions:
      row:
        enumerate: [s21_60g_mc]
      corner:
        enumerate: [typical_mismatch]
      iterations:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]
  nf_band_mc:
    display: nf_band_mc
    description: greatest noise figure from 57 to 66 GHz in each of 30 fixed-seed mismatch samples
    unit: dB
    spec:
      nf_max_db:
        maximum:
          value: 6.5
    tool:
      ngspice:
        template: noise_tb.sch
        format: ascii
        suffix: .data
        variables: [nf_max_db]
        collate: iterations
    conditions:
      row:
        enumerate: [nf_band_mc]
      corner:
        enumerate: [typical_mismatch]
      iterations:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]
  lv_soa:
    display: lv_soa
    description: greatest DC voltage between any two terminals of any sg13_lv device (1.2 V devices, nominal plus 10%), at bias codes 0, 1 and 15
    unit: V
    spec:
      lv_vmax_v:
        maximum:
          value: 1.32
    tool:
      ngspice:
        template: dc_tb.sch
        format: ascii
        suffix: .data
        variables: [lv_vmax_v]
    conditions:
      row:
        enumerate: [lv_soa]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  npn_vce:
    display: npn_vce
    description: greatest DC collector-emitter voltage of any npn13G2 (the kit model's vce_max and the process specification's BVCEO target), at bias codes 0, 1 and 15
    unit: V
    spec:
      npn_vce_max_v:
        maximum:
          value: 1.6
    tool:
      ngspice:
        template: dc_tb.sch
        format: ascii
        suffix: .data
        variables: [npn_vce_max_v]
    conditions:
      row:
        enumerate: [npn_vce]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  pdc:
    display: pdc
    description: DC power from the supply at the highest gain code
    unit: mW
    spec:
      pdc_mw:
        maximum:
          value: 15
          fail: false
    tool:
      ngspice:
        template: dc_tb.sch
        format: ascii
        suffix: .data
        variables: [pdc_mw]
    conditions:
      row:
        enumerate: [pdc]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  nf_band_low:
    display: nf_band_low
    description: greatest noise figure from 57 to 66 GHz
    unit: dB
    spec:
      nf_max_db:
        maximum:
          value: 5
          fail: false
    tool:
      ngspice:
        template: noise_tb.sch
        format: ascii
        suffix: .data
        variables: [nf_max_db]
    conditions:
      row:
        enumerate: [nf_band_low]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  ip1db:
    display: ip1db
    description: input-referred 1 dB compression point at 60 GHz, by transient
    unit: dBm
    spec:
      ip1db_dbm:
        minimum:
          value: -25
          fail: false
    tool:
      ngspice:
        template: p1db_tb.sch
        format: ascii
        suffix: .data
        variables: [ip1db_dbm]
    conditions:
      row:
        enumerate: [ip1db]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  standby:
    display: standby
    description: supply current at bias DAC code 0
    unit: mA
    spec:
      standby_ma:
        maximum:
          value: 1
          fail: false
    tool:
      ngspice:
        template: dc_tb.sch
        format: ascii
        suffix: .data
        variables: [standby_ma]
    conditions:
      row:
        enumerate: [standby]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  k_min:
    display: k_min
    description: least Rollett K from 1 to 200 GHz
    spec:
      k_min:
        minimum:
          value: 1
          fail: false
    tool:
      ngspice:
        template: sp_tb.sch
        format: ascii
        suffix: .data
        variables: [k_min]
    conditions:
      row:
        enumerate: [k_min]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  s22_band:
    display: s22_band
    description: greatest output reflection from 57 to 66 GHz
    unit: dB
    spec:
      s22_max_db:
        maximum:
          value: -10
          fail: false
    tool:
      ngspice:
        template: sp_tb.sch
        format: ascii
        suffix: .data
        variables: [s22_max_db]
    conditions:
      row:
        enumerate: [s22_band]
      corner:
        enumerate: [typical, slow_hot, fast_cold]
  bias_spread:
    display: bias_spread
    description: spread of the stage-1 collector current over 30 fixed-seed mismatch samples
    spec:
      ic1_spread:
        maximum:
          value: 0.03
          fail: false
    tool:
      ngspice:
        template: dc_tb.sch
        format: ascii
        suffix: .data
        variables: [ic1_ma]
        collate: iterations
        script: spread.py
        script_variables: [ic1_spread]
    conditions:
      row:
        enumerate: [bias_spread]
      corner:
        enumerate: [typical_mismatch]
      iterations:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]
