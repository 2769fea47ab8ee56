# iftrip-amp

A digital-based instrumentation amplifier for wearable biopotential acquisition, as
reusable IP on the open IHP SG13G2 process at a 0.5 V supply: a fully differential
digital OTA drawn at transistor level from inverters and gates (sg13_lv_nmos,
sg13_lv_pmos), in a capacitive-feedback loop (cap_cmim, MOS pseudo-resistors). The
customer's specification is the Amplifier brief (a copy taken by command is in
`tests/fixtures/`); its table is `spec/amplifier.yaml`, the only place limits are read
from.

**State: the spine, with a six-pair pseudo-resistor chain** (`design/lowfreq-fix.md`).

What is shown at every corner is the feedback network's part, with an ideal amplifier:
the low-frequency analysis (`make lowfreq`, checked by `make acnet`) puts the inputs' DC
operating point inside the working range and the network's gain at 5 Hz inside the gain
row at all 45 of its points. The running block does not hold its differential output's
DC level at 5 Hz. With zero input, the drift bench (`make drift`: the CI corners
tt/cap_typ/27C, ss/cap_wcs/0C and ff/cap_bcs/70C, schematic and extracted) extrapolates
the differential output's drift over one period of the THD row's 5 Hz (200 ms) to
−5.9, +0.56 and −6.8 mV on the schematic and +19, −5.2 and +128 mV extracted, against the
project's own acceptance of 2 mV (1 % of the THD row's 200 mVpp): it holds at 1 of the 6
points. Its cross-check of the inputs' common-mode drift against the analysis' net current
fails at all 6, by factors of 2.7 to 917, two with the opposite sign. (Main job on the
tree committed as 3f25083, `make JOBS=6` on this machine kind, no random draw;
`build/report.md` of each run gives its own figures.) This is not mended: the analysis and the drift bench do not agree on the inputs' net current, and
the chain leaves the output's DC level without a restoring path on the time scale of a
5 Hz period (its resistance is at least 2 TΩ at 14 of 15 corners, `build/report.md`).
What could hold it is not built (the auto-zero phase) or costs the lower corner (a
stronger DC path: `design/lowfreq-fix.md` weighs the chain's length against it). The misses stand in the unmet list
(`drift_from_slow_state_*`, `drift_cross_check_*`).

The small, untrimmed
form of the amplifier runs end to end: netlist from a template, short-form benches, layout, DRC, LVS,
extraction, re-simulation, area, report. Every step removes its earlier result before it
runs; its sources include its code (the module it runs and every project module that one
imports, `iftrip/provenance.py`'s `code_files`), so `make` remakes a result, the sign-off
verdicts included, whose code is newer, and `python -m iftrip.results` refuses an input older
than any of its sources (`tests/test_code_prereqs.py` runs GNU make's `-W` on each step's
code files); and every step
that reads limits, corners, supply or pins takes the one specification path the Makefile
passes (`make ... SPEC=file`). Trim, the sequencer, auto-zero, Monte Carlo, THD, the full
corner set, RC extraction, the stretch rows and the hand-over views are not built yet:
they stand in the unmet list (`make unmet`), which CI prints.

## Two commands on a fresh machine

```sh
make          # main job: venv, netlist, sim, layout, drc, lvs, pex, postsim, area, report
make test     # the tests (runs the main job first where its outputs are missing)
```

`make` is the main job (`all` is the default goal); each bench run and each sign-off tool
prints a line when it starts and when it ends (corner, source, wall time, pass or fail).
`make help` lists every target. `make test` runs pytest, then the cases handed over in the
shared folder's `cases/` (`make cases`, the Makefile's fixed list `CASES`), then the row check on
the main job's results. `bash .ci/run` is what CI runs: it installs what is
missing (apt packages, the venv), runs `make test` and prints the unmet list; it needs
`../shared` beside the repository (or `IFTRIP_SHARED`), whose copy of the brief the
tests compare with `tests/fixtures/`.

Needs: the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45, KLayout 0.30 with `$PYTHON_EXE`
(a Python that imports `klayout.db`, for the kit's DRC and LVS scripts), Magic 8.3,
OpenVAF, and Python 3.11. `PDK_ROOT` and `PYTHON_EXE` are handled one way: the Makefile
holds this machine kind's defaults (`/opt/pdk`, `/opt/eda/bin/python3`) and says when it
uses one; `.ci/run` and the tests (`tests/conftest.py`) take them from `make -s
print-env`. The Makefile exports `PDK=ihp-sg13g2` (the machine's `PDK` names another
kit).

Python packages (pinned in `requirements.txt`): numpy, scipy, spicelib, jinja2, pytest,
pyyaml, klayout. Every package the brief names is served by PyPI for Python 3.11 and is
used as named; none was replaced.

## What is where

| folder | what |
|---|---|
| `spec/amplifier.yaml` | the specification table as data: rows, limits, conditions, corners, CI short form, Monte Carlo, and everything not built yet |
| `design/` | `params.yaml` (sizes) and `templates/amp.spice.j2` (the transistor netlist, ngspice and CDL forms); `lowfreq-fix.md`, the note that compares the ways to hold the inputs' operating point and the gain at 5 Hz (its variant runs: `design/options/run_pairs.sh`) |
| `benches/` | ngspice bench templates (step, trip point, 16 states, sine, the low-frequency analysis' DC/AC decks, the feedback network's AC bench) and their settings: `settings.yaml` (step bench), `lowfreq.yaml`, `acnet.yaml`, `drift.yaml` |
| `reports/` | short reports written by review-time targets and committed: `slow_state.md` (`make drift-full`), `longsine.md` (`make lowfreq-long`) |
| `models/` | the patch that makes the voltage-limited build of the kit's PSP 103 model (a numerical aid; see below) |
| `layout/` | the netlist-driven layout generator (klayout.db with the kit's PCells) and the guard-ring rule script |
| `iftrip/` | the Python around the tools: netlist rendering, kit checks, benches and measurements (`bench.py`, `measure.py`, `lowfreq.py`, `acnet.py`, `drift.py`), sign-off gates (`signoff/`), results, report, unmet list |
| `tests/` | pytest; `tests/faults/` planted faults (patches), `tests/cases/` inputs the project wrote, `tests/fixtures/` files taken from elsewhere |
| `build/` | everything generated (never committed): netlists, runs, GDS, sign-off reports, `results.json`, `report.md` |

## The circuit (small form)

Ninety-four MOS devices and seven MIM capacitor lines (`design/templates/amp.spice.j2`),
after the thesis *Digital-Based Analog Processing in Nanoscale CMOS ICs for IoT
Applications* (chapter 3, section 3.1; chapter 4, section 4.1):

- feedback network: Cin = 20 unit MIMs, Cf = 1 unit (Cin/Cf = 20), a pseudo-resistor of
  chain of six back-to-back pairs of diode-connected PMOS across each Cf (`pres.pairs`;
  `design/lowfreq-fix.md` compares the ways to hold the gain at 5 Hz and says why six pairs);
- input stage: two Muller C-elements whose input devices (gates XP, XN) ramp the
  capacitors C_MUL; inverters turn the ramps into the truth table's IN+ and IN- (nodes SP, SM);
- MCswap: an inverting C-element of the inverted signs, current-limited by devices gated by the
  OTA inputs, charging a delay capacitor; its restored output PD swaps the Muller C-elements
  between pull-up and pull-down (the self-oscillating common-mode loop);
- output stage: per output a three-state majority driver whose pull-up and pull-down
  networks follow the truth table of IN+, IN-, OUT+, OUT- (OUT+/OUT- made by a low-trip and a
  high-trip sense inverter per output, which leave a dead band for the output common mode),
  current-limited by devices gated by the OTA inputs so that the drive follows the Muller
  current over corners.

The 16-state acceptance test (`tests/test_truth16.py`) runs the transistor netlist over all
16 states at the three CI corners and compares which output and common-mode networks
conduct with a truth table written in Python from the thesis' prose (chapter 4, section
4.1.1); the same measured states must disagree with tables whose SP+/SN+ or CM+/CM-
columns are swapped, so the comparison can fail.

## Benches and their cost

The core oscillates at a few kHz (slow, cold corner) to a few hundred kHz (fast, hot
corner) while the figures live far below, so each bench is a transient of tens of
oscillation periods (each run's measured frequency is in `build/report.md`). The short-form
step bench (`iftrip/bench.py`) runs, per corner:

1. the trip points (input tied to output, `op`) of the Muller pair, whose current sets the
   period estimate, and of the high-trip output sense inverter;
2. a probe run with zero input, from the outputs at the higher of those two trip points
   and the OTA inputs at their slow steady state (below; the pseudo-resistor chains'
   floating nodes on the line between them): with zero input the output common mode drifts up through the sense
   inverters' dead band until the high-trip inverters fire ACM, which then holds it, and
   power is higher in that held state than in the dead band (the spine started at the
   Muller trip point and so judged the dead-band power at tt and ss;
   `tests/test_figures.py` checks the judged power against a separate run). The probe gives
   the measured period and the OTA's input offset;
3. the step run, started from every net's value at the probe's end (the settings'
   `pre_periods` measured periods before a 5 mV differential step, about 100 mV at the
   output, and `post_periods` after it; `benches/settings.yaml`). When its windows do not
   decide the figures, one longer run (`pre_periods_longer`, `post_periods_longer`, power
   windows of `n_power_longer` periods) is measured the same way; undecided again, the
   corner fails.

Gain, the -3 dB frequency (from the transform of the step response) and supply power are
measured over whole oscillation periods. A run fails, and no result file is written, if
ngspice stops early, if a run does not start from its initial state (ngspice's silent
"Transient op" fallback), if the output has not settled (the last two 4-period windows of
each state), if the power has not settled (the last two power windows of each state, of
`n_power` periods, `n_power_longer` in the longer run), or if a file cannot be read.
Whether the common-mode loop acts before the step is recorded, not judged: the mean of ACM
(the "both outputs high" gate) over the last pre-step power window is printed in
`build/report.md`, and nothing fails a run whose loop is idle there. On the schematic the
loop acts every period; on the extracted netlist it acts in bursts, and a power window can
hold none, so that run's pre-step power is that of the state without the loop acting. It
happened in each main job of 19 December 2026 (`make`, CI corners, no random draw):
tt/cap_typ/27C extracted in a clean clone of b13e569 (mean ACM 23 µV, against 76 to 91 mV
where the loop acted); ss/cap_wcs/0C extracted (0.08 µV) in a checkout of b13e569 whose uncommitted edits left
the step bench's computations as they were; and
tt/cap_typ/27C and ss/cap_wcs/0C extracted (0.34 and 0.08 µV) on that tree with this
README's change to the checks, uncommitted. The extracted netlist's capacitances come out
in another order in each clone, and the runs with them. The power row is judged on the
greater of the pre- and post-step windows as measured; its worst corner, ff/cap_bcs/70C,
had the loop acting in all three jobs.

Simulator settings (`benches/settings.yaml`): gear-2, reltol 1e-3, abstol 1e-14,
chgtol 1e-18, max step = period / 250, with a voltage-limited build of the kit's PSP 103
model (`iftrip/models.py`, which says which runs stopped on the kit's build and which
completed; the limited build guards every run against a "Timestep too small" stop). `tests/test_models.py` compares the two builds on operating points, DC
sweeps and a ring oscillator; `tests/test_bench_settings.py` compares the production
settings with a reference run (the kit's build, reltol 2e-4, abstol 1e-15, chgtol 1e-19,
max step 2.5 times smaller) of the same bench, with the tolerances stated there.

Figures, per-run wall times and the sign-off results are in `build/report.md`, written
by `make` with the command, corner set and commit of the run; this section quotes none of
them so that none goes stale.

The extraction gate (`make pex`, `iftrip/signoff/pex.py`) checks capacitance values as well
as Magic's run, the netlist's syntax, the ports, the device count and ngspice's load of the
netlist. On every run it draws a reference cell (a Metal1/Metal2 and a Metal2/Metal3 pair of
stacked plates, two small Metal1 plates, a transistor whose drain is a port only in the
layout, a MIM capacitor and a substrate tie) and takes it through the same Magic script, the
same reading and the same rewriting of the ports as the block. The gate fails unless each of
eight capacitance sums in the netlist it hands on lies within 5 % of the value computed from
the kit's Magic extraction table, read when the gate runs (for the Metal1/Metal2 pair,
100 × 100 µm: 67.225 aF/µm² × 10,000 µm² = 672.25 fF between the plates). Expected and found
values are in `build/signoff/pex.json` (`reference`). A slip in how the project reads or
rewrites Magic's output therefore fails the gate (`tests/faults/pex_cap_scaled.patch`, every
parasitic capacitance a tenth of its value, is one of the planted faults). A slip that touches
only the block's netlist and not the reference cell's would not be seen.

## The band the amplifier is for: leakage, pseudo-resistor, slow drift

The step bench sees a few milliseconds from the OTA inputs at the trip point; users work
between 0.5 and 100 Hz, where the OTA inputs' DC level is set by femtoamperes. Three
steps of the main job measure it (figures in `build/report.md`):

- `make lowfreq` (`iftrip/lowfreq.py`, DC and AC runs; 143 s with `JOBS=4` on this machine
  kind, on the tree committed as 3f25083): at
  every MOS corner at 0, 27 and 70 °C, with each CAP corner where a capacitor enters, from
  the block's own devices at their drawn sizes: the current into the input node XP of each
  device on it (gate tunnelling; the only junction on XP is the pseudo-resistor's, counted
  in its I-V), with their other terminals at the means of a probe run at that corner and,
  as bounds, at the rails; the pseudo-resistor's I-V (its floating middle node solved from
  a table, its body current included) and small-signal conductance; the OTA's working input
  range (defined in `benches/lowfreq.yaml`); the input node's DC operating point; the lower
  -3 dB frequency, the network's gain at 0.5, 5 and 100 Hz and the noise that the leakage
  and the pseudo-resistor add. The analysis is repeated at a second gmin and must agree.
  At every point and both gmin values it checks its own figures twice, and a point where
  either check fails fails the analysis (exit 1, no result file, the point named): at the
  solved operating point, the devices' currents there and the chain's current must add up
  to zero within the error of the root's linear interpolation on the sweep grid plus the
  table's current floor; and an operating point of each device on XP alone
  (`benches/templates/lowfreq_devop.sp.j2`, instanced from the netlist, gate at the solved
  voltage, other terminals at the biases the analysis records) must give each device's
  current, and their sum, in the analysis' table within 10 % or three table floors
  (3e-15 A), whichever is larger. In `python -m iftrip.lowfreq --spec spec/amplifier.yaml
  --netlist build/netlist/iftrip_amp.spice --layout-json build/layout/iftrip_amp.gds.json
  --jobs 2` at all 15 points and both gmin values (the tree of b13e569 with these checks
  added, uncommitted, 19 December 2026) the balance was off by at most 8.1e-16 A against a
  tolerance of 1.6e-15 A (sf/70C), and the table differed from the independent run by at
  most 0.72 of its tolerance (the devices' sum at sf/0C). A factor on the devices' current
  is seen only where the current stands above the floor: copies of the analysis with the
  devices' summed current halved failed at 11 of the 15 points, doubled at 8; at tt/0C,
  ss/0C and fs/0C the devices' sum lies below 1e-15 A and neither check can resolve such a
  factor (`tests/faults/lowfreq_sum_halved.patch` and `lowfreq_table_halved.patch` are
  planted faults).
  Its device table resolves a current only to 1e-15 A (ngspice's abstol over the table
  device's multiplier; `benches/lowfreq.yaml` says how that was measured): where the chain's
  conductance lies below what that resolves, it is stored and printed as a bound (R ≥,
  f_low ≤, each gain as a range from the bound to the ideal passband), never as 0 Hz or an
  infinite resistance, and the gate counts a point as inside the gain row only when its
  whole range is.
- `make acnet` (`iftrip/acnet.py`, seconds): an AC bench of the feedback network alone (real
  cap_cmim and pseudo-resistor devices, an ideal amplifier in the bench, the analysis'
  leakage injected) decides every one of the 45 points. At each it holds every node of the
  chain at the analysis' DC solution through a DC feed (a source behind an inductor, a short
  at DC and an open in the AC range), so ngspice solves none of the chain's femtoampere
  nodes; the feeds' currents are the analysis' KCL misses, and the AC analysis is the real
  network linearised there. Where the analysis' lower corner is resolved and reaches the
  band, ngspice's own operating point of the network is run and judged as well. The
  command fails when any point fails; no point is left undecided.
- `make drift` (`iftrip/drift.py`, short form in the main job; `make drift-full` at review
  time): zero input, gmin 1e-16 with a second value shown to add no drift, at the CI
  corners on the schematic and the extracted netlist; the drift of the inputs' and the
  outputs' common mode and of the differential output, cross-checked against the
  analysis' net current times the node capacitance. Its probe starts the inputs at the
  analysis' operating point; one Newton step with the analysis' slope gives the bench's own
  slow steady state, where a second drift run gives the acceptance figures (drift over one
  5 Hz period) and from which the step bench then starts (`make sim` and `make postsim`
  read it). `make drift-full` (review time) runs the shooting search that this step is a
  short form of.
- `make lowfreq-long` (`iftrip/longsine.py`, review time, not in CI; its last run took 73
  minutes in all with three ngspice runs at a time, as `reports/longsine.md` records): a 5 Hz sine at the THD row's output level at the CI corner where it costs
  least (the longest oscillation period), from the drift bench's slow steady state; two
  sine periods of settling, one measured; gain and THD, with the same run from a start
  moved by `benches/longsine.yaml`'s `moved_start_v` and one at tighter settings, and both
  differences judged (`reports/longsine.md` says when it last ran, on which commit, and
  what it found). It does not gate the THD row.

From an `.ic` start state (the spine's drift bench), ngspice's default gmin gave the same
drift rates as 1e-16; the gmin artifact of the design notes was seen
from ngspice's own operating point. The drift bench sets gmin 1e-16 and shows a second
value (1e-17) giving the same rates.

The layout draws no antenna diode on the OTA inputs, and may draw none there: the generator
adds one only where its estimate of the kit's antenna ratio needs it (`layout/README.md`),
and on the nets the Makefile names in `NO_JUNCTION_NETS` (XP and XN) it fails instead,
because such a diode is a device that neither LVS nor the extraction sees and whose
picoamperes would swamp the femtoamperes that set those nodes. The inputs' ratio is about
25 against the kit's 200. The low-frequency analysis judges the block as drawn: where the
layout's sidecar lists a diode on the inputs, its current (the kit's dantenna model) is
part of the operating point and every figure, so the gate fails when it moves the inputs
out of the working range; a diode listed on a node of the pseudo-resistor chain, which the
analysis does not model, fails the analysis. (The spine's layout drew one on each input,
which the kit's dantenna model says leaks 16 to 136 pA.)

The low-frequency gate: `make lowfreq` fails, and writes no file, when the inputs have no
operating point inside the working range or the gain at the THD row's 5 Hz leaves the gain
row at any of its 45 points; both held at every point from the six-pair chain on, for the
feedback network with an ideal amplifier (the running block's drift is above). What the
figures still break stands in the unmet list (the noise that leakage alone adds, the drift
from the slow state where it misses); those entries do not fail `make check`, because they
were never met.

## CI

`.ci/run` is what CI runs: `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone with
`../shared` beside it. It prints its wall time and each step's at the end; the closing note
of each issue records the run on its last commit (command, cores, commit, time, tests
passed and listed misses), so that no figure here goes stale. The brief's limit is 60
minutes on this machine kind's two cores; the main job runs with `JOBS=2` there.

That limit is not held on every host of this kind, and this is not mended. A clean clone of
b938352 pinned to two cores of a 2.0 GHz host (20 December 2026) spent 51 minutes in the
main job alone: its ngspice runs, as each logs its wall time, add up to about 5,150
CPU-seconds (drift bench about 2,700, step benches about 1,560, low-frequency analysis
about 810), then pytest took more than 40 minutes. The same main job at b13e569 on that host
logged as much (about 5,800 CPU-seconds with six jobs). The landing CI of b13e569 passed in
2709 s. What would shorten it (fewer secant steps of the drift bench, the independent sine
and power runs of `tests/test_figures.py` two at a time) has not been tried.

## What is not built, and why

See `make unmet`: the offset and THD rows (no trim, sequencer, auto-zero or THD bench
yet), the four stretch rows, Monte Carlo (`make mc300` fails on purpose until it exists),
the full corner set (only the three CI corners run), RC extraction (the extraction is C
only), common-centroid input devices and dummies, the hand-over views (xschem symbol, LEF,
Verilog-A model, datasheet), the hand analysis of requirement 1, the brief's planted
faults that need those, the chopper (next release) and the sg13_hv variant. Density and
fill are chip-level and are not run on this block.

The brief's "output pull-up weakened" fault is planted (`tests/faults/pullup_weakened.patch`)
and does not fail the bandwidth row: with the pull-up current of both outputs divided by
about 140 (135.7 at the bench's bias), the differential step is carried by the other
output's pull-down, so the bandwidth at the least-margin corner falls by less than a fifth
and the output common mode falls instead: at ss/cap_wcs/0C on the schematic, 237.9 Hz with
the fault and 291.6 Hz in the main job, where the specification's limit is 20 Hz (`pytest -s
tests/test_faults.py -k pullup` on the tree committed as b13e569 with this change's
uncommitted edits, which left the netlist and the step bench's computations as they were).
Its tests (the row's failure, and a fall of 30 %) are listed misses in `tests/test_faults.py`, and the fault
stands in the unmet list with the figures measured; its THD half waits for the THD
bench.
