#--------------------------------------------------------------
# CACE datasheet of the bostart bias cell (ihp-sg13g2)
#--------------------------------------------------------------

name: bias
description: Self-biased reference with rppd, start-up and power-down, feeding the bias lines of ota_core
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
  en_bias:
    description: Power-down input, active high
    type: digital
    direction: input
  nbias:
    description: Gate line of the NMOS unit sources
    type: signal
    direction: output
  pbias:
    description: Gate line of the PMOS unit sources
    type: signal
    direction: output
  ncas:
    description: NMOS cascode bias
    type: signal
    direction: output
  pcas:
    description: PMOS cascode bias
    type: signal
    direction: output
  pref:
    description: Boost amplifier reference
    type: signal
    direction: output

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
    description: Load on each output of the core that loads the lines
    display: Cload
    unit: F
    typical: 0.5p
  vicm:
    description: Input common mode of the core that loads the lines
    display: Vicm
    unit: V
    typical: 0.6
  vref:
    description: Output common-mode reference of the core that loads the lines
    display: Vref
    unit: V
    typical: 0.6

parameters:
  bias_start:
    display: Start-up from power-down, twice
    description: en_bias rises at 0, falls for 100 ns at 400 ns and rises again; the later of the two start-ups
    spec:
      startup_ns:
        display: Start-up time, every line within 1 % of final
        unit: ns
        maximum:
          value: 150
      off_na:
        display: Supply current with en_bias low
        unit: nA
    tool:
      ngspice:
        template: bias_start.sch
        format: ascii
        suffix: .data
        variables: [startup_ns, off_na]
    conditions:
      first:
        description: en_bias rises from full power-down
        display: First wake
        unit: ns
        typical: 0
      power_down:
        description: en_bias falls
        display: Power-down
        unit: ns
        typical: 400
      second:
        description: en_bias rises again after the shortest power-down
        display: Second wake
        unit: ns
        typical: 500
      window:
        description: Time after each rising edge in which every line must settle
        display: Window
        unit: ns
        typical: 400

  lines:
    display: Source resistance of the lines
    description: The change of each line's voltage for a 1 uA test current drawn from it at DC, loaded by the gates of ota_core
    spec:
      r_nbias_kohm:
        display: nbias
        unit: kOhm
      r_pbias_kohm:
        display: pbias
        unit: kOhm
      r_ncas_kohm:
        display: ncas
        unit: kOhm
      r_pcas_kohm:
        display: pcas
        unit: kOhm
      r_pref_kohm:
        display: pref
        unit: kOhm
      line_kohm:
        display: The highest of the five
        unit: kOhm
        maximum:
          value: 11
    tool:
      ngspice:
        template: lines.sch
        format: ascii
        suffix: .data
        variables: [r_nbias_kohm, r_pbias_kohm, r_ncas_kohm, r_pcas_kohm, r_pref_kohm, line_kohm]
