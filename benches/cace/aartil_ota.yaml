# ----------------------------------------------------------------------------
# aartil_ota.yaml  CACE datasheet of aartil_ota
# ----------------------------------------------------------------------------

name: aartil_ota
description: Single-stage symmetrical OTA on the SKY130 5 V devices
PDK: sky130A
cace_format: 5.2

paths:
  root: ../..
  schematic: cells/aartil_ota
  templates: benches
  scripts: benches/cace/scripts
  netlist: build/cace/netlist
  runs: build/cace/runs
  documentation: build/cace/doc

pins:
  inp:
    description: Non-inverting input
    type: signal
    direction: input
  inn:
    description: Inverting input
    type: signal
    direction: input
  out:
    description: Output
    type: signal
    direction: output
  ibias:
    description: Bias current input, 2 uA into the pin
    type: signal
    direction: input
  vdd:
    description: Supply
    type: power
    direction: inout
    Vmin: 3.0
    Vmax: 3.6
  vss:
    description: Ground
    type: ground
    direction: inout

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

# Limits carry no unit field, because CACE scales a limit by its unit and
# the benches print their figures already scaled (idd_ua in uA).
default_conditions:
  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  vdd:
    display: Supply
    unit: V
    typical: 3.3
  vcm:
    display: Input common mode
    unit: V
    typical: 1.65
  vlo:
    display: Low step level
    unit: V
    typical: 1.3
  vhi:
    display: High step level
    unit: V
    typical: 2.3
  cload:
    display: Load
    unit: pF
    typical: 2
  ibias:
    display: Bias current
    unit: uA
    typical: 2
  iterations:
    display: Mismatch sample
    typical: 1

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

parameters:
  ac:
    display: Small-signal figures
    description: Unity-gain buffer with 2 pF load, loop gain by double injection
    spec:
      idd_ua:
        display: Supply current (uA)
        description: Current from vdd, bias input current included
        maximum:
          value: 50
      gain_db:
        display: DC gain (dB)
        description: Loop gain at 10 Hz
        minimum:
          value: 40
      ugf_mhz:
        display: Unity-gain frequency (MHz)
        minimum:
          value: 10
      pm_deg:
        display: Phase margin (deg)
        minimum:
          value: 60
      psrr_vdd_db:
        display: Rejection from vdd at 10 kHz (dB)
        minimum:
          value: any
      psrr_vss_db:
        display: Rejection from vss at 10 kHz (dB)
        minimum:
          value: any
      psrr_db:
        display: Supply rejection at 10 kHz (dB)
        description: Worse of the rejections from vdd and vss
        minimum:
          value: 60
          fail: false
      vn_nv:
        display: Input noise at 10 kHz (nV/rtHz)
        maximum:
          value: 50
          fail: false
    tool: &ac_tool
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: [idd_ua, gain_db, ugf_mhz, pm_deg, psrr_vdd_db, psrr_vss_db, psrr_db, vn_nv]
    # process, supply and temperature of the sign-off corners, and their
    # mid points, at the input levels of the ac rows
    conditions:
      corner: &process
        enumerate: [tt, ss, ff, sf, fs]
      vdd: &supply
        minimum: 3.0
        typical: 3.3
        maximum: 3.6
      temperature: &temperature
        minimum: -40
        typical: 27
        maximum: 125
      vcm:
        enumerate: [1.3, 1.65, 2.3]

  large:
    display: Large-signal figures
    description: Unity-gain buffer with 2 pF load, DC sweep of the input and a 1 V step
    spec:
      swing_v:
        display: Unity-gain range (V)
        description: Input range around vcm with a slope of out at least 1 - 1/101 and a ugf of at least 10 MHz
        minimum:
          value: 1.5
          fail: false
      settle_ns:
        display: Settling to 1 mV (ns)
        description: Worse of the two edges of the 1 V step
        maximum:
          value: 500
    tool:
      ngspice:
        template: large.sch
        format: ascii
        suffix: .data
        variables: [swing_v, swing_low_v, swing_high_v, swing_ugf_low_mhz, swing_ugf_high_mhz,
                    settle_rise_ns, settle_fall_ns, settle_ns, step_err_mv]
    conditions:
      corner: *process
      vdd: *supply
      temperature: *temperature

  offset:
    display: Offset from mismatch
    description: Sigma of 40 mismatch samples on the typical process at 3.0 V
    spec:
      vos_sigma_mv:
        display: Offset sigma (mV)
        maximum:
          value: 3
    tool:
      ngspice:
        template: mc.sch
        format: ascii
        suffix: .data
        variables: [vos_mv]
        collate: iterations
        script: sigma.py
        script_variables: [vos_sigma_mv]
    conditions:
      corner:
        typical: tt_mm
      vdd:
        typical: 3.0
      temperature:
        enumerate: [-40, 125]
      iterations:
        minimum: 1
        maximum: 40
        step: linear

  # curves at the default conditions, for their plots
  loop_gain:
    display: Loop gain
    description: Loop gain of the unity-gain buffer with 2 pF load, by double injection
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .bode
        variables: [frequency, loop_gain_db, null, loop_phase_deg]
    variables:
      frequency:
        display: Frequency
        unit: Hz
      loop_gain_db:
        display: Magnitude
        unit: dB
      loop_phase_deg:
        display: Phase
        unit: deg
    plot:
      loop_gain_magnitude:
        type: semilogx
        xaxis: frequency
        yaxis: loop_gain_db
      loop_gain_phase:
        type: semilogx
        xaxis: frequency
        yaxis: loop_phase_deg

  step:
    display: Step response
    description: 1 V step at the input of the unity-gain buffer with 2 pF load
    tool:
      ngspice:
        template: large.sch
        format: ascii
        suffix: .step
        variables: [time, vin, null, vout]
    variables:
      time:
        display: Time
        unit: s
      vin:
        display: Input
        unit: V
      vout:
        display: Output
        unit: V
    plot:
      step_response:
        type: xyplot
        xaxis: time
        yaxis: [vin, vout]

  # Load and bias sweeps at the corner where each row is worst. The limits
  # hold at 2 uA and 2 pF only, so they are shown and do not fail.
  idd_sweep:
    display: Supply current against load and bias
    description: At fs, 3.6 V, -40 °C
    spec:
      idd_ua:
        display: Supply current (uA)
        maximum:
          value: 50
          fail: false
    tool: *ac_tool
    conditions:
      ibias: &bias_sweep
        enumerate: [1.6, 2.0, 2.4]
      cload: &load_sweep
        minimum: 1
        maximum: 4
        step: linear
        stepsize: 1
      corner:
        typical: fs
      vdd:
        typical: 3.6
      temperature:
        typical: -40
    plot:
      idd_vs_load:
        type: xyplot
        xaxis: cload
        yaxis: idd_ua

  ugf_sweep:
    display: Unity-gain frequency against load and bias
    description: At sf, 3.0 V, 125 °C
    spec:
      ugf_mhz:
        display: Unity-gain frequency (MHz)
        minimum:
          value: 10
          fail: false
    tool: *ac_tool
    conditions:
      ibias: *bias_sweep
      cload: *load_sweep
      corner:
        typical: sf
      vdd:
        typical: 3.0
      temperature:
        typical: 125
    plot:
      ugf_vs_load:
        type: xyplot
        xaxis: cload
        yaxis: ugf_mhz

  pm_sweep:
    display: Phase margin against load and bias
    description: At ss, 3.0 V, -40 °C
    spec:
      pm_deg:
        display: Phase margin (deg)
        minimum:
          value: 60
          fail: false
    tool: *ac_tool
    conditions:
      ibias: *bias_sweep
      cload: *load_sweep
      corner:
        typical: ss
      vdd:
        typical: 3.0
      temperature:
        typical: -40
    plot:
      pm_vs_load:
        type: xyplot
        xaxis: cload
        yaxis: pm_deg
