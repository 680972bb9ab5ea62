#--------------------------------------------------------------
# CACE datasheet of the bostart OTA (ihp-sg13g2)
#--------------------------------------------------------------

name: ota
description: Fully differential folded-cascode OTA with the rail-to-rail CMFB, 1.2 V
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  testbench: xschem/tb
  netlist: build/cace/netlist
  runs: build/cace/runs

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
    Vmin: 1.08
    Vmax: 1.32
  vss:
    description: Ground
    type: ground
    direction: inout
  inp:
    description: Positive input
    type: signal
    direction: input
  inn:
    description: Negative input
    type: signal
    direction: input
  outp:
    description: Positive output
    type: signal
    direction: output
  outn:
    description: Negative output
    type: signal
    direction: output
  vref:
    description: Output common-mode reference
    type: signal
    direction: input
  en:
    description: Enable, active high
    type: digital
    direction: input
  nbias:
    description: NMOS current-source line, fed by the bench until the bias cell exists
    type: signal
    direction: inout
  pbias:
    description: PMOS current-source line, fed by the bench until the bias cell exists
    type: signal
    direction: inout
  ncas:
    description: NMOS cascode bias, fed by the bench until the bias cell exists
    type: signal
    direction: input
  pcas:
    description: PMOS cascode bias, fed by the bench until the bias cell exists
    type: signal
    direction: input
  pref:
    description: Boost amplifier reference, fed by the bench until the bias cell exists
    type: signal
    direction: input

default_conditions:
  vdd:
    description: Supply voltage
    display: Vdd
    unit: V
    typical: 1.2
  corner:
    description: Process corner
    display: Corner
    typical: mos_tt
  temperature:
    description: Ambient temperature
    display: Temp
    unit: °C
    typical: 27
  cload:
    description: Load on each output
    display: Cload
    unit: F
    typical: 0.5p
  vicm:
    description: Input common mode set by the balun
    display: Vicm
    unit: V
    typical: 0.6
  vref:
    description: Output common-mode reference
    display: Vref
    unit: V
    typical: 0.6

parameters:
  dm_loop:
    display: Differential loop
    description: Loop broken by a Tian probe in the balun's feedback path, feedback factor 1
    spec:
      dc_gain_db:
        display: DC loop gain
        unit: dB
        minimum:
          value: 60
      ugf_mhz:
        display: Unity-gain frequency
        unit: MHz
        minimum:
          value: 150
      pm_deg:
        display: Phase margin
        unit: deg
        minimum:
          value: 60
    tool:
      ngspice:
        template: dm_loop.sch
        format: ascii
        suffix: .data
        variables: [dc_gain_db, ugf_mhz, pm_deg]

  cm_loop:
    display: Common-mode loop
    description: Loop broken at the CMFB sensing gates inside the block, one Tian probe per output in common mode
    spec:
      gain_db:
        display: DC loop gain
        unit: dB
      ugf_mhz:
        display: Unity-gain frequency
        unit: MHz
      pm_deg:
        display: Phase margin
        unit: deg
        minimum:
          value: 45
    tool:
      ngspice:
        template: cm_loop.sch
        format: ascii
        suffix: .data
        variables: [gain_db, ugf_mhz, pm_deg]

  swing:
    display: CM loop under output swing
    description: Outputs driven to vref plus and minus 0.2 V, CM error over the sweep, CM loop at both ends
    spec:
      cm_error_mv:
        display: Output CM error
        unit: mV
        maximum:
          value: 3
      cm_pm_deg:
        display: CM phase margin
        unit: deg
        minimum:
          value: 45
      cm_ugf_mhz:
        display: CM unity-gain frequency
        unit: MHz
        minimum:
          value: 50
    tool:
      ngspice:
        template: swing.sch
        format: ascii
        suffix: .data
        variables: [cm_error_mv, cm_pm_deg, cm_ugf_mhz]
    conditions:
      drive_level:
        description: Differential drive at each end of the sweep, which puts each output 0.2 V from vref
        display: Drive
        unit: V
        minimum: -0.2
        maximum: 0.2
        typical: 0.2

  vref_sweep:
    display: Static CM error against vref
    description: Operating point at each vref from 0.35 to 0.85 V in 25 mV steps
    spec:
      cm_error_mv:
        display: Output CM error
        unit: mV
        maximum:
          value: 3
    tool:
      ngspice:
        template: vref_sweep.sch
        format: ascii
        suffix: .data
        variables: [cm_error_mv]
    conditions:
      vref:
        description: Output common-mode reference
        display: Vref
        unit: V
        minimum: 0.35
        maximum: 0.85
        step: linear
        stepsize: 0.025
        typical: 0.6

  wake:
    display: Wake from either rail
    description: From full power-down en_bias rises at 0 and en at 200 ns with the outputs held at 0 V; both enables fall at 320 ns and the outputs are held at vdd; en_bias rises at 420 ns and en at 620 ns
    spec:
      settle_low_ns:
        display: Settling from 0 V into 1 mV of vref, first wake
        unit: ns
        maximum:
          value: 20
      settle_high_ns:
        display: Settling from vdd into 1 mV of vref, second wake
        unit: ns
        maximum:
          value: 20
      error_20ns_low_mv:
        display: CM error 20 ns after the edge, wake from 0 V
        unit: mV
      error_end_low_mv:
        display: CM error at the end of the window, wake from 0 V
        unit: mV
      error_20ns_high_mv:
        display: CM error 20 ns after the edge, wake from vdd
        unit: mV
      error_end_high_mv:
        display: CM error at the end of the window, wake from vdd
        unit: mV
      dead_low_ns:
        display: Dead time, wake from 0 V
        unit: ns
      dead_high_ns:
        display: Dead time, wake from vdd
        unit: ns
      slew_up_ua:
        display: Slewing current into cload per output, rising
        unit: uA
      slew_down_ua:
        display: Slewing current into cload per output, falling
        unit: uA
      tau_low_ns:
        display: Linear-phase time constant, wake from 0 V
        unit: ns
      tau_high_ns:
        display: Linear-phase time constant, wake from vdd
        unit: ns
      move_nbias_pct:
        display: Largest move of nbias in 5 ns after an edge
        unit: '%'
      move_pbias_pct:
        display: Largest move of pbias in 5 ns after an edge
        unit: '%'
      move_ncas_pct:
        display: Largest move of ncas in 5 ns after an edge
        unit: '%'
      move_pcas_pct:
        display: Largest move of pcas in 5 ns after an edge
        unit: '%'
      move_pref_pct:
        display: Largest move of pref in 5 ns after an edge
        unit: '%'
      line_move_low_pct:
        display: Largest line move, wake from 0 V
        unit: '%'
      line_move_high_pct:
        display: Largest line move, wake from vdd
        unit: '%'
      line_move_pct:
        display: Largest line move, both wakes
        unit: '%'
        maximum:
          value: 1
      line_restore_pct:
        display: Largest difference of a line before the second en edge from its value before the first
        unit: '%'
      boost_end_low_mv:
        display: Boost node's distance at the window's end from its value before the edge, wake from 0 V
        unit: mV
      boost_end_high_mv:
        display: Boost node's distance at the window's end from its value before the edge, wake from vdd
        unit: mV
      boost_recovery_low_ns:
        display: Boost node recovery, wake from 0 V
        unit: ns
      boost_recovery_high_ns:
        display: Boost node recovery, wake from vdd
        unit: ns
      boost_recovery_ns:
        display: Boost node recovery, both wakes
        unit: ns
        maximum:
          value: 5
    tool:
      ngspice:
        template: wake.sch
        format: ascii
        suffix: .data
        variables: [settle_low_ns, settle_high_ns, error_20ns_low_mv, error_end_low_mv, error_20ns_high_mv, error_end_high_mv, dead_low_ns, dead_high_ns, slew_up_ua, slew_down_ua, tau_low_ns, tau_high_ns, move_nbias_pct, move_pbias_pct, move_ncas_pct, move_pcas_pct, move_pref_pct, line_move_low_pct, line_move_high_pct, line_move_pct, line_restore_pct, boost_end_low_mv, boost_end_high_mv, boost_recovery_low_ns, boost_recovery_high_ns, boost_recovery_ns]
    conditions:
      en_bias_first:
        description: en_bias rises from full power-down
        display: en_bias, first wake
        unit: ns
        typical: 0
      en_first:
        description: en rises and the first preset opens
        display: en, first wake
        unit: ns
        typical: 200
      power_down:
        description: Both enables fall and the second preset closes
        display: Power-down
        unit: ns
        typical: 320
      en_bias_second:
        description: en_bias rises after the shortest power-down
        display: en_bias, second wake
        unit: ns
        typical: 420
      en_second:
        description: en rises and the second preset opens
        display: en, second wake
        unit: ns
        typical: 620
      window:
        description: Time after each en edge in which the CM must settle
        display: Window
        unit: ns
        typical: 60
      first_preset:
        description: Rail of the first preset, 0 for vss and 1 for vdd
        display: First preset
        typical: 0

  wake_reversed:
    display: Wake from either rail, presets reversed
    description: As wake, with the outputs held at vdd until the first en edge and at 0 V until the second
    spec:
      settle_high_ns:
        display: Settling from vdd into 1 mV of vref, first wake
        unit: ns
        maximum:
          value: 20
      settle_low_ns:
        display: Settling from 0 V into 1 mV of vref, second wake
        unit: ns
        maximum:
          value: 20
      error_20ns_low_mv:
        display: CM error 20 ns after the edge, wake from 0 V
        unit: mV
      error_end_low_mv:
        display: CM error at the end of the window, wake from 0 V
        unit: mV
      error_20ns_high_mv:
        display: CM error 20 ns after the edge, wake from vdd
        unit: mV
      error_end_high_mv:
        display: CM error at the end of the window, wake from vdd
        unit: mV
      dead_low_ns:
        display: Dead time, wake from 0 V
        unit: ns
      dead_high_ns:
        display: Dead time, wake from vdd
        unit: ns
      slew_up_ua:
        display: Slewing current into cload per output, rising
        unit: uA
      slew_down_ua:
        display: Slewing current into cload per output, falling
        unit: uA
      tau_low_ns:
        display: Linear-phase time constant, wake from 0 V
        unit: ns
      tau_high_ns:
        display: Linear-phase time constant, wake from vdd
        unit: ns
      move_nbias_pct:
        display: Largest move of nbias in 5 ns after an edge
        unit: '%'
      move_pbias_pct:
        display: Largest move of pbias in 5 ns after an edge
        unit: '%'
      move_ncas_pct:
        display: Largest move of ncas in 5 ns after an edge
        unit: '%'
      move_pcas_pct:
        display: Largest move of pcas in 5 ns after an edge
        unit: '%'
      move_pref_pct:
        display: Largest move of pref in 5 ns after an edge
        unit: '%'
      line_move_low_pct:
        display: Largest line move, wake from 0 V
        unit: '%'
      line_move_high_pct:
        display: Largest line move, wake from vdd
        unit: '%'
      line_move_pct:
        display: Largest line move, both wakes
        unit: '%'
      line_restore_pct:
        display: Largest difference of a line before the second en edge from its value before the first
        unit: '%'
      boost_end_low_mv:
        display: Boost node's distance at the window's end from its value before the edge, wake from 0 V
        unit: mV
      boost_end_high_mv:
        display: Boost node's distance at the window's end from its value before the edge, wake from vdd
        unit: mV
      boost_recovery_low_ns:
        display: Boost node recovery, wake from 0 V
        unit: ns
      boost_recovery_high_ns:
        display: Boost node recovery, wake from vdd
        unit: ns
      boost_recovery_ns:
        display: Boost node recovery, both wakes
        unit: ns
    tool:
      ngspice:
        template: wake.sch
        format: ascii
        suffix: .data
        variables: [settle_high_ns, settle_low_ns, error_20ns_low_mv, error_end_low_mv, error_20ns_high_mv, error_end_high_mv, dead_low_ns, dead_high_ns, slew_up_ua, slew_down_ua, tau_low_ns, tau_high_ns, move_nbias_pct, move_pbias_pct, move_ncas_pct, move_pcas_pct, move_pref_pct, line_move_low_pct, line_move_high_pct, line_move_pct, line_restore_pct, boost_end_low_mv, boost_end_high_mv, boost_recovery_low_ns, boost_recovery_high_ns, boost_recovery_ns]
    conditions:
      en_bias_first:
        description: en_bias rises from full power-down
        display: en_bias, first wake
        unit: ns
        typical: 0
      en_first:
        description: en rises and the first preset opens
        display: en, first wake
        unit: ns
        typical: 200
      power_down:
        description: Both enables fall and the second preset closes
        display: Power-down
        unit: ns
        typical: 320
      en_bias_second:
        description: en_bias rises after the shortest power-down
        display: en_bias, second wake
        unit: ns
        typical: 420
      en_second:
        description: en rises and the second preset opens
        display: en, second wake
        unit: ns
        typical: 620
      window:
        description: Time after each en edge in which the CM must settle
        display: Window
        unit: ns
        typical: 60
      first_preset:
        description: Rail of the first preset, 0 for vss and 1 for vdd
        display: First preset
        typical: 1

  supply:
    display: Supply current
    description: Current from vdd with en and en_bias high, then with both low
    spec:
      idd_on_ua:
        display: Supply current enabled, bias cell included
        unit: uA
        maximum:
          value: 400
      idd_off_na:
        display: Supply current with both enables low
        unit: nA
        maximum:
          value: 50
    tool:
      ngspice:
        template: supply.sch
        format: ascii
        suffix: .data
        variables: [idd_on_ua, idd_off_na]
