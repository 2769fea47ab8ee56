"""AC bench of the feedback network alone: the independent check of iftrip.lowfreq.

The analysis (iftrip/lowfreq.py -> build/lowfreq/lowfreq.json) finds, from DC runs, the
input node's operating point v_x (where the leakage i_dev of the OTA's devices into XP is
carried by the pseudo-resistor to the output common mode v_out_cm), the pseudo-resistor's
small-signal conductance there, and from it the lower -3 dB frequency and the gains at
0.5, 5 and 100 Hz of H = -s Cin / (s Cf + G_pr). This bench checks those figures with
ngspice at every corner of the analysis (MOS corners x temperatures x CAP corners):

- the network: ONE HALF-CIRCUIT, the XP side of the block (Cin = cap_cmim w = l = cunit,
  m = nin, from IN to X; Cf = cap_cmim m = 1 from X to OUT; MRPA/MRPB across Cf, bodies
  at VDD), the kit's real devices at the block's sizes (design/params.yaml, read with
  iftrip.netlist.load_params), the kit's libraries at the corner (.lib cornerMOSlv.lib
  mos_<mos>, .lib cornerCAP.lib <cap>, .temp) and the kit's own PSP 103 build (the
  project's voltage-limited build, iftrip.models, is a Newton aid for long transients).
  The XN side is the same network; with an ideal amplifier the differential gain equals
  the half-circuit's;
- closed by an IDEAL amplifier (a VCVS of gain ``amp_gain``) whose virtual ground holds X
  at the analysis' v_x; the analysis' i_dev is injected into X as a DC current source;
- the bench's own operating point, judged in current: the DC output's distance from the
  analysis' v_out_cm times the analysis' conductance g_pr, i_err = g_pr (v_out - v_out_cm),
  the current the analysis' pseudo-resistor would carry beyond i_dev at the bench's
  output (to first order), must satisfy |i_err| <= max(``tolerance.i_rel`` |i_dev|,
  ``tolerance.i_abs_a``). A voltage tolerance would be the wrong measure: where the pair's
  resistance reaches hundreds of teraohms a millivolt is a hundredth of a femtoampere,
  far below what either ngspice or the analysis resolves. (First order only: where the
  pair saturates its conductance falls as the output moves away, and i_err understates
  the pair's real miss; benches/acnet.yaml says how i_rel allows for it.) The voltage
  difference and whether the output lies within the supply are recorded, not judged;
- ``ac dec`` over a fixed grid: the passband gain (the gain at the top of the grid, flat
  over its last decade) and the lower -3 dB frequency (interpolated in log f; the crossing
  must be unique and a margin inside the grid); one-point AC runs at exactly each spot
  frequency. The real network's gain peaks by about 0.1 dB between f_low and the
  passband (the pair's middle node: its capacitance to the body shunts the pair's
  conductance, which then acts as an inductance across Cf), which the ideal formula
  lacks; recorded per point (``peak_db``, ``f_peak_hz``);
- ``.option gmin`` set explicitly (benches/acnet.yaml), and every point run a second time
  at another gmin (``gmin_check``): the two must agree (recorded per point);
- comparison with the analysis: the DC output as the current i_err above, f_low
  (relative), gains at the spot frequencies and the passband gain against
  20 log10(cin / cf) (absolute, dB), with the tolerances of benches/acnet.yaml. A point
  passes only if every check passes.

Numerics: the bench's ground (ngspice's node 0) sits at v_x, and every source is given
relative to it (absolute = printed + v_x). The devices see only voltage differences, so
the physics does not change; the arithmetic does. A node's currents are summed from
conductance-times-voltage terms, so with the nodes near 0.25 V above ground a node's
KCL is resolved only in steps of one unit in the last place of 0.25 V (5.6e-17 V) times
the conductances at the node: a diode-connected PMOS's drain current at a forced 0.25 V
came out in steps of 5.55e-17 A, and the kit's cap_cmim holds a 55 mOhm (18 S) series
resistor, which makes the step at X about 1e-15 A, the pseudo-resistor's whole current.
With the ground at VSS (the block's reference) this loop's op needed ngspice's last
fallback ("source stepping failed", "Transient op", which left the middle node near VDD,
not the DC solution) at 10 of the 15 cap_typ corners of the fixture and missed the DC
output by 0.3 to 10 mV at the other five; with the ground at v_x every point converges
directly and the DC output came within 0.32 mV of the fixture's at all 45 points
(tests/test_acnet.py compares the two references). A run that reaches ngspice's last op
fallback fails.

Strict like iftrip.bench: the kit's corners are checked before any run; ngspice's exit
code and its log's error patterns; every expected output line parsed (one op line, one
line per spot frequency, every point of the grid file), never a zero in place of a
missing value; one run folder per point (build/runs/acnet_<mos>_<cap>_<T>C, made by
iftrip.kit.prepare_run_folder: one thread per ngspice run), at most ``--jobs`` ngspice
runs at a time. The corner set of the analysis must equal the specification's: MOS
corners x (specification temperatures plus 27 C, the models' nominal temperature) x CAP
corners; a missing, extra or duplicated corner fails before any run.

Output (``--out``): per point the bench's figures (both gmin runs, the DC output with the
flag whether it lies within the supply), the analysis' figures, the differences (the DC
output in volts and as the current i_err), the DC current check's figures (i_err, its
tolerance and their ratio), each check and pass/fail; the worst over corners; the
command, commit and wall time. Written in full at the end (an earlier file is removed first); the
exit status is non-zero if any point fails or cannot run.

Command line::

    python -m iftrip.acnet --spec spec/amplifier.yaml --lowfreq build/lowfreq/lowfreq.json \\
        --out build/lowfreq/acnet.json --jobs 3
"""

from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import math
import re
import shlex
import shutil
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from . import kit, netlist as nl, provenance, runfiles
from .bench import BenchError, render, run_ngspice
from .spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "benches" / "acnet.yaml"
TEMPLATE = "acnet.sp.j2"
SPEC = ROOT / "spec" / "amplifier.yaml"
LOWFREQ = ROOT / "build" / "lowfreq" / "lowfreq.json"
OUT = ROOT / "build" / "lowfreq" / "acnet.json"
RUN_ROOT = ROOT / "build" / "runs"
#: The models' nominal temperature (TNOM = 27 in the kit's model cards), run besides the
#: specification's temperatures.
NOMINAL_TEMP_C = 27.0
#: 20 log10(sqrt(2)): the -3 dB level below the passband.
DB_3 = 10.0 * math.log10(2.0)
#: ngspice's last operating-point fallback: with this loop it leaves a state that is not
#: the DC solution (see the module's docstring), so a run that reached it fails. (gmin or
#: source stepping that completes ends in a converged Newton solution, which the DC
#: current check then compares with the analysis.)
OP_FALLBACK_PATTERNS = (r"source stepping failed", r"transient op")
RUNS = ("main", "gmin_check")


class AcnetError(RuntimeError):
    """A bench point that did not complete, or an input that cannot be used."""


# --------------------------------------------------------------------------------------
# settings and inputs


def _num(x, where, positive=False):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise AcnetError(f"{where}: {x!r} is not a finite number")
    if positive and not x > 0:
        raise AcnetError(f"{where}: {x!r} must be positive")
    return float(x)


def load_settings(path=SETTINGS) -> dict:
    """benches/acnet.yaml, checked: every key present, every number finite and positive,
    ``tolerance.i_rel`` below 1 (at 1 or more an injected leakage missing altogether,
    which moves the pair's current by |i_dev|, would pass)."""
    path = Path(path)
    try:
        s = yaml.safe_load(path.read_text(encoding="utf-8"))
    except (OSError, yaml.YAMLError) as e:
        raise AcnetError(f"{path}: cannot read the settings: {e}") from None
    try:
        for k in ("amp_gain", "gmin", "gmin_check", "timeout_s", "check_min_f_low_hz"):
            _num(s[k], f"{path}: {k}", positive=True)
        ac, tol = s["ac"], s["tolerance"]
        for k in ("fmin_hz", "fmax_hz", "margin_decades", "flat_db"):
            _num(ac[k], f"{path}: ac.{k}", positive=True)
        for k in ("i_rel", "i_abs_a", "f_low_rel", "gain_db", "gmin_v_out_v", "gmin_f_low_rel", "gmin_gain_db"):
            _num(tol[k], f"{path}: tolerance.{k}", positive=True)
        if not tol["i_rel"] < 1:
            raise AcnetError(f"{path}: tolerance.i_rel must lie below 1, got {tol['i_rel']!r}")
        n = ac["points_per_decade"]
        spots = [_num(f, f"{path}: ac.spot_hz", positive=True) for f in ac["spot_hz"]]
    except (KeyError, TypeError) as e:
        raise AcnetError(f"{path}: missing or malformed setting: {e}") from None
    if not isinstance(n, int) or isinstance(n, bool) or n < 10:
        raise AcnetError(f"{path}: ac.points_per_decade must be an integer >= 10, got {n!r}")
    if not ac["fmax_hz"] > ac["fmin_hz"] * 10 ** (2 * ac["margin_decades"]):
        raise AcnetError(f"{path}: the AC grid is narrower than its two margins")
    if not spots or len(set(spots)) != len(spots):
        raise AcnetError(f"{path}: ac.spot_hz must list distinct frequencies")
    if not isinstance(s.get("options"), str):
        raise AcnetError(f"{path}: options must be a string (empty for ngspice's defaults)")
    if s["gmin_check"] == s["gmin"]:
        raise AcnetError(f"{path}: gmin_check must differ from gmin")
    return s


def fmt_temp(t: float) -> str:
    return str(int(t)) if float(t).is_integer() else f"{t:g}"


def spot_key(f: float) -> str:
    """Key of a spot frequency in the analysis' gain_db: 0.5 -> "0.5", 5 -> "5"."""
    return f"{f:g}"


@dataclass(frozen=True)
class Point:
    """One bench point: a MOS corner and temperature of the analysis, with one CAP corner."""
    mos: str
    cap: str
    temp_c: float
    corner_id: str             # the analysis' corner id ("tt/27C")
    v_out_cm: float
    op_exists: bool
    v_x: float
    i_dev_a: float
    v_pr: float
    g_pr_s: float
    cin_f: float
    cf_f: float
    f_low_hz: float
    gain_db: dict = field(default_factory=dict)
    pr_nodes: tuple = ()        # the chain's internal node voltages at the operating point, in chain order

    @property
    def id(self) -> str:
        return f"{self.mos}/{self.cap}/{fmt_temp(self.temp_c)}C"

    @property
    def passband_db(self) -> float:
        """The analysis' passband gain: 20 log10(cin / cf)."""
        return 20.0 * math.log10(self.cin_f / self.cf_f)


def expected_corners(spec) -> tuple[set, list[str]]:
    """(MOS corner, temperature) pairs and CAP corners the analysis must hold: the
    specification's MOS corners x (its temperatures plus the nominal 27 C), and its CAP
    corners."""
    temps = sorted({float(t) for t in spec.temperatures_c} | {NOMINAL_TEMP_C})
    return {(m, t) for m in spec.mos for t in temps}, list(spec.cap)


def load_lowfreq(path, spec, spots) -> tuple[dict, list[Point]]:
    """Read the analysis' file strictly; returns its (commit, command) and the points.

    Every field of the interface must be present with the right type, every number
    finite (g_pr_s, cin_f, cf_f, f_low_hz positive); the corner set must equal the
    specification's (:func:`expected_corners`), each corner once, each with exactly the
    specification's CAP corners, each CAP corner with exactly the spot frequencies'
    gains."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, ValueError) as e:
        raise AcnetError(f"{path}: cannot read the analysis' file: {e}") from None
    if not isinstance(data, dict):
        raise AcnetError(f"{path}: not a JSON object")
    for k in ("commit", "command", "corners", "pseudo_resistor"):
        if k not in data:
            raise AcnetError(f"{path}: no {k!r}")
    try:
        chain_nodes = [str(n) for n in data["pseudo_resistor"]["nodes"]]
        pairs = int(data["pseudo_resistor"]["pairs"])
    except (KeyError, TypeError, ValueError):
        raise AcnetError(f"{path}: pseudo_resistor lacks its nodes and pairs") from None
    if len(chain_nodes) != 2 * pairs - 1:
        raise AcnetError(f"{path}: {len(chain_nodes)} chain nodes for {pairs} pairs")
    if not isinstance(data["corners"], list) or not data["corners"]:
        raise AcnetError(f"{path}: 'corners' must be a non-empty list")
    want_mt, want_caps = expected_corners(spec)
    keys = [spot_key(f) for f in spots]
    seen, points = set(), []
    for n, c in enumerate(data["corners"]):
        where = f"{path}: corners[{n}]"
        try:
            mos, temp = c["mos"], _num(c["temp_c"], f"{where}.temp_c")
            if not isinstance(mos, str):
                raise AcnetError(f"{where}.mos: {mos!r} is not a name")
            where = f"{path}: corner {c.get('id', n)!r}"
            cid = c["id"]
            if cid != f"{mos}/{fmt_temp(temp)}C":
                raise AcnetError(f"{where}: id {cid!r} does not match mos {mos!r} and temp_c {temp:g}")
            if (mos, temp) in seen:
                raise AcnetError(f"{where}: corner listed twice")
            seen.add((mos, temp))
            v_out_cm = _num(c["v_out_cm"], f"{where}.v_out_cm")
            op = c["op"]
            if not isinstance(op["exists"], bool):
                raise AcnetError(f"{where}.op.exists: {op['exists']!r} is not true or false")
            v_x = _num(op["v_x"], f"{where}.op.v_x")
            i_dev = _num(op["i_dev_a"], f"{where}.op.i_dev_a")
            v_pr = _num(op["v_pr"], f"{where}.op.v_pr")
            g_pr = _num(op["g_pr_s"], f"{where}.op.g_pr_s")
            if g_pr < 0:
                raise AcnetError(f"{where}.op.g_pr_s: {g_pr!r} is negative")
            pn = op["pr_nodes"]
            if not isinstance(pn, dict) or list(pn) != list(chain_nodes):
                raise AcnetError(f"{where}.op.pr_nodes: not the chain's nodes {list(chain_nodes)}")
            pr_nodes = tuple(_num(pn[n], f"{where}.op.pr_nodes.{n}") for n in chain_nodes)
            caps = c["cap"]
            if not isinstance(caps, dict) or sorted(caps) != sorted(want_caps):
                raise AcnetError(f"{where}: CAP corners {sorted(caps) if isinstance(caps, dict) else caps!r} "
                                 f"are not the specification's {sorted(want_caps)}")
            for cap in want_caps:
                a = caps[cap]
                w = f"{where}.cap.{cap}"
                g = a["gain_db"]
                if not isinstance(g, dict) or sorted(g) != sorted(keys):
                    raise AcnetError(f"{w}.gain_db: keys {sorted(g) if isinstance(g, dict) else g!r} are not "
                                     f"the bench's spot frequencies {keys}")
                points.append(Point(
                    mos=mos, cap=cap, temp_c=temp, corner_id=cid, v_out_cm=v_out_cm, op_exists=op["exists"],
                    v_x=v_x, i_dev_a=i_dev, v_pr=v_pr, g_pr_s=g_pr, pr_nodes=pr_nodes,
                    cin_f=_num(a["cin_f"], f"{w}.cin_f", positive=True),
                    cf_f=_num(a["cf_f"], f"{w}.cf_f", positive=True),
                    f_low_hz=_num(a["f_low_hz"], f"{w}.f_low_hz"),
                    gain_db={k: _num(g[k], f"{w}.gain_db.{k}") for k in keys}))
        except (KeyError, TypeError) as e:
            raise AcnetError(f"{where}: missing or malformed field {e}") from None
    if seen != want_mt:
        missing = sorted(want_mt - seen)
        extra = sorted(seen - want_mt)
        raise AcnetError(f"{path}: the analysis' corners differ from the specification's "
                         f"(missing {[f'{m}/{fmt_temp(t)}C' for m, t in missing]}, "
                         f"extra {[f'{m}/{fmt_temp(t)}C' for m, t in extra]})")
    return {"commit": data["commit"], "command": data["command"]}, points


# --------------------------------------------------------------------------------------
# one run


def grid(settings) -> np.ndarray:
    """The frequencies ngspice's ``ac dec N fmin fmax`` gives: fmin * 10^(k/N) up to fmax."""
    ac = settings["ac"]
    n = ac["points_per_decade"]
    count = int(math.floor(n * math.log10(ac["fmax_hz"] / ac["fmin_hz"]) + 1e-9)) + 1
    return ac["fmin_hz"] * 10.0 ** (np.arange(count) / n)


def render_deck(pt: Point, params: dict, settings: dict, vdd: float, gmin: float, grid_file: str,
                title: str, pres_w=None, nf: int = 1, i_dev=None, ground_at_v_x: bool = True) -> str:
    """The bench deck of one point. ``pres_w`` (um), ``nf`` (Cf multiplier), ``i_dev``
    (A, into X) and ``ground_at_v_x`` override the block's pseudo-resistor width, Cf = 1
    unit, the analysis' leakage and the bench's reference (False: ngspice's ground at the
    block's VSS, as in the block's own netlist): copy decks for the tests, never used by
    the command."""
    ac = settings["ac"]
    pr = params["pres"]
    if len(pt.pr_nodes) != 2 * int(pr["pairs"]) - 1:
        raise AcnetError(f"{pt.id}: the analysis gives {len(pt.pr_nodes)} chain nodes; a chain of "
                         f"{pr['pairs']} pairs has {2 * int(pr['pairs']) - 1}")
    x_level = 0.0 if ground_at_v_x else pt.v_x
    return render(TEMPLATE, title=title, mos=pt.mos, cap=pt.cap, temp=fmt_temp(pt.temp_c),
                  gmin=f"{gmin:.6g}", options=settings["options"], v_x_abs=f"{pt.v_x:.9g}",
                  ground_at_v_x=ground_at_v_x, x_level=f"{x_level:.9g}",
                  vdd_rel=f"{vdd - pt.v_x + x_level:.9g}",
                  cunit=params["cunit"], nin=params["nin"], nf=nf,
                  pres_w=pr["w"] if pres_w is None else pres_w, pres_l=pr["l"], pairs=int(pr["pairs"]),
                  nodeset=[f"{v - pt.v_x + x_level:.9g}" for v in pt.pr_nodes],
                  i_dev=f"{pt.i_dev_a if i_dev is None else i_dev:.10g}",
                  amp_gain=f"{settings['amp_gain']:.6g}",
                  points_per_decade=ac["points_per_decade"], fmin=f"{ac['fmin_hz']:.6g}",
                  fmax=f"{ac['fmax_hz']:.6g}", grid_file=grid_file,
                  spot_hz=[f"{f:g}" for f in ac["spot_hz"]])


def _float(s: str, what: str, where: str) -> float:
    return runfiles.finite_float(s, what, where, AcnetError)


def parse_log(log: str, spots, where: str) -> tuple[dict, dict]:
    """The op line and the spot lines of one run's log.

    Exactly one ``acnet_op: v_out=.. v_x=.. v_rmp=..`` line, and for each spot frequency
    exactly one ``acnet_spot: n=1 f=.. db=..`` line, in order, from a one-point run whose
    frequency is the one asked for; any other count, an empty or unreadable value fails
    (never a zero)."""
    ops = re.findall(r"^acnet_op:(.*)$", log, re.M)
    if len(ops) != 1:
        raise AcnetError(f"{where}: {len(ops)} op lines in the log (one expected)")
    m = re.fullmatch(r"\s*v_out=(\S*) v_x=(\S*) v_rmp=(\S*)\s*", ops[0])
    if not m:
        raise AcnetError(f"{where}: unparsed op line {ops[0]!r}")
    op = {k: _float(m.group(i + 1), k, where) for i, k in enumerate(("v_out", "v_x", "v_rmp"))}
    lines = re.findall(r"^acnet_spot:(.*)$", log, re.M)
    if len(lines) != len(spots):
        raise AcnetError(f"{where}: {len(lines)} spot lines in the log ({len(spots)} expected)")
    gains = {}
    for f, line in zip(spots, lines):
        m = re.fullmatch(r"\s*n=(\S*) f=(\S*) db=(\S*)\s*", line)
        if not m:
            raise AcnetError(f"{where}: unparsed spot line {line!r}")
        if _float(m.group(1), "spot point count", where) != 1:
            raise AcnetError(f"{where}: spot run at {f:g} Hz gave {m.group(1)} points (one expected)")
        fv = _float(m.group(2), "spot frequency", where)
        if not abs(fv - f) <= 1e-9 * f:
            raise AcnetError(f"{where}: spot line at {fv:g} Hz where {f:g} Hz was asked for")
        gains[spot_key(f)] = _float(m.group(3), f"gain at {f:g} Hz", where)
    return op, gains


def read_grid(path: Path, settings: dict) -> tuple[np.ndarray, np.ndarray]:
    """The AC grid file (ngspice ``wrdata``: frequency and gain in dB a line): every line
    two finite numbers, the frequencies exactly the grid's (relative 1e-6), nothing
    missing or extra."""
    path = Path(path)
    want = grid(settings)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise AcnetError(f"{path}: cannot read the AC grid file: {e}") from None
    rows = [ln for ln in text.splitlines() if ln.strip()]
    if len(rows) != len(want):
        raise AcnetError(f"{path}: {len(rows)} lines in the AC grid file ({len(want)} expected)")
    f = np.empty(len(rows))
    db = np.empty(len(rows))
    for k, ln in enumerate(rows):
        parts = ln.split()
        if len(parts) != 2:
            raise AcnetError(f"{path}: line {k + 1} unparsed: {ln!r}")
        f[k] = _float(parts[0], f"frequency on line {k + 1}", str(path))
        db[k] = _float(parts[1], f"gain on line {k + 1}", str(path))
    if not np.all(np.abs(f / want - 1) <= 1e-6):
        k = int(np.argmax(np.abs(f / want - 1)))
        raise AcnetError(f"{path}: line {k + 1} at {f[k]:g} Hz, not the grid's {want[k]:g} Hz")
    return f, db


def grid_figures(f, db, settings: dict, where: str) -> dict:
    """Passband gain and lower -3 dB frequency from the AC grid.

    Passband: the gain at the top of the grid; the gain over the grid's last decade
    must stay within ``ac.flat_db`` (the grid reaches the flat part). The pseudo-resistor's
    middle node makes the gain peak a little between f_low and the passband (its
    capacitance to the body shunts the pair's conductance, which then acts as an
    inductance across Cf): recorded as ``peak_db`` above the passband at ``f_peak_hz``.
    f_low: the one upward crossing of passband - 3.01 dB, interpolated linearly in
    (log10 f, dB); every point below it under the level, every point above it at or over
    it (else the crossing is ambiguous), and the crossing at least ``ac.margin_decades``
    inside the grid at both ends."""
    ac = settings["ac"]
    f, db = np.asarray(f, float), np.asarray(db, float)
    if len(f) < 3 or len(f) != len(db) or not np.all(np.isfinite(db)):
        raise AcnetError(f"{where}: AC grid unusable ({len(f)} points)")
    pb = float(db[-1])
    top = db[f >= f[-1] / 10.0]
    if not float(top.max() - top.min()) <= ac["flat_db"]:
        raise AcnetError(f"{where}: the grid does not reach the passband (the gain moves by "
                         f"{top.max() - top.min():.4f} dB over its last decade)")
    thr = pb - DB_3
    above = db >= thr
    k = int(np.argmax(above))
    if k == 0:
        raise AcnetError(f"{where}: the gain at the grid's first point {f[0]:g} Hz is within 3 dB of the "
                         "passband: f_low lies below the grid")
    if not np.all(above[k:]):
        raise AcnetError(f"{where}: the gain crosses the -3 dB level more than once")
    x0, x1 = math.log10(f[k - 1]), math.log10(f[k])
    lf = x0 + (thr - db[k - 1]) * (x1 - x0) / (db[k] - db[k - 1])
    f_low = 10.0 ** lf
    m = 10.0 ** ac["margin_decades"]
    if not (f[0] * m <= f_low <= f[-1] / m):
        raise AcnetError(f"{where}: f_low {f_low:.4g} Hz lies within {ac['margin_decades']:g} decade(s) of "
                         f"the grid's end ({f[0]:g}-{f[-1]:g} Hz)")
    return {"passband_db": pb, "f_low_hz": f_low, "peak_db": float(db.max()) - pb,
            "f_peak_hz": float(f[int(np.argmax(db))])}


def run_folder(run_root, pt: Point, tag: str = "") -> Path:
    """One folder per point: build/runs/acnet_<mos>_<cap>_<T>C (``tag`` for tests' copy decks)."""
    return Path(run_root) / f"acnet_{tag + '_' if tag else ''}{pt.mos}_{pt.cap}_{fmt_temp(pt.temp_c)}C"


def run_point(pt: Point, run_root, params: dict, settings: dict, vdd: float, tag: str = "",
              runs=RUNS, **overrides) -> dict:
    """Run one point: the main run at ``gmin`` and the check run at ``gmin_check`` (or
    only those named in ``runs``), in a fresh run folder. Returns per run the absolute
    DC output, the middle node, f_low, the passband gain and the spot gains; raises
    AcnetError or BenchError when a run fails or cannot be read."""
    folder = run_folder(run_root, pt, tag)
    if folder.exists():
        shutil.rmtree(folder)
    env = kit.prepare_run_folder(folder)
    spots = settings["ac"]["spot_hz"]
    out = {"run_folder": str(folder)}
    for name in runs:
        gmin = settings["gmin"] if name == "main" else settings["gmin_check"]
        deck = f"acnet_{name}.sp"
        gfile = f"acnet_{name}_grid.txt"
        text = render_deck(pt, params, settings, vdd, gmin, gfile,
                           title=f"acnet {pt.id} {name} gmin={gmin:g}"
                                 + (f" copy deck {overrides}" if overrides else ""), **overrides)
        (folder / deck).write_text(text, encoding="utf-8")
        t0 = time.time()
        log, _ = run_ngspice(folder, deck, env, settings["timeout_s"])
        for pat in OP_FALLBACK_PATTERNS:
            mm = re.search(pat, log, re.I)
            if mm:
                line = log[max(0, log.rfind("\n", 0, mm.start()) + 1):log.find("\n", mm.end())]
                raise AcnetError(f"{folder}/{deck}: ngspice's operating point needed a fallback: {line.strip()}")
        where = f"{folder}/{deck}"
        op, gains = parse_log(log, spots, where)
        # printed voltages are relative to ngspice's ground, which sits at v_x (or at VSS
        # in a test's copy deck with ground_at_v_x=False)
        shift = pt.v_x if overrides.get("ground_at_v_x", True) else 0.0
        # the virtual ground: X within 1e-5 V of v_x (the amplifier's error is |v_out| / gain)
        if not abs(op["v_x"] + shift - pt.v_x) <= 1e-5:
            raise AcnetError(f"{where}: the amplifier did not hold X at v_x "
                             f"(X {op['v_x'] + shift - pt.v_x:+.3g} V from it)")
        f, db = read_grid(folder / gfile, settings)
        fig = grid_figures(f, db, settings, where)
        out[name] = {"gmin": gmin, "v_out_dc_v": shift + op["v_out"], "v_rmp_dc_v": shift + op["v_rmp"],
                     "v_x_dc_v": shift + op["v_x"], "f_low_hz": fig["f_low_hz"],
                     "passband_db": fig["passband_db"], "peak_db": fig["peak_db"], "f_peak_hz": fig["f_peak_hz"],
                     "gain_db": gains, "wall_s": round(time.time() - t0, 2)}
    return out


# --------------------------------------------------------------------------------------
# comparison


def dc_current_tolerance(pt: Point, tol: dict) -> float:
    """The DC current check's tolerance at a point: max(i_rel |i_dev|, i_abs_a), in A."""
    return max(tol["i_rel"] * abs(pt.i_dev_a), tol["i_abs_a"])


def compare(bench: dict, pt: Point, tol: dict) -> dict:
    """Bench figures against the analysis'. Differences are bench minus analysis (f_low
    relative to the analysis'); each check passes when its difference is within its
    tolerance, inclusive; a non-finite figure fails.

    The DC output is judged in current (check ``dc_current``): i_err = g_pr (v_out -
    v_out_cm), with the analysis' conductance g_pr, against :func:`dc_current_tolerance`.
    The voltage difference itself is returned for the record (``diff.v_out_dc_v``), and
    ``dc_current`` holds i_err, its tolerance and their ratio."""
    def ok(d, t):
        return bool(math.isfinite(d) and abs(d) <= t)
    d_v = bench["v_out_dc_v"] - pt.v_out_cm
    i_err = pt.g_pr_s * d_v
    i_tol = dc_current_tolerance(pt, tol)
    d_f = bench["f_low_hz"] / pt.f_low_hz - 1.0
    d_pb = bench["passband_db"] - pt.passband_db
    d_g = {k: bench["gain_db"][k] - pt.gain_db[k] for k in pt.gain_db}
    checks = {"dc_current": ok(i_err, i_tol), "f_low": ok(d_f, tol["f_low_rel"]),
              "passband": ok(d_pb, tol["gain_db"])}
    checks.update({f"gain_{k}Hz": ok(v, tol["gain_db"]) for k, v in d_g.items()})
    return {"diff": {"v_out_dc_v": d_v, "i_err_a": i_err, "f_low_rel": d_f, "passband_db": d_pb, "gain_db": d_g},
            "dc_current": {"g_pr_s": pt.g_pr_s, "i_dev_a": pt.i_dev_a, "i_err_a": i_err, "i_tol_a": i_tol,
                           "i_err_over_tol": abs(i_err) / i_tol if math.isfinite(i_err) else math.inf},
            "checks": checks, "pass": all(checks.values())}


def compare_gmin(a: dict, b: dict, tol: dict) -> dict:
    """The gmin_check run against the main run: must not move."""
    d_v = b["v_out_dc_v"] - a["v_out_dc_v"]
    d_f = b["f_low_hz"] / a["f_low_hz"] - 1.0
    d_g = max([abs(b["passband_db"] - a["passband_db"])]
              + [abs(b["gain_db"][k] - a["gain_db"][k]) for k in a["gain_db"]])
    checks = {"v_out_dc": bool(abs(d_v) <= tol["gmin_v_out_v"]), "f_low": bool(abs(d_f) <= tol["gmin_f_low_rel"]),
              "gains": bool(d_g <= tol["gmin_gain_db"])}
    return {"gmin": [a["gmin"], b["gmin"]], "diff": {"v_out_dc_v": d_v, "f_low_rel": d_f, "gain_db_max_abs": d_g},
            "checks": checks, "pass": all(checks.values())}


def highest(values: dict) -> tuple[str, float]:
    """(key, value) of the greatest value; ties keep the first in order."""
    if not values:
        raise AcnetError("no values to take the highest of")
    best = None
    for k, v in values.items():
        if best is None or v > best[1]:
            best = (k, v)
    return best


def largest_abs(values: dict) -> tuple[str, float]:
    """(key, value) of the value farthest from zero, sign kept; ties keep the first."""
    if not values:
        raise AcnetError("no values to take the largest of")
    best = None
    for k, v in values.items():
        if best is None or abs(v) > abs(best[1]):
            best = (k, v)
    return best


def summary(points: list[dict]) -> dict:
    """Worst over the points that ran: the highest f_low (bench and analysis: the least
    margin below the band's lower edge), the largest differences (the DC output's in volts
    for the record, and in current, i_err), and the highest ratio of |i_err| to its
    tolerance (the DC current check's least margin)."""
    ran = [p for p in points if p.get("bench")]
    if not ran:
        return {}
    fb = {p["id"]: p["bench"]["f_low_hz"] for p in ran}
    fa = {p["id"]: p["analysis"]["f_low_hz"] for p in ran}
    dv = {p["id"]: p["diff"]["v_out_dc_v"] for p in ran}
    di = {p["id"]: p["diff"]["i_err_a"] for p in ran}
    ri = {p["id"]: p["dc_current"]["i_err_over_tol"] for p in ran}
    df = {p["id"]: p["diff"]["f_low_rel"] for p in ran}
    dg = {}
    for p in ran:
        dg[f"{p['id']} passband"] = p["diff"]["passband_db"]
        for k, v in p["diff"]["gain_db"].items():
            dg[f"{p['id']} {k} Hz"] = v
    out = {}
    for name, (k, v) in (("f_low_highest_bench_hz", highest(fb)), ("f_low_highest_analysis_hz", highest(fa)),
                         ("v_out_dc_diff_largest_v", largest_abs(dv)), ("i_err_largest_a", largest_abs(di)),
                         ("i_err_over_tol_highest", highest(ri)), ("f_low_rel_diff_largest", largest_abs(df)),
                         ("gain_diff_largest_db", largest_abs(dg))):
        out[name] = {"at": k, "value": v}
    return out


# --------------------------------------------------------------------------------------
# all points


_LOCK = threading.Lock()


def progress(msg: str) -> None:
    with _LOCK:
        sys.stderr.write(f"acnet: {msg}\n")
        sys.stderr.flush()


def command_line() -> str:
    if sys.argv and sys.argv[0].endswith("acnet.py"):
        return " ".join(["python -m iftrip.acnet", *(shlex.quote(a) for a in sys.argv[1:])])
    return "iftrip.acnet.run_all (called from Python: " + " ".join(shlex.quote(a) for a in sys.argv) + ")"


def point_record(pt: Point) -> dict:
    return {"id": pt.id, "mos": pt.mos, "cap": pt.cap, "temp_c": pt.temp_c, "analysis_corner": pt.corner_id,
            "op_exists": pt.op_exists, "v_x": pt.v_x, "i_dev_a": pt.i_dev_a, "v_out_cm": pt.v_out_cm,
            "analysis": {"v_pr": pt.v_pr, "g_pr_s": pt.g_pr_s, "cin_f": pt.cin_f, "cf_f": pt.cf_f,
                         "f_low_hz": pt.f_low_hz, "passband_db": pt.passband_db, "gain_db": dict(pt.gain_db)}}


def evaluate(pt: Point, res: dict, settings: dict, vdd: float | None = None) -> dict:
    """The output record of one point from its runs. With ``vdd``, the record also says
    whether the bench's DC output lies within the supply (the ideal amplifier has no
    rails: an output outside it means the pseudo-resistor cannot carry the injected
    leakage at any output the block could reach); recorded, not judged (the verdict on
    the DC output is the current check of :func:`compare`)."""
    rec = point_record(pt)
    main = res["main"]
    rec["run_folder"] = res["run_folder"]
    rec["bench"] = {k: main[k] for k in ("v_out_dc_v", "v_rmp_dc_v", "v_x_dc_v", "f_low_hz", "passband_db",
                                          "peak_db", "f_peak_hz", "gain_db", "gmin", "wall_s")}
    if vdd is not None:
        rec["bench"]["v_out_in_supply"] = bool(0.0 <= main["v_out_dc_v"] <= vdd)
    cmp_ = compare(main, pt, settings["tolerance"])
    rec["diff"], rec["dc_current"], rec["checks"] = cmp_["diff"], cmp_["dc_current"], cmp_["checks"]
    if "gmin_check" in res:
        g = compare_gmin(main, res["gmin_check"], settings["tolerance"])
        rec["bench_gmin_check"] = {k: res["gmin_check"][k] for k in rec["bench"] if k in res["gmin_check"]}
        rec["gmin_comparison"] = g
        rec["checks"]["gmin"] = g["pass"]
    rec["pass"] = all(rec["checks"].values())
    rec["error"] = None
    return rec


def run_all(spec_path=SPEC, lowfreq_path=LOWFREQ, out=OUT, jobs=1, run_root=RUN_ROOT,
            settings_path=SETTINGS, params_path=nl.PARAMS_FILE) -> dict:
    """Run every point of the analysis and write ``out``; returns the data.

    Before any run: the earlier ``out`` is removed, the settings, the specification, the
    parameters and the analysis' file are read (the corner sets must agree), the device
    sizes are checked against the model's range and every corner against the kit's
    libraries."""
    t_start = time.time()
    out = Path(out)
    for stale in (out, out.with_suffix(out.suffix + ".part")):
        if stale.exists():
            stale.unlink()
    settings = load_settings(settings_path)
    if not (isinstance(jobs, int) and jobs >= 1):
        raise AcnetError(f"--jobs {jobs}: at least one ngspice run at a time")
    try:
        spec = load_spec(spec_path)
    except (SpecError, OSError) as e:
        raise AcnetError(f"cannot read the specification {spec_path}: {e}") from None
    vdd = float(spec.block["supply_v"])
    params = nl.load_params(params_path)
    kit.check_device_size("sg13_lv_pmos", f"{params['pres']['w']}u", f"{params['pres']['l']}u")
    meta, points = load_lowfreq(lowfreq_path, spec, settings["ac"]["spot_hz"])
    for pt in points:
        kit.check_corner(mos=pt.mos, cap=pt.cap)

    def one(pt):
        if pt.g_pr_s <= 0 or pt.f_low_hz < settings["check_min_f_low_hz"]:
            # the analysis' lower corner lies below the band's edge (or its chain conductance is
            # not resolved): ngspice's own operating point of the chain is not trusted there
            # (benches/acnet.yaml, check_min_f_low_hz); recorded as not decided, in the unmet list
            why = ("the analysis' pseudo-resistor conductance is below its resolution (0 S)" if pt.g_pr_s <= 0
                   else f"the analysis' lower corner {pt.f_low_hz:.3g} Hz lies below "
                        f"{settings['check_min_f_low_hz']:g} Hz, where ngspice's operating point of the chain "
                        "is not trusted")
            progress(f"not run {pt.id}: {why}")
            rec = point_record(pt)
            rec["pass"] = None
            rec["error"] = None
            rec["not_decided"] = why
            return rec
        progress(f"start {pt.id}")
        t0 = time.time()
        try:
            res = run_point(pt, run_root, params, settings, vdd)
        except (AcnetError, BenchError, kit.KitError) as e:
            progress(f"end {pt.id}: FAIL (cannot run) after {time.time() - t0:.1f} s: {str(e)[:300]}")
            rec = point_record(pt)
            rec["run_folder"] = str(run_folder(run_root, pt))
            rec["pass"] = False
            rec["error"] = str(e)
            return rec
        rec = evaluate(pt, res, settings, vdd)
        b = rec["bench"]
        bad = [k for k, v in rec["checks"].items() if not v]
        progress(f"end {pt.id}: {'pass' if rec['pass'] else 'FAIL ' + ','.join(bad)} after {time.time() - t0:.1f} s "
                 f"(f_low {b['f_low_hz']:.4g} Hz vs {pt.f_low_hz:.4g}, DC out {b['v_out_dc_v'] * 1e3:.2f} mV vs "
                 f"{pt.v_out_cm * 1e3:.2f}, i_err {rec['diff']['i_err_a']:+.3g} A, tolerance "
                 f"{rec['dc_current']['i_tol_a']:.3g} A)")
        return rec

    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        recs = list(ex.map(one, points))
    failed = [r["id"] for r in recs if r["pass"] is False]
    undecided = [r["id"] for r in recs if r["pass"] is None]
    data = {
        "command": command_line(), "commit": provenance.commit(),
        "spec": str(spec_path), "lowfreq": str(lowfreq_path), "lowfreq_commit": meta["commit"],
        "lowfreq_command": meta["command"], "settings_file": str(settings_path),
        "network": "one half-circuit (XP side): Cin XP-INP, Cf XP-OUTN, the pseudo-resistor chain across Cf; "
                   "ideal VCVS amplifier, virtual ground at v_x; i_dev injected into XP",
        "sizes": {"cunit_um": params["cunit"], "nin": params["nin"], "pres_w_um": params["pres"]["w"],
                  "pres_l_um": params["pres"]["l"], "pres_pairs": params["pres"]["pairs"]},
        "vdd": vdd, "settings": settings,
        "points": recs, "summary": summary(recs),
        "n_points": len(recs), "n_failed": len(failed), "failed": failed, "pass": not failed,
        "n_not_decided": len(undecided), "not_decided": undecided,
        "wall_s": round(time.time() - t_start, 1),
    }
    runfiles.write_json_atomic(out, data)
    return data


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="AC bench of the feedback network alone (check of iftrip.lowfreq)")
    ap.add_argument("--spec", default=str(SPEC), help="the specification file (corners, supply)")
    ap.add_argument("--lowfreq", default=str(LOWFREQ), help="the analysis' file (iftrip.lowfreq)")
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--run-root", default=str(RUN_ROOT))
    ap.add_argument("--settings", default=str(SETTINGS))
    ap.add_argument("--params", default=str(nl.PARAMS_FILE), help="the design's sizes (design/params.yaml)")
    a = ap.parse_args(argv)
    try:
        data = run_all(a.spec, a.lowfreq, a.out, a.jobs, a.run_root, a.settings, a.params)
    except (AcnetError, kit.KitError, nl.NetlistError) as e:
        print(f"acnet: ERROR before any run: {e}", file=sys.stderr)
        return 1
    for p in data["points"]:
        if p.get("bench"):
            b, d = p["bench"], p["diff"]
            print(f"acnet: {p['id']}: {'pass' if p['pass'] else 'FAIL'}: DC out {b['v_out_dc_v'] * 1e3:.3f} mV "
                  f"({d['v_out_dc_v'] * 1e3:+.3f}; i_err {d['i_err_a']:+.3g} A, tolerance "
                  f"{p['dc_current']['i_tol_a']:.3g} A), f_low {b['f_low_hz']:.4g} Hz ({d['f_low_rel'] * 100:+.1f} %), "
                  f"passband {b['passband_db']:.3f} dB ({d['passband_db']:+.3f}), "
                  + ", ".join(f"{k} Hz {v:.3f} dB ({d['gain_db'][k]:+.3f})" for k, v in b["gain_db"].items()))
        elif p["pass"] is None:
            print(f"acnet: {p['id']}: NOT DECIDED: {p['not_decided']}")
        else:
            print(f"acnet: {p['id']}: FAIL: {p['error']}", file=sys.stderr)
    print(f"acnet: {data['n_points'] - data['n_failed'] - data['n_not_decided']} of {data['n_points']} points pass, "
          f"{data['n_failed']} fail, {data['n_not_decided']} not decided; wrote {a.out} ({data['wall_s']} s)")
    return 0 if data["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
