# expect: (top): missing key(s) corners
# deliberately bad spec file (file cut off after the rows): loading it must raise a clear error
# iftrip-amp: the specification as data.
#
# This file holds the whole specification table of the Amplifier brief
# (section "Requirements, by priority", item 3 "Specification table"), with
# each row's wording kept verbatim in its `text` field. Benches, checks, the
# unmet list and the report read limits from this file and from nowhere else.
# No limit is ever revised (Amplifier brief, CI paragraph).
#
# Loaded and validated strictly by iftrip/spec.py (its docstring lists every
# key); tests/test_spec.py compares each limit, condition, corner, temperature,
# load and supply here with the copy of the brief in tests/fixtures/.

schema: 1

source:
  document: Amplifier brief
  section: Requirements, by priority, item 3 (Specification table)

block:
  name: iftrip_amp
  kit: ihp-sg13g2
  # Declared pin order of the block's .SUBCKT line. LVS of the kit's deck
  # pairs top-level pins by name only (Toolchain notes, section "LVS"), so
  # the project's own LVS gate compares the extracted order with this list.
  pins: [INP, INN, OUTP, OUTN, VDD, VSS]
  supply_v: 0.5
  load_pf_each_output: 10

rows:
  gain:
    text: "closed-loop gain 26 dB ±1.5 dB"
    class: binding
    quantity: closed-loop differential gain
    unit: dB
    kind: window
    nominal: 26
    tolerance: 1.5
    conditions:
      supply_v: 0.5
      load_pf_each_output: 10
    gate:
      status: measured
      by: short-form differential step bench (closed-loop gain from the settled step response)
      sources: [schematic, extracted]
      corners: ci_short

  bandwidth:
    text: "upper -3 dB frequency ≥ 20 Hz with 10 pF on each output"
    class: binding
    quantity: upper -3 dB frequency
    unit: Hz
    kind: min
    limit: 20
    conditions:
      supply_v: 0.5
      load_pf_each_output: 10
    gate:
      status: measured
      by: short-form differential step bench (single-pole -3 dB frequency from the 10-90 % rise time)
      sources: [schematic, extracted]
      corners: ci_short

  power:
    text: "supply power ≤ 500 nW"
    class: binding
    quantity: supply power
    unit: nW
    kind: max
    limit: 500
    conditions:
      supply_v: 0.5
      load_pf_each_output: 10
    gate:
      status: measured
      by: short-form differential step bench (average supply power, in the worst output state as well as under signal)
      sources: [schematic, extracted]
      corners: ci_short

  offset:
    text: "input offset after auto-zero ≤ 2 mV (mean plus 3 sigma)"
    class: binding
    quantity: input-referred offset after auto-zero
    unit: mV
    kind: max
    limit: 2
    conditions:
      supply_v: 0.5
      statistic: mean plus 3 sigma
    gate:
      status: not_built
      reason: needs the trim fingers, the SAR sequencer, the auto-zero phase and the Monte Carlo bench, none of which is built yet
      issue: a later one; not in issue 2

  thd:
    text: "THD ≤ 3% at 200 mVpp differential output and 5 Hz"
    class: binding
    quantity: total harmonic distortion
    unit: "%"
    kind: max
    limit: 3
    conditions:
      supply_v: 0.5
      load_pf_each_output: 10
      output_mvpp_diff: 200
      frequency_hz: 5
    gate:
      status: not_built
      reason: no THD bench yet; a 5 Hz transient of the switching core projects to hours per corner (Toolchain notes, section "Long transients of a self-oscillating gate-level circuit")
      issue: a later one; not in issue 2

  area:
    text: "extracted layout area ≤ 0.015 mm²"
    class: binding
    quantity: extracted layout area
    unit: mm2
    kind: max
    limit: 0.015
    conditions: {}
    gate:
      status: measured
      by: area gate on the laid-out block (bounding box of the top cell or its prBoundary)
      sources: [layout]
      corners: none

  cmrr:
    text: "CMRR ≥ 55 dB"
    class: stretch
    quantity: common-mode rejection ratio
    unit: dB
    kind: min
    limit: 55
    conditions:
      supply_v: 0.5
      load_pf_each_output: 10
    gate:
      status: not_built
      reason: stretch row; no CMRR bench yet
      issue: a later one; not in issue 2

  psrr:
    text: "PSRR ≥ 45 dB"
    class: stretch
    quantity: power-supply rejection ratio
    unit: dB
    kind: min
    limit: 45
    conditions:
      supply_v: 0.5
      load_pf_each_output: 10
    gate:
      status: not_built
      reason: stretch row; no PSRR bench yet
      issue: a later one; not in issue 2

  operation_0v4:
    text: "operation at 0.4 V"
    class: stretch
    quantity: operation at a reduced supply
    unit: ""
    kind: functional
    conditions:
      supply_v: 0.4
      load_pf_each_output: 10
    gate:
      status: not_built
      reason: stretch row; no bench at 0.4 V yet, and its pass criterion is to be written with that bench
      issue: a later one; not in issue 2

  noise:
    text: "input noise 0.5–100 Hz ≤ 5 µVrms"
    class: stretch
    quantity: input-referred noise
    unit: uVrms
    kind: max
    limit: 5
    conditions:
      supply_v: 0.5
      band_hz: [0.5, 100]
      method: trnoise sources sized from .noise on a static bias case
    gate:
      status: not_built
      reason: stretch row; no noise bench yet
      issue: a later one; not in issue 2

