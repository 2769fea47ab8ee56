# iftrip-amp: the specification as data.
#
# This file holds the whole specification table of the Amplifier brief
# (section "Requirements, by priority", item 3 "Specification table"), with
# each row's wording kept verbatim in its `text` field. Benches, checks, the
# unmet list and the report read limits from this file and from nowhere else.
# No limit is ever revised (Amplifier brief, CI paragraph).
#
# Loaded and validated strictly by iftrip/spec.py (its docstring lists every
# key). tests/test_spec.py compares each limit, condition, MOS corner,
# temperature, Monte Carlo run count, load and supply here with the copy of the
# brief in tests/fixtures/, and the corner names with the sections of the kit's
# corner libraries (the brief names cornerCAP but not its sections).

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
      by: short-form differential step bench (-3 dB frequency of the step response's transform, at the 100 mV output step)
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
      planned: later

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
      planned: later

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
      by: area gate on the laid-out block (bounding box of every drawn shape, all layers; a prBoundary that does not enclose the drawing fails)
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
      planned: later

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
      planned: later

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
      planned: later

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
      planned: later

corners:
  # The Amplifier brief, item 3: "Corners are tt, ss, ff, sf and fs with
  # cornerCAP, at 0 and 70 °C". MOS names are the kit's cornerMOSlv sections
  # without their "mos_" prefix; CAP names are cornerCAP sections.
  mos_lib: cornerMOSlv.lib
  cap_lib: cornerCAP.lib
  mos: [tt, ss, ff, sf, fs]
  cap: [cap_typ, cap_bcs, cap_wcs]
  temperatures_c: [0, 70]
  # Which MOS/CAP pairs make the full set. The brief's words are "tt, ss, ff,
  # sf and fs with cornerCAP, at 0 and 70 °C": each MOS corner runs with a
  # cornerCAP section, here one section per MOS corner, so the full set holds
  # 5 of the 15 MOS/CAP combinations, at both temperatures: 10 corners.
  # The kit's cap_bcs and cap_wcs scale the MIM area capacitance by 0.9 and
  # 1.1 (cornerCAP sections). Cin and Cf are both cap_cmim, so their ratio, and
  # with it the closed-loop gain, moves only through the unscaled perimeter
  # term; what the CAP corner does move is every absolute capacitance inside
  # the block (timing and delay capacitors, feedback network load on the output
  # drivers). So each MOS corner is paired with the CAP corner that pushes the
  # circuit the same way, and the skewed MOS corners, which move the inverters'
  # trip points rather than their speed, run with the typical capacitance. The
  # other 10 combinations (for example ss with cap_bcs) each push speed and
  # capacitance against each other and lie between the chosen pairs for speed;
  # they are not run. Only the three CI corners below have run so far: the full
  # set stands in the unmet list (full_corner_set) until it runs.
  pairs:
    - mos: tt
      cap: cap_typ
      why: typical logic with typical capacitance
    - mos: ss
      cap: cap_wcs
      why: slowest logic with the largest capacitance, the lowest internal oscillation frequency and loop gain-bandwidth (worst for bandwidth)
    - mos: ff
      cap: cap_bcs
      why: fastest logic with the smallest capacitance, the highest current and oscillation frequency and the least delay margin (worst for power and loop stability)
    - mos: sf
      cap: cap_typ
      why: skewed corner (slow NMOS, fast PMOS) moves the inverter trip points up; speed is near typical, so typical capacitance
    - mos: fs
      cap: cap_typ
      why: skewed corner (fast NMOS, slow PMOS) moves the inverter trip points down; speed is near typical, so typical capacitance
  # CI short form (Amplifier brief, CI paragraph: "at typical and at least
  # two extreme corners"). 27 °C is the kit's nominal model temperature
  # (TNOM in the header of cornerMOSlv).
  ci_short:
    - name: typical
      mos: tt
      cap: cap_typ
      temp_c: 27
      why: typical process at the models' nominal temperature
    - name: slow_cold
      mos: ss
      cap: cap_wcs
      temp_c: 0
      why: in weak inversion at 0.5 V the slow corner and the cold end carry the least current per gate, and the largest capacitance is the heaviest load; together they give the slowest internal oscillation and the lowest loop gain-bandwidth (worst for bandwidth, and for gain through the lowest loop gain)
    - name: fast_hot
      mos: ff
      cap: cap_bcs
      temp_c: 70
      why: the fast corner and the hot end carry the most current and leakage, and the smallest capacitance gives the fastest internal oscillation; together they give the highest supply power, the least delay margin in the loop and the lowest pseudo-resistance (worst for power and stability)

monte_carlo:
  # Mismatch Monte Carlo for the rows where matching matters (offset). The
  # kit's <corner>_mismatch sections carry per-device mismatch; seeding is
  # done with `setseed` then `reset` in the ngspice control block
  # (Toolchain notes, section "ngspice with the kit's models").
  ci:
    runs: 40
    seed: 12345
    mos: tt
    cap: cap_typ
    temp_c: 27
    mismatch: true
  full:
    runs: 300
    seed: 12345
    mos: tt
    cap: cap_typ
    temp_c: 27
    mismatch: true
    make_target: mc300

# Everything of the Amplifier brief that is not built yet, besides the rows
# whose gate above says not_built. The unmet list prints each of these; an
# item leaves this list only when it is built. Sections are the brief's.
not_built:
  - id: trim_fingers
    kind: cell
    item: trim fingers (binary-weighted 2^i Wmin, 8-bit code)
    brief: opening paragraph
    reason: the spine (the small form built so far) is untrimmed
    planned: later
  - id: sar_sequencer
    kind: cell
    item: SAR sequencer in Verilog (SAR search on the trim code, auto-zero timing)
    brief: Requirements, item 2
    reason: not started
    planned: later
  - id: sequencer_cosim
    kind: bench
    item: sequencer inside ngspice (d_cosim or XSPICE) with bridges to the trim switches
    brief: Requirements, item 2
    reason: needs the sequencer and the trim fingers
    planned: later
  - id: sequencer_icarus_test
    kind: test
    item: Icarus Verilog test of the sequencer on its own
    brief: Requirements, item 2
    reason: needs the sequencer
    planned: later
  - id: auto_zero
    kind: function
    item: auto-zero phase
    brief: opening paragraph
    reason: needs the trim fingers and the sequencer
    planned: later
  - id: hand_analysis
    kind: analysis
    item: hand analysis as code (weak-inversion trip point per cornerMOSlv corner from operating-point data, trim LSB sized from it and from a Pelgrom estimate)
    brief: Requirements, item 1
    reason: not started
    planned: later
  - id: monte_carlo_40
    kind: analysis
    item: 40-run fixed-seed Monte Carlo (CI short form)
    brief: Requirements, item 3
    reason: its figure, the offset after auto-zero, needs trim and auto-zero
    planned: later
  - id: monte_carlo_300
    kind: analysis
    item: 300-run Monte Carlo make target
    brief: Requirements, item 3
    reason: as the 40-run Monte Carlo
    planned: later
  - id: full_corner_set
    kind: bench
    item: the benches at the full corner set (the five MOS/CAP pairs of corners.pairs at 0 and 70 °C, 10 corners)
    brief: Requirements, item 3
    reason: only the CI short form (three corners) has run; the full set is not wired to a make target yet
    planned: later
  - id: rc_extraction
    kind: layout
    item: RC extraction (resistance and capacitance) and the benches re-run on it
    brief: Requirements, item 4
    reason: the extraction is parasitic capacitance only (Magic, ext2spice cthresh 0); Magic's resistance extraction was not tried
    planned: later
  - id: thd_bench
    kind: bench
    item: THD bench (200 mVpp differential output at 5 Hz)
    brief: Requirements, item 3
    reason: not started; see the THD row
    planned: later
  - id: common_centroid
    kind: layout
    item: common-centroid input inverters and dummies
    brief: Requirements, item 4
    reason: the spine's layout places devices in netlist order, without common centroid or dummies
    planned: later
  - id: xschem_symbol
    kind: view
    item: xschem symbol
    brief: Requirements, item 5
    reason: views come after the spine
    planned: later
  - id: lef
    kind: view
    item: LEF
    brief: Requirements, item 5
    reason: views come after the spine
    planned: later
  - id: sequencer_verilog_view
    kind: view
    item: behavioural Verilog of the sequencer
    brief: Requirements, item 5
    reason: needs the sequencer
    planned: later
  - id: veriloga_model
    kind: view
    item: Verilog-A model compiled with OpenVAF
    brief: Requirements, item 5
    reason: views come after the spine
    planned: later
  - id: veriloga_agreement
    kind: test
    item: Verilog-A model's gain and bandwidth against the extracted netlist within 1 dB and 20%
    brief: Acceptance
    reason: needs the Verilog-A model
    planned: later
  - id: datasheet
    kind: view
    item: datasheet generated from the measured rows
    brief: Requirements, item 5
    reason: views come after the spine
    planned: later
  - id: fault_trim_msb_halved
    kind: fault
    item: planted fault "trim MSB finger halved" must fail the offset row
    brief: Acceptance
    reason: needs the trim fingers and the offset bench
    planned: later
  - id: fault_pullup_weakened
    kind: fault
    item: planted fault "output pull-up weakened" must fail the bandwidth and THD rows (tests/faults/pullup_weakened.patch, run by tests/test_faults.py)
    brief: Acceptance
    reason: bandwidth half planted, and it does not fail the bandwidth row (a listed miss of tests/test_faults.py); the differential step is then carried by the other output's pull-down, so the bandwidth falls by less than a fifth and the output common mode falls instead; at ss/cap_wcs/0C on the schematic, the least-margin corner, with the pull-up current divided by 135.7 at the bench's bias, the bandwidth fell from 291.6 Hz to 237.9 Hz against the specification's 20 Hz (pytest -s tests/test_faults.py -k pullup on 19 December 2026, on the tree committed as b13e569 with uncommitted edits that left the netlist and the step bench's computations as they were; the benches start from the slow steady state); with the spine's benches, which started from the trip point, it halved (from 729 Hz to 359 Hz, commit 6197d12 plus the patch, 17 December 2026); the fault cannot fail this row without weakening the pull-down as well, which is not the brief's fault; the THD half needs the THD bench
    planned: later
  - id: fault_sequencer_sense
    kind: fault
    item: planted fault "sequencer comparison sense inverted" must fail the offset row
    brief: Acceptance
    reason: needs the sequencer
    planned: later
  - id: untrimmed_vs_trimmed
    kind: report
    item: untrimmed offset printed next to trimmed offset
    brief: Acceptance
    reason: needs trim and auto-zero
    planned: later
  - id: chopper
    kind: release
    item: chopper around the amplifier, clocked by the sequencer, measured for residual offset and ripple
    brief: Next release
    reason: next release
    planned: next release
  - id: hv_variant
    kind: release
    item: sg13_hv variant
    brief: Next release
    reason: an option after the next release
    planned: after the next release
