"""AC bench of the feedback network alone: the independent check of iftrip.lowfreq.

The analysis (iftrip/lowfreq.py -> build/lowfreq/lowfreq.json) finds, from DC runs, the
input node's operating point v_x (where the leakage i_dev of the OTA's devices into XP is
carried by the pseudo-resistor chain to the output common mode v_out_cm), the chain's DC
solution (its internal nodes' voltages) and its small-signal conductance there, and from
it the lower -3 dB frequency and the gains at 0.5, 5 and 100 Hz of
H = -s Cin / (s Cf + G_pr). Where the chain's current differences are below the analysis'
resolution the conductance is no figure but an upper bound (``g_pr_max_s``): f_low is
then only bounded (``f_low_max_hz``) and each gain a range (``gain_range_db``, from the
bound up to the ideal passband). This bench decides EVERY point of the analysis (MOS
corners x temperatures x CAP corners); none is left undecided.

The network: ONE HALF-CIRCUIT, the XP side of the block (Cin = cap_cmim w = l = cunit,
m = nin, from IN to X; Cf = cap_cmim m = 1 from X to OUT; the chain of pres.pairs
back-to-back diode-connected PMOS pairs across Cf, bodies at VDD), the kit's real devices
at the block's sizes (design/params.yaml, read with iftrip.netlist.load_params), the kit's
libraries at the corner (.lib cornerMOSlv.lib mos_<mos>, .lib cornerCAP.lib <cap>, .temp)
and the kit's own PSP 103 build. The XN side is the same network; with an ideal amplifier
the differential gain equals the half-circuit's. It is closed by an IDEAL amplifier (a
VCVS of gain ``amp_gain``) whose virtual ground holds X at v_x; the analysis' i_dev is
injected into X as a DC current source.

Two methods (benches/templates/acnet.sp.j2):

- "feed", at EVERY point: no .nodeset; every internal node of the chain (deck names RM0,
  RJ1, RM1, ..., in the order of the analysis' ``pseudo_resistor.nodes``) and X are held
  at the analysis' DC solution through a DC feed, a voltage source in series with an
  inductor of ``feed_l_h``, and the amplifier's output is offset to v_out_cm (VOB,
  EAMP OUT OB REF X). At DC the inductors are shorts, so ngspice solves no floating node
  and every node sits at the analysis' solution; in AC (from ``ac.fmin_hz``) they are
  opens (1 / (2 pi fmin L) = 1.6e-22 S at 1e-9 Hz with 1e30 H, below gmin), so the AC
  analysis is the real network linearised at the analysis' operating point. The feeds'
  currents (``$&i(VF..)``) are the analysis' KCL misses: at X the current the feed
  supplies, -(i_dev + the chain's current into X) as ngspice evaluates the devices; at
  the internal nodes the miss of the analysis' chain solution. This needs no operating
  point of the chain from ngspice;
- "op", besides, where the analysis' f_low is resolved and at least
  ``check_min_f_low_hz``: ngspice's own operating point of the chain (started at the
  analysis' solution by .nodeset), judged as before this method was added (the DC
  output as the current i_err = g_pr (v_out - v_out_cm), f_low and gains against the
  analysis' figures). Below that frequency, or where the analysis gives only a bound,
  ngspice's own operating point of the six-pair chain's femtoampere nodes is not trusted
  (it failed at tt/27C, source stepping, and moved the output millivolts off elsewhere).

Every method runs twice at a point: the main run at (``gmin``, ``feed_l_h``) and the
check run at (``gmin_check``, ``feed_l_check_h``): the check run changes gmin AND the
feeds' inductance together (the op method has no feeds: gmin only); the two must agree
within the ``tolerance.gmin_*`` figures (recorded, check ``check_run``).

Checks of the feed method (:func:`compare_feed`; each recorded with its figures, a
non-finite figure fails; tolerances in benches/acnet.yaml):

- ``dc_current``: |current at X| <= max(i_rel |i_dev|, i_abs_a);
- ``chain_nodes``: the largest |current| at the internal nodes within the same (node
  recorded);
- ``f_low`` (a unique upward crossing of passband - 3.01 dB on a fixed ``ac dec`` grid,
  interpolated in log f, a margin inside the grid's top): analysis resolved:
  |bench / analysis - 1| <= f_low_rel, and a bench crossing below its grid fails;
  analysis unresolved: the bench's f_low <= f_low_max_hz (1 + f_low_rel), or the
  bench's own crossing below its grid (then the bench records the bound grid bottom x
  10^margin, which must satisfy the same);
- ``passband`` (the gain at the grid's top, flat over its last decade) within gain_db of
  20 log10(cin / cf);
- ``gain_<k>Hz`` (one-point AC runs at exactly each spot frequency): inside
  [lo - gain_db, hi + gain_db + max(peak_db, 0)], [lo, hi] the analysis' gain_range_db
  and peak_db the bench's own peaking above its passband: the chain's node capacitances
  shunt its conductance, which then acts as an inductance across Cf, and the ideal
  formula has no such peaking. Differences are recorded as signed distances outside
  [lo, hi + max(peak_db, 0)] (0 inside).

A point passes only if every check of every method that ran passes. The command writes
``pass`` true only when every point ran and passed (``n_not_decided`` is kept in the file,
always 0) and exits 1 otherwise.

Measured on build/lowfreq/lowfreq.json (the six-pair design; analysis of 18 December 2026,
commit 9c1c8b2 with the resolved/bound interface; ``python -m iftrip.acnet --jobs 3``, 18
December 2026): all 45 points pass; the op method ran at ff/70C (the only corner the
analysis resolves), where the feed method reproduced it (f_low within 0.024 %, gains
within 0.002 dB); the largest current at X 1.1e-15 A (ff/70C, 0.05 of its tolerance), at
an internal node 1.04e-14 A (ff/70C, RJ2: 1.9 % of its i_dev, 0.46 of the tolerance); the
least margin 7.8e-16 A against the 1e-15 A floor (ff/27C, RJ2); the bench's f_low where
the analysis gives only its bound (0.74 to 0.91 Hz) between 1.3e-5 Hz (ss/cap_wcs/70C)
and 0.38 Hz (ff/cap_bcs/27C); peaking up to 0.41 dB (sf/cap_bcs/0C), spot gains up to
0.37 dB above the ideal passband (ff/cap_bcs/27C at 5 Hz); the feed method's check runs
moved nothing (every figure equal as printed), the op method's moved the DC output by
26 uV, f_low by 0.025 % and the gains by 0.002 dB (ff/70C).

Numerics: the bench's ground (ngspice's node 0) sits at v_x, and every source is given
relative to it (absolute = printed + v_x). The devices see only voltage differences, so
the physics does not change; the arithmetic does. A node's currents are summed from
conductance-times-voltage terms, so with the nodes near 0.25 V above ground a node's
KCL is resolved only in steps of one unit in the last place of 0.25 V (5.6e-17 V) times
the conductances at the node: a diode-connected PMOS's drain current at a forced 0.25 V
came out in steps of 5.55e-17 A, and the kit's cap_cmim holds a 55 mOhm (18 S) series
resistor, which makes the step at X about 1e-15 A, the pseudo-resistor's whole current.
With the ground at VSS (the block's reference) the op method's operating point needed
ngspice's last fallback ("source stepping failed", "Transient op", which left the middle
node near VDD, not the DC solution) at 10 of the 15 cap_typ corners of the one-pair
fixture and missed the DC output by 0.3 to 10 mV at the other five; with the ground at
v_x every point converges directly (tests/test_acnet.py compares the two references). A
run that reaches ngspice's last op fallback fails.

Strict like iftrip.bench: the kit's corners are checked before any run; ngspice's exit
code and its log's error patterns; every expected output line parsed (one op line, one
feeds' line naming X and every chain node in order, one line per spot frequency, every
point of the grid file), never a zero in place of a missing value; a feed run whose
output or first chain node does not print where it is held fails; one run folder per
point (build/runs/acnet_<mos>_<cap>_<T>C, made by iftrip.kit.prepare_run_folder: one
thread per ngspice run; the point's runs one after the other), at most ``--jobs`` ngspice
runs at a time. The analysis' file is read strictly (:func:`load_lowfreq`: a null only
where the analysis says its figure is not resolved, bounds consistent, lo <= hi); no
check reads a null as a figure. The corner set of the analysis must equal the
specification's: MOS corners x (specification temperatures plus 27 C, the models'
nominal temperature) x CAP corners; a missing, extra or duplicated corner fails before any
run.

Output (``--out``): per point the analysis' figures, the methods run, per method the main
and check runs' figures, the comparison with the analysis (each check's figures and
tolerance), the check-run comparison, every check (``checks``: "<method>.<check>") and
pass/fail; the worst values over points (:func:`summary`); the command, commit and wall
time. Written in full at the end (an earlier file is removed first).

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
#: The two runs of a method at every point: "main" at (gmin, feed_l_h), "check" at
#: (gmin_check, feed_l_check_h); the op method has no feeds, its check run changes gmin only.
RUNS = ("main", "check")
#: The two methods: "feed" (every node held at the analysis' DC solution through DC feeds;
#: every point) and "op" (ngspice's own operating point of the chain; where the analysis'
#: f_low is resolved and at least check_min_f_low_hz).
METHODS = ("feed", "op")
#: How far a node the feeds hold may print from the voltage asked for, in V (the log's
#: values carry five to six significant digits).
HOLD_V = 1e-5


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


def feed_admittance_s(settings: dict, inductance_h: float) -> float:
    """The largest admittance of one feed over the AC grid: 1 / (2 pi fmin L), in S."""
    return 1.0 / (2.0 * math.pi * settings["ac"]["fmin_hz"] * inductance_h)


def load_settings(path=SETTINGS) -> dict:
    """benches/acnet.yaml, checked: every key present, every number finite and positive,
    ``tolerance.i_rel`` below 1 (at 1 or more an injected leakage missing altogether,
    which moves the pair's current by |i_dev|, would pass), the check run's gmin and feed
    inductance both different from the main run's, and each feed's admittance at the AC
    grid's bottom, 1 / (2 pi fmin L), at most its run's gmin (the feeds must be opens in AC
    next to anything ngspice itself adds to a node)."""
    path = Path(path)
    try:
        s = yaml.safe_load(path.read_text(encoding="utf-8"))
    except (OSError, yaml.YAMLError) as e:
        raise AcnetError(f"{path}: cannot read the settings: {e}") from None
    try:
        for k in ("amp_gain", "gmin", "gmin_check", "feed_l_h", "feed_l_check_h", "timeout_s",
                  "check_min_f_low_hz"):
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
    if s["feed_l_check_h"] == s["feed_l_h"]:
        raise AcnetError(f"{path}: feed_l_check_h must differ from feed_l_h")
    for lk, gk in (("feed_l_h", "gmin"), ("feed_l_check_h", "gmin_check")):
        y = feed_admittance_s(s, s[lk])
        if not y <= s[gk]:
            raise AcnetError(f"{path}: a feed of {lk} = {s[lk]:g} H has {y:.3g} S at {ac['fmin_hz']:g} Hz, "
                             f"more than {gk} = {s[gk]:g} S: not an open in AC")
    return s


def fmt_temp(t: float) -> str:
    return str(int(t)) if float(t).is_integer() else f"{t:g}"


def spot_key(f: float) -> str:
    """Key of a spot frequency in the analysis' gain_db: 0.5 -> "0.5", 5 -> "5"."""
    return f"{f:g}"


def deck_chain(pairs: int) -> list[str]:
    """The chain's internal nodes in the bench's deck, in chain order: RM0, RJ1, RM1, ...,
    RM(pairs-1) (the analysis' ``pseudo_resistor.nodes`` in the same order)."""
    out = []
    for k in range(pairs):
        if k:
            out.append(f"RJ{k}")
        out.append(f"RM{k}")
    return out


@dataclass(frozen=True)
class Point:
    """One bench point: a MOS corner and temperature of the analysis, with one CAP corner.

    Where the analysis' chain conductance is not resolved (``g_pr_resolved`` false),
    ``g_pr_s`` and ``f_low_hz`` are None and ``gain_db`` is empty: only the bounds
    ``g_pr_max_s``, ``f_low_max_hz`` and the ranges ``gain_range_db`` are figures. Where it
    is resolved, the bound equals the figure and each range is one value."""
    mos: str
    cap: str
    temp_c: float
    corner_id: str             # the analysis' corner id ("tt/27C")
    v_out_cm: float
    op_exists: bool
    v_x: float
    i_dev_a: float
    v_pr: float
    g_pr_s: float | None
    g_pr_max_s: float
    g_pr_resolved: bool
    cin_f: float
    cf_f: float
    f_low_hz: float | None
    f_low_max_hz: float
    f_low_resolved: bool
    gain_db: dict = field(default_factory=dict)          # {"0.5": dB, ...} where resolved, else {}
    gain_range_db: dict = field(default_factory=dict)    # {"0.5": (lo, hi), ...}
    pr_nodes: tuple = ()        # the chain's internal node voltages at the operating point, in chain order
    pr_node_names: tuple = ()   # their names in the analysis' file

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


def _bool(x, where) -> bool:
    if not isinstance(x, bool):
        raise AcnetError(f"{where}: {x!r} is not true or false")
    return x


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def _resolved_or_null(x, resolved: bool, where: str, positive=True):
    """A figure that is a number where ``resolved`` and null (None) where not."""
    if resolved:
        if x is None:
            raise AcnetError(f"{where}: null where the figure is resolved")
        return _num(x, where, positive=positive)
    if x is not None:
        raise AcnetError(f"{where}: {x!r} where the figure is not resolved (must be null)")
    return None


def load_lowfreq(path, spec, spots) -> tuple[dict, list[Point]]:
    """Read the analysis' file strictly; returns its (commit, command) and the points.

    Every field of the interface must be present with the right type, every number
    finite; the corner set must equal the specification's (:func:`expected_corners`),
    each corner once, each with exactly the specification's CAP corners, each CAP corner
    with exactly the spot frequencies' gains.

    The chain's conductance: ``op.g_pr_resolved`` true or false; where true, ``g_pr_s``,
    ``r_pr_ohm`` positive numbers and ``g_pr_max_s`` equal to ``g_pr_s``; where false,
    ``g_pr_s`` and ``r_pr_ohm`` null and ``g_pr_max_s`` equal to the resolution
    ``g_pr_resolution_s``; ``r_pr_min_ohm`` = 1 / ``g_pr_max_s``. Per CAP corner:
    ``f_low_resolved`` equal to the corner's ``g_pr_resolved``; ``f_low_hz`` and each
    ``gain_db`` value a number where resolved (``f_low_hz`` = ``f_low_max_hz``), null
    where not; ``gain_range_db`` [lo, hi] per spot frequency with lo <= hi (lo = hi =
    the gain where resolved; hi = the passband ``passband_db`` where not);
    ``passband_db`` = 20 log10(cin / cf). A null is never read as a figure."""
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
            w = f"{where}.op"
            op_exists = _bool(op["exists"], f"{w}.exists")
            v_x = _num(op["v_x"], f"{w}.v_x")
            i_dev = _num(op["i_dev_a"], f"{w}.i_dev_a")
            v_pr = _num(op["v_pr"], f"{w}.v_pr")
            ok = _bool(op["g_pr_resolved"], f"{w}.g_pr_resolved")
            g_pr = _resolved_or_null(op["g_pr_s"], ok, f"{w}.g_pr_s")
            r_pr = _resolved_or_null(op["r_pr_ohm"], ok, f"{w}.r_pr_ohm")
            g_max = _num(op["g_pr_max_s"], f"{w}.g_pr_max_s", positive=True)
            g_res = _num(op["g_pr_resolution_s"], f"{w}.g_pr_resolution_s", positive=True)
            r_min = _num(op["r_pr_min_ohm"], f"{w}.r_pr_min_ohm", positive=True)
            if ok and not (_same(g_max, g_pr) and _same(r_pr * g_pr, 1.0)):
                raise AcnetError(f"{w}: resolved, but g_pr_max_s {g_max!r} is not g_pr_s {g_pr!r} "
                                 f"or r_pr_ohm {r_pr!r} not its inverse")
            if not ok and not _same(g_max, g_res):
                raise AcnetError(f"{w}: not resolved, but g_pr_max_s {g_max!r} is not the resolution {g_res!r}")
            if not _same(r_min * g_max, 1.0):
                raise AcnetError(f"{w}.r_pr_min_ohm: {r_min!r} is not 1 / g_pr_max_s")
            pn = op["pr_nodes"]
            if not isinstance(pn, dict) or list(pn) != list(chain_nodes):
                raise AcnetError(f"{w}.pr_nodes: not the chain's nodes {list(chain_nodes)}")
            pr_nodes = tuple(_num(pn[n], f"{w}.pr_nodes.{n}") for n in chain_nodes)
            caps = c["cap"]
            if not isinstance(caps, dict) or sorted(caps) != sorted(want_caps):
                raise AcnetError(f"{where}: CAP corners {sorted(caps) if isinstance(caps, dict) else caps!r} "
                                 f"are not the specification's {sorted(want_caps)}")
            for cap in want_caps:
                a = caps[cap]
                w = f"{where}.cap.{cap}"
                cin = _num(a["cin_f"], f"{w}.cin_f", positive=True)
                cf_ = _num(a["cf_f"], f"{w}.cf_f", positive=True)
                pb = _num(a["passband_db"], f"{w}.passband_db")
                if not abs(pb - 20.0 * math.log10(cin / cf_)) <= 1e-6:
                    raise AcnetError(f"{w}.passband_db: {pb!r} is not 20 log10(cin_f / cf_f)")
                f_ok = _bool(a["f_low_resolved"], f"{w}.f_low_resolved")
                if f_ok != ok:
                    raise AcnetError(f"{w}.f_low_resolved: {f_ok} where the corner's g_pr_resolved is {ok}")
                f_low = _resolved_or_null(a["f_low_hz"], ok, f"{w}.f_low_hz")
                f_max = _num(a["f_low_max_hz"], f"{w}.f_low_max_hz", positive=True)
                if ok and not _same(f_low, f_max):
                    raise AcnetError(f"{w}: resolved, but f_low_max_hz {f_max!r} is not f_low_hz {f_low!r}")
                g, rng = a["gain_db"], a["gain_range_db"]
                for name, d in (("gain_db", g), ("gain_range_db", rng)):
                    if not isinstance(d, dict) or sorted(d) != sorted(keys):
                        raise AcnetError(f"{w}.{name}: keys {sorted(d) if isinstance(d, dict) else d!r} are not "
                                         f"the bench's spot frequencies {keys}")
                gains, ranges = {}, {}
                for k in keys:
                    gv = _resolved_or_null(g[k], ok, f"{w}.gain_db.{k}", positive=False)
                    r = rng[k]
                    if not isinstance(r, list) or len(r) != 2:
                        raise AcnetError(f"{w}.gain_range_db.{k}: {r!r} is not [lo, hi]")
                    lo = _num(r[0], f"{w}.gain_range_db.{k}[0]")
                    hi = _num(r[1], f"{w}.gain_range_db.{k}[1]")
                    if not lo <= hi:
                        raise AcnetError(f"{w}.gain_range_db.{k}: lo {lo!r} above hi {hi!r}")
                    if ok and not (lo == hi == gv):
                        raise AcnetError(f"{w}.gain_range_db.{k}: {r!r} is not the resolved gain {gv!r} twice")
                    if not ok and not abs(hi - pb) <= 1e-6:
                        raise AcnetError(f"{w}.gain_range_db.{k}: hi {hi!r} is not the passband {pb!r}")
                    ranges[k] = (lo, hi)
                    if ok:
                        gains[k] = gv
                points.append(Point(
                    mos=mos, cap=cap, temp_c=temp, corner_id=cid, v_out_cm=v_out_cm, op_exists=op_exists,
                    v_x=v_x, i_dev_a=i_dev, v_pr=v_pr, g_pr_s=g_pr, g_pr_max_s=g_max, g_pr_resolved=ok,
                    pr_nodes=pr_nodes, pr_node_names=tuple(chain_nodes), cin_f=cin, cf_f=cf_,
                    f_low_hz=f_low, f_low_max_hz=f_max, f_low_resolved=ok, gain_db=gains,
                    gain_range_db=ranges))
        except (KeyError, TypeError) as e:
            raise AcnetError(f"{where}: missing or malformed field {e}") from None
    if seen != want_mt:
        missing = sorted(want_mt - seen)
        extra = sorted(seen - want_mt)
        raise AcnetError(f"{path}: the analysis' corners differ from the specification's "
                         f"(missing {[f'{m}/{fmt_temp(t)}C' for m, t in missing]}, "
                         f"extra {[f'{m}/{fmt_temp(t)}C' for m, t in extra]})")
    return {"commit": data["commit"], "command": data["command"]}, points


def methods_for(pt: Point, settings: dict) -> tuple[str, ...]:
    """The methods run at a point: "feed" everywhere; "op" besides where the analysis'
    f_low is resolved and at least ``check_min_f_low_hz``."""
    if pt.f_low_resolved and pt.f_low_hz >= settings["check_min_f_low_hz"]:
        return ("feed", "op")
    return ("feed",)


# --------------------------------------------------------------------------------------
# one run


def grid(settings) -> np.ndarray:
    """The frequencies ngspice's ``ac dec N fmin fmax`` gives: fmin * 10^(k/N) up to fmax."""
    ac = settings["ac"]
    n = ac["points_per_decade"]
    count = int(math.floor(n * math.log10(ac["fmax_hz"] / ac["fmin_hz"]) + 1e-9)) + 1
    return ac["fmin_hz"] * 10.0 ** (np.arange(count) / n)


def render_deck(pt: Point, params: dict, settings: dict, vdd: float, gmin: float, grid_file: str,
                title: str, method: str = "feed", feed_l: float | None = None, pres_w=None, nf: int = 1,
                i_dev=None, ground_at_v_x: bool = True) -> str:
    """The bench deck of one point and method ("feed": every chain node and X held at the
    analysis' solution through DC feeds of inductance ``feed_l``, the amplifier's output
    offset to v_out_cm; "op": ngspice's own operating point, started by .nodeset).
    ``pres_w`` (um), ``nf`` (Cf multiplier), ``i_dev`` (A, into X) and ``ground_at_v_x``
    override the block's pseudo-resistor width, Cf = 1 unit, the analysis' leakage and the
    bench's reference (False: ngspice's ground at the block's VSS, as in the block's own
    netlist): copy decks for the tests, never used by the command."""
    if method not in METHODS:
        raise AcnetError(f"unknown method {method!r}")
    if method == "feed" and not (feed_l and feed_l > 0):
        raise AcnetError("the feed method needs the feeds' inductance")
    ac = settings["ac"]
    pr = params["pres"]
    pairs = int(pr["pairs"])
    if len(pt.pr_nodes) != 2 * pairs - 1:
        raise AcnetError(f"{pt.id}: the analysis gives {len(pt.pr_nodes)} chain nodes; a chain of "
                         f"{pr['pairs']} pairs has {2 * pairs - 1}")
    x_level = 0.0 if ground_at_v_x else pt.v_x
    return render(TEMPLATE, title=title, method=method, mos=pt.mos, cap=pt.cap, temp=fmt_temp(pt.temp_c),
                  gmin=f"{gmin:.6g}", options=settings["options"], v_x_abs=f"{pt.v_x:.9g}",
                  ground_at_v_x=ground_at_v_x, x_level=f"{x_level:.9g}",
                  vdd_rel=f"{vdd - pt.v_x + x_level:.9g}",
                  cunit=params["cunit"], nin=params["nin"], nf=nf,
                  pres_w=pr["w"] if pres_w is None else pres_w, pres_l=pr["l"], pairs=pairs,
                  chain=deck_chain(pairs), feed_l=f"{feed_l:.6g}" if method == "feed" else "",
                  v_out_rel=f"{pt.v_out_cm - pt.v_x + x_level:.9g}",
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


def parse_feed(log: str, names, where: str) -> dict:
    """The feeds' line of a feed run's log: exactly one ``acnet_feed: X=.. RM0=.. ...``
    line with exactly the nodes ``names`` (X first, then the chain's deck nodes in order),
    each a finite number. Returns per node the current the feed SUPPLIES into the node,
    in A: minus ngspice's branch current of the feed's source (which flows into its +
    terminal, i.e. out of the node). At X that is -(i_dev + the chain's current into X):
    the analysis' KCL miss there; at a chain node, the miss of the analysis' chain
    solution."""
    lines = re.findall(r"^acnet_feed:(.*)$", log, re.M)
    if len(lines) != 1:
        raise AcnetError(f"{where}: {len(lines)} feed lines in the log (one expected)")
    toks = lines[0].split()
    got = []
    for t in toks:
        m = re.fullmatch(r"([A-Za-z0-9_]+)=(\S*)", t)
        if not m:
            raise AcnetError(f"{where}: unparsed feed entry {t!r}")
        got.append((m.group(1), m.group(2)))
    if [n for n, _ in got] != list(names):
        raise AcnetError(f"{where}: feed line names {[n for n, _ in got]}, expected {list(names)}")
    return {n: -_float(v, f"feed current at {n}", where) for n, v in got}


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
    must stay within ``ac.flat_db`` (the grid reaches the flat part). The chain's node
    capacitances make the gain peak a little between f_low and the passband: recorded as
    ``peak_db`` above the passband at ``f_peak_hz``.
    f_low: the one upward crossing of passband - 3.01 dB, interpolated linearly in
    (log10 f, dB); every point below it under the level, every point above it at or over
    it (else the crossing is ambiguous), and the crossing at least ``ac.margin_decades``
    inside the grid's top. Where the crossing lies below the grid's bottom (the gain at
    the first point already within 3 dB of the passband) or within the margin above it,
    f_low is no figure (``f_low_hz`` None) but a bound, ``f_low_max_hz`` = the grid's
    bottom times 10^margin (``f_low_is_bound`` true); never extrapolated. Elsewhere
    ``f_low_max_hz`` = ``f_low_hz``."""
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
    if not np.all(above[k:]):
        raise AcnetError(f"{where}: the gain crosses the -3 dB level more than once")
    m = 10.0 ** ac["margin_decades"]
    fig = {"passband_db": pb, "peak_db": float(db.max()) - pb, "f_peak_hz": float(f[int(np.argmax(db))])}
    bound = {"f_low_hz": None, "f_low_max_hz": float(f[0] * m), "f_low_is_bound": True}
    if k == 0:
        # the gain at the grid's first point is within 3 dB of the passband: f_low lies below it
        return {**fig, **bound}
    x0, x1 = math.log10(f[k - 1]), math.log10(f[k])
    lf = x0 + (thr - db[k - 1]) * (x1 - x0) / (db[k] - db[k - 1])
    f_low = 10.0 ** lf
    if f_low > f[-1] / m:
        raise AcnetError(f"{where}: f_low {f_low:.4g} Hz lies within {ac['margin_decades']:g} decade(s) of "
                         f"the grid's top ({f[-1]:g} Hz)")
    if f_low < f[0] * m:
        return {**fig, **bound}
    return {**fig, "f_low_hz": f_low, "f_low_max_hz": f_low, "f_low_is_bound": False}


def run_folder(run_root, pt: Point, tag: str = "") -> Path:
    """One folder per point: build/runs/acnet_<mos>_<cap>_<T>C (``tag`` for tests' copy decks)."""
    return Path(run_root) / f"acnet_{tag + '_' if tag else ''}{pt.mos}_{pt.cap}_{fmt_temp(pt.temp_c)}C"


def run_conditions(settings: dict, method: str, name: str) -> tuple[float, float | None]:
    """(gmin, feed inductance) of a run: "main" at (gmin, feed_l_h), "check" at
    (gmin_check, feed_l_check_h); the op method has no feeds (None)."""
    if name not in RUNS:
        raise AcnetError(f"unknown run {name!r}")
    gmin = settings["gmin"] if name == "main" else settings["gmin_check"]
    if method == "op":
        return gmin, None
    return gmin, settings["feed_l_h"] if name == "main" else settings["feed_l_check_h"]


def run_point(pt: Point, run_root, params: dict, settings: dict, vdd: float, tag: str = "",
              runs=RUNS, methods=("feed",), **overrides) -> dict:
    """Run one point: for each method in ``methods`` the main run and the check run (or
    only those named in ``runs``), in one fresh run folder, one ngspice run after the
    other. Returns ``{"run_folder": .., method: {run: figures}}``; per run the absolute DC
    output, X and the chain's first node, f_low (or its bound), the passband gain, the
    peaking, the spot gains and, for the feed method, the feeds' currents (per node, the
    current each supplies into its node). Raises AcnetError or BenchError when a run
    fails or cannot be read, and when a feed run's nodes do not sit where they are held."""
    folder = run_folder(run_root, pt, tag)
    if folder.exists():
        shutil.rmtree(folder)
    env = kit.prepare_run_folder(folder)
    spots = settings["ac"]["spot_hz"]
    chain = deck_chain(int(params["pres"]["pairs"]))
    out = {"run_folder": str(folder)}
    # printed voltages are relative to ngspice's ground, which sits at v_x (or at VSS in a
    # test's copy deck with ground_at_v_x=False)
    shift = pt.v_x if overrides.get("ground_at_v_x", True) else 0.0
    for method in methods:
        out[method] = {}
        for name in runs:
            gmin, feed_l = run_conditions(settings, method, name)
            deck = f"acnet_{method}_{name}.sp"
            gfile = f"acnet_{method}_{name}_grid.txt"
            title = (f"acnet {pt.id} {method} {name} gmin={gmin:g}" + (f" L={feed_l:g}" if feed_l else "")
                     + (f" copy deck {overrides}" if overrides else ""))
            text = render_deck(pt, params, settings, vdd, gmin, gfile, title=title, method=method,
                               feed_l=feed_l, **overrides)
            (folder / deck).write_text(text, encoding="utf-8")
            t0 = time.time()
            log, _ = run_ngspice(folder, deck, env, settings["timeout_s"])
            for pat in OP_FALLBACK_PATTERNS:
                mm = re.search(pat, log, re.I)
                if mm:
                    line = log[max(0, log.rfind("\n", 0, mm.start()) + 1):log.find("\n", mm.end())]
                    raise AcnetError(f"{folder}/{deck}: ngspice's operating point needed a fallback: "
                                     f"{line.strip()}")
            where = f"{folder}/{deck}"
            op, gains = parse_log(log, spots, where)
            # the virtual ground: X within HOLD_V of v_x (the amplifier's error is |v_out| / gain;
            # in the feed method X is held there)
            if not abs(op["v_x"] + shift - pt.v_x) <= HOLD_V:
                raise AcnetError(f"{where}: X not at v_x ({op['v_x'] + shift - pt.v_x:+.3g} V from it)")
            rec = {"gmin": gmin}
            if method == "feed":
                rec["feed_l_h"] = feed_l
                for what, got, want in (("the output", op["v_out"] + shift, pt.v_out_cm),
                                        (f"the chain's first node {chain[0]}", op["v_rmp"] + shift, pt.pr_nodes[0])):
                    if not abs(got - want) <= HOLD_V:
                        raise AcnetError(f"{where}: the feeds did not hold {what} at the analysis' "
                                         f"{want:.6f} V ({got - want:+.3g} V from it)")
                rec["i_feed_a"] = parse_feed(log, ["X", *chain], where)
            f, db = read_grid(folder / gfile, settings)
            fig = grid_figures(f, db, settings, where)
            rec.update({"v_out_dc_v": shift + op["v_out"], "v_rmp_dc_v": shift + op["v_rmp"],
                        "v_x_dc_v": shift + op["v_x"], **fig, "gain_db": gains,
                        "wall_s": round(time.time() - t0, 2)})
            out[method][name] = rec
    return out


# --------------------------------------------------------------------------------------
# comparison


def _finite(*xs) -> bool:
    return all(x is not None and isinstance(x, (int, float)) and math.isfinite(x) for x in xs)


def dc_current_tolerance(pt: Point, tol: dict) -> float:
    """The DC current checks' tolerance at a point: max(i_rel |i_dev|, i_abs_a), in A."""
    return max(tol["i_rel"] * abs(pt.i_dev_a), tol["i_abs_a"])


def outside(x: float, lo: float, hi: float) -> float:
    """The signed distance of ``x`` outside [lo, hi]: x - lo below it, x - hi above it, 0
    inside (NaN for a non-finite x)."""
    if not _finite(x):
        return math.nan
    return x - lo if x < lo else x - hi if x > hi else 0.0


def compare_feed(bench: dict, pt: Point, tol: dict) -> dict:
    """The feed method's figures against the analysis'. Each check passes when its figure
    is within its tolerance, inclusive; a non-finite figure fails.

    - ``dc_current``: the current the feed at X supplies, -(i_dev + the chain's current
      into X) at the analysis' solution (its KCL miss at X), |i| <= max(i_rel |i_dev|,
      i_abs_a);
    - ``chain_nodes``: the largest |current| the feeds at the chain's internal nodes
      supply (the miss of the analysis' chain solution), within the same tolerance; the
      node recorded;
    - ``f_low``: analysis resolved: |bench / analysis - 1| <= f_low_rel, and a bench
      crossing below its grid (a bound) fails; analysis unresolved (f_low <= its bound
      f_low_max_hz): the bench's f_low (or the bench's own bound where its crossing lies
      below its grid) at most f_low_max_hz (1 + f_low_rel); the difference recorded is the
      signed relative distance above the bound (0 at or below it);
    - ``passband``: the bench's passband within gain_db of 20 log10(cin / cf);
    - ``gain_<k>Hz``: the bench's gain inside [lo - gain_db, hi + gain_db + max(peak_db,
      0)], [lo, hi] the analysis' gain_range_db[k] and peak_db the bench's own peaking
      above its passband (the chain's node capacitances; the ideal formula
      H = -s Cin / (s Cf + G) has none). The difference recorded is the signed distance
      outside [lo, hi + max(peak_db, 0)] (0 inside), judged against gain_db."""
    i_tol = dc_current_tolerance(pt, tol)
    feeds = bench["i_feed_a"]
    i_x = feeds["X"]
    nodes = {k: v for k, v in feeds.items() if k != "X"}
    if not nodes:
        raise AcnetError(f"{pt.id}: no chain node in the feed run")
    worst = max(nodes, key=lambda k: abs(nodes[k]) if _finite(nodes[k]) else math.inf)
    i_n = nodes[worst]

    def ratio(i):
        return abs(i) / i_tol if _finite(i) else math.inf

    checks = {"dc_current": bool(_finite(i_x) and abs(i_x) <= i_tol),
              "chain_nodes": bool(all(_finite(v) for v in nodes.values()) and abs(i_n) <= i_tol)}
    fb, fb_max, f_bound = bench["f_low_hz"], bench["f_low_max_hz"], bench["f_low_is_bound"]
    if pt.f_low_resolved:
        if f_bound:
            d_f, ok_f = None, False
            why = (f"the bench's crossing lies below its grid (f_low <= {fb_max:.3g} Hz) where the analysis "
                   f"resolves {pt.f_low_hz:.4g} Hz")
        else:
            d_f = fb / pt.f_low_hz - 1.0 if _finite(fb) else math.nan
            ok_f = bool(_finite(d_f) and abs(d_f) <= tol["f_low_rel"])
            why = None
        f_rec = {"case": "resolved", "analysis_hz": pt.f_low_hz, "bench_hz": fb, "bench_is_bound": f_bound,
                 "bench_max_hz": fb_max, "rel_diff": d_f, "tol_rel": tol["f_low_rel"], "why": why}
    else:
        x = fb_max if f_bound else fb
        r = x / pt.f_low_max_hz if _finite(x) else math.nan
        d_f = max(r - 1.0, 0.0) if _finite(r) else math.nan
        ok_f = bool(_finite(d_f) and d_f <= tol["f_low_rel"])
        f_rec = {"case": "bound", "analysis_max_hz": pt.f_low_max_hz, "bench_hz": fb, "bench_is_bound": f_bound,
                 "bench_max_hz": fb_max, "bench_over_bound": r, "rel_diff": d_f, "tol_rel": tol["f_low_rel"],
                 "why": None}
    checks["f_low"] = ok_f
    d_pb = bench["passband_db"] - pt.passband_db if _finite(bench["passband_db"]) else math.nan
    checks["passband"] = bool(_finite(d_pb) and abs(d_pb) <= tol["gain_db"])
    peak = bench["peak_db"]
    allow = max(peak, 0.0) if _finite(peak) else math.nan
    gains, d_g = {}, {}
    for k, (lo, hi) in pt.gain_range_db.items():
        g = bench["gain_db"][k]
        d = outside(g, lo, hi + allow) if _finite(allow) else math.nan
        d_g[k] = d
        checks[f"gain_{k}Hz"] = bool(_finite(d) and abs(d) <= tol["gain_db"])
        gains[k] = {"bench_db": g, "range_db": [lo, hi], "peak_allowance_db": allow,
                    "allowed_db": [lo - tol["gain_db"], hi + tol["gain_db"] + allow], "diff_db": d}
    return {"diff": {"i_feed_x_a": i_x, "i_feed_node_worst_a": i_n, "f_low_rel": d_f, "passband_db": d_pb,
                     "gain_db": d_g},
            "dc_current": {"i_dev_a": pt.i_dev_a, "i_feed_a": i_x, "i_tol_a": i_tol, "i_over_tol": ratio(i_x)},
            "chain_nodes": {"worst_deck_node": worst,
                            "worst_analysis_node": dict(zip(nodes, pt.pr_node_names)).get(worst),
                            "i_feed_a": i_n, "i_tol_a": i_tol, "i_over_tol": ratio(i_n),
                            "i_feed_by_node_a": dict(nodes)},
            "f_low": f_rec, "gains": gains, "checks": checks, "pass": all(checks.values())}


def compare(bench: dict, pt: Point, tol: dict) -> dict:
    """The op method's figures against the analysis' (only where the analysis is
    resolved). Differences are bench minus analysis (f_low relative to the analysis');
    each check passes when its difference is within its tolerance, inclusive; a
    non-finite figure, and a bench crossing below its grid, fail.

    The DC output is judged in current (check ``dc_current``): i_err = g_pr (v_out -
    v_out_cm), with the analysis' conductance g_pr, against :func:`dc_current_tolerance`.
    The voltage difference itself is returned for the record (``diff.v_out_dc_v``), and
    ``dc_current`` holds i_err, its tolerance and their ratio."""
    if not pt.f_low_resolved:
        raise AcnetError(f"{pt.id}: the op method is judged only where the analysis resolves its conductance")

    def ok(d, t):
        return bool(_finite(d) and abs(d) <= t)
    d_v = bench["v_out_dc_v"] - pt.v_out_cm
    i_err = pt.g_pr_s * d_v
    i_tol = dc_current_tolerance(pt, tol)
    d_f = bench["f_low_hz"] / pt.f_low_hz - 1.0 if _finite(bench["f_low_hz"]) else math.nan
    d_pb = bench["passband_db"] - pt.passband_db
    d_g = {k: bench["gain_db"][k] - pt.gain_db[k] for k in pt.gain_db}
    checks = {"dc_current": ok(i_err, i_tol), "f_low": ok(d_f, tol["f_low_rel"]),
              "passband": ok(d_pb, tol["gain_db"])}
    checks.update({f"gain_{k}Hz": ok(v, tol["gain_db"]) for k, v in d_g.items()})
    return {"diff": {"v_out_dc_v": d_v, "i_err_a": i_err, "f_low_rel": d_f, "passband_db": d_pb, "gain_db": d_g},
            "dc_current": {"g_pr_s": pt.g_pr_s, "i_dev_a": pt.i_dev_a, "i_err_a": i_err, "i_tol_a": i_tol,
                           "i_err_over_tol": abs(i_err) / i_tol if _finite(i_err) else math.inf},
            "checks": checks, "pass": all(checks.values())}


def compare_runs(a: dict, b: dict, tol: dict) -> dict:
    """The check run against the main run of one method (gmin_check and, in the feed
    method, feed_l_check_h against gmin and feed_l_h): must not move. The DC output within
    gmin_v_out_v; f_low within gmin_f_low_rel (relative; where both runs give the bench's
    bound below its grid, the bounds must be equal; one bound and one figure fails); the
    passband and spot gains within gmin_gain_db. For the feed method the largest change of
    a feed's current is recorded (not judged)."""
    d_v = b["v_out_dc_v"] - a["v_out_dc_v"]
    if a["f_low_is_bound"] or b["f_low_is_bound"]:
        d_f = 0.0 if (a["f_low_is_bound"] and b["f_low_is_bound"] and a["f_low_max_hz"] == b["f_low_max_hz"]) \
            else math.nan
    else:
        d_f = b["f_low_hz"] / a["f_low_hz"] - 1.0
    d_g = max([abs(b["passband_db"] - a["passband_db"])]
              + [abs(b["gain_db"][k] - a["gain_db"][k]) for k in a["gain_db"]])
    checks = {"v_out_dc": bool(_finite(d_v) and abs(d_v) <= tol["gmin_v_out_v"]),
              "f_low": bool(_finite(d_f) and abs(d_f) <= tol["gmin_f_low_rel"]),
              "gains": bool(_finite(d_g) and d_g <= tol["gmin_gain_db"])}
    diff = {"v_out_dc_v": d_v, "f_low_rel": d_f, "gain_db_max_abs": d_g}
    if "i_feed_a" in a:
        diff["i_feed_max_abs_a"] = max(abs(b["i_feed_a"][k] - a["i_feed_a"][k]) for k in a["i_feed_a"])
    return {"gmin": [a["gmin"], b["gmin"]], "feed_l_h": [a.get("feed_l_h"), b.get("feed_l_h")], "diff": diff,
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
    """Worst values over the points whose runs completed (None where no point has the
    figure):

    - ``f_low_highest_bench_hz``: the feed method's highest f_low (its bound where the
      crossing lies below the grid; ``is_bound`` says so): the least margin below the
      band's lower edge;
    - ``f_low_highest_analysis_hz``: the analysis' highest f_low_max_hz (``is_bound``
      true where that is the bound of an unresolved conductance);
    - ``i_feed_x_largest_a``: the largest current the feed at X supplies (the analysis'
      KCL miss at X), sign kept;
    - ``i_feed_nodes_largest_a``: the largest current a feed at a chain node supplies,
      sign kept, at "<point> <deck node>";
    - ``i_over_tol_highest``: the highest ratio of a current check's figure to its
      tolerance (feed X, feed chain nodes, op i_err): the least margin;
    - ``f_low_rel_diff_largest``: the largest relative f_low difference where the
      analysis is resolved (feed and op method), sign kept;
    - ``f_low_over_bound_highest``: where the analysis gives only a bound, the highest
      ratio of the bench's f_low to it;
    - ``gain_diff_largest_db``: the largest gain difference (feed: distance outside the
      allowed range; op: bench minus analysis; both: the passband), sign kept;
    - ``peak_db_highest``: the feed method's highest peaking above its passband;
    - ``v_out_dc_diff_largest_v``: the op method's largest DC output difference."""
    fb, fa, ix, ino, ratio, df, dfb, dg, pk, dv = ({} for _ in range(10))
    bound_b, bound_a = {}, {}
    for p in points:
        pid = p["id"]
        a = p["analysis"]
        fa[pid] = a["f_low_max_hz"]
        bound_a[pid] = not a["f_low_resolved"]
        fe = p.get("feed")
        if fe:
            b = fe["bench"]
            fb[pid] = b["f_low_max_hz"]
            bound_b[pid] = b["f_low_is_bound"]
            ix[pid] = fe["dc_current"]["i_feed_a"]
            ino[f"{pid} {fe['chain_nodes']['worst_deck_node']}"] = fe["chain_nodes"]["i_feed_a"]
            ratio[f"{pid} feed X"] = fe["dc_current"]["i_over_tol"]
            ratio[f"{pid} feed {fe['chain_nodes']['worst_deck_node']}"] = fe["chain_nodes"]["i_over_tol"]
            if fe["f_low"]["case"] == "resolved":
                if fe["f_low"]["rel_diff"] is not None:
                    df[f"{pid} feed"] = fe["f_low"]["rel_diff"]
            else:
                dfb[pid] = fe["f_low"]["bench_over_bound"]
            dg[f"{pid} feed passband"] = fe["diff"]["passband_db"]
            for k, v in fe["diff"]["gain_db"].items():
                dg[f"{pid} feed {k} Hz"] = v
            pk[pid] = b["peak_db"]
        op = p.get("op")
        if op:
            ratio[f"{pid} op"] = op["dc_current"]["i_err_over_tol"]
            df[f"{pid} op"] = op["diff"]["f_low_rel"]
            dg[f"{pid} op passband"] = op["diff"]["passband_db"]
            for k, v in op["diff"]["gain_db"].items():
                dg[f"{pid} op {k} Hz"] = v
            dv[pid] = op["diff"]["v_out_dc_v"]
    out = {}
    for name, vals, fn, flags in (("f_low_highest_bench_hz", fb, highest, bound_b),
                                  ("f_low_highest_analysis_hz", fa, highest, bound_a),
                                  ("i_feed_x_largest_a", ix, largest_abs, None),
                                  ("i_feed_nodes_largest_a", ino, largest_abs, None),
                                  ("i_over_tol_highest", ratio, highest, None),
                                  ("f_low_rel_diff_largest", df, largest_abs, None),
                                  ("f_low_over_bound_highest", dfb, highest, None),
                                  ("gain_diff_largest_db", dg, largest_abs, None),
                                  ("peak_db_highest", pk, highest, None),
                                  ("v_out_dc_diff_largest_v", dv, largest_abs, None)):
        if not vals:
            out[name] = None
            continue
        k, v = fn(vals)
        out[name] = {"at": k, "value": v}
        if flags is not None:
            out[name]["is_bound"] = flags[k]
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
            "analysis": {"v_pr": pt.v_pr, "g_pr_s": pt.g_pr_s, "g_pr_max_s": pt.g_pr_max_s,
                         "g_pr_resolved": pt.g_pr_resolved, "cin_f": pt.cin_f, "cf_f": pt.cf_f,
                         "f_low_hz": pt.f_low_hz, "f_low_max_hz": pt.f_low_max_hz,
                         "f_low_resolved": pt.f_low_resolved, "passband_db": pt.passband_db,
                         "gain_db": dict(pt.gain_db), "gain_range_db": {k: list(v) for k, v in pt.gain_range_db.items()},
                         "pr_nodes": dict(zip(pt.pr_node_names, pt.pr_nodes))}}


def _bench_fields(run: dict) -> dict:
    keep = ("v_out_dc_v", "v_rmp_dc_v", "v_x_dc_v", "f_low_hz", "f_low_max_hz", "f_low_is_bound", "passband_db",
            "peak_db", "f_peak_hz", "gain_db", "gmin", "feed_l_h", "i_feed_a", "wall_s")
    return {k: run[k] for k in keep if k in run}


def evaluate(pt: Point, res: dict, settings: dict, vdd: float | None = None) -> dict:
    """The output record of one point from its runs (:func:`run_point`'s result): per
    method that ran, the main run's figures (``bench``), the check run's
    (``bench_check``), the comparison with the analysis (:func:`compare_feed`,
    :func:`compare`) and of the two runs (:func:`compare_runs`, check ``check_run``);
    ``checks`` holds every check as "<method>.<check>"; the point passes only if every
    check of every method that ran passes (and at least the feed method ran). With
    ``vdd``, the op method's record also says whether its DC output lies within the
    supply (recorded, not judged)."""
    rec = point_record(pt)
    rec["run_folder"] = res["run_folder"]
    tol = settings["tolerance"]
    rec["methods"] = [m for m in METHODS if m in res]
    rec["checks"] = {}
    for m in rec["methods"]:
        runs = res[m]
        main = runs["main"]
        r = {"bench": _bench_fields(main)}
        if m == "op" and vdd is not None:
            r["bench"]["v_out_in_supply"] = bool(0.0 <= main["v_out_dc_v"] <= vdd)
        c = compare_feed(main, pt, tol) if m == "feed" else compare(main, pt, tol)
        r.update({k: v for k, v in c.items() if k not in ("checks", "pass")})
        r["checks"] = dict(c["checks"])
        if "check" in runs:
            r["bench_check"] = _bench_fields(runs["check"])
            g = compare_runs(main, runs["check"], tol)
            r["check_run"] = g
            r["checks"]["check_run"] = g["pass"]
        r["pass"] = all(r["checks"].values())
        rec[m] = r
        rec["checks"].update({f"{m}.{k}": v for k, v in r["checks"].items()})
    rec["pass"] = bool("feed" in rec["methods"] and all(rec["checks"].values()))
    rec["error"] = None
    return rec


def _fmt_f(fr: dict) -> str:
    """The feed method's f_low against the analysis', for the printed line."""
    b = f"{fr['bench_hz']:.4g} Hz" if not fr["bench_is_bound"] else f"<= {fr['bench_max_hz']:.3g} Hz (below the grid)"
    if fr["case"] == "resolved":
        d = "" if fr["rel_diff"] is None else f", {fr['rel_diff'] * 100:+.1f} %"
        return f"f_low {b} vs {fr['analysis_hz']:.4g} Hz{d}"
    return (f"f_low {b} vs <= {fr['analysis_max_hz']:.4g} Hz (bound; bench/bound {fr['bench_over_bound']:.3g}, "
            f"over it {fr['rel_diff'] * 100:+.1f} %)")


def point_line(p: dict) -> str:
    """One printed line per point: every check's figure (feed method, and op method where run)."""
    if p.get("error"):
        return f"acnet: {p['id']}: FAIL (cannot run): {p['error']}"
    bad = [k for k, v in p["checks"].items() if not v]
    fe = p["feed"]
    dc, cn = fe["dc_current"], fe["chain_nodes"]
    parts = [f"acnet: {p['id']}: {'pass' if p['pass'] else 'FAIL ' + ','.join(bad)}: feed: "
             f"i_X {dc['i_feed_a']:+.3g} A, worst node {cn['worst_deck_node']} {cn['i_feed_a']:+.3g} A "
             f"(tolerance {dc['i_tol_a']:.3g} A; ratios {dc['i_over_tol']:.3g}, {cn['i_over_tol']:.3g}), "
             + _fmt_f(fe["f_low"])
             + f", passband {fe['bench']['passband_db']:.3f} dB ({fe['diff']['passband_db']:+.3f}), "
             f"peak {fe['bench']['peak_db']:.3f} dB, "
             + ", ".join(f"{k} Hz {g['bench_db']:.3f} dB in [{g['range_db'][0]:.3f}, {g['range_db'][1]:.3f}]"
                         f" ({g['diff_db']:+.3f})" for k, g in fe["gains"].items())
             + (f"; check run {fe['check_run']['diff']['f_low_rel'] * 100:+.3f} % f_low, "
                f"{fe['check_run']['diff']['gain_db_max_abs']:.4f} dB" if "check_run" in fe else "")]
    op = p.get("op")
    if op:
        b, d = op["bench"], op["diff"]
        parts.append(f" | op: DC out {b['v_out_dc_v'] * 1e3:.3f} mV ({d['v_out_dc_v'] * 1e3:+.3f}; i_err "
                     f"{d['i_err_a']:+.3g} A, ratio {op['dc_current']['i_err_over_tol']:.3g}), f_low "
                     + (f"{b['f_low_hz']:.4g} Hz ({d['f_low_rel'] * 100:+.1f} %)" if b["f_low_hz"] is not None
                        else f"<= {b['f_low_max_hz']:.3g} Hz (below the grid)")
                     + f", passband {d['passband_db']:+.3f} dB, "
                     + ", ".join(f"{k} Hz {v:+.3f}" for k, v in d["gain_db"].items())
                     + (f"; gmin run {op['check_run']['diff']['v_out_dc_v'] * 1e6:+.1f} uV"
                        if "check_run" in op else ""))
    return "".join(parts)


def run_all(spec_path=SPEC, lowfreq_path=LOWFREQ, out=OUT, jobs=1, run_root=RUN_ROOT,
            settings_path=SETTINGS, params_path=nl.PARAMS_FILE) -> dict:
    """Run every point of the analysis and write ``out``; returns the data.

    Before any run: the earlier ``out`` is removed, the settings, the specification, the
    parameters and the analysis' file are read (the corner sets must agree), the device
    sizes are checked against the model's range and every corner against the kit's
    libraries. Every point runs the feed method, and the op method where it applies
    (:func:`methods_for`); no point is left undecided. ``pass`` is true only when every
    point ran and passed."""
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
        methods = methods_for(pt, settings)
        progress(f"start {pt.id} ({' and '.join(methods)})")
        t0 = time.time()
        try:
            res = run_point(pt, run_root, params, settings, vdd, methods=methods)
            rec = evaluate(pt, res, settings, vdd)
        except (AcnetError, BenchError, kit.KitError) as e:
            progress(f"end {pt.id}: FAIL (cannot run) after {time.time() - t0:.1f} s: {str(e)[:300]}")
            rec = point_record(pt)
            rec["run_folder"] = str(run_folder(run_root, pt))
            rec["methods"] = list(methods)
            rec["pass"] = False
            rec["error"] = str(e)
            return rec
        bad = [k for k, v in rec["checks"].items() if not v]
        progress(f"end {pt.id}: {'pass' if rec['pass'] else 'FAIL ' + ','.join(bad)} after "
                 f"{time.time() - t0:.1f} s")
        return rec

    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        recs = list(ex.map(one, points))
    failed = [r["id"] for r in recs if r["pass"] is not True]
    # no point is left undecided (kept in the file, always 0 and [], and required so)
    undecided = []
    data = {
        "command": command_line(), "commit": provenance.commit(),
        "spec": str(spec_path), "lowfreq": str(lowfreq_path), "lowfreq_commit": meta["commit"],
        "lowfreq_command": meta["command"], "settings_file": str(settings_path),
        "network": "one half-circuit (XP side): Cin XP-INP, Cf XP-OUTN, the pseudo-resistor chain across Cf; "
                   "ideal VCVS amplifier, virtual ground at v_x; i_dev injected into XP",
        "methods": {"feed": "every point: every chain node and X held at the analysis' DC solution through DC "
                            "feeds (a source in series with an inductor: a short at DC, an open in AC), the "
                            "amplifier's output offset to v_out_cm; the feeds' currents are the analysis' KCL "
                            "misses, the AC analysis the network linearised at the analysis' operating point",
                    "op": "besides, where the analysis' f_low is resolved and at least check_min_f_low_hz: "
                          "ngspice's own operating point of the chain (.nodeset at the analysis' solution)"},
        "sizes": {"cunit_um": params["cunit"], "nin": params["nin"], "pres_w_um": params["pres"]["w"],
                  "pres_l_um": params["pres"]["l"], "pres_pairs": params["pres"]["pairs"]},
        "vdd": vdd, "settings": settings,
        "points": recs, "summary": summary([r for r in recs if not r.get("error")]),
        "n_points": len(recs), "n_op_method": sum(1 for r in recs if "op" in r.get("methods", [])),
        "n_failed": len(failed), "failed": failed,
        "n_not_decided": len(undecided), "not_decided": undecided,
        "pass": bool(recs) and not failed and not undecided and len(recs) == len(points)
        and all(r["pass"] is True for r in recs),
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
        print(point_line(p), file=sys.stderr if p.get("error") else sys.stdout)
    n_pass = sum(1 for p in data["points"] if p["pass"] is True)
    print(f"acnet: {n_pass} of {data['n_points']} points pass, {data['n_failed']} fail; wrote {a.out} "
          f"({data['wall_s']} s)")
    return 0 if data["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
