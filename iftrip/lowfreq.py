"""Low-frequency analysis of the OTA input nodes: leakage, pseudo-resistor, operating point.

Users record biopotentials between 0.5 and 100 Hz; the step bench sees a few
milliseconds. This module measures, at every MOS corner at 0, 27 and 70 C (the
specification's temperatures plus the models' nominal 27 C) and, where a
capacitor enters, at every CAP corner, from ngspice data of the block's own
devices at their drawn sizes (read from the rendered netlist):

1. **Averaged terminal voltages.** A probe run of the block (the step bench's
   trip point, start and probe, iftrip.bench, schematic netlist, zero input)
   at the MOS corner with its paired CAP corner; every net's mean over whole
   oscillation periods in the last ``avg_share`` of the run.
2. **The current into the input node XP, device by device** (DC sweep of the
   node voltage V_x, benches/templates/lowfreq_dc.sp.j2): every device whose
   gate or source/drain junction is on XP, alone, its other terminals at the
   probe's averages; and the bounds over the rail-to-rail extremes (each
   non-rail terminal at 0 and at VDD, every combination; the least and the
   greatest current of each device). Gate tunnelling and junction leakage are
   both in the kit's models; the pseudo-resistor is taken separately (3.).
3. **The pseudo-resistor** (two diode-connected PMOS back to back): its far end
   at the output common mode (the probe's mean), its middle node solved here
   from a table in which ngspice drives it (KCL at the middle node is monotonic
   in its voltage, so the root is unique; ngspice's own DC solution of that
   femtoampere node is not trusted: it converged to wrong points in trials).
   Each device also draws current from its body (the N-well at VDD): the
   current into the input node is device A's current at its source, not the
   current through the middle node, and when hot the body current is larger
   than what the pair conducts.
   I-V over at least +/- ``pr_span_v`` across it, the largest current in each
   direction, and its small-signal conductance at the operating point (far end
   moved around the output common mode, benches/templates/lowfreq_op.sp.j2).
4. **The DC operating point of the input node:** the stable roots of
   i_dev(V_x) + i_pr(V_x) = 0 in [0, VDD] (currents into the node; stable where
   the sum falls with V_x). It exists inside the OTA's working input range when
   a stable root lies in [lo, hi] of 5.; the same with the bounds of 2. gives
   the interval the root can lie in.
5. **The OTA's working input range:** where each of the Muller C-element's ramp
   currents keeps at least 1/range_k of its value at the pair's trip point
   (benches/lowfreq.yaml says why).
6. **Per CAP corner:** Cin and Cf from the kit's cap_cmim model (area and
   perimeter terms and temperature coefficients read from the kit's files);
   the lower -3 dB frequency G_pr / (2 pi Cf); the closed-loop gain of the
   network with an ideal amplifier, |H| = Cin w / sqrt((w Cf)^2 + G_pr^2), at
   0.5, 5 and 100 Hz; the input-referred noise that the leakage's shot noise
   (each device's gate shot-noise densities at the operating point as the PSP
   model gives them, ``sigs + sigd``: 2q times the magnitudes of its gate-source
   and gate-drain currents, so components that cancel in the net current still
   count) and the pseudo-resistor (the larger of 4kT G_pr and
   2q|I_pr|) add over the noise row's band, both input nodes:
   v^2 = 2 S / (4 pi^2 Cin^2) (1/f1 - 1/f2).
7. **The node capacitance** for a common-mode change: Cin + Cf + the gate
   capacitance of the devices on the node at the operating point (imaginary
   part of their AC current), the number the drift bench's cross-check uses.
8. **Two self-checks of every point** (at both option sets; recorded per corner as
   ``checks``): (a) the operating point's balance: at the solved voltage the devices'
   currents from the operating-point deck, summed, and the chain's current there must
   cancel within the error of the root's linear interpolation on the sweep grid plus the
   table's current floor (:func:`balance_check`); (b) an independent simulation: an
   operating point of each device on the node alone, built from the netlist
   (benches/templates/lowfreq_devop.sp.j2), gate at the solved voltage and its other nets
   at the biases the analysis states, against each device's current and their sum in the
   analysis' table (:func:`device_check`). A point where either fails fails the analysis.

The whole analysis is repeated with ``options_check`` (another gmin); every
figure must agree within ``check_rel``. Any failed run, unparsed line or
missing value fails the analysis (no result file is written).

Command line::

    python -m iftrip.lowfreq --spec spec/amplifier.yaml --netlist build/netlist/iftrip_amp.spice \\
        --out build/lowfreq/lowfreq.json [--jobs 2]
"""

from __future__ import annotations

import argparse
import concurrent.futures as cf
import itertools
import json
import math
import re
import shlex
import shutil
import sys
import time
from pathlib import Path

import numpy as np
import yaml

from . import bench, kit, measure, models, netlist as nl, prchain, provenance, runfiles
from .spec import Corner, SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "benches" / "lowfreq.yaml"
SPEC = ROOT / "spec" / "amplifier.yaml"
NOMINAL_TEMP_C = 27.0          # the models' TNOM (header of cornerMOSlv.lib)
Q = 1.602176634e-19
KB = 1.380649e-23
NODE = "XP"                    # the analysis is made on XP; XN is its mirror (checked)
RAILS = ("VDD", "VSS")


class LowFreqError(RuntimeError):
    """An analysis that did not complete or whose result cannot be decided."""


def load_settings(path=SETTINGS) -> dict:
    data = yaml.safe_load(Path(path).read_text(encoding="utf-8"))
    if not isinstance(data, dict) or "analysis" not in data:
        raise LowFreqError(f"{path}: missing section 'analysis'")
    a = data["analysis"]
    need = ("options", "options_check", "check_rel", "vx_start", "vx_stop", "vx_step", "prx_step", "prdev_step",
            "pr_span_v", "pr_dv_v", "pr_i_floor_a", "dvo_v", "ac_hz", "range_k", "gain_freqs_hz",
            "avg_share", "timeout_s", "scale_m", "antenna_diode", "devcheck_rel",
            "devcheck_floors")
    missing = [k for k in need if k not in a]
    if missing:
        raise LowFreqError(f"{path}: analysis lacks {', '.join(missing)}")
    return a


# ---------------------------------------------------------------- the netlist

def node_devices(netlist_path, node=NODE):
    """The devices of the block on ``node``: (leak, chain, mims).

    ``leak``: MOS devices whose gate or source/drain is on the node, except the
    pseudo-resistor; ``chain``: the pseudo-resistor chain that starts on the node
    (iftrip.prchain.find_chain: back-to-back pairs of diode-connected PMOS, its devices,
    internal nodes, far end and size); ``mims``: the capacitors on the node."""
    text = Path(netlist_path).read_text(encoding="utf-8")
    _, _, devices = nl.parse(text)
    try:
        chain = prchain.find_chain(devices, node)
    except prchain.ChainError as e:
        raise LowFreqError(f"{netlist_path}: {e}") from None
    leak, mims = [], []
    for d in devices:
        if node not in d.nets or d.name in chain.devices:
            continue
        if d.kind == "mim":
            mims.append(d)
            continue
        leak.append(d)
    if not leak or len(mims) < 2:
        raise LowFreqError(f"{netlist_path}: {len(leak)} devices and {len(mims)} capacitors on {node}")
    return leak, chain, mims


def mirror_check(netlist_path) -> None:
    """XN must carry the same devices as XP (same kinds, sizes and terminal roles)."""
    def sig(node):
        leak, chain, mims = node_devices(netlist_path, node)
        s = sorted((d.kind, d.w_um, d.l_um, d.m, tuple(i for i, n in enumerate(d.nets) if n == node))
                   for d in leak)
        c = sorted((d.w_um, d.l_um, d.m) for d in mims)
        return s, c, (chain.w_um, chain.l_um, chain.m, chain.pairs)
    if sig("XP") != sig("XN"):
        raise LowFreqError(f"{netlist_path}: XN does not carry the same devices as XP")


def device_copies(leak, averages: dict | None, vdd: float, scale: int = 1):
    """Instances for the DC deck: per device one copy at the probe's averages (tag
    ``<name>_avg``, needs ``averages``) and one per rail combination of its non-rail,
    non-node terminals (tag ``<name>_b<k>``), each with its multiplier times ``scale``
    (the caller divides the currents by it). Returns (copies, fixed sources)."""
    copies, fixed = [], {}
    for d in leak:
        others = sorted({n for n in d.nets if n != NODE and n not in RAILS})
        model = f"sg13_lv_{d.kind}"
        base = dict(model=model, w=d.w_um, l=d.l_um, m=d.m * scale, m_block=d.m, device=d.name, kind=d.kind,
                    terminals=[("d", "g", "s", "b")[i] for i, n in enumerate(d.nets) if n == NODE])
        if averages is not None:
            tag = f"{d.name}_avg"
            nodes = []
            for n in d.nets:
                if n == NODE:
                    nodes.append(f"XA{tag}")
                elif n in RAILS:
                    nodes.append(n)
                else:
                    key = n if n in ("OUTP", "OUTN") else f"XA.{n}"
                    if key not in averages:
                        raise LowFreqError(f"no averaged voltage of net {n} (device {d.name})")
                    fixed[f"A_{n}"] = round(float(averages[key]), 6)
                    nodes.append(f"A_{n}")
            copies.append(dict(base, tag=tag, nodes=nodes, bias="avg"))
        for k, combo in enumerate(itertools.product(("VSS", "VDD"), repeat=len(others))):
            pick = dict(zip(others, combo))
            tag = f"{d.name}_b{k}"
            nodes = [f"XA{tag}" if n == NODE else (n if n in RAILS else pick[n]) for n in d.nets]
            copies.append(dict(base, tag=tag, nodes=nodes, bias="rails:" + ",".join(
                f"{n}={'0' if v == 'VSS' else vdd}" for n, v in pick.items())))
    return copies, fixed


# ---------------------------------------------------------------- data files

def read_wrdata(path: Path, names: list[str], rows: int | None = None) -> np.ndarray:
    """Read an ngspice ``wrdata`` file (wr_singlescale, wr_vecnames): the scale and the
    named columns, strictly (header names, row count, finite numbers)."""
    path = Path(path)
    if not path.is_file():
        raise LowFreqError(f"{path}: no data file")
    lines = [ln for ln in path.read_text(encoding="utf-8", errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise LowFreqError(f"{path}: empty data file")
    head = lines[0].split()
    want = [n.lower() for n in names]
    if [h.lower() for h in head[1:]] != want:
        raise LowFreqError(f"{path}: columns {head[1:]} are not {names}")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]], float)
    except ValueError as e:
        raise LowFreqError(f"{path}: unparsed line: {e}") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise LowFreqError(f"{path}: garbled data ({data.shape})")
    if rows is not None and data.shape[0] != rows:
        raise LowFreqError(f"{path}: {data.shape[0]} rows, {rows} expected")
    return data


def grid(start: float, stop: float, step: float) -> np.ndarray:
    n = int(round((stop - start) / step)) + 1
    return start + step * np.arange(n)


def parse_echo(log: str, key: str, fields: tuple[str, ...], where: str) -> dict:
    """One ``<key>: f1=... f2=...`` line of the log, every field a finite number."""
    pat = rf"^{re.escape(key)}:" + "".join(rf"\s+{f}=(\S+)" for f in fields) + r"\s*$"
    found = re.findall(pat, log, re.M)
    if len(found) != 1:
        raise LowFreqError(f"{where}: {len(found)} lines '{key}: ...' in the log (one expected)")
    vals = found[0] if isinstance(found[0], tuple) else (found[0],)
    return {f: runfiles.finite_float(v, f"value {f} in '{key}'", where, LowFreqError)
            for f, v in zip(fields, vals)}


# ---------------------------------------------------------------- solving

OP_FAILED = re.compile(r"stepping failed|Transient op started|gmin stepping failed", re.I)


def op_failed(log: str) -> bool:
    """True when ngspice's operating point fell back to gmin/source stepping or a transient
    start, whose answer on these femtoampere devices is not trusted."""
    return bool(OP_FAILED.search(log))


def roots(v, f):
    """Zero crossings of f(v) (linear interpolation): list of (v0, slope)."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    out = []
    for i in range(len(v) - 1):
        a, b = f[i], f[i + 1]
        if a == 0:
            out.append((float(v[i]), float((b - (f[i - 1] if i else a)) / (v[i + 1] - v[i - 1 if i else i]))))
        elif a * b < 0:
            x = v[i] + (v[i + 1] - v[i]) * a / (a - b)
            out.append((float(x), float((b - a) / (v[i + 1] - v[i]))))
    return out


def operating_point(v, i_total, vdd: float, lo: float, hi: float) -> dict:
    """The input node's DC operating point from the net current into it.

    Stable roots (the current falls through zero) inside [0, VDD]. Returns
    {exists, v_x, in_range, stable_roots, unstable_roots}: ``exists`` when there
    is a stable root; ``v_x`` the stable root nearest the middle of the working
    range [lo, hi]; ``in_range`` when that root lies in [lo, hi]. With no stable
    root, ``v_x`` is the rail the node runs to."""
    v, i_total = np.asarray(v, float), np.asarray(i_total, float)
    m = (v >= -1e-12) & (v <= vdd + 1e-12)
    rs = roots(v[m], i_total[m])
    stable = [r for r, s in rs if s < 0]
    unstable = [r for r, s in rs if s >= 0]
    mid = (lo + hi) / 2
    if stable:
        vx = min(stable, key=lambda r: abs(r - mid))
        return dict(exists=True, v_x=vx, in_range=bool(lo <= vx <= hi), stable_roots=stable,
                    unstable_roots=unstable)
    rail = vdd if i_total[m][-1] > 0 else 0.0
    return dict(exists=False, v_x=rail, in_range=False, stable_roots=[], unstable_roots=unstable)


def working_range(v, i_p, i_n, k: float) -> dict:
    """Working input range from the Muller ramp currents (both positive, I_P falling and
    I_N rising with v): the trip point where they are equal, lo where I_N has fallen to
    1/k of its trip value, hi where I_P has."""
    v, i_p, i_n = (np.asarray(x, float) for x in (v, i_p, i_n))
    if not (np.all(i_p > 0) and np.all(i_n > 0)):
        raise LowFreqError("Muller ramp currents must be positive over the sweep "
                           f"(least {i_p.min():.3g} A and {i_n.min():.3g} A)")
    r = roots(v, np.log(i_n) - np.log(i_p))
    if len(r) != 1:
        raise LowFreqError(f"Muller pair: {len(r)} trip points in the sweep (one expected)")
    vt = r[0][0]
    lin, lip = np.log(i_n), np.log(i_p)
    ln_t, lp_t = np.interp(vt, v, lin), np.interp(vt, v, lip)
    lo_r = roots(v, lin - (ln_t - math.log(k)))
    hi_r = roots(v, lip - (lp_t - math.log(k)))
    if len(lo_r) != 1 or len(hi_r) != 1:
        raise LowFreqError("Muller pair: the working range's edges are not inside the sweep")
    return dict(trip_v=vt, lo_v=lo_r[0][0], hi_v=hi_r[0][0], k=k,
                i_trip_n_a=float(math.exp(ln_t)), i_trip_p_a=float(math.exp(lp_t)))


# ---------------------------------------------------------------- capacitors

def _eval_param(expr: str) -> float:
    expr = expr.strip().strip("'\"{}")
    if not re.fullmatch(r"[0-9.eE+\-*/ ()]+", expr):
        raise LowFreqError(f"cannot evaluate kit parameter {expr!r}")
    return float(eval(expr, {"__builtins__": {}}, {}))  # digits and operators only


def mim_model(cap: str, root: Path | None = None) -> dict:
    """cap_cmim's area capacitance (per CAP section), perimeter term and temperature
    coefficients, read from the kit's cornerCAP.lib and capacitors_mod.lib."""
    root = kit.kit_root() if root is None else Path(root)
    mdir = kit.models_dir(root)
    corner = (mdir / "cornerCAP.lib").read_text(encoding="utf-8", errors="replace")
    m = re.search(rf"^\.LIB\s+{re.escape(cap)}\s*$(.*?)^\.ENDL", corner, re.M | re.S | re.I)
    if not m:
        raise LowFreqError(f"cornerCAP.lib has no section {cap}")
    a = re.search(r"^\.param\s+cap_carea\s*=\s*(.+)$", m.group(1), re.M | re.I)
    if not a:
        raise LowFreqError(f"cornerCAP.lib section {cap} sets no cap_carea")
    mod = (mdir / "capacitors_mod.lib").read_text(encoding="utf-8", errors="replace")
    mm = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", mod, re.M | re.I | re.S)
    if not mm:
        raise LowFreqError("capacitors_mod.lib has no cmim_core model")
    kv = dict((k.upper(), v) for k, v in re.findall(r"(\w+)\s*=\s*([^\s)]+)", mm.group(1)))
    try:
        return dict(carea=_eval_param(a.group(1)), cjsw=float(kv["CJSW"]), tc1=float(kv["TC1"]),
                    tc2=float(kv["TC2"]), tnom=float(kv["TNOM"]))
    except (KeyError, ValueError) as e:
        raise LowFreqError(f"cmim_core: missing or unparsed parameter {e}") from None


def mim_cap(model: dict, w_um: float, l_um: float, m: int, temp_c: float) -> float:
    """Capacitance of a cap_cmim instance: (carea W L + cjsw 2 (W + L)) m, times the
    temperature factor 1 + tc1 dT + tc2 dT^2. The kit's subcircuit passes W and L to
    its cmim_core model in micrometres (``l=l/sf`` with ``sf=1E-6``), so carea is per
    um^2 and cjsw per um."""
    w, l = w_um, l_um
    dt = temp_c - model["tnom"]
    return (model["carea"] * w * l + model["cjsw"] * 2 * (w + l)) * m * (1 + model["tc1"] * dt
                                                                        + model["tc2"] * dt * dt)


# ---------------------------------------------------------------- figures

def gain_db(f_hz: float, cin: float, cf: float, g: float) -> float:
    """Closed-loop gain of the network with an ideal amplifier, |sCin / (sCf + G)|."""
    w = 2 * math.pi * f_hz
    return 20 * math.log10(cin * w / math.hypot(w * cf, g))


def f_low_hz(g: float, cf: float) -> float:
    return g / (2 * math.pi * cf)


def noise_uvrms(s_a2_hz: float, cin: float, band) -> float:
    """Input-referred rms noise (uV) over the band of a white current noise of density
    ``s_a2_hz`` at EACH of the two input nodes: v^2 = 2 S (1/f1 - 1/f2) / (4 pi^2 Cin^2)."""
    f1, f2 = band
    return 1e6 * math.sqrt(2 * s_a2_hz * (1 / f1 - 1 / f2) / (4 * math.pi ** 2 * cin ** 2))


def pr_noise_density(g: float, i_pr: float, temp_c: float) -> float:
    """Current noise density of the pseudo-resistor: the larger of its thermal noise at
    zero bias, 4kT G, and the shot noise of its current, 2q|I|."""
    return max(4 * KB * (temp_c + 273.15) * g, 2 * Q * abs(i_pr))


def device_bounds(copies, cur) -> tuple[dict, dict]:
    """Per device with a copy at the probe's averages: the least and the greatest current
    INTO the node over its rail-combination copies, at each sweep point. ``copies`` as
    :func:`device_copies` gives them; ``cur[tag]`` the current from the node into that copy
    (the ammeter's reading), per sweep point. Returns ({device: least}, {device: greatest})."""
    lo, hi = {}, {}
    for dname in dict.fromkeys(c["device"] for c in copies if c["bias"] == "avg"):
        bs = np.array([-cur[c["tag"]] for c in copies if c["device"] == dname and c["bias"] != "avg"])
        lo[dname], hi[dname] = bs.min(axis=0), bs.max(axis=0)
    return lo, hi


def pr_extremes(i_pr) -> dict:
    """The chain's largest current into the node and out of it over the given points of its
    I-V (``i_pr``: current INTO the node): {i_max_into_node_a: greatest i_pr,
    i_max_out_of_node_a: -least i_pr}."""
    i_pr = np.asarray(i_pr, float)
    return dict(i_max_into_node_a=float(i_pr.max()), i_max_out_of_node_a=float(-i_pr.min()))


# ---------------------------------------------------------------- probe

def net_averages(raw_path: Path, tfrom: float, vdd: float) -> dict:
    """Mean of every net of the block (``XA.<net>``, OUTP, OUTN) over the whole periods of PD
    after ``tfrom``."""
    from spicelib import RawRead
    try:
        raw = RawRead(str(raw_path), verbose=False)
        names = [n.lower() for n in raw.get_trace_names()]
        t = np.asarray(raw.get_trace("time").get_wave(), float)
        pd = np.asarray(raw.get_trace("v(xa.pd)").get_wave(), float)
        edges = measure.rising_edges(t, pd, vdd / 2)
        edges = [e for e in edges if e >= tfrom]
        if len(edges) < 3:
            raise LowFreqError(f"{raw_path}: {len(edges)} whole-period edges after {tfrom:g} s")
        a, b = edges[0], edges[-1]
        out = {}
        for n in names:
            m = bench._NET_VECTOR.match(n)
            if not m:
                continue
            w = np.asarray(raw.get_trace(n).get_wave(), float)
            if len(w) != len(t) or not np.all(np.isfinite(w)):
                raise LowFreqError(f"{raw_path}: vector {n} is garbled")
            out[m.group(1).upper()] = measure.mean_between(t, w, a, b)
    except (LowFreqError, measure.MeasureError):
        raise
    except Exception as e:
        raise LowFreqError(f"{raw_path}: cannot read the waveform file: {e}") from None
    for need in ("OUTP", "OUTN", "XA.XP", "XA.XN"):
        if need not in out:
            raise LowFreqError(f"{raw_path}: no mean of {need}")
    return out


def probe(folder: Path, netlist_path: Path, corner: Corner, spec, params, osdi, st_bench: dict,
          mode: dict, avg_share: float) -> dict:
    """The step bench's probe run (trip point, start, zero-input probe) at one corner, and the
    mean of every net over its last ``avg_share``."""
    vdd = float(spec.block["supply_v"])
    env = kit.prepare_run_folder(folder, psp_osdi=osdi)
    cell, ports = bench.subckt_ports(netlist_path)
    bench.check_ports(ports, spec.block["pins"], str(netlist_path))
    common = dict(mos=corner.mos, cap=corner.cap, temp=corner.temp_c, source="schematic",
                  netlist=str(netlist_path), options=mode["options"], vdd=vdd, vin_cm=st_bench["vin_cm_v"],
                  trise=st_bench["trise_s"], ports=ports, cell=cell,
                  cload=f"{float(spec.block['load_pf_each_output']):g}p")
    pr = bench.probe_run(folder, env, corner, params, vdd, st_bench, common, 1.0,
                         title=f"lowfreq probe {corner.id}", where=f"lowfreq probe {corner.id}")
    vic, v_hi, t0, v_start, tprobe, wall = (pr[k] for k in ("trip_v", "trip_hi_v", "t0_est_s", "start_v",
                                                            "tprobe_s", "wall_s"))
    avg = net_averages(folder / "probe.raw", tprobe * (1 - avg_share), vdd)
    return dict(run_folder=str(folder), cap=corner.cap, wall_s=round(wall, 1), start_v=v_start,
                trip_v=vic, trip_hi_v=v_hi, t0_est_s=t0, averages=avg,
                v_out_cm=(avg["OUTP"] + avg["OUTN"]) / 2, x_cm=(avg["XA.XP"] + avg["XA.XN"]) / 2)


# ---------------------------------------------------------------- one corner

def _render(template: str, **kw) -> str:
    return bench.render(template, **kw)


def analyse_corner(folder: Path, mos: str, temp_c: float, spec, params, leak, chain, mims, avg: dict,
                   v_ocm: float, a: dict, options: str, env: dict, diode_on_node: bool = False) -> dict:
    """The DC and AC runs and the figures of one MOS corner and temperature.

    ``diode_on_node``: the layout draws an antenna diode on the input node (its sidecar
    says so). The block is then judged as drawn: the diode's current (the kit's dantenna
    model, cathode on the node, anode on the substrate) is part of the node's current for
    the operating point and every figure at it, and its shot noise part of the leakage's.
    Without it, the diode's current and the operating point it would give are recorded
    only (``antenna_diode.op_with_it``)."""
    vdd = float(spec.block["supply_v"])
    ad = a["antenna_diode"]
    if mos not in ad["dio_section"]:
        raise LowFreqError(f"no cornerDIO section for MOS corner {mos} in the settings")
    diode = dict(w=ad["w_um"], l=ad["l_um"], section=ad["dio_section"][mos])
    # the table's device is instantiated with multiplier k so that k W equals scale_m times the
    # narrowest device (0.15 um): the same currents whatever the chain's width (a ten times wider
    # device at k = 1000 drew enough current at the grid's extremes to stop the table converging)
    k = max(1, int(round(a["scale_m"] * 0.15 / chain.w_um)))
    floor = current_floor(float(a["pr_i_floor_a"]), options, k)
    copies, fixed = device_copies(leak, avg, vdd)
    vx = dict(start=a["vx_start"], stop=a["vx_stop"], step=a["vx_step"])
    prx = dict(start=a["vx_start"], stop=a["vx_stop"], step=a["prx_step"])
    pr_size = dict(w=chain.w_um, l=chain.l_um, m=k * chain.m)
    deck = _render("lowfreq_dc.sp.j2", title=f"lowfreq DC {mos}/{temp_c:g}C", mos=mos, temp=temp_c,
                   options=options, vdd=vdd, v_x0=0.0, fixed=fixed, copies=copies, mul=params["mul_in"],
                   sw=params["mul_sw"], vx=vx, diode=diode)
    (folder / "dc.sp").write_text(deck, encoding="utf-8")
    for f in ("dc_x.txt", "dc_prdev.txt"):
        (folder / f).unlink(missing_ok=True)
    log, wall1 = bench.run_ngspice(folder, "dc.sp", env, a["timeout_s"])
    if "lowfreq_dc: done" not in log:
        raise LowFreqError(f"{folder}/dc.sp: the run did not reach its end")
    if op_failed(log):
        raise LowFreqError(f"{folder}/dc.sp: a sweep point did not converge (ngspice fell back to "
                           "stepping methods)")
    # the pseudo-resistor chain's device table (every node driven), from which
    # iftrip.prchain solves the chain's floating nodes
    tg = dict(start=a["vx_start"], stop=a["vx_stop"], step=a["prdev_step"])
    deck = _render("lowfreq_prdev.sp.j2", title=f"lowfreq pseudo-resistor device table {mos}/{temp_c:g}C",
                   mos=mos, temp=temp_c, options=options, vdd=vdd, pr=pr_size, g=tg)
    (folder / "prdev.sp").write_text(deck, encoding="utf-8")
    log, w = bench.run_ngspice(folder, "prdev.sp", env, a["timeout_s"])
    wall1 += w
    if "lowfreq_prdev: done" not in log:
        raise LowFreqError(f"{folder}/prdev.sp: the run did not reach its end")
    if op_failed(log):
        raise LowFreqError(f"{folder}/prdev.sp: a table point did not converge (ngspice fell back to "
                           "stepping methods)")
    nt = len(grid(tg["start"], tg["stop"], tg["step"]))
    dt = read_wrdata(folder / "dc_prdev.txt", ["i(vas)", "i(vad)"], rows=nt * nt)
    try:
        table_pr = prchain.table_from_wrdata(dt, float(tg["start"]), float(tg["step"]), nt, float(k))
    except prchain.ChainError as e:
        raise LowFreqError(f"{folder}/dc_prdev.txt: {e}") from None
    v = grid(vx["start"], vx["stop"], vx["step"])
    names = [f"i(va{c['tag'].lower()})" for c in copies] + ["i(vrmp)", "i(vrmn)", "i(vad)"]
    d = read_wrdata(folder / "dc_x.txt", names, rows=len(v))
    if not np.allclose(d[:, 0], v, atol=1e-9):
        raise LowFreqError(f"{folder}/dc_x.txt: the sweep is not the one asked for")
    cur = {c["tag"]: d[:, 1 + j] for j, c in enumerate(copies)}
    i_p, i_n = d[:, -3], d[:, -2]
    i_diode = -d[:, -1]                 # into the node
    # currents INTO the node: the ammeter reads the current from X into the device
    dev_avg = {c["device"]: -cur[c["tag"]] for c in copies if c["bias"] == "avg"}
    dev_lo, dev_hi = device_bounds(copies, cur)
    i_dev = np.sum(list(dev_avg.values()), axis=0)
    i_dev_lo = np.sum(list(dev_lo.values()), axis=0)
    i_dev_hi = np.sum(list(dev_hi.values()), axis=0)
    # the chain's current into the node, on the coarser grid, then onto the sweep's grid
    # (cubic interpolation of a smooth, saturating curve)
    from scipy.interpolate import CubicSpline
    vp = grid(prx["start"], prx["stop"], prx["step"])
    try:
        i_pr = CubicSpline(vp, prchain.iv(table_pr, chain.pairs, vp, v_ocm))(v)
    except prchain.ChainError as e:
        raise LowFreqError(f"{folder}: pseudo-resistor chain: {e}") from None
    rails = (v >= 0) & (v <= vdd + 1e-9)
    rng = working_range(v[rails], i_p[rails], i_n[rails], float(a["range_k"]))
    # the diode drawn on the node is part of the block as drawn: in every judged figure
    i_drawn = i_diode if diode_on_node else np.zeros_like(i_diode)
    op = operating_point(v, i_dev + i_drawn + i_pr, vdd, rng["lo_v"], rng["hi_v"])
    op_lo = operating_point(v, i_dev_lo + i_drawn + i_pr, vdd, rng["lo_v"], rng["hi_v"])
    op_hi = operating_point(v, i_dev_hi + i_drawn + i_pr, vdd, rng["lo_v"], rng["hi_v"])
    op_diode = operating_point(v, i_dev + i_pr + i_diode, vdd, rng["lo_v"], rng["hi_v"])
    vx_op = op["v_x"]

    # at the operating point: per-device currents, gate capacitance, pseudo-resistor conductance
    avg_copies = [c for c in copies if c["bias"] == "avg"]
    dvo = float(a["dvo_v"])
    deck = _render("lowfreq_op.sp.j2", title=f"lowfreq at the operating point {mos}/{temp_c:g}C", mos=mos,
                   temp=temp_c, options=options, vdd=vdd, v_x=round(vx_op, 6), fixed=fixed, copies=avg_copies,
                   ac_hz=a["ac_hz"], diode=diode)
    (folder / "op.sp").write_text(deck, encoding="utf-8")
    log, wall2 = bench.run_ngspice(folder, "op.sp", env, a["timeout_s"])
    if "lowfreq_op: done" not in log:
        raise LowFreqError(f"{folder}/op.sp: the run did not reach its end")
    if op_failed(log):
        raise LowFreqError(f"{folder}/op.sp: the operating point did not converge (ngspice fell back "
                           "to stepping methods)")
    w_ac = 2 * math.pi * float(a["ac_hz"])
    i_diode_op = -parse_echo(log, "diode", ("i",), f"{folder}/op.sp")["i"]
    devices = []
    c_gate = 0.0
    for c in avg_copies:
        i_op = -parse_echo(log, f"dev {c['tag']}", ("i",), f"{folder}/op.sp")["i"]
        nz = parse_echo(log, f"noise {c['tag']}", ("sigs", "sigd"), f"{folder}/op.sp")
        if nz["sigs"] < 0 or nz["sigd"] < 0:
            raise LowFreqError(f"{folder}/op.sp: negative gate shot-noise density of {c['tag']}")
        ac = parse_echo(log, f"ac {c['tag']}", ("re", "im"), f"{folder}/op.sp")
        cg = ac["im"] / w_ac
        c_gate += cg
        dn = c["device"]
        devices.append(dict(name=dn, kind=c["kind"], w_um=c["w"], l_um=c["l"], m=c["m_block"],
                            terminals=c["terminals"], i_a=i_op,
                            # the device's own sweep (the table the operating point was solved
                            # from) at the operating point, for the independent check
                            i_table_a=float(np.interp(vx_op, v, dev_avg[dn])),
                            i_lo_a=float(np.interp(vx_op, v, dev_lo[dn])),
                            i_hi_a=float(np.interp(vx_op, v, dev_hi[dn])), c_f=cg,
                            s_gate_a2_hz=nz["sigs"] + nz["sigd"],
                            bias={n: fixed[n] for n in c["nodes"] if n in fixed}))
    # the chain at the operating point: its state, and its small-signal conductances by
    # central differences of +/- pr_dv_v on its solution (and, for comparison, over the
    # wider +/- dvo_v)
    wall3 = 0.0
    try:
        sol = prchain.solve(table_pr, chain.pairs, vx_op, v_ocm)
        g_pr, g_pr_in = prchain.conductance(table_pr, chain.pairs, vx_op, v_ocm, float(a["pr_dv_v"]), floor)
        g_pr_table = prchain.conductance(table_pr, chain.pairs, vx_op, v_ocm, dvo, floor)[0]
    except prchain.ChainError as e:
        raise LowFreqError(f"{folder}: pseudo-resistor chain at the operating point: {e}") from None
    i_pr_op = sol.i_into_x
    v_rm = float(sol.nodes[0])
    pr_nodes = {n: round(float(x), 6) for n, x in zip(chain.nodes, sol.nodes)}
    i_dev_op = float(sum(x["i_a"] for x in devices))
    # the PR's I-V over +/- pr_span_v across it
    vpr = v - v_ocm
    span = float(a["pr_span_v"])
    if not (vpr[0] <= -span and vpr[-1] >= span):
        raise LowFreqError(f"the sweep covers {vpr[0]:.3f} to {vpr[-1]:.3f} V across the pseudo-resistor, "
                           f"less than +/-{span} V")
    # small-signal conductance at zero bias, from the I-V (for the record): central
    # differences over two sweep steps, resolved only above the floor over that span
    g0 = -float(np.interp(0.0, vpr[1:-1], (i_pr[2:] - i_pr[:-2]) / (v[2:] - v[:-2])))
    g0_res = floor / (2 * float(a["vx_step"]))
    # the chain's conductance at the operating point, resolved only above the floor over the
    # +/- pr_dv_v difference (prchain.conductance gives 0 below it): below, an upper bound
    g_res = floor / (2 * float(a["pr_dv_v"]))
    g_pr_ok = g_pr > 0
    sel = np.abs(vpr) <= span + 1e-9
    return dict(
        mos=mos, temp_c=temp_c, id=f"{mos}/{temp_c:g}C", options=options,
        wall_s=round(wall1 + wall2 + wall3, 2), run_folder=str(folder),
        v_out_cm=v_ocm, range=rng,
        curve=dict(v_x=[round(float(x), 6) for x in v], i_dev_a=[float(x) for x in i_dev],
                   i_dev_lo_a=[float(x) for x in i_dev_lo], i_dev_hi_a=[float(x) for x in i_dev_hi],
                   i_pr_a=[float(x) for x in i_pr]),
        ramp=dict(i_p_a=[float(x) for x in i_p], i_n_a=[float(x) for x in i_n]),
        antenna_diode=dict(w_um=diode["w"], l_um=diode["l"], dio_section=diode["section"], i_at_op_a=i_diode_op,
                           i_a=[float(x) for x in i_diode], op_with_it=op_diode, on_node=diode_on_node,
                           # its shot noise, 2q|I| (A^2/Hz), counted with the leakage where drawn
                           s_a2_hz=2 * Q * abs(i_diode_op)),
        devices=devices, c_gate_f=c_gate,
        # i_dev_a: the leakage the devices put into the node at the operating point, which is
        # by definition what the pseudo-resistor carries away (-i_pr_a, from the refined
        # pseudo-resistor run); i_dev_sum_a: the devices' own currents summed at that voltage
        # (they differ by the root's interpolation on the sweep grid, a femtoampere or less:
        # balance_check holds them to that at every point)
        op=dict(op, i_dev_a=-i_pr_op, i_dev_sum_a=i_dev_op, i_pr_a=i_pr_op, v_pr=vx_op - v_ocm, v_rm=v_rm,
                pr_nodes=pr_nodes, pr_far_end_residual_v=sol.v_residual,
                # below the resolution a conductance is no figure (null) but an upper bound
                g_pr_s=(g_pr if g_pr_ok else None), g_pr_resolved=g_pr_ok,
                g_pr_max_s=(g_pr if g_pr_ok else g_res), g_pr_resolution_s=g_res,
                r_pr_ohm=(1 / g_pr if g_pr_ok else None), r_pr_min_ohm=1 / (g_pr if g_pr_ok else g_res),
                g_pr_in_s=(g_pr_in if g_pr_in > 0 else None),
                g_pr_table_s=(g_pr_table if g_pr_table > 0 else None),
                g_pr_table_resolution_s=floor / (2 * dvo), i_floor_a=floor,
                bounds=dict(lo=op_lo, hi=op_hi)),
        pr=dict(span_v=span, **pr_extremes(i_pr[sel]),
                # resolved where |G| is above the resolution (a negative figure is recorded as
                # it is); below it, |G| <= the resolution and |R| >= its inverse
                g_zero_bias_s=(g0 if abs(g0) > g0_res else None), g_zero_bias_resolved=abs(g0) > g0_res,
                g_zero_bias_resolution_s=g0_res,
                r_zero_bias_ohm=(1 / g0 if abs(g0) > g0_res else None),
                r_zero_bias_abs_min_ohm=(None if abs(g0) > g0_res else 1 / g0_res)),
    )


def cap_figures(res: dict, mims, caps, temp_c: float, freqs, band, models_by_cap) -> dict:
    """Per CAP corner: Cin, Cf, node capacitance, f_low, gains and noise."""
    out = {}
    ok = res["op"]["g_pr_resolved"]
    g_max = res["op"]["g_pr_max_s"]            # the figure, or its upper bound
    g_min = g_max if ok else 0.0               # the least the conductance can be
    s_leak = sum(d["s_gate_a2_hz"] for d in res["devices"])
    if res["antenna_diode"]["on_node"]:
        s_leak += res["antenna_diode"]["s_a2_hz"]
    s_pr = pr_noise_density(g_max, res["op"]["i_pr_a"], temp_c)
    for cap in caps:
        model = models_by_cap[cap]
        c_in = c_f = 0.0
        for d in mims:
            c = mim_cap(model, d.w_um, d.l_um, d.m, temp_c)
            if "INP" in d.nets or "INN" in d.nets:
                c_in += c
            elif "OUTP" in d.nets or "OUTN" in d.nets:
                c_f += c
        if not (c_in > 0 and c_f > 0):
            raise LowFreqError("no Cin or no Cf on the input node")
        # where the conductance is below the resolution, f_low is an upper bound and each
        # gain a range: from the bound (least gain) to the ideal passband (no conductance)
        rng = {f"{f:g}": [gain_db(f, c_in, c_f, g_max), gain_db(f, c_in, c_f, g_min)] for f in freqs}
        out[cap] = dict(
            cin_f=c_in, cf_f=c_f, c_node_f=c_in + c_f + res["c_gate_f"],
            f_low_hz=(f_low_hz(g_max, c_f) if ok else None), f_low_resolved=ok,
            f_low_max_hz=f_low_hz(g_max, c_f),
            gain_db={k: (lo if ok else None) for k, (lo, _hi) in rng.items()},
            gain_range_db=rng,
            passband_db=20 * math.log10(c_in / c_f),
            # with an unresolved conductance the pseudo-resistor's term (4kT G where it governs)
            # is taken at the bound: the noise figures are then upper bounds
            noise_uvrms=dict(leak=noise_uvrms(s_leak, c_in, band), pr=noise_uvrms(s_pr, c_in, band),
                             total=noise_uvrms(s_leak + s_pr, c_in, band)),
            noise_is_bound=not ok,
        )
    return out


# ---------------------------------------------------------------- self-checks of a corner
#
# Two checks of every corner's figures, each failing the analysis (no result file, exit 1)
# at the corner where it does not hold:
#
# (a) the operating point's balance (balance_check): at the solved voltage the devices'
#     currents (the operating-point deck, lowfreq_op.sp.j2, summed), the drawn antenna
#     diode's where the layout puts one on the node, and the chain's current there
#     (iftrip.prchain's solution) must add up to zero, within the error that the root's
#     linear interpolation on the sweep grid allows plus the table's current floor;
# (b) the device table against an independent simulation (device_check): an operating
#     point of each device on the node alone (lowfreq_devop.sp.j2, built from the
#     netlist, not from the sweep's instances), gate at the solved voltage, its other nets
#     at the biases the analysis states; each device's current and their sum must agree
#     with the analysis' table at that voltage (the sweep the root was solved from, and the
#     operating-point deck the figures are reported from).

def _finite(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise LowFreqError(f"{what}: {x!r} is not a finite number")
    return float(x)


def _curve(c: dict, key: str, where: str, n: int | None = None) -> np.ndarray:
    try:
        x = np.asarray(c[key], float)
    except (KeyError, TypeError, ValueError):
        raise LowFreqError(f"{where}: no curve {key}") from None
    if x.ndim != 1 or len(x) < 4 or (n is not None and len(x) != n) or not np.all(np.isfinite(x)):
        raise LowFreqError(f"{where}: curve {key} is garbled")
    return x


def interp_error_bound(v, f, x: float) -> float:
    """A bound of the error of linear interpolation of the sampled curve ``f(v)`` (uniform
    grid of step h) at ``x``. Between two grid points the chord is off by
    f''(xi)/2 (x - v_i)(v_i+1 - x), at most |f''| h^2/8. f'' h^2 is estimated by the second
    differences f[j-1] - 2 f[j] + f[j+1] at the four grid points around the interval
    (j = i-1 .. i+2; fewer at the grid's ends), and their largest magnitude is taken twice
    (a margin for f'' changing within the interval): bound = 2 max|second difference| / 8.
    The second differences hold the sampled currents' own steps as well (ngspice resolves
    them in steps of about 4.4e-16 A), and a step of a model inside the interval, so the
    bound covers the chord's error on the curve as sampled, not only on a smooth one."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    if len(v) < 4 or len(f) != len(v):
        raise LowFreqError("interpolation bound: fewer than four grid points")
    if not (v[0] <= x <= v[-1]):
        raise LowFreqError(f"interpolation bound: {x!r} lies outside the grid {v[0]:g}..{v[-1]:g} V")
    i = int(min(max(np.searchsorted(v, x, side="right") - 1, 0), len(v) - 2))
    js = [j for j in range(i - 1, i + 3) if 1 <= j <= len(v) - 2]
    d2 = max(abs(f[j - 1] - 2 * f[j] + f[j + 1]) for j in js)
    return 2 * d2 / 8


def balance_check(c: dict, vdd: float) -> dict:
    """(a) The operating point's own balance at one corner, from its record (as
    :func:`analyse_corner` returns it).

    The net current into the node at the solved voltage V_x from the runs made there:
    the devices' currents summed (``op.i_dev_sum_a``, the operating-point deck), the drawn
    antenna diode's (``antenna_diode.i_at_op_a``, where the layout puts it on the node) and
    the chain's (``op.i_pr_a``, its solution at V_x). With a stable root that sum must be
    zero: V_x is a root of the sweep's linear interpolant, so the sum differs from zero by
    that interpolation's error (bounded by :func:`interp_error_bound` on the net current
    sampled on the sweep grid) and by what the table resolves (``op.i_floor_a``, the chain
    table's current floor; it also holds the operating-point deck and the sweep being two
    ngspice runs of the same devices: their summed currents at V_x differed by at most
    8.3e-16 A, at sf/0C, over the 15 points and both option sets of ``python -m
    iftrip.lowfreq --spec spec/amplifier.yaml --netlist build/netlist/iftrip_amp.spice
    --layout-json build/layout/iftrip_amp.gds.json --jobs 2``, commit b13e569 with this
    check added, 19 December 2026). tolerance = interpolation bound + floor: 1.2 to 2.1e-15
    A at the 15 points of that run. A factor k on the devices' summed current before the
    root is solved leaves between |1 - k| and |1/k - 1| times the sum here: the first where
    the chain's current is the steeper in V_x, the second where the devices' is, as in that
    run (the chain's conductance is below the table's resolution at 14 of its 15 points).
    Planted into copies of the analysis and run at all 15 points the same way, k = 0.5
    failed this check at every point whose devices' sum exceeds 1.7e-15 A and at ff/27C
    (1.3e-15 A), 11 points, and k = 2 and k = 1.5 each at every point whose sum exceeds
    4e-15 A, 8 points; where the sum is within a few times the floor neither check resolves
    such a factor.

    Without a stable root V_x is the rail the node runs to: the net current there must have
    the sign that drives the node to that rail and agree with the sweep's figure there within
    the same tolerance."""
    where = f"balance check {c.get('id', '?')}"
    try:
        o, ad = c["op"], c["antenna_diode"]
        exists, on_node = o["exists"], ad["on_node"]
        vx = _finite(o["v_x"], f"{where}: op.v_x")
        i_sum = _finite(o["i_dev_sum_a"], f"{where}: op.i_dev_sum_a")
        i_pr = _finite(o["i_pr_a"], f"{where}: op.i_pr_a")
        floor = _finite(o["i_floor_a"], f"{where}: op.i_floor_a")
        i_d = _finite(ad["i_at_op_a"], f"{where}: antenna_diode.i_at_op_a") if on_node else 0.0
        cv = c["curve"]
    except (KeyError, TypeError) as e:
        raise LowFreqError(f"{where}: the corner's record lacks {e}") from None
    if not isinstance(exists, bool) or not isinstance(on_node, bool):
        raise LowFreqError(f"{where}: op.exists and antenna_diode.on_node must be true or false")
    if not floor > 0:
        raise LowFreqError(f"{where}: current floor {floor!r} is not positive")
    v = _curve(cv, "v_x", where)
    total = _curve(cv, "i_dev_a", where, len(v)) + _curve(cv, "i_pr_a", where, len(v))
    if on_node:
        total = total + _curve(ad, "i_a", where, len(v))
    net = i_sum + i_d + i_pr
    tol_interp = interp_error_bound(v, total, vx)
    tol = tol_interp + floor
    if exists:
        expected = 0.0
        sign_ok = True
    else:
        expected = float(np.interp(vx, v, total))
        rail_up = abs(vx - vdd) < 1e-9
        if not (rail_up or abs(vx) < 1e-9):
            raise LowFreqError(f"{where}: no stable root, and V_x {vx!r} V is no rail")
        sign_ok = net > 0 if rail_up else net < 0
    residual = net - expected
    passed = bool(abs(residual) <= tol and sign_ok)
    scale = max(abs(i_sum), abs(i_pr))
    return dict(v_x=vx, root=exists, i_dev_sum_a=i_sum, i_diode_a=i_d, i_pr_a=i_pr, net_a=net,
                expected_a=expected, residual_a=residual, tol_interp_a=tol_interp, floor_a=floor, tol_a=tol,
                ratio=abs(residual) / tol,
                # the devices' sum over the chain's current that carries it: 1 at a balance
                sum_over_chain=(i_sum / -(i_pr + i_d) if (i_pr + i_d) != 0 else None),
                # the least relative change of the devices' sum this tolerance resolves
                resolves_rel=(tol / abs(i_sum) if i_sum else None),
                sign_ok=sign_ok, passed=passed,
                message=("" if passed else
                         f"operating-point balance: at V_x {vx:.6f} V the devices' summed current "
                         f"{i_sum:.5g} A{f' and the diode {i_d:.5g} A' if on_node else ''} and the chain's "
                         f"{i_pr:.5g} A leave {net:.4g} A"
                         + (f" (the sweep there {expected:.4g} A)" if not exists else "")
                         + f", beyond the tolerance {tol:.3g} A (interpolation on the sweep grid "
                           f"{tol_interp:.3g} A plus the table's floor {floor:.3g} A)"
                         + ("" if sign_ok else "; its sign does not drive the node to that rail")),
                scale_a=scale)


def device_bias(leak, averages: dict, vdd: float) -> dict:
    """Per device on the node (netlist order): its nets' voltages, from the netlist and the
    probe run's averages alone (rails at VSS 0 and VDD, the node's net left out):
    {device: {net: V}}. A net without an average fails."""
    out = {}
    for d in leak:
        b = {}
        for n in d.nets:
            if n == NODE:
                continue
            if n == "VDD":
                b[n] = vdd
            elif n == "VSS":
                b[n] = 0.0
            else:
                key = n if n in ("OUTP", "OUTN") else f"XA.{n}"
                if key not in averages:
                    raise LowFreqError(f"independent check: no averaged voltage of net {n} (device {d.name})")
                b[n] = _finite(averages[key], f"independent check: average of {key}")
        out[d.name] = b
    return out


def stated_bias_matches(c: dict, bias: dict) -> None:
    """The biases the corner's record states for each device (``devices[].bias``, the
    sweep's fixed sources A_<net>) must be the probe's averages of those nets, and the
    record must hold every device on the node, each once."""
    where = f"independent check {c.get('id', '?')}"
    try:
        recs = {d["name"]: d for d in c["devices"]}
        if len(recs) != len(c["devices"]):
            raise LowFreqError(f"{where}: a device appears twice in the record")
    except (KeyError, TypeError):
        raise LowFreqError(f"{where}: the corner's record has no device table") from None
    if set(recs) != set(bias):
        raise LowFreqError(f"{where}: the record's devices {sorted(recs)} are not the netlist's devices on "
                           f"{NODE} {sorted(bias)}")
    for name, b in bias.items():
        stated = recs[name].get("bias")
        if not isinstance(stated, dict):
            raise LowFreqError(f"{where}: no stated bias of {name}")
        want = {n: v for n, v in b.items() if n not in RAILS}
        got = {k[2:]: v for k, v in stated.items() if k.startswith("A_")}
        if set(got) != set(want) or len(got) != len(stated):
            raise LowFreqError(f"{where}: {name}'s stated bias names nets {sorted(stated)}, its netlist nets "
                               f"off the rails are {sorted(want)}")
        for n, v in want.items():
            if abs(_finite(got[n], f"{where}: stated bias of {name} net {n}") - v) > 1e-9:
                raise LowFreqError(f"{where}: {name}'s stated bias of net {n} is {got[n]!r} V, the probe's "
                                   f"average {v!r} V")


def independent_devices(folder: Path, env: dict, mos: str, temp_c: float, options: str, vdd: float, leak,
                        v_x: float, bias: dict, timeout_s: float) -> tuple[dict, float]:
    """One ngspice operating point of every device on the node, each alone with sources of
    its own (benches/templates/lowfreq_devop.sp.j2, instanced from the netlist devices):
    the node's net at ``v_x``, its other nets at ``bias[device]``. Returns ({device: current
    INTO the node, A}, wall time)."""
    devs = []
    for k, d in enumerate(leak, 1):
        srcs, nodes, node_source = {}, [], None
        for n in d.nets:
            if n not in srcs:
                node = f"D{k}_{re.sub(r'[^A-Za-z0-9]', '_', n)}"
                v = v_x if n == NODE else bias[d.name][n]
                srcs[n] = dict(name=f"S{node}", node=node, v=f"{v:.9g}")
                if n == NODE:
                    node_source = srcs[n]["name"]
            nodes.append(srcs[n]["node"])
        if node_source is None:
            raise LowFreqError(f"independent check: device {d.name} has no net {NODE}")
        devs.append(dict(name=d.name, kind=d.kind, w=f"{d.w_um:.6g}", l=f"{d.l_um:.6g}", m=d.m,
                         nets=list(d.nets), nodes=nodes, sources=list(srcs.values()), node_source=node_source))
    deck = _render("lowfreq_devop.sp.j2", title=f"lowfreq independent device check {mos}/{temp_c:g}C",
                   mos=mos, temp=temp_c, options=options, v_x=f"{v_x:.9g}", devices=devs)
    (folder / "devop.sp").write_text(deck, encoding="utf-8")
    log, wall = bench.run_ngspice(folder, "devop.sp", env, timeout_s)
    if "lowfreq_devop: done" not in log:
        raise LowFreqError(f"{folder}/devop.sp: the run did not reach its end")
    if op_failed(log):
        raise LowFreqError(f"{folder}/devop.sp: the operating point did not converge (ngspice fell back "
                           "to stepping methods)")
    return {d["name"]: parse_echo(log, f"devop {d['name']}", ("i",), f"{folder}/devop.sp")["i"]
            for d in devs}, wall


def _agree(ref: float, ind: float, rel: float, floor: float) -> dict:
    tol = max(rel * abs(ind), floor)
    return dict(table_a=ref, independent_a=ind, ratio=(ref / ind if ind else None), diff_a=ref - ind,
                tol_a=tol, passed=bool(abs(ref - ind) <= tol))


def device_check(c: dict, independent: dict, rel: float, floors: float) -> dict:
    """(b) The device table of one corner against the independent currents
    (``independent``: {device: current into the node at op.v_x}).

    Compared, each within max(rel |independent|, floors * op.i_floor_a): every device's
    current in the sweep the root was solved from (``devices[].i_table_a``) and in the
    operating-point deck (``devices[].i_a``), and their sums (the sweep's summed curve
    ``curve.i_dev_a`` at V_x, and ``op.i_dev_sum_a``). A missing device or figure fails.
    benches/lowfreq.yaml (devcheck_rel, devcheck_floors) gives the figures the two
    settings rest on."""
    where = f"independent check {c.get('id', '?')}"
    if not (isinstance(rel, (int, float)) and 0 < rel < 1):
        raise LowFreqError(f"{where}: relative tolerance {rel!r} must lie between 0 and 1")
    if not (isinstance(floors, (int, float)) and 1 <= floors <= 10):
        raise LowFreqError(f"{where}: the floor's multiple {floors!r} must lie between 1 and 10")
    try:
        o, devs = c["op"], c["devices"]
        vx = _finite(o["v_x"], f"{where}: op.v_x")
        floor = _finite(o["i_floor_a"], f"{where}: op.i_floor_a")
        names = [d["name"] for d in devs]
    except (KeyError, TypeError) as e:
        raise LowFreqError(f"{where}: the corner's record lacks {e}") from None
    if not floor > 0:
        raise LowFreqError(f"{where}: current floor {floor!r} is not positive")
    floor = floors * floor
    if sorted(names) != sorted(independent) or len(set(names)) != len(names):
        raise LowFreqError(f"{where}: the record's devices {names} are not the independently simulated "
                           f"{sorted(independent)}")
    items = {}
    for d in devs:
        ind = _finite(independent[d["name"]], f"{where}: independent current of {d['name']}")
        try:
            sweep = _finite(d["i_table_a"], f"{where}: {d['name']} i_table_a")
            deck = _finite(d["i_a"], f"{where}: {d['name']} i_a")
        except KeyError as e:
            raise LowFreqError(f"{where}: device {d['name']} lacks {e}") from None
        items[d["name"]] = dict(sweep=_agree(sweep, ind, rel, floor), op_deck=_agree(deck, ind, rel, floor))
    ind_sum = float(sum(_finite(independent[n], where) for n in names))
    try:
        cv = c["curve"]
        v = _curve(cv, "v_x", where)
        sweep_sum = float(np.interp(vx, v, _curve(cv, "i_dev_a", where, len(v))))
        deck_sum = _finite(o["i_dev_sum_a"], f"{where}: op.i_dev_sum_a")
    except (KeyError, TypeError) as e:
        raise LowFreqError(f"{where}: the corner's record lacks {e}") from None
    items["sum"] = dict(sweep=_agree(sweep_sum, ind_sum, rel, floor), op_deck=_agree(deck_sum, ind_sum, rel, floor))
    bad = [f"{k} ({src}: table {x['table_a']:.5g} A, independent {x['independent_a']:.5g} A, "
           f"tolerance {x['tol_a']:.3g} A)"
           for k, pair in items.items() for src, x in pair.items() if not x["passed"]]
    worst = max(((abs(x["diff_a"]) / x["tol_a"], k, src) for k, pair in items.items() for src, x in pair.items()))
    return dict(v_x=vx, rel=rel, floors=floors, floor_a=floor, items=items, passed=not bad, worst_item=worst[1],
                worst_source=worst[2], worst_diff_over_tol=worst[0],
                message=("" if not bad else
                         f"device table against an independent operating point of each device at "
                         f"V_x {vx:.6f} V (lowfreq_devop.sp): " + "; ".join(bad)))


def corner_checks(folder: Path, env: dict, r: dict, leak, vdd: float, a: dict) -> dict:
    """Both checks of one corner's record ``r`` (with its probe's averages in
    ``r['probe']['averages']``): the independent run in ``folder``, then the decisions."""
    bias = device_bias(leak, r["probe"]["averages"], vdd)
    stated_bias_matches(r, bias)
    ind, wall = independent_devices(folder, env, r["mos"], r["temp_c"], r["options"], vdd, leak,
                                    r["op"]["v_x"], bias, a["timeout_s"])
    dev = device_check(r, ind, float(a["devcheck_rel"]), float(a["devcheck_floors"]))
    return dict(balance=balance_check(r, vdd),
                independent=dict(dev, deck=str(folder / "devop.sp"), bias={k: dict(v) for k, v in bias.items()},
                                 wall_s=round(wall, 2)))


def check_failures(records) -> list[dict]:
    """The corners whose checks failed: ``records`` are corner records with ``checks``
    (both option sets may be given); a record without them fails."""
    out = []
    for r in records:
        cid = f"{r.get('id', '?')} ({r.get('options', '?')})"
        ch = r.get("checks")
        if not isinstance(ch, dict) or not all(isinstance(ch.get(k), dict) for k in ("balance", "independent")):
            out.append(dict(corner=cid, error="the corner's self-checks are missing"))
            continue
        for k in ("balance", "independent"):
            if ch[k].get("passed") is not True:
                out.append(dict(corner=cid, error=ch[k].get("message") or f"{k} check not passed"))
    return out


def checks_summary(corners: list[dict]) -> dict:
    """The worst figures of both checks over the corners (for the record and the log)."""
    b = highest(corners, lambda c: c["checks"]["balance"]["ratio"])
    d = highest(corners, lambda c: c["checks"]["independent"]["worst_diff_over_tol"])

    def worst_rel(c):
        # the largest relative difference among the figures above their tolerance's floor
        return max([abs(x["ratio"] - 1) for p in c["checks"]["independent"]["items"].values() for x in p.values()
                    if x["ratio"] is not None and abs(x["independent_a"]) * c["checks"]["independent"]["rel"]
                    > x["tol_a"] * (1 - 1e-12)] or [0.0])
    rel = highest(corners, worst_rel)
    return dict(balance_worst=dict(id=b["id"], residual_a=b["checks"]["balance"]["residual_a"],
                                   tol_a=b["checks"]["balance"]["tol_a"], ratio=b["checks"]["balance"]["ratio"]),
                independent_worst=dict(id=d["id"], item=d["checks"]["independent"]["worst_item"],
                                       source=d["checks"]["independent"]["worst_source"],
                                       diff_over_tol=d["checks"]["independent"]["worst_diff_over_tol"]),
                independent_worst_rel=dict(id=rel["id"], rel=worst_rel(rel)),
                n_corners=len(corners))


# ---------------------------------------------------------------- worst values

def highest(items, key):
    """The item with the greatest ``key`` (a worst value over corners); ties keep the first."""
    items = list(items)
    if not items:
        raise LowFreqError("no items to take the greatest of")
    vals = [key(x) for x in items]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in vals):
        raise LowFreqError(f"cannot take the greatest of {vals}")
    return items[int(np.argmax(vals))]


def lowest(items, key):
    """The item with the least ``key``; ties keep the first."""
    items = list(items)
    if not items:
        raise LowFreqError("no items to take the least of")
    vals = [key(x) for x in items]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in vals):
        raise LowFreqError(f"cannot take the least of {vals}")
    return items[int(np.argmin(vals))]


def verdicts(data: dict, spec) -> dict:
    """Per corner and CAP corner: the operating point inside the working range, the
    gain at the THD row's frequency inside the gain row, and the worst values."""
    gain = spec.row("gain")
    f_thd = float(spec.row("thd").conditions["frequency_hz"])
    lo, hi = gain.lower, gain.upper
    key = f"{f_thd:g}"
    no_op, gain_miss, points = [], [], []
    for c in data["corners"]:
        if not (c["op"]["exists"] and c["op"]["in_range"]):
            no_op.append(c["id"])
        for cap, fig in c["cap"].items():
            g_lo, g_hi = fig["gain_range_db"][key]
            pid = f"{c['mos']}/{cap}/{c['temp_c']:g}C"
            points.append(dict(id=pid, gain_db=g_lo, gain_range_db=[g_lo, g_hi],
                               gain_is_bound=not fig["f_low_resolved"], f_low_hz=fig["f_low_hz"],
                               f_low_max_hz=fig["f_low_max_hz"], f_low_resolved=fig["f_low_resolved"],
                               noise_uvrms=fig["noise_uvrms"]["total"], noise_is_bound=fig["noise_is_bound"]))
            # the whole range must lie inside the row: a range that reaches past a limit is a
            # miss (not decided is never a pass)
            if not (lo <= g_lo and g_hi <= hi):
                gain_miss.append(dict(id=pid, gain_db=g_lo, gain_range_db=[g_lo, g_hi],
                                      decided=not (g_lo < lo <= g_hi or g_lo <= hi < g_hi)))
    diode = [dict(id=c["id"], i_at_op_a=c["antenna_diode"]["i_at_op_a"],
                  op_exists=c["antenna_diode"]["op_with_it"]["exists"],
                  in_range=c["antenna_diode"]["op_with_it"]["in_range"],
                  v_x=c["antenna_diode"]["op_with_it"]["v_x"])
             for c in data["corners"] if c["antenna_diode"].get("on_node")]
    w_gain = lowest(points, lambda p: p["gain_db"])
    w_flow = highest(points, lambda p: p["f_low_max_hz"])
    w_noise = highest(points, lambda p: p["noise_uvrms"])
    return dict(frequency_hz=f_thd, gain_limits_db=[lo, hi], no_operating_point=no_op, gain_miss=gain_miss,
                antenna_diode=diode,
                antenna_diode_out_of_range=[x["id"] for x in diode if not (x["op_exists"] and x["in_range"])],
                least_gain=w_gain, highest_f_low=w_flow, highest_noise=w_noise,
                n_points=len(points), n_corners=len(data["corners"]))


# ---------------------------------------------------------------- driver

def mos_temps(spec) -> list[tuple[str, float]]:
    temps = sorted(set(float(t) for t in spec.temperatures_c) | {NOMINAL_TEMP_C})
    return [(m, t) for m in spec.mos for t in temps]


def paired_cap(spec, mos: str) -> str:
    caps = [p.cap for p in spec.pairs if p.mos == mos]
    if len(caps) != 1:
        raise LowFreqError(f"the specification pairs MOS corner {mos} with {len(caps)} CAP corners")
    return caps[0]


def command_line() -> str:
    if sys.argv and sys.argv[0].endswith("lowfreq.py"):
        return " ".join(["python -m iftrip.lowfreq", *(shlex.quote(x) for x in sys.argv[1:])])
    return "iftrip.lowfreq.run (called from Python: " + " ".join(shlex.quote(x) for x in sys.argv) + ")"


def compare_runs(main: dict, check: dict, rel: float) -> list[str]:
    """Figures of the analysis at the two option sets: the differences beyond ``rel``."""
    bad = []

    def cmp(where, a, b, scale=None):
        s = max(abs(a), abs(b), scale or 0.0)
        if s > 0 and abs(a - b) > rel * s:
            bad.append(f"{where}: {a:.6g} vs {b:.6g}")

    for c1, c2 in zip(main["corners"], check["corners"]):
        w = c1["id"]
        if c1["op"]["exists"] != c2["op"]["exists"] or c1["op"]["in_range"] != c2["op"]["in_range"]:
            bad.append(f"{w}: operating point verdict differs")
        cmp(f"{w} v_x", c1["op"]["v_x"], c2["op"]["v_x"])
        if c1["op"]["g_pr_resolved"] != c2["op"]["g_pr_resolved"]:
            # one resolved, one not: they agree only if the resolved one is near the bound
            cmp(f"{w} g_pr (resolved in one run only)", c1["op"]["g_pr_max_s"], c2["op"]["g_pr_max_s"])
        elif c1["op"]["g_pr_resolved"]:
            cmp(f"{w} g_pr", c1["op"]["g_pr_s"], c2["op"]["g_pr_s"])
        cmp(f"{w} i_dev", c1["op"]["i_dev_a"], c2["op"]["i_dev_a"],
            scale=max(abs(x["i_a"]) for x in c1["devices"]))
        cmp(f"{w} c_gate", c1["c_gate_f"], c2["c_gate_f"])
    return bad


LAYOUT_JSON = ROOT / "build" / "layout" / "iftrip_amp.gds.json"


def current_floor(setting_a: float, options: str, k: int) -> float:
    """The finest current the device table resolves: the setting, but never finer than
    ngspice's abstol over the table device's multiplier k (Newton stops within abstol of
    the k devices' current; a chain of wider devices gets a smaller k and so a coarser
    floor)."""
    if not (k >= 1 and setting_a > 0):
        raise LowFreqError(f"current floor: multiplier {k!r} and setting {setting_a!r} must be positive")
    return max(setting_a, ngspice_abstol(options) / k)


def ngspice_abstol(options: str) -> float:
    """ngspice's abstol in an option string ('gmin=1e-16 abstol=1e-13'), else its default
    1e-12 A."""
    m = re.search(r"\babstol\s*=\s*(\S+)", options or "", re.I)
    if not m:
        return 1e-12
    try:
        return float(m.group(1))
    except ValueError:
        raise LowFreqError(f"options {options!r}: unparsed abstol") from None


def layout_diode_nets(path) -> list[str]:
    """The nets on which the layout draws an antenna diode (its JSON sidecar, written by
    layout/gen_layout.py with the GDS)."""
    path = Path(path)
    try:
        d = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, ValueError) as e:
        raise LowFreqError(f"{path}: cannot read the layout's sidecar: {e}") from None
    nets = d.get("antenna_diodes") if isinstance(d, dict) else None
    if not isinstance(nets, list) or not all(isinstance(n, str) for n in nets):
        raise LowFreqError(f"{path}: no list of antenna-diode nets")
    if ("XP" in nets) != ("XN" in nets):
        raise LowFreqError(f"{path}: antenna diodes on one OTA input only ({nets})")
    return nets


def run(spec_path, netlist_path, out, run_root, jobs=1, settings_path=SETTINGS, layout_json=LAYOUT_JSON,
        only: str | None = None) -> dict:
    """The analysis at every MOS corner and temperature (``only``: at the one named, e.g.
    ``ff/70C``, for a test); writes ``out`` only when all passed."""
    out = Path(out)
    for stale in (out, out.with_suffix(out.suffix + ".part")):
        stale.unlink(missing_ok=True)
    spec = load_spec(spec_path)
    a = load_settings(settings_path)
    st_all = bench.load_settings()
    st_bench, mode = st_all["step"], st_all["production"]
    params = nl.load_params()
    netlist_path = Path(netlist_path).resolve()
    if not netlist_path.is_file():
        raise LowFreqError(f"netlist not found: {netlist_path}")
    mirror_check(netlist_path)
    leak, chain, mims = node_devices(netlist_path)
    chain_n = node_devices(netlist_path, "XN")[1]
    diode_nets = layout_diode_nets(layout_json)
    # a junction on a node of the pseudo-resistor chain is not modelled here: the analysis
    # could not judge the block as drawn, so it fails (never a pass without it)
    on_chain = sorted(set(diode_nets) & (set(chain.nodes) | set(chain_n.nodes)))
    if on_chain:
        raise LowFreqError(f"{layout_json}: the layout draws an antenna diode on the pseudo-resistor chain's "
                           f"node(s) {on_chain}, which this analysis does not model")
    points = mos_temps(spec)
    if only is not None:
        points = [(m, t) for m, t in points if f"{m}/{t:g}C" == only]
        if not points:
            raise LowFreqError(f"no analysis point {only!r}")
    for m, _ in points:
        kit.check_corner(mos=m, cap=paired_cap(spec, m))
    for cap in spec.cap:
        kit.check_corner(cap=cap)
    models_by_cap = {cap: mim_model(cap) for cap in spec.cap}
    band = spec.row("noise").conditions["band_hz"]
    freqs = [float(f) for f in a["gain_freqs_hz"]]
    osdi = models.build()
    run_root = Path(run_root)
    vdd = float(spec.block["supply_v"])

    def one(mt):
        mos, temp = mt
        corner = Corner(f"{mos}_{temp:g}C", mos, paired_cap(spec, mos), temp)
        tag = f"lowfreq_{mos}_{temp:g}C"
        t0 = time.time()
        bench.progress(f"start lowfreq {mos}/{temp:g}C (probe at {corner.id}, DC and AC runs)")
        try:
            pf = run_root / f"{tag}_probe"
            if pf.exists():
                shutil.rmtree(pf)
            pr_run = probe(pf, netlist_path, corner, spec, params, osdi, st_bench, mode, float(a["avg_share"]))
            res = {}
            for which, opts in (("main", a["options"]), ("check", a["options_check"])):
                f = run_root / f"{tag}_{which}"
                if f.exists():
                    shutil.rmtree(f)
                env = kit.prepare_run_folder(f)
                r = analyse_corner(f, mos, temp, spec, params, leak, chain, mims, pr_run["averages"],
                                   pr_run["v_out_cm"], a, opts, env, diode_on_node=NODE in diode_nets)
                r["probe"] = {k: v for k, v in pr_run.items() if k != "averages"}
                r["probe"]["averages"] = {k: round(v, 6) for k, v in pr_run["averages"].items()}
                r["cap"] = cap_figures(r, mims, spec.cap, temp, freqs, band, models_by_cap)
                r["c_node_f"] = {cap: f["c_node_f"] for cap, f in r["cap"].items()}
                # the corner's self-checks (balance_check, device_check); judged in run()
                r["checks"] = corner_checks(f, env, r, leak, vdd, a)
                res[which] = r
        except (LowFreqError, bench.BenchError, measure.MeasureError, kit.KitError) as e:
            bench.progress(f"end lowfreq {mos}/{temp:g}C: FAIL after {time.time() - t0:.0f} s: {str(e)[:300]}")
            raise
        o = res["main"]["op"]
        ok = not check_failures(res.values())
        bench.progress(f"end lowfreq {mos}/{temp:g}C: {'pass' if ok else 'FAIL (self-checks)'} after "
                       f"{time.time() - t0:.0f} s (V_x {o['v_x']:.3f} V, in range {o['in_range']}, "
                       f"R_pr {fmt_r(o)} ohm)")
        return res

    results, failures = {}, []
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(one, mt): mt for mt in points}
        for f in cf.as_completed(futs):
            mt = futs[f]
            try:
                results[mt] = f.result()
            except (LowFreqError, bench.BenchError, measure.MeasureError, kit.KitError) as e:
                failures.append({"corner": f"{mt[0]}/{mt[1]:g}C", "error": str(e)})
    # the self-checks of every corner run (both option sets): a failed one fails the analysis
    for mt in points:
        if mt in results:
            failures.extend(check_failures([results[mt]["main"], results[mt]["check"]]))
    data = dict(spec=str(spec_path), netlist=str(netlist_path), commit=provenance.commit(),
                command=command_line(), settings=a, node=NODE,
                devices_on_node=[dict(name=d.name, kind=d.kind, w_um=d.w_um, l_um=d.l_um, m=d.m,
                                      nets=list(d.nets)) for d in leak],
                pseudo_resistor=dict(devices=list(chain.devices), pairs=chain.pairs, w_um=chain.w_um,
                                     l_um=chain.l_um, m=chain.m, nodes=list(chain.nodes), far_end=chain.end,
                                     mirror_nodes=dict(zip(chain.nodes, chain_n.nodes))),
                capacitors=[dict(name=d.name, w_um=d.w_um, l_um=d.l_um, m=d.m, nets=list(d.nets)) for d in mims],
                noise_band_hz=list(band), layout_antenna_diodes=diode_nets, layout_json=str(layout_json),
                failures=failures)
    if failures:
        return data
    data["corners"] = [results[mt]["main"] for mt in points]
    check = dict(corners=[results[mt]["check"] for mt in points])
    data["self_checks"] = dict(main=checks_summary(data["corners"]), option_check=checks_summary(check["corners"]),
                               devcheck_rel=a["devcheck_rel"], devcheck_floors=a["devcheck_floors"])
    bad = compare_runs(data, check, float(a["check_rel"]))
    data["option_check"] = dict(options=a["options_check"], rel=a["check_rel"], differences=bad,
                                corners=[dict(id=c["id"], v_x=c["op"]["v_x"], g_pr_s=c["op"]["g_pr_s"],
                                              g_pr_max_s=c["op"]["g_pr_max_s"],
                                              i_dev_a=c["op"]["i_dev_a"], c_gate_f=c["c_gate_f"])
                                         for c in check["corners"]])
    if bad:
        data["failures"] = [{"corner": "option check", "error": "; ".join(bad)}]
        return data
    data["verdicts"] = verdicts(data, spec)
    runfiles.write_json_atomic(out, data)
    return data


def fmt_r(op: dict) -> str:
    """The chain's resistance at the operating point: the figure, or '>=' its bound."""
    return f"{op['r_pr_ohm']:.3g}" if op["g_pr_resolved"] else f">={op['r_pr_min_ohm']:.3g}"


def fmt_f_low(fig: dict) -> str:
    return f"{fig['f_low_hz']:.3g}" if fig["f_low_resolved"] else f"<={fig['f_low_max_hz']:.3g}"


def fmt_gain(rng) -> str:
    lo, hi = rng
    return f"{lo:.2f}" if lo == hi else f"{lo:.2f}..{hi:.2f}"


def table(data: dict) -> str:
    """The printed table: one line per MOS corner and temperature, the CAP corners' f_low."""
    lines = ["corner     V_x op   range lo-hi     in  I_dev(op)  I_pr max in/out   R_pr(op)   "
             "f_low typ/bcs/wcs (Hz)      gain 0.5/5/100 Hz (cap_typ, dB)  noise (uVrms)"]
    for c in data["corners"]:
        o, r, p = c["op"], c["range"], c["pr"]
        fl = "/".join(fmt_f_low(c["cap"][k]) for k in ("cap_typ", "cap_bcs", "cap_wcs"))
        g = c["cap"]["cap_typ"]["gain_range_db"]
        gs = "/".join(fmt_gain(g[k]) for k in g)
        nz = max(v["noise_uvrms"]["total"] for v in c["cap"].values())
        lines.append(f"{c['id']:<9} {o['v_x']:.4f}{'' if o['exists'] else '!'}  {r['lo_v']:.3f}-{r['hi_v']:.3f}  "
                     f"{'yes' if o['in_range'] else 'NO ':<3} {o['i_dev_a'] * 1e12:8.3f}p  "
                     f"{p['i_max_into_node_a'] * 1e15:6.1f}f/{p['i_max_out_of_node_a'] * 1e15:6.1f}f  "
                     f"{fmt_r(o):>9}  {fl:<24} {gs:<30} {nz:8.3g}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", default=str(SPEC))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--run-root", default=str(ROOT / "build" / "runs"))
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--layout-json", default=str(LAYOUT_JSON),
                    help="the layout's sidecar (antenna-diode nets), written with the GDS")
    ap.add_argument("--only", default=None,
                    help="one analysis point only, e.g. ff/70C (a test's; the main job runs them all)")
    x = ap.parse_args(argv)
    try:
        data = run(x.spec, x.netlist, x.out, x.run_root, x.jobs, layout_json=x.layout_json, only=x.only)
    except (SpecError, LowFreqError, kit.KitError, bench.BenchError, nl.NetlistError) as e:
        print(f"lowfreq: ERROR: {e}", file=sys.stderr)
        return 1
    if data["failures"]:
        for f in data["failures"]:
            print(f"lowfreq: {f['corner']}: FAILED: {f['error']}", file=sys.stderr)
        print(f"lowfreq: no result file written ({x.out})", file=sys.stderr)
        return 1
    print(table(data))
    for k, sc in data["self_checks"].items():
        if k.startswith("devcheck_"):
            continue
        b, d, r = sc["balance_worst"], sc["independent_worst"], sc["independent_worst_rel"]
        print(f"lowfreq: self-checks passed at {sc['n_corners']} points ({k.replace('_', ' ')} options): balance "
              f"worst {b['residual_a']:.3g} A against {b['tol_a']:.3g} A at {b['id']}; independent device "
              f"operating points worst {d['diff_over_tol']:.2f} of the tolerance ({d['item']}, {d['source']}) at "
              f"{d['id']}, largest relative difference where the relative limit applies {r['rel'] * 100:.2f} % "
              f"at {r['id']}")
    if NODE in data["layout_antenna_diodes"]:
        print(f"lowfreq: the layout draws an antenna diode on {', '.join(data['layout_antenna_diodes'])} "
              f"({x.layout_json}): its current is part of every figure above (the block as drawn)")
    v = data["verdicts"]
    print(f"lowfreq: operating point outside the working range or missing at: "
          f"{', '.join(v['no_operating_point']) or 'none'}")
    lg = v["least_gain"]
    # a point whose gain is a range counts as outside unless the whole range is inside
    print(f"lowfreq: gain at {v['frequency_hz']:g} Hz outside the gain row at "
          f"{len(v['gain_miss'])} of {v['n_points']} points; least {'>= ' if lg['gain_is_bound'] else ''}"
          f"{lg['gain_db']:.2f} dB at {lg['id']}")
    # the gate: both were met from the design of commit 0e3bd4c's successor on (every point),
    # and a row once met fails when missed; the result file goes with the failure
    if v["no_operating_point"] or v["gain_miss"]:
        Path(x.out).unlink(missing_ok=True)
        print(f"lowfreq: FAIL: the low-frequency gate (operating point of the inputs inside the working "
              f"range, gain at {v['frequency_hz']:g} Hz inside the gain row, at every point) is missed; "
              f"no result file ({x.out})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
