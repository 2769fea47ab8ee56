"""The unmet list and its --check mode (iftrip.unmet).

Results files here are written by the tests themselves (tmp_path); each case
changes one figure, key or corner of a results file that passes, so that a
failing check points at that one change.
"""

from __future__ import annotations

import copy
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iftrip import unmet  # noqa: E402
from iftrip.spec import load_spec, margin, spec_from_data, worst  # noqa: E402

SPEC = ROOT / "spec" / "amplifier.yaml"
CI = ["tt/cap_typ/27C", "ss/cap_wcs/0C", "ff/cap_bcs/70C"]
GOOD = {"gain": 26.0, "bandwidth": 1000.0, "power": 50.0, "area": 0.010,
        "offset": 1.0, "thd": 1.0, "cmrr": 60.0, "psrr": 50.0, "operation_0v4": True,
        "noise": 3.0}


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


def measurement(spec, rid, source, per_corner=None, value=None):
    row = spec.row(rid)
    m = {"source": source, "unit": row.unit, "command": f"make test ({rid}, {source})"}
    if per_corner is not None:
        wk, wv = worst(row, per_corner)
        m.update(per_corner=per_corner, worst_corner=wk, value=wv)
    else:
        m["value"] = GOOD[rid] if value is None else value
    return m


def passing_results(spec) -> dict:
    """A results file holding every row the spec says is measured, all met."""
    rows = {}
    for row in spec.rows.values():
        if not row.gate.measured:
            continue
        ids = spec.corner_ids(row.gate.corners)
        rows[row.id] = [measurement(spec, row.id, s,
                                    {c: GOOD[row.id] for c in ids} if ids else None)
                        for s in row.gate.sources]
    return {"schema": 1, "rows": rows}


def write(tmp_path, data, name="results.json") -> Path:
    p = tmp_path / name
    p.write_text(json.dumps(data, indent=1))
    return p


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "iftrip.unmet", *map(str, args)], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


def check(spec, results_path) -> tuple[int, unmet.Report]:
    rep = unmet.compute(spec, results_path)
    return (1 if rep.check_failures else 0), rep


# --------------------------------------------------------------------------
# the list with the current spec


def test_list_is_not_empty_now(spec, tmp_path):
    rep = unmet.compute(spec, tmp_path / "none.json")
    text = "\n".join(rep.unmet)
    assert rep.unmet
    for rid in ("offset", "thd"):                         # binding rows not measured
        assert f"[binding row] {rid} " in text
    for rid in ("cmrr", "psrr", "operation_0v4", "noise"):  # stretch rows not built
        assert f"[stretch row] {rid} " in text
    for it in spec.not_built:
        assert f"] {it.id}: " in text
    for rid in ("gain", "bandwidth", "power", "area"):    # measured, but no result yet
        assert f"[binding row] {rid} " in text and "not found" in text


def test_list_names_the_full_corner_set_and_rc_extraction(spec, tmp_path):
    """Two unbuilt items of the brief that only the CI short form and a C-only
    extraction hide: they stand in the list until built."""
    text = "\n".join(unmet.compute(spec, tmp_path / "none.json").unmet)
    full = [ln for ln in text.splitlines() if "full_corner_set" in ln]
    assert full and "0 and 70" in full[0]
    rc = [ln for ln in text.splitlines() if "rc_extraction" in ln]
    assert rc and "RC extraction" in rc[0]


def test_list_with_every_measured_row_met(spec, tmp_path):
    p = write(tmp_path, passing_results(spec))
    code, rep = check(spec, p)
    assert code == 0, rep.check_failures
    text = "\n".join(rep.unmet)
    for rid in ("gain", "bandwidth", "power", "area"):
        assert f"[binding row] {rid} " not in text
    assert "[binding row] offset " in text and "[binding row] thd " in text
    # met rows are counted as rows (gain, bandwidth, power with both sources in one line; area)
    assert len(rep.met) == 4
    assert [m.split(":")[0] for m in rep.met] == ["gain", "bandwidth", "power", "area"]
    for m in rep.met[:3]:
        assert "[schematic]" in m and "[extracted]" in m
    assert "binding rows met (4 of 6):" in unmet.render(rep, "spec", "results")


def test_cli_print_and_check(spec, tmp_path):
    p = write(tmp_path, passing_results(spec))
    r = run_cli("--spec", SPEC, "--results", p)
    assert r.returncode == 0, r.stderr
    assert "UNMET LIST (" in r.stdout and "offset" in r.stdout
    r = run_cli("--spec", SPEC, "--results", p, "--check")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "CHECK PASSED" in r.stdout


# --------------------------------------------------------------------------
# one corner just past the limit, each side, each measured binding row

PAST = [
    ("gain", 27.51, "high"), ("gain", 24.49, "low"),
    ("bandwidth", 19.99, "low"),
    ("power", 500.1, "high"),
]
JUST_IN = [("gain", 27.5), ("gain", 24.5), ("bandwidth", 20.0), ("power", 500.0)]


@pytest.mark.parametrize("source", ["schematic", "extracted"])
@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("rid,value,side", PAST, ids=[f"{p[0]}-{p[2]}" for p in PAST])
def test_one_corner_past_the_limit_fails_check(spec, tmp_path, rid, value, side, corner, source):
    data = passing_results(spec)
    i = [m["source"] for m in data["rows"][rid]].index(source)
    pc = {c: GOOD[rid] for c in CI}
    pc[corner] = value
    data["rows"][rid][i] = measurement(spec, rid, source, pc)
    p = write(tmp_path, data)
    code, rep = check(spec, p)
    assert code == 1
    assert any(f"{rid}: missed" in f and corner in f for f in rep.check_failures), rep.check_failures
    assert any(f"[binding row] {rid} " in u and "missed" in u for u in rep.unmet)
    r = run_cli("--spec", SPEC, "--results", p, "--check")
    assert r.returncode == 1 and "CHECK FAILED" in r.stdout


@pytest.mark.parametrize("rid,value", JUST_IN)
def test_one_corner_at_the_limit_passes_check(spec, tmp_path, rid, value):
    data = passing_results(spec)
    pc = {c: GOOD[rid] for c in CI}
    pc[CI[1]] = value
    data["rows"][rid][0] = measurement(spec, rid, "schematic", pc)
    code, rep = check(spec, write(tmp_path, data))
    assert code == 0, rep.check_failures


@pytest.mark.parametrize("value,code", [(0.015, 0), (0.01501, 1)])
def test_area_edge(spec, tmp_path, value, code):
    data = passing_results(spec)
    data["rows"]["area"] = [measurement(spec, "area", "layout", value=value)]
    assert check(spec, write(tmp_path, data))[0] == code


# --------------------------------------------------------------------------
# missing, unreadable and garbled results fail the check


def test_missing_results_file_fails(spec, tmp_path):
    p = tmp_path / "nothing.json"
    assert check(spec, p)[0] == 1
    r = run_cli("--spec", SPEC, "--results", p, "--check")
    assert r.returncode == 1 and "not found" in r.stdout
    r = run_cli("--spec", SPEC, "--results", p)            # print mode: listed, exit 0
    assert r.returncode == 0 and "not found" in r.stdout


GARBLES = {
    "truncated": lambda s, d: s[: len(s) // 2],
    "not json": lambda s, d: "gain: 26 dB\n",
    "empty": lambda s, d: "",
    "a list": lambda s, d: "[]",
    "duplicate key": lambda s, d: s.replace('"schema": 1,', '"schema": 1, "schema": 1,', 1),
}


@pytest.mark.parametrize("name", list(GARBLES))
def test_garbled_results_file_fails(spec, tmp_path, name):
    data = passing_results(spec)
    s = json.dumps(data)
    p = tmp_path / "results.json"
    p.write_text(GARBLES[name](s, data))
    assert check(spec, p)[0] == 1
    r = run_cli("--spec", SPEC, "--results", p, "--check")
    assert r.returncode == 1, r.stdout
    r = run_cli("--spec", SPEC, "--results", p)
    assert r.returncode == 2, r.stdout                     # print mode: unreadable is an error


def _edit(fn):
    def go(spec):
        d = passing_results(spec)
        fn(d)
        return d
    return go


def _first(d, rid="gain"):
    return d["rows"][rid][0]


BAD_CONTENT = {
    "row missing": _edit(lambda d: d["rows"].pop("gain")),
    "extracted source missing": _edit(lambda d: d["rows"]["power"].pop(1)),
    "area missing": _edit(lambda d: d["rows"].pop("area")),
    "corner missing": _edit(lambda d: (_first(d)["per_corner"].pop(CI[2]))),
    "unknown corner": _edit(lambda d: _first(d)["per_corner"].__setitem__("tt/cap_typ/25C", 26.0)),
    "unknown row": _edit(lambda d: d["rows"].__setitem__("slew", [{"source": "schematic"}])),
    "unknown key": _edit(lambda d: _first(d).__setitem__("vlaue", 3)),
    "unit differs": _edit(lambda d: _first(d, "power").__setitem__("unit", "uW")),
    "unknown source": _edit(lambda d: _first(d).__setitem__("source", "simulation")),
    "two from one source": _edit(lambda d: d["rows"]["gain"].append(copy.deepcopy(_first(d)))),
    "no command": _edit(lambda d: _first(d).__setitem__("command", "")),
    "value is a string": _edit(lambda d: _first(d).__setitem__("value", "26")),
    "per_corner value a string": _edit(lambda d: _first(d)["per_corner"].__setitem__(CI[0], "26")),
    "no per_corner": _edit(lambda d: (_first(d).pop("per_corner"), _first(d).pop("worst_corner"))),
    "worst_corner not a key": _edit(lambda d: _first(d).__setitem__("worst_corner", "ff/cap_bcs/0C")),
    "rows not an object": _edit(lambda d: d.__setitem__("rows", [])),
    "schema 2": _edit(lambda d: d.__setitem__("schema", 2)),
    "empty measurement list": _edit(lambda d: d["rows"].__setitem__("gain", [])),
}


@pytest.mark.parametrize("name", list(BAD_CONTENT))
def test_bad_results_content_fails(spec, tmp_path, name):
    p = write(tmp_path, BAD_CONTENT[name](spec))
    code, rep = check(spec, p)
    assert code == 1, f"{name}: not caught"


def test_null_and_nan_figures_fail(spec, tmp_path):
    for bad in (None, math.nan):
        d = passing_results(spec)
        pc = {c: 26.0 for c in CI}
        pc[CI[1]] = bad
        d["rows"]["gain"][0] = {"source": "schematic", "unit": "dB", "value": bad,
                                "worst_corner": CI[1], "per_corner": pc, "command": "x"}
        code, rep = check(spec, write(tmp_path, d))
        assert code == 1
        assert any("gain: missed" in f for f in rep.check_failures), rep.check_failures


# value and worst_corner must be the worst of per_corner: min for max swapped fails

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("rid,figs", [
    ("bandwidth", {CI[0]: 900.0, CI[1]: 300.0, CI[2]: 2000.0}),   # min row: least is worst
    ("power", {CI[0]: 40.0, CI[1]: 10.0, CI[2]: 120.0}),          # max row: greatest is worst
    ("gain", {CI[0]: 26.0, CI[1]: 25.2, CI[2]: 26.4}),            # window: farthest from 26
])
def test_reported_worst_must_be_the_worst(spec, tmp_path, rid, figs, order):
    """A results entry whose worst corner and value are the worst of its per-corner figures
    passes; one naming the best entry, or the right corner with the best value, is refused;
    the figures in both orders over the corners."""
    figs = dict(zip(figs, list(figs.values())[::order]))
    row = spec.row(rid)
    d = passing_results(spec)
    good = measurement(spec, rid, "schematic", figs)
    d["rows"][rid][0] = good
    assert check(spec, write(tmp_path, d))[0] == 0
    # the best entry reported as the worst (min and max swapped)
    best = max(figs, key=lambda k: margin(row, figs[k]))
    bad = dict(good, worst_corner=best, value=figs[best])
    d["rows"][rid][0] = bad
    code, rep = check(spec, write(tmp_path, d, "bad.json"))
    assert code == 1, "a best-case figure reported as the worst was accepted"
    assert "not the worst entry" in (rep.results_error or "")
    # right corner, wrong value
    d["rows"][rid][0] = dict(good, value=figs[best])
    assert check(spec, write(tmp_path, d, "bad2.json"))[0] == 1


# --------------------------------------------------------------------------
# stretch rows: listed until measured, then printed, never gating


def _spec_with(tmp_path, edit):
    data = yaml.safe_load(SPEC.read_text(encoding="utf-8"))
    edit(data)
    return spec_from_data(data, tmp_path / "edited.yaml")


def _measured_gate():
    return {"status": "measured", "by": "test bench", "sources": ["schematic"], "corners": "ci_short"}


def test_stretch_row_measured_is_printed_and_gates_nothing(tmp_path):
    s = _spec_with(tmp_path, lambda d: d["rows"]["cmrr"].__setitem__("gate", _measured_gate()))
    d = passing_results(s)
    d["rows"]["cmrr"] = [measurement(s, "cmrr", "schematic", {c: 40.0 for c in CI})]  # misses 55 dB
    code, rep = check(s, write(tmp_path, d))
    assert code == 0, rep.check_failures
    assert not any("cmrr" in u for u in rep.unmet)
    assert any(m.startswith("cmrr") and "missed" in m for m in rep.stretch_measured)


def test_stretch_row_measured_but_absent_is_listed_and_fails_check(tmp_path):
    s = _spec_with(tmp_path, lambda d: d["rows"]["noise"].__setitem__("gate", _measured_gate()))
    d = passing_results(s)
    d["rows"].pop("noise")
    code, rep = check(s, write(tmp_path, d))
    assert code == 1
    assert any("[stretch row] noise" in u for u in rep.unmet)


def test_binding_row_not_built_but_in_results_still_gates(spec, tmp_path):
    d = passing_results(spec)
    d["rows"]["offset"] = [measurement(spec, "offset", "schematic", {"mc40": 2.5})]
    code, rep = check(spec, write(tmp_path, d))
    assert code == 1 and any("offset: missed" in f for f in rep.check_failures)
    d["rows"]["offset"] = [measurement(spec, "offset", "schematic", {"mc40": 1.9})]
    assert check(spec, write(tmp_path, d))[0] == 0


def test_list_is_empty_only_when_all_is_met_and_built(tmp_path):
    def all_built(d):
        for rid, row in d["rows"].items():
            if row["gate"]["status"] == "not_built":
                row["gate"] = dict(_measured_gate(), corners="mc" if rid == "offset" else "ci_short")
        d["not_built"] = []
    s = _spec_with(tmp_path, all_built)
    d = passing_results(s)
    code, rep = check(s, write(tmp_path, d))
    assert code == 0 and rep.unmet == [], rep.unmet
    assert "UNMET LIST: empty" in unmet.render(rep, "spec", "results")
    # one stretch figure missed: still empty (stretch gates nothing)
    d["rows"]["psrr"] = [measurement(s, "psrr", "schematic", {c: 10.0 for c in CI})]
    code, rep = check(s, write(tmp_path, d))
    assert code == 0 and rep.unmet == []
    # one binding figure missed at one corner: not empty, and the check fails
    d["rows"]["thd"] = [measurement(s, "thd", "schematic", {CI[0]: 1.0, CI[1]: 3.01, CI[2]: 1.0})]
    code, rep = check(s, write(tmp_path, d))
    assert code == 1 and len(rep.unmet) == 1 and "thd" in rep.unmet[0]


def test_bad_spec_is_an_error(tmp_path):
    d = yaml.safe_load(SPEC.read_text(encoding="utf-8"))
    del d["rows"]["thd"]
    bad = tmp_path / "missing_row.yaml"
    bad.write_text(yaml.safe_dump(d, allow_unicode=True, sort_keys=False), encoding="utf-8")
    r = run_cli("--spec", bad, "--results", tmp_path / "x.json")
    assert r.returncode == 2 and "missing row(s) thd" in r.stderr


# -------------------------------------------------------------------------- listed misses

def _listed_entry(**kw):
    e = {"id": "gain_at_5hz", "row": "gain", "kind": "analysis",
         "text": "gain at 5 Hz outside the row at 1 of 45 points", "command": "make lowfreq"}
    e.update(kw)
    return e


def test_listed_miss_stands_in_the_list_and_does_not_fail_the_check(spec, tmp_path):
    data = passing_results(spec)
    data["listed"] = [_listed_entry(), _listed_entry(id="no_dc_operating_point", row=None,
                                                     kind="function", text="no operating point at ff/70C")]
    rc, rep = check(spec, write(tmp_path, data))
    assert rc == 0
    joined = "\n".join(rep.unmet)
    assert "gain at 5 Hz outside the row" in joined and "[binding row] gain" in joined
    assert "[function] no_dc_operating_point: no operating point at ff/70C" in joined


def test_listed_miss_absent_leaves_the_list_shorter(spec, tmp_path):
    data = passing_results(spec)
    _, without = check(spec, write(tmp_path, data, "a.json"))
    data["listed"] = [_listed_entry()]
    _, with_one = check(spec, write(tmp_path, data, "b.json"))
    assert len(with_one.unmet) == len(without.unmet) + 1


@pytest.mark.parametrize("bad", [
    {"row": "nosuchrow"},
    {"text": ""},
    {"command": None},
    {"extra": 1},
])
def test_garbled_listed_entry_fails(spec, tmp_path, bad):
    data = passing_results(spec)
    data["listed"] = [_listed_entry(**bad)]
    rc, rep = check(spec, write(tmp_path, data))
    assert rc == 1 and rep.results_error


def test_listed_entry_given_twice_fails(spec, tmp_path):
    data = passing_results(spec)
    data["listed"] = [_listed_entry(), _listed_entry()]
    rc, rep = check(spec, write(tmp_path, data))
    assert rc == 1


def test_listed_not_a_list_fails(spec, tmp_path):
    data = passing_results(spec)
    data["listed"] = {"id": "x"}
    rc, rep = check(spec, write(tmp_path, data))
    assert rc == 1


# the figure each row prints: the worst of its corners, on unequal figures in every order

def _orders(v):
    return [tuple(v[r:] + v[:r])[::s] for r in range(len(v)) for s in (1, -1)]


# row: (unequal figures, the worst of them, as the list prints it)
MET = {"bandwidth": ([900.0, 300.0, 2000.0], 300.0, "300 Hz"), "power": ([40.0, 10.0, 120.0], 120.0, "120 nW"),
       "gain": ([25.9, 25.2, 26.5], 25.2, "25.2 dB")}
MISSED = {"bandwidth": ([900.0, 15.0, 10.0], 10.0, "10 Hz"), "power": ([600.0, 10.0, 900.0], 900.0, "900 nW"),
          "gain": ([27.8, 26.0, 24.0], 24.0, "24 dB")}


@pytest.mark.parametrize("k", range(6))
def test_printed_figure_of_a_met_row_is_its_worst_in_every_order(spec, tmp_path, k):
    """A met row's line in the list ('met: worst X at corner') names the least margin's figure
    and corner (least bandwidth, greatest power, gain farthest from 26 dB) for unequal figures
    in each of the six orders over the corners."""
    d = passing_results(spec)
    want = {}
    for rid, (vals, w, txt) in MET.items():
        v = _orders(vals)[k]
        d["rows"][rid][0] = measurement(spec, rid, "schematic", dict(zip(CI, v)))
        want[rid] = f"met: worst {txt} at {CI[v.index(w)]} [schematic]"
    code, rep = check(spec, write(tmp_path, d))
    assert code == 0, rep.check_failures
    for rid, w in want.items():
        line = next(m for m in rep.met if m.startswith(f"{rid}: "))
        assert w in line, (w, line)


@pytest.mark.parametrize("k", range(6))
def test_printed_figure_of_a_missed_row_is_its_worst_in_every_order(spec, tmp_path, k):
    """A missed row's line ('missed: X at corner') names the worst figure and its corner for
    unequal figures in each of the six orders, two of three corners past the limit."""
    d = passing_results(spec)
    want = {}
    for rid, (vals, w, txt) in MISSED.items():
        v = _orders(vals)[k]
        d["rows"][rid][0] = measurement(spec, rid, "schematic", dict(zip(CI, v)))
        want[rid] = f"missed: {txt} at {CI[v.index(w)]} [schematic] (misses at 2 of 3 corners)"
    code, rep = check(spec, write(tmp_path, d))
    assert code == 1
    text = unmet.render(rep, SPEC, "results.json")
    for rid, w in want.items():
        assert w in text, (w, [u for u in rep.unmet if f"] {rid} (" in u])
