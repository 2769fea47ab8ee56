# Bad specification files, made at test time from the current spec/amplifier.yaml.
#
# tests/test_spec.py (test_bad_spec_case_raises) applies each entry below to the
# spec file as it is when the test runs, writes the result to <name>.yaml in a
# temporary folder, loads it with iftrip.spec.load_spec and expects a SpecError
# whose message starts with that file's path and contains `expect`.
#
# Each entry: name (file name stem, unique), op, the op's fields, expect.
#
# Data ops act on the parsed spec; the result is written with yaml.safe_dump,
# parsed again, and must differ from the parsed spec in exactly one key:
#   set     path, value   path must exist; its value is replaced (by a different one)
#   delete  path          path must exist; the key or list item is removed
#   insert  path, value   all of path but the last step must exist and be a
#                         mapping; the last key must not exist yet
# Text ops act on the spec's text (for files that are not a data edit):
#   text_insert_after  line, text   `line` must be exactly one line of the spec;
#                                   `text` is put on a new line after it
#   text_cut_at        line         `line` must be exactly one line of the spec;
#                                   the file ends just before it
#   text_replace       text         the whole file becomes `text`
#
# A path is a list of steps: a mapping key, a list index, or a one-key mapping
# {key: value} that picks the one list item holding that key and value (a step
# that matches no item, or more than one, is an error of the table).
# An entry whose path or line is not in the current spec, or whose edit leaves
# the parsed data unchanged or changed in more than one key, fails its test.

cases:
  # ---- top level and schema
  - name: empty
    op: text_replace
    text: ""
    expect: "(top): expected a mapping"

  - name: not_yaml
    op: text_insert_after
    line: "rows:"
    text: "  gain: ["
    expect: "not valid YAML"

  - name: duplicate_key
    op: text_insert_after
    line: "    limit: 500"
    text: "    limit: 600"
    expect: "duplicate key 'limit'"

  - name: truncated
    op: text_cut_at
    line: "corners:"
    expect: "(top): missing key(s) corners"

  - name: schema_2
    op: set
    path: [schema]
    value: 2
    expect: "schema: unsupported schema 2"

  - name: unknown_top_key
    op: insert
    path: [limits]
    value: {}
    expect: "(top): unknown key(s) limits"

  - name: not_built_missing
    op: delete
    path: [not_built]
    expect: "(top): missing key(s) not_built"

  # ---- block
  - name: pins_not_a_list
    op: set
    path: [block, pins]
    value: "INP INN OUTP OUTN VDD VSS"
    expect: "block.pins: expected a list"

  # ---- rows
  - name: missing_row
    op: delete
    path: [rows, thd]
    expect: "rows: missing row(s) thd"

  - name: unknown_row
    op: insert
    path: [rows, slew]
    value: {text: slew}
    expect: "rows: unknown row(s) slew"

  - name: unknown_row_key
    op: insert
    path: [rows, gain, tolerence]
    value: 1.6
    expect: "rows.gain: unknown key(s) tolerence"

  - name: binding_row_as_stretch
    op: set
    path: [rows, gain, class]
    value: stretch
    expect: "rows.gain.class: the brief's table has gain as a binding row"

  - name: stretch_row_as_binding
    op: set
    path: [rows, cmrr, class]
    value: binding
    expect: "rows.cmrr.class: the brief's table has cmrr as a stretch row"

  - name: unknown_kind
    op: set
    path: [rows, bandwidth, kind]
    value: at_least
    expect: "rows.bandwidth.kind: 'at_least' is not one of"

  - name: unknown_unit
    op: set
    path: [rows, cmrr, unit]
    value: dBc
    expect: "rows.cmrr.unit: 'dBc' is not one of"

  - name: window_with_limit
    op: insert
    path: [rows, gain, limit]
    value: 27.5
    expect: "rows.gain: kind window needs exactly"

  - name: window_without_tolerance
    op: delete
    path: [rows, gain, tolerance]
    expect: "rows.gain: kind window needs exactly"

  - name: tolerance_negative
    op: set
    path: [rows, gain, tolerance]
    value: -1.5
    expect: "rows.gain.tolerance: must be > 0"

  - name: limit_not_a_number
    op: set
    path: [rows, power, limit]
    value: "500 nW"
    expect: "rows.power.limit: expected a number"

  - name: limit_bool
    op: set
    path: [rows, cmrr, limit]
    value: true
    expect: "rows.cmrr.limit: expected a number"

  - name: limit_nan
    op: set
    path: [rows, area, limit]
    value: .nan
    expect: "rows.area.limit: expected a finite number"

  - name: unknown_condition
    op: insert
    path: [rows, thd, conditions, amplitude_v]
    value: 0.1
    expect: "rows.thd.conditions: unknown key(s) amplitude_v"

  - name: gate_unknown_status
    op: set
    path: [rows, gain, gate, status]
    value: done
    expect: "rows.gain.gate.status: 'done' is not one of"

  - name: gate_unknown_source
    op: set
    path: [rows, gain, gate, sources, 0]
    value: simulation
    expect: "rows.gain.gate.sources[0]: 'simulation' is not one of"

  - name: gate_without_reason
    op: delete
    path: [rows, offset, gate, reason]
    expect: "rows.offset.gate: missing key(s) reason"

  # ---- corners
  - name: missing_mos_list
    op: delete
    path: [corners, mos]
    expect: "corners: missing key(s) mos"

  - name: empty_temperatures
    op: set
    path: [corners, temperatures_c]
    value: []
    expect: "corners.temperatures_c: expected a non-empty list"

  - name: pair_unknown_cap
    op: set
    path: [corners, pairs, 1, cap]
    value: cap_xyz
    expect: "corners.pairs[1].cap: 'cap_xyz' is not one of"

  - name: mos_corner_in_no_pair
    op: delete
    path: [corners, pairs, {mos: fs}]
    expect: "corners.pairs: MOS corner fs is in no pair"

  - name: missing_corner_list
    op: delete
    path: [corners, ci_short]
    expect: "corners: missing key(s) ci_short"

  - name: ci_short_no_typical
    op: set
    path: [corners, ci_short, {name: typical}, mos]
    value: sf
    expect: "corners.ci_short: needs exactly one typical corner"

  - name: ci_short_one_extreme
    op: delete
    path: [corners, ci_short, {name: fast_hot}]
    expect: "corners.ci_short: needs at least two extreme corners"

  # ---- Monte Carlo
  - name: mc_missing_seed
    op: delete
    path: [monte_carlo, ci, seed]
    expect: "monte_carlo.ci: missing key(s) seed"

  - name: mc_runs_not_integer
    op: set
    path: [monte_carlo, ci, runs]
    value: 40.5
    expect: "monte_carlo.ci.runs: expected an integer"

  # ---- not built
  - name: not_built_unknown_kind
    op: set
    path: [not_built, 0, kind]
    value: gadget
    expect: "not_built[0].kind: 'gadget' is not one of"
