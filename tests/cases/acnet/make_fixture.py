"""Write tests/cases/acnet/lowfreq_fixture.json: a stand-in for build/lowfreq/lowfreq.json.

The fixture has the interface of iftrip.lowfreq's file and its figures come from DC runs
only, the way the analysis computes them, by a path of its own (not the AC bench's deck):

- per MOS corner and temperature an operating point chosen here (not a leakage analysis of
  the OTA): v_x and v_pr = v_x - v_out_cm from the table below; for fs the v_pr at which
  the pseudo-resistor's current into X is zero (found on a DC sweep), so that i_dev is
  about zero there and the sign of the leakage makes no difference (at fs/70C the pair's
  own leakage into X, some 86 fA, leaves no zero within +-200 mV: v_pr = 0 there);
- the pseudo-resistor pair (the block's sizes, bodies at VDD) with both ends forced by
  voltage sources, a ngspice ``dc`` sweep of the output (each point starts from the
  last): i_dev = minus the current the pair delivers into X at (v_x, v_out_cm) (what the
  analysis' leakage must be for the output to sit at v_out_cm);
  g_pr = d(current into X) / d(v_out): the slope of a straight line fitted (least squares)
  to 21 points over v_out_cm +-5 mV (the DC currents jitter by about 1e-17 A, the
  middle node's convergence tolerance: a two-point difference over +-0.5 mV was off by up
  to a factor 3 at ss/70C); reltol 3e-4 in these sweeps (1e-4 did not converge at
  ss/0C; at 1e-3 the current into X at ss/70C was 1.1e-17 A off the value at 3e-4 and
  tighter, 1.6 mV of output); the search for fs's zero runs at the default reltol;
- cin, cf from the kit's cmim_core model card (capacitors_mod.lib): CJ = cap_carea of the
  CAP corner per um^2, CJSW = 40e-18 F/um, TC1 = 3.6e-6, TC2 = 2e-9, TNOM = 27;
- resolved or a bound, as the analysis writes it (iftrip.lowfreq): the conductance from the
  fit is a figure (``g_pr_resolved`` true) wherever it exceeds the analysis' resolution
  pr_i_floor_a / (2 pr_dv_v) (benches/lowfreq.yaml, read here), else no figure (null) and
  the resolution is its upper bound ``g_pr_max_s``; likewise ``r_pr_ohm`` / ``r_pr_min_ohm``;
  ``g_pr_fit_s`` keeps the fit's slope at every corner (not part of the analysis'
  interface; a test reads it where the figure is not resolved);
- per CAP corner f_low = g_pr / (2 pi cf) and the gains of H = -s cin / (s cf + g_pr)
  where resolved; ``f_low_max_hz`` from ``g_pr_max_s``; ``gain_range_db`` [lo, hi]: lo the
  gain at ``g_pr_max_s``, hi the same where resolved, else the ideal passband
  20 log10(cin / cf) (no conductance); ``passband_db`` = 20 log10(cin / cf).

The fixture's network has ONE pair (the design's chain has pres.pairs of them): it says so
in its ``pseudo_resistor`` entry, and tests/test_acnet.py runs the bench with one pair on it.
Each corner's ``op.pr_nodes`` gives the pair's middle node as ngspice solved it in the
sweep's middle point (the one at v_out_cm), the chain's DC solution that the AC bench holds
its feeds at (and starts its op method's .nodeset from).

The ground of these decks is at v_x (all sources relative to it), as in the bench: see
iftrip/acnet.py on why. One corner (sf/70C) is marked op.exists = false to exercise that
path. Made by running it from the repository (it writes the JSON; nothing in the JSON is
edited afterwards): ``.venv/bin/python tests/cases/acnet/make_fixture.py``.
"""
from __future__ import annotations

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from iftrip import kit, netlist as nl, provenance  # noqa: E402
from iftrip.spec import load_spec  # noqa: E402

OUT = Path(__file__).resolve().parent / "lowfreq_fixture.json"
LOWFREQ_SETTINGS = ROOT / "benches" / "lowfreq.yaml"
RUN = ROOT / "build" / "runs" / "acnet_fixture"
V_X = {"tt": 0.25, "ss": 0.26, "ff": 0.24, "sf": 0.25, "fs": 0.23}
V_PR = {"tt": 0.010, "ss": -0.020, "ff": 0.030, "sf": -0.005, "fs": None}    # None: zero current into X
CAREA = {"cap_typ": 1.5e-15, "cap_bcs": 0.9 * 1.5e-15, "cap_wcs": 1.1 * 1.5e-15}
HALF_SPAN = 5e-3
N_FIT = 21
SPOTS = (0.5, 5.0, 100.0)

DECK = """* fixture: pseudo-resistor pair, both ends forced; ground at v_x
.lib cornerMOSlv.lib mos_{mos}
.temp {temp}
.option gmin=1e-18 {opt}
VDD VDD 0 {vdd_rel}
XMRPA RMP RMP X VDD sg13_lv_pmos w={w}u l={l}u ng=1 m=1
XMRPB RMP RMP OUT VDD sg13_lv_pmos w={w}u l={l}u ng=1 m=1
VX X 0 0
VO OUT 0 0
.control
{body}
.endc
.end
"""


def ngspice(deck: str, env) -> str:
    (RUN / "fx.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "fx.sp"], cwd=RUN, env=env, capture_output=True, text=True, timeout=300)
    log = r.stdout + r.stderr
    bad = re.findall(r".*(?:error|source stepping failed|transient op).*", log, re.I)
    if r.returncode or bad:
        raise SystemExit(f"ngspice failed (exit {r.returncode}): " + "; ".join(bad) + "\n" + deck)
    return log


def currents(mos, temp, vdd_rel, p, v0, v1, step, env, opt="reltol=3e-4") -> tuple[list, list, list]:
    """A DC sweep of the output from v0 to v1 (relative to v_x): the output voltages, the
    current the pair delivers into X (i(vx)) and the middle node's voltage (relative to
    v_x) at each, written at full precision."""
    n = int(round((v1 - v0) / step)) + 1
    body = f"dc VO {v0:.9g} {v1:.9g} {step:.9g}\nset wr_singlescale\nwrdata fx.txt i(vx) v(rmp)"
    (RUN / "fx.txt").unlink(missing_ok=True)
    ngspice(DECK.format(mos=mos, temp=temp, vdd_rel=vdd_rel, w=p["w"], l=p["l"], body=body, opt=opt), env)
    rows = [ln.split() for ln in (RUN / "fx.txt").read_text().splitlines() if ln.strip()]
    if len(rows) != n or any(len(r) != 3 for r in rows):
        raise SystemExit(f"expected {n} rows of three values in fx.txt")
    return [float(r[0]) for r in rows], [float(r[1]) for r in rows], [float(r[2]) for r in rows]


def cap(cap_corner, side, m, temp):
    c = CAREA[cap_corner] * side * side + 40e-18 * 2 * (side + side)
    dt = temp - 27.0
    return m * c * (1 + 3.6e-6 * dt + 2e-9 * dt * dt)


def gain_db(f, cin, cf, g):
    w = 2 * math.pi * f
    return 20 * math.log10(w * cin / math.hypot(w * cf, g))


def main() -> int:
    spec = load_spec(ROOT / "spec" / "amplifier.yaml")
    params = nl.load_params()
    vdd = float(spec.block["supply_v"])
    # the analysis' resolution of the chain's conductance (iftrip.lowfreq): a current
    # difference within pr_i_floor_a over +/- pr_dv_v is not resolved
    a = yaml.safe_load(LOWFREQ_SETTINGS.read_text(encoding="utf-8"))["analysis"]
    g_res = float(a["pr_i_floor_a"]) / (2 * float(a["pr_dv_v"]))
    RUN.mkdir(parents=True, exist_ok=True)
    env = kit.prepare_run_folder(RUN)
    temps = sorted({float(t) for t in spec.temperatures_c} | {27.0})
    corners = []
    for mos in spec.mos:
        for t in temps:
            v_x = V_X[mos]
            vdd_rel = vdd - v_x
            if V_PR[mos] is None:
                # zero of the current into X on a sweep of the output, -200..+200 mV from v_x
                vo, i, _ = currents(mos, t, vdd_rel, params["pres"], -0.2, 0.2, 2e-3, env, opt="")
                k = next((k for k in range(len(i) - 1) if (i[k] <= 0) != (i[k + 1] <= 0)), None)
                if k is None:
                    v_pr = 0.0      # no zero (the pair's own leakage into X dominates when hot)
                else:
                    vo0 = vo[k] - i[k] * (vo[k + 1] - vo[k]) / (i[k + 1] - i[k])
                    v_pr = -round(vo0, 6)
            else:
                v_pr = V_PR[mos]
            vo = -v_pr
            step = 2 * HALF_SPAN / (N_FIT - 1)
            vs, ifit, vm = currents(mos, t, vdd_rel, params["pres"], vo - HALF_SPAN, vo + HALF_SPAN, step, env)
            i0 = ifit[N_FIT // 2]           # the middle point of the sweep is v_out_cm
            v_rm = v_x + vm[N_FIT // 2]     # the middle node there, absolute
            if abs(vs[N_FIT // 2] - vo) > 1e-9:
                raise SystemExit(f"sweep's middle point {vs[N_FIT // 2]} is not {vo}")
            mi, md = sum(ifit) / N_FIT, sum(vs) / N_FIT
            g = sum((a - md) * (b - mi) for a, b in zip(vs, ifit)) / sum((a - md) ** 2 for a in vs)
            if not g > 0:
                raise SystemExit(f"{mos}/{t}: conductance {g} not positive")
            ok = g > g_res
            g_max = g if ok else g_res
            caps = {}
            for cc in spec.cap:
                cin = cap(cc, params["cunit"], params["nin"], t)
                cf = cap(cc, params["cunit"], 1, t)
                rng = {f"{f:g}": [gain_db(f, cin, cf, g_max), gain_db(f, cin, cf, g_max if ok else 0.0)]
                       for f in SPOTS}
                caps[cc] = {"cin_f": cin, "cf_f": cf,
                            "f_low_hz": g / (2 * math.pi * cf) if ok else None, "f_low_resolved": ok,
                            "f_low_max_hz": g_max / (2 * math.pi * cf),
                            "gain_db": {k: (lo if ok else None) for k, (lo, _) in rng.items()},
                            "gain_range_db": rng, "passband_db": 20 * math.log10(cin / cf)}
            tid = str(int(t)) if t.is_integer() else f"{t:g}"
            corners.append({"mos": mos, "temp_c": t, "id": f"{mos}/{tid}C", "v_out_cm": v_x - v_pr,
                            "op": {"exists": not (mos == "sf" and t == 70.0), "v_x": v_x, "i_dev_a": -i0,
                                   "v_pr": v_pr, "g_pr_s": g if ok else None, "g_pr_resolved": ok,
                                   "g_pr_max_s": g_max, "g_pr_resolution_s": g_res,
                                   "r_pr_ohm": 1 / g if ok else None, "r_pr_min_ohm": 1 / g_max,
                                   "g_pr_fit_s": g, "pr_nodes": {"RM0": v_rm}},
                            "cap": caps})
            print(f"{mos}/{tid}C v_x {v_x} v_pr {v_pr * 1e3:+.3f} mV i_dev {-i0:+.4e} A g {g:.4e} S "
                  f"({'resolved' if ok else f'under the resolution {g_res:.3g} S'}) RM0 {v_rm:.6f} V "
                  f"f_low(typ) {'' if ok else '<='}{caps['cap_typ']['f_low_max_hz']:.4g} Hz")
    data = {"commit": provenance.commit(),
            "command": "python tests/cases/acnet/make_fixture.py (a stand-in for iftrip.lowfreq)",
            "pseudo_resistor": {"pairs": 1, "nodes": ["RM0"], "w_um": params["pres"]["w"],
                                "l_um": params["pres"]["l"]},
            "corners": corners}
    OUT.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
