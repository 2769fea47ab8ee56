"""Collecting the main job's figures (iftrip.results.collect) and the report (iftrip.report).

Each test works on a copy, in tmp_path, of the main job's outputs
(build/sim/{schematic,extracted}.json, build/signoff/{area,drc,lvs,pex}.json and
build/signoff/guardring.txt). If the main job has not written them, the tests
fail: they do not skip. The worst-corner cases overwrite the copied figures with
values chosen here, unequal and in every rotation over the corners, so the
expected worst is known without iftrip.spec. The failure cases each remove or
garble one input (the garbled files this project wrote for it, a JSON file cut short and one
that is not JSON, are in tests/cases/results/).

The tests at the end work on inputs constructed in the test (and on
tests/cases/report/lowfreq_acnet_meta.json, the low-frequency analysis' and the AC bench's
part of the main job's results cut to two analysis corners and two AC points), not on the
main job's outputs: each worst, least or greatest value that the results or the report
select (the worst corner of a bench row, the least and greatest antenna-diode current, the
shortest and longest step run, the largest device current) on unequal inputs in more than
one order, each limit that lists an item just past and just inside it, and the sense (≤ or
≥) of each bound the report prints.
"""

from __future__ import annotations

import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iftrip import report, unmet  # noqa: E402
from iftrip.results import ResultsBuildError, collect  # noqa: E402
from iftrip.spec import load_spec  # noqa: E402

SPEC = ROOT / "spec" / "amplifier.yaml"
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "results"
SIM = ("schematic", "extracted")
GATES = ("drc", "lvs", "pex")
INPUTS = ["sim/schematic.json", "sim/extracted.json", "signoff/area.json", "signoff/drc.json",
          "signoff/lvs.json", "signoff/pex.json", "signoff/guardring.txt", "lowfreq/lowfreq.json",
          "lowfreq/acnet.json", "sim/drift_schematic.json", "sim/drift_extracted.json"]
# files the inputs are made from, copied too (with their times) for the staleness check
MADE_FROM = ["netlist/iftrip_amp.spice", "netlist/iftrip_amp.cdl", "layout/iftrip_amp.gds",
             "models/psp103_lim.osdi"]
KEYS = {"gain": "gain_db", "bandwidth": "f3db_hz", "power": "power_nw"}


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture
def b(tmp_path):
    """A copy of the main job's inputs to collect, in tmp_path/build."""
    missing = [p for p in INPUTS + MADE_FROM if not (BUILD / p).is_file()]
    assert not missing, f"the main job's outputs are missing: {missing} (run `make` first)"
    dst = tmp_path / "build"
    for p in INPUTS + MADE_FROM:
        (dst / p).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(BUILD / p, dst / p)      # with its modification time
    return dst


def jload(path):
    return json.loads(Path(path).read_text(encoding="utf-8"))


def _keeping_time(path, write):
    """Write ``path`` and give it back its modification time: a changed content, as if the
    step had written it at that time (so that the staleness check is not what fails)."""
    path = Path(path)
    t = path.stat().st_mtime if path.exists() else None
    write()
    if t is not None:
        os.utime(path, (t, t))


def jsave(path, data):
    _keeping_time(path, lambda: Path(path).write_text(json.dumps(data, indent=1), encoding="utf-8"))


def put(src, dst):
    """Copy a garbled case over an input, keeping the input's time."""
    _keeping_time(dst, lambda: shutil.copyfile(src, dst))


def edit_sim(b, src, fn):
    p = b / "sim" / f"{src}.json"
    d = jload(p)
    fn(d)
    jsave(p, d)


def set_figures(b, src, key, by_corner, reverse_runs=False):
    def fn(d):
        for r in d["runs"]:
            r["figures"][key] = by_corner[r["corner"]]
        if reverse_runs:
            d["runs"].reverse()
    edit_sim(b, src, fn)


# --------------------------------------------------------------------------
# the main job's copy as it is


def test_collect_gives_each_row_for_each_source(b, spec):
    res = collect(b, SPEC)
    ci = spec.corner_ids("ci_short")
    for rid, key in KEYS.items():
        entries = res["rows"][rid]
        assert sorted(e["source"] for e in entries) == sorted(SIM)
        for e in entries:
            sim = jload(b / "sim" / f"{e['source']}.json")
            runs = {r["corner"]: r for r in sim["runs"]}
            assert set(e["per_corner"]) == set(ci)
            for c in ci:
                assert e["per_corner"][c] == runs[c]["figures"][key]
            assert e["value"] == e["per_corner"][e["worst_corner"]]
            assert e["unit"] == spec.row(rid).unit
            assert e["command"] == {"schematic": "make sim", "extracted": "make postsim"}[e["source"]]
            assert e["wall_time_s"] == pytest.approx(sum(runs[c]["wall_s"] for c in ci), abs=0.051)
    # the worst corner, worked out here from the row kinds
    for e in res["rows"]["bandwidth"]:
        assert e["value"] == min(e["per_corner"].values())
    for e in res["rows"]["power"]:
        assert e["value"] == max(e["per_corner"].values())
    for e in res["rows"]["gain"]:
        assert abs(e["value"] - 26.0) == max(abs(v - 26.0) for v in e["per_corner"].values())


def test_area_comes_from_the_layout(b, spec):
    res = collect(b, SPEC)
    area = jload(b / "signoff" / "area.json")
    (e,) = res["rows"]["area"]
    assert e["source"] == "layout" and e["unit"] == "mm2" and e["command"] == "make area"
    assert e["value"] == area["area_mm2"]
    # the area once more, from the GDS with klayout.db: the bounding box of every shape of
    # every layer (the prBoundary included, so a larger boundary counts)
    import klayout.db as kdb
    gds = BUILD / "layout" / "iftrip_amp.gds"
    assert gds.is_file(), f"{gds} is missing"
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.top_cell().dbbox()
    assert e["value"] == pytest.approx(box.width() * box.height() * 1e-6, rel=1e-9)
    assert e["value"] < 0.1


def test_collected_results_are_accepted_by_the_unmet_list(b, spec, tmp_path):
    res = collect(b, SPEC)
    p = tmp_path / "results.json"
    jsave(p, res)
    loaded = unmet.load_results(p, spec)
    assert set(loaded) == {"gain", "bandwidth", "power", "area"}


def test_gate_verdicts_are_kept(b):
    res = collect(b, SPEC)
    for g in GATES:
        assert res["meta"][g]["passed"] is True
    assert res["meta"]["guardring"].startswith("PASS")


# --------------------------------------------------------------------------
# the worst corner, with unequal figures in every rotation


def rotations(values):
    return [values[i:] + values[:i] for i in range(len(values))]


CASES_WORST = {
    # row: (three unequal figures, the one that must be reported)
    "bandwidth": ([430.0, 1500.0, 20000.0], 430.0),      # min row: the least
    "power": ([1.6, 199.0, 10.0], 199.0),                # max row: the greatest
    "gain_above": ([24.9, 26.1, 27.3], 27.3),            # window: farthest from 26 (above)
    "gain_below": ([24.7, 26.0, 27.0], 24.7),            # window: farthest from 26 (below)
}


@pytest.mark.parametrize("src", SIM)
@pytest.mark.parametrize("case", sorted(CASES_WORST))
@pytest.mark.parametrize("rot", [0, 1, 2])
@pytest.mark.parametrize("reverse_runs", [False, True])
def test_worst_corner(b, spec, src, case, rot, reverse_runs):
    rid = case.split("_")[0]
    values, want = CASES_WORST[case]
    ci = spec.corner_ids("ci_short")
    assert len(ci) == 3
    by_corner = dict(zip(ci, rotations(values)[rot]))
    set_figures(b, src, KEYS[rid], by_corner, reverse_runs)
    res = collect(b, SPEC)
    (e,) = [x for x in res["rows"][rid] if x["source"] == src]
    want_corner = next(c for c, v in by_corner.items() if v == want)
    assert e["value"] == want
    assert e["worst_corner"] == want_corner
    assert e["per_corner"] == by_corner
    # the other source is untouched
    (o,) = [x for x in res["rows"][rid] if x["source"] != src]
    other = {r["corner"]: r["figures"][KEYS[rid]] for r in jload(b / "sim" / f"{o['source']}.json")["runs"]}
    assert o["per_corner"] == other


# --------------------------------------------------------------------------
# one corner just past a limit, the others passing: collect, then the row check


EDGE = {
    # row: [(figure at one corner, met?)], each limit from the specification, on each side
    "gain": [(24.49, False), (24.5, True), (27.5, True), (27.51, False)],
    "bandwidth": [(19.99, False), (20.0, True)],
    "power": [(500.0, True), (500.01, False)],
}
PASSING = {"gain": 26.0, "bandwidth": 1000.0, "power": 50.0}


@pytest.mark.parametrize("src", SIM)
@pytest.mark.parametrize("rid,value,met", [(r, v, m) for r, cases in sorted(EDGE.items()) for v, m in cases])
@pytest.mark.parametrize("i", [0, 2])
def test_one_corner_past_a_limit(b, spec, tmp_path, src, rid, value, met, i):
    ci = spec.corner_ids("ci_short")
    row = spec.row(rid)
    assert (row.lower, row.upper) in ((24.5, 27.5), (20, None), (None, 500))
    by_corner = {c: PASSING[rid] for c in ci}
    by_corner[ci[i]] = value
    set_figures(b, src, KEYS[rid], by_corner)
    other = "extracted" if src == "schematic" else "schematic"
    set_figures(b, other, KEYS[rid], {c: PASSING[rid] for c in ci})
    res = collect(b, SPEC)
    (e,) = [x for x in res["rows"][rid] if x["source"] == src]
    assert (e["worst_corner"], e["value"]) == (ci[i], value)
    p = tmp_path / "results.json"
    jsave(p, res)
    rep = unmet.compute(spec, p)
    fails = [f for f in rep.check_failures if f.startswith(f"{rid}:")]
    if met:
        assert fails == []
    else:
        assert len(fails) == 1 and f"[{src}]" in fails[0] and ci[i] in fails[0], fails


# --------------------------------------------------------------------------
# a missing or garbled input fails


@pytest.mark.parametrize("name", INPUTS)
def test_missing_input_fails(b, name):
    (b / name).unlink()
    with pytest.raises(ResultsBuildError):
        collect(b, SPEC)


# --------------------------------------------------------------------------
# no stale input: each input at least as new as what it was made from


def _deps(b):
    from iftrip.results import dependencies
    return dependencies(b, SPEC, "iftrip_amp")


def _rel(b, p):
    p = Path(p)
    for base, tag in ((b, "build/"), (ROOT, "")):
        try:
            return tag + str(p.relative_to(base))
        except ValueError:
            pass
    return str(p)


def test_copied_inputs_are_not_stale(b):
    from iftrip.results import stale_inputs
    assert stale_inputs(_deps(b)) == []


def _targets_and_sources():
    """Every (file, source) pair, except that a code file (a .py of the project, listed for
    every step that imports it) is taken once, at the first file that lists it: the
    staleness rule is the same for each, and tests/test_code_prereqs.py checks that each
    step lists all its code."""
    from iftrip.results import dependencies
    out, code_seen = [], set()
    for t, srcs in dependencies(Path("/B"), SPEC, "iftrip_amp").items():
        for i, src in enumerate(srcs):
            if src.suffix == ".py":
                if src in code_seen:
                    continue
                code_seen.add(src)
            out.append(pytest.param(str(t.relative_to("/B")), i, id=f"{t.name}<-{i}"))
    return out


@pytest.mark.parametrize("target,i", _targets_and_sources())
def test_input_older_than_one_source_fails(b, target, i):
    """Each file made from sources, older than just one of them while the rest are in order."""
    import os
    deps = _deps(b)
    t = b / target
    src = deps[t][i]
    newest = max(p.stat().st_mtime for p in deps[t])
    # all sources older than the target, but this one just newer than it
    os.utime(t, (newest + 10, newest + 10))
    for later in [k for k, v in deps.items() if t in v]:      # what is made from t stays newer
        os.utime(later, (newest + 20, newest + 20))
    for later in [k for k, v in deps.items() if any(x in v for x in deps if t in deps[x])]:
        os.utime(later, (newest + 30, newest + 30))
    if src.is_relative_to(b):
        os.utime(src, (newest + 11, newest + 11))
        with pytest.raises(ResultsBuildError, match=re.escape(f"{t} is older than its source {src}")):
            collect(b, SPEC)
    else:
        # a source in the repository: make the target just older than it instead
        os.utime(t, (src.stat().st_mtime - 1, src.stat().st_mtime - 1))
        with pytest.raises(ResultsBuildError, match=re.escape(f"{t} is older than its source {src}")):
            collect(b, SPEC)


@pytest.mark.parametrize("name", MADE_FROM)
def test_missing_intermediate_fails(b, name):
    (b / name).unlink()
    with pytest.raises(ResultsBuildError, match="missing"):
        collect(b, SPEC)


def test_dependencies_are_the_makefile_s_prerequisites():
    """The staleness table says what the Makefile says (`make -pnq` prints its rules)."""
    import os
    import subprocess
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    r = subprocess.run(["make", "-pnq", "PY=python3", "results"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=120)
    rules = {}
    for ln in r.stdout.splitlines():
        m = re.match(r"^([\w./-]+):(?!=)\s*(.*)$", ln)
        if m and not ln.startswith("#"):
            prereq = m.group(2).split("|")[0].split()
            rules.setdefault(m.group(1), set()).update(prereq)
    from iftrip.results import dependencies
    for t, srcs in dependencies(Path("build"), Path("spec/amplifier.yaml"), "iftrip_amp",
                                root=Path(".")).items():
        want = {str(p) for p in srcs}
        if str(t) == "build/signoff/pex/magic/iftrip_amp_pex.spice":
            continue
        assert str(t) in rules, f"the Makefile has no rule for {t}"
        got = rules[str(t)]
        assert want <= got, f"{t}: the Makefile's prerequisites {sorted(got)} lack {sorted(want - got)}"
        extra = got - want
        assert not extra, f"{t}: the Makefile lists {sorted(extra)}, the staleness table does not"


@pytest.mark.parametrize("src", SIM)
@pytest.mark.parametrize("garbled", ["truncated_sim.json", "not_json.json"])
def test_garbled_sim_fails(b, src, garbled):
    put(CASES / garbled, b / "sim" / f"{src}.json")
    with pytest.raises(ResultsBuildError, match="cannot read"):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
def test_empty_sim_file_fails(b, src):
    (b / "sim" / f"{src}.json").write_text("", encoding="utf-8")
    with pytest.raises(ResultsBuildError):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
@pytest.mark.parametrize("i", [0, 1, 2])
def test_sim_lacking_a_corner_fails(b, src, i):
    edit_sim(b, src, lambda d: d["runs"].pop(i))
    with pytest.raises(ResultsBuildError, match="no run for corners"):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
def test_sim_with_no_runs_fails(b, src):
    edit_sim(b, src, lambda d: d.__setitem__("runs", []))
    with pytest.raises(ResultsBuildError, match="no run for corners"):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
def test_sim_with_a_failure_fails(b, src):
    edit_sim(b, src, lambda d: d["failures"].append(
        {"corner": "ss/cap_wcs/0C", "error": "ngspice reported: Timestep too small"}))
    with pytest.raises(ResultsBuildError, match="failed runs"):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
def test_failure_with_the_corner_also_run_fails(b, src):
    # a failure entry fails even when every corner also has a run
    def fn(d):
        assert len(d["runs"]) == 3
        d["failures"] = [{"corner": d["runs"][0]["corner"], "error": "not settled"}]
    edit_sim(b, src, fn)
    with pytest.raises(ResultsBuildError, match="failed runs"):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
@pytest.mark.parametrize("key", sorted(KEYS.values()))
@pytest.mark.parametrize("i", [0, 2])
def test_sim_lacking_a_figure_fails(b, src, key, i):
    edit_sim(b, src, lambda d: d["runs"][i]["figures"].pop(key))
    with pytest.raises(ResultsBuildError, match=f"has no figure {key}"):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
@pytest.mark.parametrize("bad", [None, "25.9", True, [25.9]], ids=["null", "text", "bool", "list"])
def test_sim_figure_not_a_number_fails(b, src, bad):
    edit_sim(b, src, lambda d: d["runs"][1]["figures"].__setitem__("gain_db", bad))
    with pytest.raises(ResultsBuildError, match="has no figure gain_db"):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
@pytest.mark.parametrize("bad", [math.nan, math.inf], ids=["nan", "inf"])
def test_sim_figure_nan_fails(b, src, bad):
    edit_sim(b, src, lambda d: d["runs"][1]["figures"].__setitem__("f3db_hz", bad))
    with pytest.raises(ResultsBuildError):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
def test_sim_unknown_source_fails(b, src):
    edit_sim(b, src, lambda d: d.__setitem__("source", "nokit"))
    with pytest.raises(ResultsBuildError, match="unknown source"):
        collect(b, SPEC)


def test_sim_file_of_the_other_source_fails(b):
    edit_sim(b, "schematic", lambda d: d.__setitem__("source", "extracted"))
    with pytest.raises(ResultsBuildError):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
def test_corner_run_twice_fails(b, src):
    def fn(d):
        r = json.loads(json.dumps(d["runs"][0]))
        r["figures"]["power_nw"] *= 3
        d["runs"].append(r)
    edit_sim(b, src, fn)
    with pytest.raises(ResultsBuildError):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
@pytest.mark.parametrize("edit", ["top_list", "run_without_figures", "run_without_wall", "run_without_corner"])
def test_sim_of_the_wrong_shape_fails(b, src, edit):
    """A sim file of the wrong shape stops collect (any exception: no results are written)."""
    def fn(d):
        if edit == "run_without_figures":
            del d["runs"][0]["figures"]
        elif edit == "run_without_wall":
            del d["runs"][0]["wall_s"]
        elif edit == "run_without_corner":
            del d["runs"][0]["corner"]
    if edit == "top_list":
        jsave(b / "sim" / f"{src}.json", [jload(b / "sim" / f"{src}.json")])
    else:
        edit_sim(b, src, fn)
    with pytest.raises(Exception):
        collect(b, SPEC)


@pytest.mark.parametrize("src", SIM)
@pytest.mark.parametrize("edit", ["top_list", "run_without_figures", "run_without_wall"])
def test_sim_of_the_wrong_shape_is_a_clear_error(b, src, edit):
    p = b / "sim" / f"{src}.json"
    d = jload(p)
    if edit == "top_list":
        d = [d]
    elif edit == "run_without_figures":
        del d["runs"][0]["figures"]
    else:
        del d["runs"][0]["wall_s"]
    jsave(p, d)
    with pytest.raises(ResultsBuildError):
        collect(b, SPEC)


# area


@pytest.mark.parametrize("edit", ["drop", "null", "text"])
def test_area_without_area_mm2_fails(b, edit):
    p = b / "signoff" / "area.json"
    d = jload(p)
    if edit == "drop":
        del d["area_mm2"]
    else:
        d["area_mm2"] = None if edit == "null" else "0.0123"
    jsave(p, d)
    with pytest.raises(ResultsBuildError):
        collect(b, SPEC)


def test_area_garbled_fails(b):
    put(CASES / "not_json.json", b / "signoff" / "area.json")
    with pytest.raises(ResultsBuildError, match="cannot read"):
        collect(b, SPEC)


def test_area_gate_that_could_not_run_fails(b):
    p = b / "signoff" / "area.json"
    d = jload(p)
    d.update(passed=False, errors=["layout build/layout/iftrip_amp.gds not found"], area_mm2=None)
    jsave(p, d)
    with pytest.raises(ResultsBuildError):
        collect(b, SPEC)


@pytest.mark.parametrize("bad", [True, math.nan], ids=["bool", "nan"])
def test_area_not_a_figure_fails(b, bad):
    p = b / "signoff" / "area.json"
    d = jload(p)
    d["area_mm2"] = bad
    jsave(p, d)
    with pytest.raises(ResultsBuildError):
        collect(b, SPEC)


# gates


@pytest.mark.parametrize("gate", GATES)
@pytest.mark.parametrize("passed", [False, None, "true", 1], ids=["false", "null", "text", "one"])
def test_gate_not_passed_fails(b, gate, passed):
    p = b / "signoff" / f"{gate}.json"
    d = jload(p)
    d["passed"] = passed
    jsave(p, d)
    with pytest.raises(ResultsBuildError, match=f"{gate} gate did not pass"):
        collect(b, SPEC)


@pytest.mark.parametrize("gate", GATES)
def test_gate_without_verdict_fails(b, gate):
    p = b / "signoff" / f"{gate}.json"
    d = jload(p)
    del d["passed"]
    jsave(p, d)
    with pytest.raises(ResultsBuildError, match=f"{gate} gate did not pass"):
        collect(b, SPEC)


@pytest.mark.parametrize("gate", GATES)
def test_gate_garbled_fails(b, gate):
    put(CASES / "truncated_sim.json", b / "signoff" / f"{gate}.json")
    with pytest.raises(ResultsBuildError, match="cannot read"):
        collect(b, SPEC)


# guard ring


def test_guardring_fail_fails(b):
    put(CASES / "guardring_fail.txt", b / "signoff" / "guardring.txt")
    with pytest.raises(ResultsBuildError, match="guard-ring rule did not pass"):
        collect(b, SPEC)


@pytest.mark.parametrize("text", ["", "\n", "pass\n", " PASS: indented\n", "FAIL: guard ring check could not run: x\n"])
def test_guardring_not_pass_fails(b, text):
    _keeping_time(b / "signoff" / "guardring.txt",
                  lambda: (b / "signoff" / "guardring.txt").write_text(text, encoding="utf-8"))
    with pytest.raises(ResultsBuildError, match="guard-ring rule did not pass"):
        collect(b, SPEC)


# --------------------------------------------------------------------------
# the report


def _table(text):
    """Rows of the report's figure table as lists of cells."""
    lines = text.split("## Figures", 1)[1].split("\n## ", 1)[0].splitlines()
    rows = [ln for ln in lines if ln.startswith("|")]
    head = [c.strip() for c in rows[0].strip("|").split("|")]
    body = [[c.strip() for c in r.strip("|").split("|")] for r in rows[2:]]
    return head, body


def _num(cell):
    m = re.match(r"^(-?\d+(?:\.\d+)?)\s*(\S+)", cell)
    assert m, cell
    return float(m.group(1)), m.group(2)


@pytest.fixture
def rendered(b, tmp_path):
    res = collect(b, SPEC)
    p = tmp_path / "results.json"
    jsave(p, res)
    return res, report.render(res, SPEC, p)


def test_report_holds_every_figure_in_its_column(rendered, spec):
    res, text = rendered
    ci = spec.corner_ids("ci_short")
    head, body = _table(text)
    assert head[:3] == ["row", "limit", "source"] and head[3:3 + len(ci)] == ci
    prec = {"gain": (0.005, "dB"), "bandwidth": (0.5, "Hz"), "power": (0.005, "nW")}
    seen = set()
    for rid, (tol, unit) in prec.items():
        for e in res["rows"][rid]:
            (line,) = [r for r in body if r[0] == rid and r[2] == e["source"]]
            for k, c in enumerate(ci):
                v, u = _num(line[3 + k])
                assert u == unit and v == pytest.approx(e["per_corner"][c], abs=tol * 1.0001)
            v, u = _num(line[3 + len(ci)])
            assert v == pytest.approx(e["value"], abs=tol * 1.0001)
            assert line[3 + len(ci)].endswith(f"at {e['worst_corner']}")
            assert line[-1] == f"`{e['command']}`"
            seen.add((rid, e["source"]))
    assert len(seen) == 6
    (area_line,) = [r for r in body if r[0] == "area"]
    v, u = _num(area_line[3 + len(ci)])
    assert u == "mm²" and v == pytest.approx(res["rows"]["area"][0]["value"], abs=5e-6)
    assert area_line[2] == "layout"


def test_report_sign_off_and_unmet_list(rendered, b):
    res, text = rendered
    for head in ("## Figures", "## Bench runs", "## Sign-off", "## Not run, and why", "## Unmet list"):
        assert text.count(head) == 1, head
    signoff = text.split("## Sign-off", 1)[1].split("\n## ", 1)[0]
    drc = jload(b / "signoff" / "drc.json")
    lvs = jload(b / "signoff" / "lvs.json")
    pex = jload(b / "signoff" / "pex.json")
    assert re.search(rf"^- DRC .*: {drc['total_items']} items, pass;", signoff, re.M)
    assert re.search(rf"^- LVS .*deck verdict {lvs['deck_verdict']}, pass;", signoff, re.M)
    assert re.search(r"^- Extraction .*parasitic capacitors", signoff, re.M)
    assert f"{pex['n_parasitic_caps']} parasitic capacitors" in signoff
    assert re.search(r"^- Guard ring .*: PASS", signoff, re.M)
    unmet_part = text.split("## Unmet list", 1)[1]
    assert "UNMET LIST" in unmet_part
    # every bench run is listed with its wall time
    runs = text.split("## Bench runs", 1)[1].split("\n## ", 1)[0]
    for src in SIM:
        for r in jload(b / "sim" / f"{src}.json")["runs"]:
            assert re.search(rf"^\| {src} \| {re.escape(r['corner'])} \|.*\| {r['wall_s']:.0f} s \|", runs, re.M)


@pytest.mark.parametrize("rid", ["gain", "bandwidth", "power", "area"])
def test_report_with_a_row_missing_fails(b, tmp_path, rid):
    res = collect(b, SPEC)
    del res["rows"][rid]
    p = tmp_path / "results.json"
    jsave(p, res)
    with pytest.raises((KeyError, ValueError)):
        report.render(res, SPEC, p)


@pytest.mark.parametrize("edit", ["missing_file", "not_json", "no_meta", "no_drc", "no_runs", "no_rows"])
def test_report_command_fails_on_bad_results(b, tmp_path, edit):
    p = tmp_path / "results.json"
    out = tmp_path / "report.md"
    if edit == "not_json":
        put(CASES / "not_json.json", p)
    elif edit != "missing_file":
        res = collect(b, SPEC)
        if edit == "no_meta":
            del res["meta"]
        elif edit == "no_drc":
            del res["meta"]["drc"]
        elif edit == "no_runs":
            del res["meta"]["runs"]
        else:
            del res["rows"]
        jsave(p, res)
    assert report.main(["--results", str(p), "--out", str(out)]) == 1
    assert not out.exists()


def test_report_says_what_wrote_it_and_when_each_source_was_simulated(rendered, b):
    res, text = rendered
    head = text.split("## Figures", 1)[0]
    assert re.search(r"^Written by `python -m iftrip\.report[^`]*` on \d{4}-\d\d-\d\d at commit ", head, re.M)
    for src in SIM:
        sim = jload(b / "sim" / f"{src}.json")
        line = [ln for ln in head.splitlines() if ln.startswith(f"- {src} figures:")]
        assert len(line) == 1, head
        assert f"simulated at commit {sim['commit']} by `{sim['command']}`" in line[0]


def test_results_need_the_commit_and_command_of_each_bench(b):
    for key in ("commit", "command"):
        p = b / "sim" / "schematic.json"
        d = jload(p)
        keep = d.pop(key)
        jsave(p, d)
        with pytest.raises(ResultsBuildError, match=f"no {key} recorded"):
            collect(b, SPEC)
        d[key] = keep
        jsave(p, d)


def test_report_explains_the_mim_counts_and_names_the_drc_tables(rendered, b):
    res, text = rendered
    signoff = text.split("## Sign-off", 1)[1].split("\n## ", 1)[0]
    # counted here from the CDL with this file's own reading of its cap_cmim lines
    cdl = (BUILD / "netlist" / "iftrip_amp.cdl").read_text()
    ms = [int(m) for m in re.findall(r"^C\S+ \S+ \S+ cap_cmim .*\bm=(\d+)", cdl, re.M)]
    lvs = jload(b / "signoff" / "lvs.json")
    pex = jload(b / "signoff" / "pex.json")
    assert lvs["extracted_devices"]["cap_cmim"] == len(ms) and pex["devices"]["cap_cmim"] == sum(ms)
    assert (f"LVS counts {len(ms)} cap_cmim devices and the extraction {sum(ms)}: the netlist has "
            f"{len(ms)} cap_cmim lines whose m adds up to {sum(ms)} unit capacitors") in signoff
    drc = jload(b / "signoff" / "drc.json")
    assert f"tables run: {', '.join(drc['tables_run'])}" in signoff
    assert set(drc["tables_run"]) == {"main", "antenna", "sg13g2_maximal"}


def test_report_names_the_full_corner_set_it_did_not_run(rendered, spec):
    res, text = rendered
    notrun = text.split("## Not run, and why", 1)[1].split("\n## ", 1)[0]
    line = [ln for ln in notrun.splitlines() if "full corner set" in ln]
    assert len(line) == 1
    for p in spec.pairs:
        assert f"{p.mos}/{p.cap}" in line[0]
    assert f"{len(spec.full_corners())} corners" in line[0] and "Not run" in line[0]


def test_report_without_the_simulation_record_fails(b, tmp_path):
    res = collect(b, SPEC)
    del res["meta"]["sim"]
    p = tmp_path / "results.json"
    jsave(p, res)
    with pytest.raises((KeyError, ValueError)):
        report.render(res, SPEC, p)


# -------------------------------------------------------------------------- low-frequency analysis

LOWFREQ = BUILD / "lowfreq" / "lowfreq.json"


@pytest.fixture
def lf(tmp_path):
    assert LOWFREQ.is_file(), f"{LOWFREQ} is missing (run `make lowfreq` first)"
    p = tmp_path / "lowfreq.json"
    shutil.copy2(LOWFREQ, p)
    return p


def test_lowfreq_meta_lists_what_the_analysis_breaks(lf, spec):
    from iftrip.results import lowfreq_meta
    meta, listed = lowfreq_meta(spec, lf)
    v = jload(lf)["verdicts"]
    ids = {e["id"] for e in listed}
    assert not v["gain_miss"] and not v["no_operating_point"]      # the gate held (else no file)
    assert not {"gain_at_5hz", "no_dc_operating_point"} & ids
    assert ("antenna_diodes_in_no_netlist" in ids) == bool(v["antenna_diode"])
    assert len(meta["corners"]) == 15


@pytest.mark.parametrize("which", ["gain", "op"])
def test_lowfreq_gate_miss_at_one_point_fails(lf, spec, which):
    """The gain at 5 Hz and the operating point are a gate since the six-pair chain met them:
    one point missing either (just past the gain row's lower limit, or an operating point out
    of range) fails the results, never a listed item."""
    from iftrip.results import ResultsBuildError, lowfreq_meta
    d = jload(lf)
    lo = spec.row("gain").lower
    if which == "gain":
        d["verdicts"]["gain_miss"] = [{"id": "tt/cap_typ/27C", "gain_db": lo - 0.01}]
        d["verdicts"]["least_gain"] = {"id": "tt/cap_typ/27C", "gain_db": lo - 0.01}
    else:
        d["verdicts"]["no_operating_point"] = ["fs/70C"]
    jsave(lf, d)
    with pytest.raises(ResultsBuildError):
        lowfreq_meta(spec, lf)


def test_lowfreq_no_gain_miss_lists_none(lf, spec):
    from iftrip.results import lowfreq_meta
    d = jload(lf)
    d["verdicts"]["gain_miss"] = []
    d["verdicts"]["no_operating_point"] = []
    jsave(lf, d)
    _, listed = lowfreq_meta(spec, lf)
    assert not {"gain_at_5hz", "no_dc_operating_point"} & {e["id"] for e in listed}


@pytest.mark.parametrize("damage", ["drop_corner", "option_check", "failures", "no_commit", "cap_missing",
                                    "no_verdicts", "not_json", "no_diode_verdict"])
def test_lowfreq_garbled_fails(lf, spec, damage):
    from iftrip.results import lowfreq_meta
    d = jload(lf)
    if damage == "drop_corner":
        d["corners"].pop(3)
    elif damage == "option_check":
        d["option_check"]["differences"] = ["tt/27C v_x: 0.22 vs 0.25"]
    elif damage == "failures":
        d["failures"] = [{"corner": "tt/27C", "error": "x"}]
    elif damage == "no_commit":
        d["commit"] = ""
    elif damage == "cap_missing":
        d["corners"][0]["cap"].pop("cap_wcs")
    elif damage == "no_verdicts":
        d.pop("verdicts")
    elif damage == "no_diode_verdict":
        d["verdicts"].pop("antenna_diode")
    if damage == "not_json":
        put(CASES / "not_json.json", lf)
    else:
        jsave(lf, d)
    with pytest.raises(ResultsBuildError):
        lowfreq_meta(spec, lf)


def test_lowfreq_missing_fails(tmp_path, spec):
    from iftrip.results import lowfreq_meta
    with pytest.raises(ResultsBuildError, match="missing"):
        lowfreq_meta(spec, tmp_path / "lowfreq.json")


# -------------------------------------------------------------------------- AC network bench, drift bench

def test_acnet_meta_refuses_a_failed_or_partial_bench(b, spec):
    from iftrip.results import acnet_meta, lowfreq_meta
    lfm, _ = lowfreq_meta(spec, b / "lowfreq" / "lowfreq.json")
    p = b / "lowfreq" / "acnet.json"
    good = jload(p)
    assert acnet_meta(p, lfm)["n_points"] == 45
    for damage in ("fail_one", "drop_one", "pass_false", "no_command", "other_analysis", "one_not_decided",
                   "not_decided_listed"):
        d = json.loads(json.dumps(good))
        if damage == "fail_one":
            d["points"][7]["pass"] = False
        elif damage == "one_not_decided":
            # an undecided point is never a pass, even where the file's verdict says pass
            d["points"][7]["pass"] = None
        elif damage == "not_decided_listed":
            d["n_not_decided"], d["not_decided"] = 1, [d["points"][7]["id"]]
        elif damage == "drop_one":
            d["points"].pop(0)
        elif damage == "pass_false":
            d["pass"] = False
        elif damage == "no_command":
            d["command"] = ""
        elif damage == "other_analysis":
            d["lowfreq_commit"] = "0000000"
        jsave(p, d)
        with pytest.raises(ResultsBuildError):
            acnet_meta(p, lfm)


@pytest.mark.parametrize("src", SIM)
def test_drift_meta_reads_every_ci_corner(b, spec, src):
    from iftrip.results import drift_meta
    meta, listed = drift_meta(spec, b / "sim" / f"drift_{src}.json", src)
    assert sorted(c["corner"] for c in meta["corners"]) == sorted(spec.corner_ids("ci_short"))
    d = jload(b / "sim" / f"drift_{src}.json")
    for c in meta["corners"]:
        raw = next(x for x in d["corners"] if x["corner"] == c["corner"])
        assert c["rates_mv_per_ms"]["x_cm"] == raw["runs"]["drift"]["figures"]["rates"]["x_cm"]["rate"]
    ids = {e["id"] for e in listed}
    assert (f"drift_cross_check_{src}" in ids) == any(not x["ok"] for x in d["cross_check"]["corners"])
    assert (f"drift_from_slow_state_{src}" in ids) == any(not a["ok"] for a in meta["acceptance"]["corners"])
    assert ids <= {f"drift_cross_check_{src}", f"drift_from_slow_state_{src}"}


@pytest.mark.parametrize("src", SIM)
@pytest.mark.parametrize("damage", ["drop_corner", "failures", "no_cross_check", "cross_check_error",
                                    "rate_nan", "wrong_source", "gmin_pair_differs"])
def test_drift_meta_garbled_fails(b, spec, src, damage):
    from iftrip.results import drift_meta
    p = b / "sim" / f"drift_{src}.json"
    d = jload(p)
    if damage == "drop_corner":
        d["corners"].pop(1)
    elif damage == "failures":
        d["failures"] = [{"corner": "tt/cap_typ/27C", "error": "x"}]
    elif damage == "no_cross_check":
        d.pop("cross_check")
    elif damage == "cross_check_error":
        d["cross_check"] = {"error": "no analysis"}
    elif damage == "rate_nan":
        d["corners"][0]["runs"]["drift"]["figures"]["rates"]["x_cm"]["rate"] = float("nan")
    elif damage == "wrong_source":
        d["source"] = "extracted" if src == "schematic" else "schematic"
    elif damage == "gmin_pair_differs":
        if src != "schematic":
            d["corners"][0]["gmin_check"] = {k: {"ok": False} for k in ("x_cm", "out_cm", "out_diff")}
        else:
            d["corners"][0]["gmin_check"]["x_cm"]["ok"] = False
    jsave(p, d)
    with pytest.raises(ResultsBuildError):
        drift_meta(spec, p, src)


@pytest.mark.parametrize("which", [0, 2])
def test_drift_cross_check_miss_at_one_corner_is_listed(b, spec, which):
    from iftrip.results import drift_meta
    p = b / "sim" / "drift_schematic.json"
    d = jload(p)
    for i, x in enumerate(d["cross_check"]["corners"]):
        x["ok"] = i != which
    jsave(p, d)
    _, listed = drift_meta(spec, p, "schematic")
    cc = [e for e in listed if e["id"] == "drift_cross_check_schematic"]
    assert len(cc) == 1 and d["cross_check"]["corners"][which]["corner"] in cc[0]["text"]
    for c in d["cross_check"]["corners"]:
        if c["corner"] != d["cross_check"]["corners"][which]["corner"]:
            assert c["corner"] not in cc[0]["text"]


def test_schematic_drift_without_the_gmin_pair_fails(b, spec):
    from iftrip.results import drift_meta
    p = b / "sim" / "drift_schematic.json"
    d = jload(p)
    d["corners"][2].pop("gmin_check")
    jsave(p, d)
    with pytest.raises(ResultsBuildError, match="gmin"):
        drift_meta(spec, p, "schematic")


# ------------------------------------------------------------ drift acceptance from the slow state

def _acc_rows(rates):
    return [{"corner": c, "slow_state": {"x1_v": 0.22, "rates_mv_per_ms": {"x_cm": x, "out_diff": d,
                                                                          "out_cm": 0.0, "x_diff": 0.0}}}
            for c, (x, d) in rates.items()]


def test_drift_acceptance_limits_come_from_the_spec(spec):
    from iftrip.results import DRIFT_X_CM_MV, drift_acceptance
    acc = drift_acceptance(spec, _acc_rows({"a": (0.0, 0.0)}))
    thd = spec.row("thd").conditions
    assert acc["period_ms"] == pytest.approx(1e3 / thd["frequency_hz"])
    assert acc["out_diff_limit_mv"] == pytest.approx(0.01 * thd["output_mvpp_diff"])
    assert acc["x_cm_limit_mv"] == DRIFT_X_CM_MV == 5.0


@pytest.mark.parametrize("term", ["out_diff", "x_cm"])
@pytest.mark.parametrize("sign", [1, -1])
def test_drift_acceptance_one_corner_just_past_fails(spec, term, sign):
    """Three corners inside, one just past the limit on one term and one side: only that
    corner fails; just inside it passes."""
    from iftrip.results import drift_acceptance
    acc0 = drift_acceptance(spec, _acc_rows({"a": (0.0, 0.0)}))
    lim = acc0["out_diff_limit_mv"] if term == "out_diff" else acc0["x_cm_limit_mv"]
    per = acc0["period_ms"]
    for k, expect in ((1.001, False), (0.999, True)):
        rate = sign * k * lim / per
        r = {"tt": (0.001, -0.001), "ss": (-0.002, 0.0), "ff": (0.0, 0.002)}
        r["ff"] = (rate, 0.0) if term == "x_cm" else (0.0, rate)
        acc = drift_acceptance(spec, _acc_rows(r))
        ok = {a["corner"]: a["ok"] for a in acc["corners"]}
        assert ok["ff"] is expect and ok["tt"] and ok["ss"]


def test_least_noise_text_takes_the_least_in_both_orders_and_marks_bounds():
    """The unmet list's least added noise over the analysis' points: the least figure in
    either order, '<=' where that point's figure is an upper bound."""
    from iftrip.results import least_noise_text

    def corner(mos, total, bound):
        return {"mos": mos, "temp_c": 27.0,
                "cap": {"cap_typ": {"noise_uvrms": {"total": total}, "noise_is_bound": bound}}}
    for order in ((("tt", 50.0, True), ("ff", 300.0, False)), (("ff", 300.0, False), ("tt", 50.0, True))):
        txt = least_noise_text([corner(*c) for c in order])
        assert txt == "<= 50 µVrms at tt/cap_typ/27C", txt
    assert least_noise_text([corner("tt", 50.0, False), corner("ff", 60.0, True)]) == "50 µVrms at tt/cap_typ/27C"
    with pytest.raises(ResultsBuildError):
        least_noise_text([])


def test_report_prints_no_unresolved_figure_as_zero_or_infinite():
    """The report's number format refuses a value that is no figure (None, NaN, inf): a
    quantity below what a bench resolves is printed as a bound with its sense."""
    from iftrip import report
    for bad in (None, float("inf"), float("-inf"), float("nan"), True):
        with pytest.raises(ValueError):
            report._si(bad, "Ω")
    assert report._bound(False, None, 2e12, "Ω", "≥") == "≥ 2 TΩ"
    assert report._bound(True, 1.46e12, 2e12, "Ω", "≥") == "1.46 TΩ"
    assert report._bound(False, None, 0.818, "Hz", "≤") == "≤ 818 mHz"
    with pytest.raises(ValueError):
        report._bound(False, None, 1.0, "Hz", "<")


def test_main_report_has_no_zero_hz_or_infinite_cells():
    """build/report.md (the main job's): no lower corner printed as 0 Hz, no resistance as
    inf, no 'n/a' figure."""
    text = (ROOT / "build" / "report.md").read_text(encoding="utf-8") if (ROOT / "build" / "report.md").is_file() \
        else pytest.fail("build/report.md is missing: run the main job first")
    assert "| 0 Hz |" not in text and "inf Ω" not in text and "n/a" not in text


# ------------------------------------------------- worst, least and greatest values on unequal inputs

def _sim(values_by_row, corners, reverse_runs=False):
    runs = [{"corner": c, "wall_s": 10.0,
             "figures": {KEYS[rid]: values_by_row[rid][i] for rid in KEYS}} for i, c in enumerate(corners)]
    return {"source": "schematic", "runs": runs[::-1] if reverse_runs else runs}


@pytest.mark.parametrize("rot", [0, 1, 2])
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("reverse_runs", [False, True])
def test_sim_rows_worst_corner_on_unequal_figures_in_every_order(spec, rot, reverse, reverse_runs):
    """iftrip.results.sim_rows on a constructed bench file (no build outputs): unequal figures
    in every order over the corners and both orders of the runs; the value and worst corner of
    each row are the least margin's (least bandwidth, greatest power, gain farthest from 26 dB)."""
    from iftrip.results import sim_rows
    ci = spec.corner_ids("ci_short")
    base = {"gain": [25.9, 25.2, 26.5], "bandwidth": [900.0, 300.0, 2000.0], "power": [40.0, 10.0, 120.0]}
    worst = {"gain": 25.2, "bandwidth": 300.0, "power": 120.0}
    vals = {}
    for rid, v in base.items():
        v = v[rot:] + v[:rot]
        vals[rid] = v[::-1] if reverse else v
    out = sim_rows(spec, _sim(vals, ci, reverse_runs), Path("sim.json"))
    for rid, w in worst.items():
        assert out[rid]["value"] == w, (rid, vals[rid])
        assert out[rid]["worst_corner"] == ci[vals[rid].index(w)]


@pytest.mark.parametrize("perm", [(0, 1, 2), (2, 1, 0), (1, 0, 2), (2, 0, 1)])
def test_antenna_diode_entry_names_least_and_greatest_current_in_both_orders(perm):
    """The unmet list's antenna-diode entry (results.antenna_diode_listed, as lowfreq_meta
    writes it) on unequal diode currents of both signs, in several orders: the least |current|
    (0.5 pA) and the greatest (5 pA, a negative current) with their points."""
    from iftrip.results import antenna_diode_listed, antenna_diode_span
    pts = [{"id": "tt/27C", "i_at_op_a": -5e-12}, {"id": "ff/70C", "i_at_op_a": 2e-12},
           {"id": "ss/0C", "i_at_op_a": -0.5e-12}]
    ad = [pts[i] for i in perm]
    least, greatest = antenna_diode_span(ad)
    assert least["id"] == "ss/0C" and greatest["id"] == "tt/27C"
    e = antenna_diode_listed(ad, ["ff/70C"], "make lowfreq")
    assert "draws 0.5 pA (ss/0C) to 5 pA (tt/27C) at the operating point" in e["text"], e["text"]
    assert "out of the working range at 1 of 3 corners (ff/70C)" in e["text"]


@pytest.mark.parametrize("bound", [False, True])
def test_noise_entry_just_past_the_limit(bound):
    """The leakage-noise entry (results.noise_listed, as lowfreq_meta writes it): the analysis'
    highest added noise just above the noise row's limit is listed with its figure and point,
    marked '<=' where it is an upper bound; at the limit and just below it is not listed."""
    from iftrip.results import noise_listed
    spec = load_spec(SPEC)
    row = spec.row("noise")
    corners = [{"mos": "tt", "temp_c": 27.0, "cap": {"cap_typ": {"noise_uvrms": {"total": 1.2}, "noise_is_bound": False}}}]

    def hn(v):
        return {"noise_uvrms": v, "noise_is_bound": bound, "id": "ff/cap_bcs/70C"}
    e = noise_listed(row, hn(row.limit * 1.002), [0.5, 100.0], corners, "make lowfreq")
    assert e is not None and e["id"] == "noise_from_leakage"
    assert f"add {'<= ' if bound else ''}{row.limit * 1.002:.3g} µVrms at ff/cap_bcs/70C" in e["text"], e["text"]
    assert "least over corners 1.2 µVrms at tt/cap_typ/27C" in e["text"]
    for v in (row.limit, row.limit * 0.998):
        assert noise_listed(row, hn(v), [0.5, 100.0], corners, "make lowfreq") is None


@pytest.mark.parametrize("slopes,to_zero", [([-50.0, -200.0], 0.5), ([-200.0, -50.0], 2.0)])
def test_drift_acceptance_distance_to_zero_uses_the_last_step_s_slope(spec, slopes, to_zero):
    """The acceptance table's 'distance to the drift's zero' is the slow state's rate over the
    slope of the search's last step (the report's column says so), in both orders of two
    unequal slopes."""
    from iftrip.results import drift_acceptance
    rows = _acc_rows({"tt": (0.1, 0.0)})
    rows[0]["slow_state"]["steps"] = [{"slope_per_s": s} for s in slopes]
    acc = drift_acceptance(spec, rows)
    assert acc["corners"][0]["x_cm_to_zero_mv"] == pytest.approx(to_zero)


@pytest.mark.parametrize("arrange", ["as_given", "reversed", "shortest_extracted", "longest_extracted"])
def test_report_step_run_span_in_every_arrangement(arrange):
    """The report's 'each step run covers A to B' (report.step_span_text, as render prints it):
    the shortest and the longest step run of unequal lengths, wherever they stand."""
    runs = {"schematic": [{"tstop_s": 4.2e-3, "corner": "tt"}, {"tstop_s": 6.1e-3, "corner": "ss"}],
            "extracted": [{"tstop_s": 5.0e-3, "corner": "ff"}]}
    short, long_ = ("tt", "schematic"), ("ss", "schematic")
    if arrange == "reversed":
        runs = {k: v[::-1] for k, v in reversed(list(runs.items()))}
    elif arrange == "shortest_extracted":
        runs["extracted"][0]["tstop_s"] = 3.3e-3
        short = ("ff", "extracted")
    elif arrange == "longest_extracted":
        runs["extracted"][0]["tstop_s"] = 7.4e-3
        long_ = ("ff", "extracted")
    lo = {"tt": 4.2, "ff": 3.3}[short[0]]
    hi = {"ss": 6.1, "ff": 7.4}[long_[0]]
    assert report.step_span_text(runs) == f"{lo:g} ms ({short[0]}, {short[1]}) to {hi:g} ms ({long_[0]}, {long_[1]})"


@pytest.mark.parametrize("perm", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_report_largest_device_current_in_several_orders(perm):
    """The low-frequency table's 'largest device current' (report.largest_device): the device
    with the largest |current| (a negative one here), whatever the order of the devices."""
    devs = [{"name": "XMP1P", "i_a": 3e-14}, {"name": "XMN1P", "i_a": -2.8e-13}, {"name": "XMPCA", "i_a": 1e-13}]
    assert report.largest_device([devs[i] for i in perm])["name"] == "XMN1P"


REPORT_CASE = ROOT / "tests" / "cases" / "report" / "lowfreq_acnet_meta.json"


def _bounds_meta(bound):
    """The report's case (the low-frequency analysis and AC bench meta of the main job's
    results, two analysis corners and two AC points) with every figure that may be a bound set
    to a bound (``bound``) or to a resolved value."""
    meta = jload(REPORT_CASE)
    for c in meta["lowfreq"]["corners"]:
        o, p = c["op"], c["pr"]
        o.update(g_pr_resolved=not bound, r_pr_ohm=None if bound else 1.46e12, r_pr_min_ohm=2e12)
        p.update(g_zero_bias_resolved=not bound, r_zero_bias_ohm=None if bound else 3.1e12,
                 r_zero_bias_abs_min_ohm=5e12)
        for f in c["cap"].values():
            f.update(f_low_resolved=not bound, f_low_hz=None if bound else 0.5, f_low_max_hz=0.818,
                     noise_is_bound=bound)
    v = meta["lowfreq"]["verdicts"]
    v["least_gain"]["gain_is_bound"] = bound
    v["highest_f_low"]["f_low_resolved"] = not bound
    v["highest_noise"]["noise_is_bound"] = bound
    for pt in meta["acnet"]["points"]:
        pt["feed"]["bench"].update(f_low_is_bound=bound, f_low_hz=0.25, f_low_max_hz=0.3)
        pt["analysis"].update(f_low_resolved=not bound, f_low_hz=None if bound else 0.5, f_low_max_hz=0.818)
    for k in ("f_low_highest_bench_hz", "f_low_highest_analysis_hz"):
        meta["acnet"]["summary"][k]["is_bound"] = bound
    return meta


def _cells(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


@pytest.mark.parametrize("bound", [True, False])
def test_report_prints_each_bound_with_its_sense_and_ranges_least_first(monkeypatch, bound):
    """The low-frequency and AC bench sections (report.lowfreq_section, acnet_section) on the
    report's case: a resistance below the resolution is printed as a lower bound (≥), a lower
    corner and the added noise as upper bounds (≤), the least gain as a lower bound (≥), each
    only where the figure is a bound; the working range and the operating point's bounds are
    printed least first."""
    monkeypatch.setattr(report, "drift_section", lambda meta: [])
    meta = _bounds_meta(bound)
    out = report.lowfreq_section(meta, load_spec(SPEC))
    text = "\n".join(out)
    for c in meta["lowfreq"]["corners"]:
        row = _cells(next(ln for ln in out if ln.startswith(f"| {c['id']} | ")))
        r, b = c["range"], c["op"]["bounds"]
        assert row[2].startswith(f"{r['lo_v'] * 1e3:.0f}–{r['hi_v'] * 1e3:.0f} mV") and r["lo_v"] < r["hi_v"]
        assert f"[{b['lo']['v_x'] * 1e3:.0f}–{b['hi']['v_x'] * 1e3:.0f}]" in row[3]
        assert row[9] == ("≥ 2 TΩ" if bound else "1.46 TΩ")
        assert row[10] == ("≥ 5 TΩ (magnitude)" if bound else "3.1 TΩ")
        for cap in c["cap"]:
            crow = _cells(next(ln for ln in out if ln.startswith(f"| {c['mos']}/{cap}/{c['temp_c']:g}C | ")))
            assert crow[2] == ("≤ 818 mHz" if bound else "500 mHz")
            assert crow[6].count("≤ ") == (2 if bound else 0)
    v = meta["lowfreq"]["verdicts"]
    assert f"; least {'≥ ' if bound else ''}{v['least_gain']['gain_db']:.2f} dB" in text
    assert f"Highest lower -3 dB frequency: {'≤ ' if bound else ''}{v['highest_f_low']['f_low_max_hz']:.3g} Hz" in text
    assert f"Highest added noise: {'≤ ' if bound else ''}{v['highest_noise']['noise_uvrms']:.3g} µVrms" in text
    assert "given as a lower bound (≥, " in text and "the lower -3 dB frequency as an upper bound (≤)" in text
    ac = out[next(i for i, ln in enumerate(out) if ln.startswith("### The analysis checked by an AC bench")):]
    for pt in meta["acnet"]["points"]:
        row = _cells(next(ln for ln in ac if ln.startswith(f"| {pt['id']} | ")))
        assert row[2] == ("≤ 300 mHz / ≤ 818 mHz" if bound else "250 mHz / 500 mHz")
    sm = meta["acnet"]["summary"]
    mark = "≤ " if bound else ""
    assert (f"Highest lower corner, bench: {mark}{sm['f_low_highest_bench_hz']['value']:.4g} Hz at "
            f"{sm['f_low_highest_bench_hz']['at']}; analysis: {mark}"
            f"{sm['f_low_highest_analysis_hz']['value']:.4g} Hz") in text
    if not bound:
        assert not any(("≤" in ln or "≥" in ln) for ln in out if ln.startswith("| "))
