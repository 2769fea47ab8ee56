# iftrip-amp

A digital-based instrumentation amplifier for wearable biopotential acquisition, as
reusable IP on the open IHP SG13G2 process at a 0.5 V supply: a fully differential
digital OTA drawn at transistor level from inverters and gates (sg13_lv_nmos,
sg13_lv_pmos), in a capacitive-feedback loop (cap_cmim, MOS pseudo-resistors). The
customer's specification is the Amplifier brief (a copy taken by command is in
`tests/fixtures/`); its table is `spec/amplifier.yaml`, the only place limits are read
from.

**State: the spine (issue 2).** The small, untrimmed form of the amplifier runs end to
end: netlist from a template, short-form benches, layout, DRC, LVS, extraction,
re-simulation, area, report. Trim, the sequencer, auto-zero, Monte Carlo, THD, the
stretch rows and the hand-over views are not built yet: they stand in the unmet list
(`make unmet`), which CI prints.

## Two commands on a fresh machine

```sh
make          # main job: venv, netlist, sim, layout, drc, lvs, pex, postsim, area, report
make test     # the tests (runs the main job first where its outputs are missing)
```

`make help` lists every target. `bash .ci/run` is what CI runs: it installs what is
missing (apt packages, the venv), runs `make test` and prints the unmet list; it needs
`../shared` beside the repository (or `IFTRIP_SHARED`), whose copy of the brief the
tests compare with `tests/fixtures/`.

Needs: the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, KLayout
0.30 with `$PYTHON_EXE` (a Python that imports `klayout.db`, for the kit's DRC and LVS
scripts), Magic 8.3, OpenVAF, and Python 3.11. The Makefile exports `PDK=ihp-sg13g2`
(the machine's `PDK` names another kit).

Python packages (pinned in `requirements.txt`): numpy, scipy, spicelib, jinja2, pytest,
pyyaml, klayout. Every package the brief names is served by PyPI for Python 3.11 and is
used as named; none was replaced.

## What is where

| folder | what |
|---|---|
| `spec/amplifier.yaml` | the specification table as data: rows, limits, conditions, corners, CI short form, Monte Carlo, and everything not built yet |
| `design/` | `params.yaml` (sizes) and `templates/amp.spice.j2` (the transistor netlist, ngspice and CDL forms) |
| `benches/` | ngspice bench templates (step, trip point, 16 states, sine) and `settings.yaml` (windows and simulator settings) |
| `models/` | the patch that makes the voltage-limited build of the kit's PSP 103 model (a numerical aid; see below) |
| `layout/` | the netlist-driven layout generator (klayout.db with the kit's PCells) and the guard-ring rule script |
| `iftrip/` | the Python around the tools: netlist rendering, kit checks, benches and measurements, sign-off gates (`signoff/`), results, report, unmet list |
| `tests/` | pytest; `tests/faults/` planted faults (patches), `tests/cases/` inputs the project wrote, `tests/fixtures/` files taken from elsewhere |
| `build/` | everything generated (never committed): netlists, runs, GDS, sign-off reports, `results.json`, `report.md` |

## The circuit (small form)

Seventy-four MOS devices and seven MIM capacitor lines (`design/templates/amp.spice.j2`),
after the thesis *Digital-Based Analog Processing in Nanoscale CMOS ICs for IoT
Applications* (chapter 3, section 3.1; chapter 4, section 4.1):

- feedback network: Cin = 20 unit MIMs, Cf = 1 unit (Cin/Cf = 20), a pseudo-resistor of
  two back-to-back diode-connected PMOS across each Cf;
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

The 16-state acceptance test (`tests/test_truth16.py`) checks which output and common-mode
devices conduct in each of the 16 states against a truth table written in Python from the
thesis' prose, at the three CI corners.

## Benches and their cost

The core oscillates at a few kHz (slow, cold corner) to a few hundred kHz (fast, hot
corner) while the figures live far below, so each bench is a transient of tens of
oscillation periods (each run's measured frequency is in `build/report.md`). The short-form
step bench (`iftrip/bench.py`) runs, per corner: the trip-point operating point of the
Muller pair (initial state and period estimate), a probe run without a step (measured
period and the OTA's input offset, which set the step run's windows and its initial DC
state), and the step run (20 periods before a 5 mV differential step, about 100 mV at
the output, and 30 periods after). Gain, the -3 dB frequency (from the transform of the
step response) and supply power are measured over whole oscillation periods, and the
run fails if the response has not settled, if ngspice stops early, or if a file cannot
be read.

Simulator settings (`benches/settings.yaml`): gear-2, reltol 1e-3, abstol 1e-14,
chgtol 1e-18, max step = period / 250, with a voltage-limited build of the kit's PSP 103
model (`iftrip/models.py`; an earlier sizing of this design stopped with "Timestep too
small" at the fast-hot corner on the kit's build, so the limited build guards every run
against such a stop). `tests/test_models.py` compares the two builds on operating points, DC
sweeps and a ring oscillator; `tests/test_bench_settings.py` compares the production
settings with a reference run (the kit's build, reltol 2e-4, abstol 1e-15, chgtol 1e-19,
max step 2.5 times smaller) of the same bench, with the tolerances stated there.

Figures, per-run wall times and the sign-off results are in `build/report.md`, written
by `make` with the command, corner set and commit of the run; this README quotes none of
them so that none goes stale.

## CI

`.ci/run` (what CI runs) took 17 min 20 s on 2 cores: `HOME=$(mktemp -d) CI=true taskset
-c 0,1 bash .ci/run` on a clean clone of commit ba49edc, 17 December 2026, with `../shared`
beside it (venv 52 s, main job about 5 min 40 s with `JOBS=2`, pytest 10 min 48 s for 950
tests). The 60-minute limit of the brief leaves room for the benches still to come.

## What is not built, and why

See `make unmet`: the offset and THD rows (no trim, sequencer, auto-zero or THD bench
yet), the four stretch rows, Monte Carlo (`make mc300` fails on purpose until it exists),
common-centroid input devices and dummies, the hand-over views (xschem symbol, LEF,
Verilog-A model, datasheet), the hand analysis of requirement 1, the brief's planted
faults that need those, the chopper (next release) and the sg13_hv variant. Density and
fill are chip-level and are not run on this block.
