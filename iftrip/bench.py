"""Short-form differential step bench: closed-loop gain, bandwidth and supply power.

For each corner of the specification's CI short form (``corners.ci_short`` of
the specification file given with ``--spec``) and one netlist (the schematic,
or the extracted layout), this

1. runs the trip points (benches/templates/trip.sp.j2, input tied to output):
   of the Muller input pair, whose current I_CM sets the estimated
   oscillation period ``T0_est = (C_MUL + CD/2) * VDD / I_CM``, and of the
   high-trip output sense inverter;
2. finds the start state: outputs and OTA inputs at the higher of the two
   trip points (there the common-mode loop holds the outputs at zero input),
   or at the first of the settings' small offsets from it at which ngspice's
   initial operating point holds the .ic state (short start-check runs,
   bounded by the list of offsets);
3. runs the probe: zero input for ``probe_periods`` times T0_est from that
   state; it gives the measured period, the OTA's input offset (within the
   bench's range) and the value of every net of the block at its end;
4. runs the step run from that state (every net's .ic), with
   ``pre_periods`` measured periods before a differential step of
   ``vstep_v`` and ``post_periods`` after it, and measures gain, bandwidth
   and power with iftrip.measure (whole-period windows; the output and the
   power settled in each state).

Every run is checked strictly: exit code, no "Timestep too small", no aborted
analysis, the data reaching the stop time, and the first samples equal to the
.ic state (ngspice's silent "Transient op" start fails). A run that stops
early, does not settle or cannot be read is a failure of its corner, never a
skipped row; when a corner fails, no result file is written and the run
folders are marked. Each run prints a line when it starts and when it ends.
Every corner is checked against the kit's libraries before any run starts.
Results go to ``<out>`` (JSON) with every run's settings, wall time, the
command and the commit at simulation time.

Command line::

    python -m iftrip.bench --netlist build/netlist/iftrip_amp.spice --source schematic \\
        --out build/sim/schematic.json [--spec spec/amplifier.yaml] [--corners ci_short] \\
        [--jobs 2] [--settings production]
"""

from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import math
import re
import shlex
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import asdict
from pathlib import Path

import jinja2
import numpy as np
import yaml

from . import kit, measure, models, netlist as nl, prchain, provenance, runfiles
from .spec import Corner, SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "benches" / "templates"
SETTINGS = ROOT / "benches" / "settings.yaml"
SPEC = ROOT / "spec" / "amplifier.yaml"
MIM_F_PER_UM2 = 1.5e-15      # cap_cmim area capacitance (Toolchain notes, "Models and corners")
FAIL_PATTERNS = (r"timestep too small", r"simulation\(s\) aborted", r"\berror\b",
                 r"could not find", r"no such vector", r"singular matrix")


class BenchError(RuntimeError):
    """A bench that did not complete or whose result cannot be decided."""


def load_settings(path=SETTINGS) -> dict:
    data = yaml.safe_load(Path(path).read_text(encoding="utf-8"))
    for key in ("step", "production", "reference"):
        if key not in data:
            raise BenchError(f"{path}: missing section {key!r}")
    return data


def subckt_ports(netlist_path) -> tuple[str, list[str]]:
    """Cell name and port order of the first .SUBCKT line (extracted netlists reorder them)."""
    text = Path(netlist_path).read_text(encoding="utf-8", errors="replace")
    m = re.search(r"^\s*\.subckt\s+(\S+)\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise BenchError(f"{netlist_path}: no .SUBCKT line")
    return m.group(1), m.group(2).split()


def render(template: str, **kw) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCH_DIR)),
                             undefined=jinja2.StrictUndefined)
    return env.get_template(template).render(**kw)


def run_ngspice(folder: Path, deck: str, env: dict, timeout_s: float) -> tuple[str, float]:
    """Run ``ngspice -b deck`` in ``folder``; return its log text and wall time."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    t0 = time.time()
    try:
        r = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True,
                           text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder}/{deck}: ngspice did not finish within {timeout_s} s") from None
    wall = time.time() - t0
    log = r.stdout + r.stderr
    # drop ngspice's progress lines, which are long and say nothing
    log = re.sub(r"Reference value :\s*\S+\s*", "", log)
    (folder / (Path(deck).stem + ".log")).write_text(log, encoding="utf-8")
    if r.returncode != 0:
        raise BenchError(f"{folder}/{deck}: ngspice exited with {r.returncode}")
    for pat in FAIL_PATTERNS:
        m = re.search(pat, log, re.I)
        if m:
            line = log[max(0, log.rfind("\n", 0, m.start()) + 1):log.find("\n", m.end())]
            raise BenchError(f"{folder}/{deck}: ngspice reported: {line.strip()}")
    return log, wall


def trip_point(folder: Path, corner: Corner, params: dict, vdd: float, env: dict) -> tuple[float, float, float]:
    """Trip points (input tied to output, ``op``) at the corner: of the Muller pair (and
    its drain current I_CM), and of the high-trip output sense inverter.
    Returns (v_trip, i_cm, v_trip_hi)."""
    m, h = params["mul_in"], params["sense_hi"]
    deck = render("trip.sp.j2", title=f"trip point {corner.id}", mos=corner.mos, temp=corner.temp_c,
                  vdd=vdd, wn=m["wn"], ln=m["ln"], wp=m["wp"], lp=m["lp"], hi=h)
    (folder / "trip.sp").write_text(deck, encoding="utf-8")
    log, _ = run_ngspice(folder, "trip.sp", env, 300)
    v, i = parse_trip(log, vdd, f"{folder}/trip.sp")
    v_hi, _ = parse_trip(log, vdd, f"{folder}/trip.sp", key="trip_hi")
    return v, i, v_hi


def parse_trip(log: str, vdd: float, where: str = "trip.sp", key: str = "trip") -> tuple[float, float]:
    """A trip voltage and current from the trip bench's log: exactly one
    ``<key>: v=... ids=...`` line, 0 < v < VDD and a positive finite current."""
    lines = re.findall(rf"^{key}: v=(\S*) ids=(\S*)\s*$", log, re.M)
    if len(lines) != 1:
        raise BenchError(f"{where}: {len(lines)} {key} lines in the log (one expected)")
    try:
        v, i = float(lines[0][0]), float(lines[0][1])
    except ValueError:
        raise BenchError(f"{where}: unparsed {key} line v={lines[0][0]!r} ids={lines[0][1]!r}") from None
    if not (math.isfinite(v) and 0 < v < vdd and math.isfinite(i) and i > 0):
        raise BenchError(f"{where}: implausible {key} point v={v} ids={i}")
    return v, i


def check_ports(ports, pins, where: str) -> None:
    """The netlist's .SUBCKT ports must be the specification's pins (any order)."""
    if len(ports) != len(set(ports)) or sorted(ports) != sorted(pins):
        raise BenchError(f"{where}: ports {list(ports)} are not the block's pins {list(pins)}")


def check_offset(vos: float, bound: float, where: str) -> None:
    """The probe run's OTA input offset must be finite and within the bench's range."""
    if not math.isfinite(vos) or abs(vos) > bound:
        raise BenchError(f"{where}: OTA input offset {vos * 1e3:.3f} mV beyond the bench's range "
                         f"{bound * 1e3:g} mV")


def t0_estimate(params: dict, vdd: float, i_cm: float) -> float:
    c_mul = params["cmul"] ** 2 * MIM_F_PER_UM2
    c_d = params["cd"] ** 2 * MIM_F_PER_UM2
    return (c_mul + c_d / 2) * vdd / i_cm


_NET_VECTOR = re.compile(r"^v\((outp|outn|xa\.[a-z0-9_]+)\)$")


def read_raw(path: Path, names, final_state: bool = False, min_points: int = 10) -> dict:
    """Read an ngspice binary raw file with spicelib; returns {"time": t, name: wave, ...}.

    Every requested vector must be present, finite and as long as the time axis,
    and the time axis must increase, else BenchError. With ``final_state`` the
    result also holds ``final_state``: the last value of every net of the block
    (``v(outp)``, ``v(outn)`` and each ``v(xa.<net>)``; device-internal nodes
    are left out), keyed by the net's name as an .ic line takes it (``XA.XP``).
    """
    from spicelib import RawRead
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform file")
    try:
        raw = RawRead(str(path), verbose=False)
        have = [n.lower() for n in raw.get_trace_names()]
        out = {"time": np.asarray(raw.get_trace("time").get_wave(), float)}
        for n in names:
            if n.lower() not in have:
                raise BenchError(f"{path}: vector {n} missing (have {have})")
            out[n] = np.asarray(raw.get_trace(n.lower()).get_wave(), float)
        state = {}
        if final_state:
            for n in have:
                m = _NET_VECTOR.match(n)
                if m:
                    wave = np.asarray(raw.get_trace(n).get_wave(), float)
                    if len(wave) != len(out["time"]) or not np.all(np.isfinite(wave)):
                        raise BenchError(f"{path}: vector {n} has the wrong length or a non-finite value")
                    state[m.group(1).upper()] = round(float(wave[-1]), 7)
    except BenchError:
        raise
    except Exception as e:      # spicelib raises several kinds on a truncated or garbled file
        raise BenchError(f"{path}: cannot read the waveform file: {e}") from None
    t = out["time"]
    if len(t) < min_points or not np.all(np.diff(t) > 0):
        raise BenchError(f"{path}: time axis has {len(t)} points or does not increase")
    for n, v in out.items():
        if len(v) != len(t) or not np.all(np.isfinite(v)):
            raise BenchError(f"{path}: vector {n} has the wrong length or a non-finite value")
    if final_state:
        for need in ("OUTP", "OUTN", "XA.XP", "XA.XN"):
            if need not in state:
                raise BenchError(f"{path}: no final value of {need} for the next run's initial state")
        out["final_state"] = state
    return out


def check_complete(t, tstop: float, where: str) -> None:
    """A run whose data ends before its stop time stopped early: a failure, never a skip."""
    if len(t) == 0 or not t[-1] >= tstop * (1 - 1e-6):
        end = t[-1] if len(t) else float("nan")
        raise BenchError(f"{where}: the run stopped at {end:.6g} s before its end {tstop:.6g} s")


class _Dev:
    """A MOS line of a netlist, as iftrip.prchain.find_chain reads it."""
    def __init__(self, name, nets, w_um, l_um, m):
        self.name, self.nets, self.w_um, self.l_um, self.m = name, nets, w_um, l_um, m
        self.kind = "pmos"


def _pmos_lines(text: str) -> list:
    """The sg13_lv_pmos devices of a netlist in either of the project's simulation forms
    (rendered or extracted): name, (d, g, s, b), W and L in um, m."""
    out = []
    for line in text.splitlines():
        f = line.split()
        if len(f) < 6 or f[0][0] not in "XxMm" or f[5].lower() != "sg13_lv_pmos":
            continue
        kw = dict(x.lower().split("=", 1) for x in f[6:] if "=" in x)
        try:
            w = float(kw["w"].rstrip("u")) if kw.get("w", "").endswith("u") else float(kw["w"]) * 1e6
            l_ = float(kw["l"].rstrip("u")) if kw.get("l", "").endswith("u") else float(kw["l"]) * 1e6
        except (KeyError, ValueError):
            raise BenchError(f"unparsed PMOS line: {line.strip()!r}") from None
        out.append(_Dev(f[0], tuple(f[1:5]), round(w, 6), round(l_, 6), int(float(kw.get("m", "1")))))
    return out


def chain_ic(netlist_path, x: dict, v_out: dict) -> dict:
    """Start values of the pseudo-resistor chains' floating nodes (``XA.<node>``): on a
    straight line from the input node's start value ``x[node]`` to the far end's
    ``v_out[far end]``, by position along the chain. ngspice cannot find these femtoampere
    nodes itself (its operating point then fails and the run starts from a state of its
    own); the chain's own DC solution (iftrip.prchain, reported by the low-frequency
    analysis) lies within a few millivolts of this line where its currents matter (hot
    corners), and its internal nodes settle there within microseconds at those corners."""
    text = Path(netlist_path).read_text(encoding="utf-8", errors="replace")
    devs = _pmos_lines(text)
    out = {}
    for node in ("XP", "XN"):
        try:
            ch = prchain.find_chain(devs, node)
        except prchain.ChainError as e:
            raise BenchError(f"{netlist_path}: {e}") from None
        if ch.end not in v_out:
            raise BenchError(f"{netlist_path}: the chain from {node} ends on {ch.end}, not an output")
        n = len(ch.nodes) + 1
        for k, name in enumerate(ch.nodes, 1):
            out[f"XA.{name}"] = round(x[node] + (v_out[ch.end] - x[node]) * k / n, 6)
    return out


def find_start(folder: Path, env: dict, v_trip: float, st: dict, common: dict, maxstep: float,
               where: str, x_start: float | None = None) -> float:
    """The probe's start voltage: the trip point, or the first of ``start_offsets_v`` from
    it at which ngspice's initial operating point holds the .ic state.

    With the outputs exactly at the sense inverters' trip point the operating point can
    fail (every stepping method), and ngspice then starts from a state of its own. Each
    attempt is a short run (``start_check_steps`` maximal steps) whose first samples are
    compared with the .ic values (:func:`check_start`); the attempts are bounded by the
    list's length. The OTA inputs start at ``x_start`` when given (the slow steady state),
    else with the outputs; the pseudo-resistor chains' nodes between them (:func:`chain_ic`).
    Returns the start that held; BenchError if none did.
    """
    errors = []
    for k, dv in enumerate(st["start_offsets_v"]):
        v = round(v_trip + dv, 6)
        vx = v if x_start is None else round(float(x_start), 6)
        tstop = st["start_check_steps"] * maxstep
        deck = render("step.sp.j2", title=f"start check {where} at {v} V", vstep=0.0,
                      tstep=float(f"{tstop:.6e}"), vos=0.0, v_out=v, v_x=vx, ic_nodes=None, save_all=False,
                      chain=chain_ic(common["netlist"], {"XP": vx, "XN": vx}, {"OUTP": v, "OUTN": v}),
                      tprint=f"{maxstep:.4e}", tstop=f"{tstop:.6e}", maxstep=f"{maxstep:.4e}",
                      outfile=f"start{k}.raw", **common)
        (folder / f"start{k}.sp").write_text(deck, encoding="utf-8")
        run_ngspice(folder, f"start{k}.sp", env, st["timeout_s"])
        w = read_raw(folder / f"start{k}.raw", STEP_VECTORS, min_points=2)
        try:
            check_start(w, {"v(outp)": v, "v(outn)": v, "v(xa.xp)": vx, "v(xa.xn)": vx},
                        st["ic_tol_v"], f"{folder}/start{k}.sp")
            return v
        except BenchError as e:
            errors.append(str(e))
    raise BenchError(f"{where}: no start held its initial state: " + "; ".join(errors))


def run_folder(run_root, source: str, settings_name: str, corner: Corner) -> Path:
    """The run folder of one step-bench run."""
    return Path(run_root) / f"step_{source}_{settings_name}_{corner.mos}_{corner.cap}_{corner.temp_c:g}C"


STEP_VECTORS = ("v(outp)", "v(outn)", "v(xa.pd)", "i(vdd)", "i(vss)", "v(xa.xp)", "v(xa.xn)",
                "v(xa.acm)", "v(xa.cub)")


def check_start(w: dict, want: dict, tol: float, where: str) -> None:
    """The run must start from its .ic state: the first sample of each vector in ``want``
    (the outputs and OTA inputs) within ``tol`` of the value given. When every
    operating-point method fails, ngspice falls back to a transient start of its own
    ("Transient op") and says so only in its log; this catches that start from the data."""
    bad = {k: (float(w[k][0]), v) for k, v in want.items() if not abs(float(w[k][0]) - v) <= tol}
    if bad:
        raise BenchError(f"{where}: the run did not start from its initial state: "
                         + ", ".join(f"{k} {a * 1e3:.3f} mV instead of {b * 1e3:.3f} mV"
                                     for k, (a, b) in bad.items()))


def probe_period(t0: float, period_hint: float | None) -> float:
    """The period the probe's length is counted in: the longer of the trip point's estimate
    ``t0`` and the period the drift bench measured at the slow steady state (``period_hint``,
    when given): from the slow steady state the oscillation can be slower."""
    return max(t0, period_hint) if period_hint else t0


def start_voltage(v_trip: float, v_trip_hi: float) -> float:
    """Where outputs and OTA inputs start (before :func:`find_start`'s offsets): the higher of
    the Muller trip point and the high-trip sense inverter's trip point, where the
    common-mode loop holds the outputs at zero input (see iftrip.measure); to 1 uV."""
    return round(max(v_trip, v_trip_hi), 6)


def longer_windows(st: dict, pre_step: bool) -> tuple[int, int, int]:
    """(pre_periods, post_periods, n_power) of the ONE longer step run after a run whose
    windows did not settle. Not settled before the step (``pre_step``): more and longer power
    windows before it (``pre_periods_longer``, ``n_power_longer``) and after it at least
    ``post_periods`` or three windows' worth, whichever is more (the period after the step
    can be longer than the probe's, and two whole windows must fit after it). Not settled
    after it: ``post_periods_longer`` after the step, the rest as before."""
    if pre_step:
        n_power = st["n_power_longer"]
        return st["pre_periods_longer"], max(st["post_periods"], 3 * n_power), n_power
    return st["pre_periods"], st["post_periods_longer"], st["n_power"]


def probe_run(folder: Path, env: dict, corner: Corner, params: dict, vdd: float, st: dict, common: dict,
              div: float, title: str, where: str, x_start: float | None = None,
              period_hint: float | None = None) -> dict:
    """Steps 1 to 3 of the module docstring in ``folder``: the trip points, the start state
    and the zero-input probe run (every net saved), checked as the step bench checks them
    (complete, started from its .ic state, the OTA's offset within the bench's range).
    ``common`` holds the step template's fixed fields (corner, netlist, options, sources);
    ``div`` divides the maximal step. Returns the trip points, the period estimate, the
    start voltage, the probe's waveforms (with ``final_state``, every net at its end), its
    figures (iftrip.measure.probe_figures) and its wall time. ``x_start``: where the OTA
    inputs start (the slow steady state of iftrip.lowfreq); None starts them with the
    outputs (the low-frequency analysis' own probes, which measure the averages it needs)."""
    vic, i_cm, v_hi = trip_point(folder, corner, params, vdd, env)
    t0 = t0_estimate(params, vdd, i_cm)
    # from the slow steady state the oscillation can be slower than the trip point's estimate:
    # the period the drift bench measured there (``period_hint``) sets the probe's length when
    # it is the longer (the maximal step stays the estimate's, the finer)
    t_len = probe_period(t0, period_hint)
    maxstep = t0 / st["maxstep_per_period"] / div
    # outputs and OTA inputs start together at the higher of the Muller trip point and the
    # high-trip sense inverter's trip point, where the common-mode loop holds the outputs at
    # zero input (see iftrip.measure)
    v_start = find_start(folder, env, start_voltage(vic, v_hi), st, common, maxstep=maxstep, where=where,
                         x_start=x_start)
    vx = v_start if x_start is None else round(float(x_start), 6)
    # the probe's length is in periods estimated at the trip point; from the slow steady state
    # the oscillation can be slower (ss/0C: the inputs 50 mV above the Muller trip point), so a
    # probe that holds too few whole periods is run ONCE more, probe_longer_factor times longer
    wall = 0.0
    for k, factor in enumerate((1, st["probe_longer_factor"])):
        tprobe = st["probe_periods"] * t_len * factor
        deck = render("step.sp.j2", title=title, vstep=0.0, tstep=float(f"{tprobe:.6e}"), vos=0.0, v_out=v_start,
                      v_x=vx, ic_nodes=None, save_all=True, tprint=f"{t0 / st['tprint_per_period']:.4e}",
                      chain=chain_ic(common["netlist"], {"XP": vx, "XN": vx}, {"OUTP": v_start, "OUTN": v_start}),
                      tstop=f"{tprobe:.6e}", maxstep=f"{maxstep:.4e}", outfile="probe.raw", **common)
        (folder / "probe.sp").write_text(deck, encoding="utf-8")
        _, w1 = run_ngspice(folder, "probe.sp", env, st["timeout_s"])
        wall += w1
        w = read_raw(folder / "probe.raw", STEP_VECTORS, final_state=True)
        check_complete(w["time"], tprobe, f"{folder}/probe.sp")
        check_start(w, {"v(outp)": v_start, "v(outn)": v_start, "v(xa.xp)": vx, "v(xa.xn)": vx},
                    st["ic_tol_v"], f"{folder}/probe.sp")
        try:
            fig = measure.probe_figures(w["time"], w["v(xa.pd)"], w["v(xa.xp)"], w["v(xa.xn)"], vdd,
                                        n_avg=st["n_avg"], outp=w["v(outp)"], outn=w["v(outn)"])
            break
        except measure.MeasureError as e:
            if k == 0 and "whole oscillation periods" in str(e):
                continue
            raise
    check_offset(fig["vos_v"], st["max_offset_v"], str(folder))
    return {"trip_v": vic, "i_cm_a": i_cm, "trip_hi_v": v_hi, "t0_est_s": t0, "start_v": v_start, "x_start_v": vx,
            "tprobe_s": tprobe, "waves": w, "figures": fig, "wall_s": wall}


def slow_state_x(path, corner: Corner) -> dict:
    """The slow steady state of the OTA inputs at ``corner``, where the averaged drift is zero.

    From the drift bench's result (build/sim/drift_<source>.json of iftrip.drift: its
    ``slow_state.x1_v`` per CI corner, the bench's own zero found from the analysis'
    operating point), or from the low-frequency analysis (build/lowfreq/lowfreq.json of
    iftrip.lowfreq: the stable operating point of its MOS corner and temperature, where
    the devices' leakage and the pseudo-resistor chain's current balance; the drift
    bench's own probe starts there). A missing file, corner or state fails."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, ValueError) as e:
        raise BenchError(f"{path}: cannot read the slow state's source: {e}") from None
    if "form" in data and "source" in data:            # the drift bench's result
        hits = [c for c in data.get("corners", []) if c.get("corner") == corner.id]
        if len(hits) != 1:
            raise BenchError(f"{path}: {len(hits)} drift records for {corner.id} (one expected)")
        ss = hits[0].get("slow_state") or {}
        x = ss.get("x1_v")
        if not isinstance(x, (int, float)) or not 0 < x < 1:
            raise BenchError(f"{path}: no slow state at {corner.id}")
        f = ss.get("f_osc_hz")
        return {"v_x": round(float(x), 6), "from": "drift bench (steps from the analysis' operating point)",
                "period_s": (1.0 / f) if isinstance(f, (int, float)) and f > 0 else None,
                "file": str(path), "commit": data.get("commit")}
    hits = [c for c in data.get("corners", []) if c.get("mos") == corner.mos
            and isinstance(c.get("temp_c"), (int, float)) and abs(c["temp_c"] - corner.temp_c) < 1e-9]
    if len(hits) != 1:
        raise BenchError(f"{path}: {len(hits)} analysis points for {corner.mos}/{corner.temp_c:g}C (one expected)")
    op = hits[0].get("op") or {}
    if not op.get("exists") or not isinstance(op.get("v_x"), (int, float)) or not 0 < op["v_x"] < 1:
        raise BenchError(f"{path}: no operating point of the inputs at {corner.mos}/{corner.temp_c:g}C")
    return {"v_x": round(float(op["v_x"]), 6), "from": "low-frequency analysis", "in_range": bool(op.get("in_range")),
            "file": str(path), "commit": data.get("commit")}


def run_step(netlist_path, source: str, corner: Corner, run_root, settings_name="production",
             settings=None, spec_path=SPEC, params_path=nl.PARAMS_FILE, osdi=None, lowfreq=None,
             x_shift: float = 0.0) -> dict:
    """One step-bench run at one corner; returns a result dict (raises BenchError on a failure).

    The OTA inputs start at the slow steady state of the low-frequency analysis ``lowfreq``
    (its file; :func:`slow_state_x`), moved by ``x_shift`` (a test's; 0 in production);
    None starts them at the outputs' start (the spine's start, kept for tests)."""
    settings = load_settings() if settings is None else settings
    st = settings["step"]
    mode = settings[settings_name]
    spec = load_spec(spec_path)
    params = nl.load_params(params_path)
    vdd = float(spec.block["supply_v"])
    cload_pf = float(spec.block["load_pf_each_output"])
    kit.check_corner(mos=corner.mos, cap=corner.cap)
    netlist_path = Path(netlist_path).resolve()
    if not netlist_path.is_file():
        raise BenchError(f"netlist not found: {netlist_path}")
    cell, ports = subckt_ports(netlist_path)
    check_ports(ports, spec.block["pins"], str(netlist_path))
    folder = run_folder(run_root, source, settings_name, corner)
    if folder.exists():
        shutil.rmtree(folder)
    if mode["model"] == "limited":
        osdi = osdi or models.build()
        env = kit.prepare_run_folder(folder, psp_osdi=osdi)
    elif mode["model"] == "kit":
        env = kit.prepare_run_folder(folder)
    else:
        raise BenchError(f"unknown model build {mode['model']!r}")
    common = dict(mos=corner.mos, cap=corner.cap, temp=corner.temp_c, source=source,
                  netlist=str(netlist_path), options=mode["options"], vdd=vdd, vin_cm=st["vin_cm_v"],
                  trise=st["trise_s"], ports=ports, cell=cell, cload=f"{cload_pf:g}p")
    div = float(mode.get("maxstep_divisor", 1.0))
    slow = slow_state_x(lowfreq, corner) if lowfreq is not None else None
    x_start = None if slow is None else round(slow["v_x"] + x_shift, 6)
    pr = probe_run(folder, env, corner, params, vdd, st, common, div,
                   title=f"probe run {source} {corner.id} {settings_name}", where=f"{corner.id} {source}",
                   x_start=x_start, period_hint=None if slow is None else slow.get("period_s"))
    vic, i_cm, v_hi, t0, v_start = pr["trip_v"], pr["i_cm_a"], pr["trip_hi_v"], pr["t0_est_s"], pr["start_v"]
    w, probe, wall_probe = pr["waves"], pr["figures"], pr["wall_s"]
    period = probe["period_s"]
    vos = probe["vos_v"]
    ic_nodes = w["final_state"]

    # step run: from the probe's last state, windows in measured periods; when its windows do
    # not decide the figures, ONE run with settings' post_periods_longer after the step
    def step(pre: int, post: int, n_power: int, name: str):
        tstep = float(f"{pre * period:.6e}")
        tstop = tstep + post * period
        maxstep = period / st["maxstep_per_period"] / div
        deck = render("step.sp.j2", title=f"step bench {source} {corner.id} {settings_name}",
                      vstep=st["vstep_v"], tstep=tstep, vos=round(vos, 7), ic_nodes=ic_nodes, save_all=False,
                      tprint=f"{period / st['tprint_per_period']:.4e}", tstop=f"{tstop:.6e}",
                      maxstep=f"{maxstep:.4e}", outfile=f"{name}.raw", **common)
        (folder / f"{name}.sp").write_text(deck, encoding="utf-8")
        _, wall = run_ngspice(folder, f"{name}.sp", env, st["timeout_s"])
        walls.append(wall)
        w = read_raw(folder / f"{name}.raw", STEP_VECTORS)
        t = w["time"]
        check_complete(t, tstop, f"{folder}/{name}.sp")
        check_start(w, {k: ic_nodes[k[2:-1].upper()] for k in ("v(outp)", "v(outn)", "v(xa.xp)", "v(xa.xn)")},
                    st["ic_tol_v"], f"{folder}/{name}.sp")
        fig = measure.step_figures(t, w["v(outp)"], w["v(outn)"], w["v(xa.pd)"], w["i(vdd)"], vdd, tstep,
                                   st["vstep_v"], n_avg=st["n_avg"], settle_tol=st["settle_tol"],
                                   power_tol=st["power_settle_tol"], n_power=n_power,
                                   acm=w["v(xa.acm)"], cub=w["v(xa.cub)"])
        return fig, t, tstep, tstop, maxstep, wall

    longer_because = None
    walls: list[float] = []
    pre, post, n_power = st["pre_periods"], st["post_periods"], st["n_power"]
    try:
        fig, t, tstep, tstop, maxstep, wall = step(pre, post, n_power, "step")
    except measure.MeasureError as e:
        if "not settled" not in str(e):
            raise
        longer_because = str(e)
        pre, post, n_power = longer_windows(st, "pre-step" in str(e))
        fig, t, tstep, tstop, maxstep, wall = step(pre, post, n_power, "step_longer")
    v_out = (ic_nodes["OUTP"] + ic_nodes["OUTN"]) / 2
    v_x = (ic_nodes["XA.XP"] + ic_nodes["XA.XN"]) / 2
    res = {
        "source": source, "corner": corner.id, "corner_name": corner.name,
        "settings": settings_name, "model": mode["model"], "options": mode["options"],
        "netlist": str(netlist_path), "run_folder": str(folder),
        "vdd": vdd, "cload_pf": cload_pf, "trip_v": vic, "trip_hi_v": v_hi, "i_cm_a": i_cm,
        "probe_start_v": v_start, "probe_start_x_v": pr["x_start_v"],
        "slow_state": slow, "x_shift_v": x_shift,
        "step_start_out_cm_v": round(v_out, 7), "step_start_x_cm_v": round(v_x, 7),
        "step_start_nets": len(ic_nodes),
        "t0_est_s": t0, "period_probe_s": period, "vos_probe_v": vos, "probe_wall_s": round(wall_probe, 1),
        "tstep_s": tstep, "tstop_s": tstop, "maxstep_s": maxstep, "pre_periods": pre, "post_periods": post,
        "n_power": n_power,
        "longer_run_because": longer_because,
        "points": int(len(t)), "wall_s": round(sum(walls) + wall_probe, 1),
        "figures": asdict(fig),
    }
    (folder / "result.json").write_text(json.dumps(res, indent=1), encoding="utf-8")
    return res


def ci_corners(spec_path=SPEC, which="ci_short") -> list[Corner]:
    spec = load_spec(spec_path)
    if which == "ci_short":
        return spec.ci_corners()
    raise BenchError(f"unknown corner set {which!r}")


_PROGRESS_LOCK = threading.Lock()


def progress(msg: str) -> None:
    """One line on stderr, at once (make shows it while the bench runs); one write
    under a lock, so that lines of parallel runs do not mix."""
    with _PROGRESS_LOCK:
        sys.stderr.write(f"bench: {msg}\n")
        sys.stderr.flush()


FAILED_MARK = runfiles.FAILED_MARK


def command_line() -> str:
    """This bench's command as typed (``python -m iftrip.bench ...``), for the report."""
    if sys.argv and sys.argv[0].endswith("bench.py"):
        return " ".join(["python -m iftrip.bench", *(shlex.quote(a) for a in sys.argv[1:])])
    return "iftrip.bench.run_all (called from Python: " + " ".join(shlex.quote(a) for a in sys.argv) + ")"


def run_all(netlist_path, source, out, run_root, corners, jobs=1, settings_name="production",
            spec_path=SPEC, lowfreq=None) -> dict:
    """Run the step bench at every corner; write ``out`` only when every corner passed.

    Before any run: the earlier ``out`` is removed, and every corner is checked
    against the kit's corner libraries (a missing one stops the bench at once).
    Each run prints a line when it starts and when it ends (corner, source,
    wall time, pass or fail). When a corner fails, no result file is written,
    and every run folder of this call gets a ``BENCH_FAILED`` file that names
    the failures, in place of its ``result.json``. Returns the data, with the
    failures listed.
    """
    out = Path(out)
    for stale in (out, out.with_suffix(out.suffix + ".part")):
        if stale.exists():
            stale.unlink()
    for c in corners:
        kit.check_corner(mos=c.mos, cap=c.cap)
    settings = load_settings()
    osdi = models.build() if settings[settings_name]["model"] == "limited" else None
    runs, failures, folders = [], [], []

    def one(c):
        progress(f"start {source} {c.id} ({settings_name} settings)")
        t0 = time.time()
        folders.append(run_folder(run_root, source, settings_name, c))
        try:
            r = run_step(netlist_path, source, c, run_root, settings_name, settings,
                         spec_path=spec_path, osdi=osdi, lowfreq=lowfreq)
        except (BenchError, measure.MeasureError, kit.KitError, nl.NetlistError) as e:
            progress(f"end {source} {c.id}: FAIL after {time.time() - t0:.0f} s: {str(e)[:300]}")
            raise
        f = r["figures"]
        progress(f"end {source} {c.id}: pass after {time.time() - t0:.0f} s (gain {f['gain_db']:.2f} dB, "
                 f"f3dB {f['f3db_hz']:.0f} Hz, power {f['power_nw']:.2f} nW)")
        return r

    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(one, c): c for c in corners}
        for f in cf.as_completed(futs):
            c = futs[f]
            try:
                runs.append(f.result())
            except (BenchError, measure.MeasureError, kit.KitError, nl.NetlistError) as e:
                failures.append({"corner": c.id, "error": str(e)})
    runs.sort(key=lambda r: r["corner"])
    data = {"source": source, "netlist": str(Path(netlist_path).resolve()), "settings": settings_name,
            "spec": str(Path(spec_path)), "commit": provenance.commit(),
            "lowfreq": None if lowfreq is None else str(lowfreq),
            "command": command_line(),
            "runs": runs, "failures": failures}
    if failures:
        runfiles.mark_failed(folders, failures, "the bench")
        return data
    runfiles.write_json_atomic(out, data)
    return data


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Short-form differential step bench")
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--source", required=True, choices=("schematic", "extracted"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--spec", default=str(SPEC), help="the specification file (corners, supply, load, pins)")
    ap.add_argument("--run-root", default=str(ROOT / "build" / "runs"))
    ap.add_argument("--corners", default="ci_short")
    ap.add_argument("--only", default=None, help="run only this corner name (e.g. typical)")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--settings", default="production", choices=("production", "reference"))
    ap.add_argument("--slow-state", required=True,
                    help="the drift bench's result (iftrip.drift; or the low-frequency analysis' file): the OTA "
                         "inputs start at its slow steady state")
    a = ap.parse_args(argv)
    try:
        corners = ci_corners(a.spec, which=a.corners)
    except (SpecError, BenchError) as e:
        print(f"bench: ERROR: {e}", file=sys.stderr)
        return 1
    if a.only:
        corners = [c for c in corners if c.name == a.only]
        if not corners:
            print(f"bench: ERROR: no corner named {a.only!r}", file=sys.stderr)
            return 1
    try:
        data = run_all(a.netlist, a.source, a.out, a.run_root, corners, a.jobs, a.settings, a.spec,
                       lowfreq=a.slow_state)
    except (kit.KitError, BenchError) as e:
        print(f"bench: ERROR before any run: {e}", file=sys.stderr)
        return 1
    for r in data["runs"]:
        f = r["figures"]
        print(f"bench: {a.source} {r['corner']}: gain {f['gain_db']:.3f} dB, f3dB {f['f3db_hz']:.0f} Hz, "
              f"power {f['power_nw']:.2f} nW (pre {f['power_pre_nw']:.2f}, post {f['power_post_nw']:.2f}), "
              f"f0 {f['f0_hz'] / 1e3:.1f} kHz (est {1e-3 / r['t0_est_s']:.1f}), wall {r['wall_s']} s")
    for fl in data["failures"]:
        print(f"bench: {a.source} {fl['corner']}: FAILED: {fl['error']}", file=sys.stderr)
    if data["failures"]:
        print(f"bench: no result file written ({a.out}); run folders marked {FAILED_MARK}", file=sys.stderr)
    return 1 if data["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
