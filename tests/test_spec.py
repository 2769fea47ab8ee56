"""The specification file against the Amplifier brief, and its validator.

The brief's numbers are parsed here with regular expressions from the copy of
the brief in tests/fixtures/, independently of iftrip.spec, and compared with
spec/amplifier.yaml: a limit changed in either file fails. Mutated copies of
the spec (a limit eased, a kind swapped) must fail the same comparison.
"""

from __future__ import annotations

import copy
import math
import os
import re
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iftrip import kit  # noqa: E402
from iftrip.spec import (ROW_CLASSES, SpecError, check_figure, load_spec, margin,  # noqa: E402
                         spec_from_data, worst)

SPEC = ROOT / "spec" / "amplifier.yaml"
FIXTURE = ROOT / "tests" / "fixtures" / "amplifier-brief.md"
CASES = ROOT / "tests" / "cases" / "spec"
NUM = r"(\d+(?:\.\d+)?)"
SNUM = r"(-?\d+(?:\.\d+)?)"


# --------------------------------------------------------------------------
# the fixture is the brief, byte for byte


def _shared_brief() -> Path:
    base = os.environ.get("IFTRIP_SHARED")
    shared = Path(base) if base else ROOT.parent / "shared"
    return shared / "specification" / "amplifier-brief.md"


def test_fixture_is_a_copy_of_the_shared_brief():
    src = _shared_brief()
    assert src.is_file(), (
        f"the brief is not at {src}: cannot compare the fixture with it "
        "(set IFTRIP_SHARED to the shared folder)")
    assert FIXTURE.read_bytes() == src.read_bytes(), (
        "tests/fixtures/amplifier-brief.md differs from the shared brief; copy it again "
        "with the command in tests/fixtures/README.md")


# --------------------------------------------------------------------------
# parse the brief


def _num(s: str) -> float:
    return float(s)


def parse_brief(text: str) -> dict:
    """Everything the spec must hold, read from the brief's own words."""
    def one(rx, what):
        m = re.findall(rx, text)
        assert len(m) == 1, f"brief: expected one match for {what} ({rx!r}), found {len(m)}"
        return m[0]

    m = re.search(r"3\. Specification table\.(.*?)\n4\. ", text, re.S)
    assert m, "brief: item 3 (Specification table) not found"
    table = m.group(1)
    b = re.search(r"Binding rows:(.*?)Stretch rows:(.*?)$", table, re.S)
    assert b, "brief: binding/stretch rows not found"
    binding_txt, stretch_txt = b.group(1), b.group(2)

    out = {"rows": {}}
    r = out["rows"]

    def row(rid, rx, where, build):
        mm = re.findall(rx, where)
        assert len(mm) == 1, f"brief: row {rid}: expected one match of {rx!r}, found {len(mm)}"
        g = mm[0] if isinstance(mm[0], tuple) else (mm[0],)
        full = re.search(rx, where).group(0)
        r[rid] = build(*g)
        r[rid]["text"] = full

    row("gain", rf"closed-loop gain {NUM} dB ±{NUM} dB", binding_txt,
        lambda n, t: dict(cls="binding", kind="window", unit="dB", nominal=_num(n), tolerance=_num(t)))
    row("bandwidth", rf"upper -3 dB frequency ≥ {NUM} Hz with {NUM} pF on each output", binding_txt,
        lambda f, c: dict(cls="binding", kind="min", unit="Hz", limit=_num(f),
                          cond={"load_pf_each_output": _num(c)}))
    row("power", rf"supply power ≤ {NUM} nW", binding_txt,
        lambda p: dict(cls="binding", kind="max", unit="nW", limit=_num(p)))
    row("offset", rf"input offset after auto-zero ≤ {NUM} mV \((mean plus 3 sigma)\)", binding_txt,
        lambda o, s: dict(cls="binding", kind="max", unit="mV", limit=_num(o), cond={"statistic": s}))
    row("thd", rf"THD ≤ {NUM}% at {NUM} mVpp differential output and {NUM} Hz", binding_txt,
        lambda d, a, f: dict(cls="binding", kind="max", unit="%", limit=_num(d),
                             cond={"output_mvpp_diff": _num(a), "frequency_hz": _num(f)}))
    row("area", rf"extracted layout area ≤ {NUM} mm²", binding_txt,
        lambda a: dict(cls="binding", kind="max", unit="mm2", limit=_num(a)))
    row("cmrr", rf"CMRR ≥ {NUM} dB", stretch_txt,
        lambda c: dict(cls="stretch", kind="min", unit="dB", limit=_num(c)))
    row("psrr", rf"PSRR ≥ {NUM} dB", stretch_txt,
        lambda c: dict(cls="stretch", kind="min", unit="dB", limit=_num(c)))
    row("operation_0v4", rf"operation at {NUM} V", stretch_txt,
        lambda v: dict(cls="stretch", kind="functional", unit="", cond={"supply_v": _num(v)}))
    row("noise", rf"input noise {NUM}–{NUM} Hz ≤ {NUM} µVrms", stretch_txt,
        lambda lo, hi, n: dict(cls="stretch", kind="max", unit="uVrms", limit=_num(n),
                               cond={"band_hz": [_num(lo), _num(hi)]}))
    r["noise"]["cond"]["method"] = one(r"The noise figure comes from (trnoise sources sized from "
                                       r"\.noise on a static bias case)\.", "noise method")
    # rows the brief attaches a load to get it; every row but the 0.4 V one runs at the supply
    out["supply_v"] = _num(one(rf"at a {NUM} V supply", "supply"))
    out["load_pf"] = r["bandwidth"]["cond"]["load_pf_each_output"]
    corners = one(rf"Corners are ([a-z, ]+) with cornerCAP, at {SNUM} and {SNUM} °C, plus a "
                  rf"(\d+)-run fixed-seed Monte Carlo\. A make target runs (\d+) runs\.", "corners")
    mos_txt, t0, t1, mc, mcfull = corners
    out["mos"] = [x.strip() for x in re.split(r",| and ", mos_txt) if x.strip()]
    out["temps"] = [_num(t0), _num(t1)]
    out["mc_runs"] = int(mc)
    out["mc_full_runs"] = int(mcfull)
    out["mos_lib_word"] = one(r"for each (cornerMOSlv) corner", "cornerMOSlv")
    out["cap_lib_word"] = one(r"with (cornerCAP),", "cornerCAP")
    return out


def compare_with_brief(spec, brief: dict) -> list[str]:
    """Every difference between a loaded spec and the parsed brief."""
    bad = []

    def eq(what, got, want):
        if isinstance(want, float) and isinstance(got, (int, float)) and not isinstance(got, bool):
            if not (got == want):
                bad.append(f"{what}: spec {got!r}, brief {want!r}")
        elif got != want:
            bad.append(f"{what}: spec {got!r}, brief {want!r}")

    if set(spec.rows) != set(brief["rows"]):
        bad.append(f"rows: spec {sorted(spec.rows)}, brief {sorted(brief['rows'])}")
    for rid, want in brief["rows"].items():
        if rid not in spec.rows:
            continue
        row = spec.rows[rid]
        eq(f"{rid}.text", row.text, want["text"])
        eq(f"{rid}.class", row.cls, want["cls"])
        eq(f"{rid}.kind", row.kind, want["kind"])
        eq(f"{rid}.unit", row.unit, want["unit"])
        for k in ("limit", "nominal", "tolerance"):
            eq(f"{rid}.{k}", getattr(row, k), want.get(k))
        cond = dict(want.get("cond", {}))
        if rid not in ("operation_0v4", "area"):  # area is a layout figure: no supply
            cond.setdefault("supply_v", brief["supply_v"])
        if rid in ("gain", "bandwidth", "power", "thd", "cmrr", "psrr", "operation_0v4"):
            cond.setdefault("load_pf_each_output", brief["load_pf"])
        got = dict(row.conditions)
        if "band_hz" in got:
            got["band_hz"] = [float(x) for x in got["band_hz"]]
        for k in sorted(set(cond) | set(got)):
            eq(f"{rid}.conditions.{k}", got.get(k), cond.get(k))
    eq("block.supply_v", spec.block["supply_v"], brief["supply_v"])
    eq("block.load_pf_each_output", spec.block["load_pf_each_output"], brief["load_pf"])
    eq("corners.mos", list(spec.mos), brief["mos"])
    eq("corners.temperatures_c", [float(t) for t in spec.temperatures_c], brief["temps"])
    eq("corners.mos_lib", spec.mos_lib, brief["mos_lib_word"] + ".lib")
    eq("corners.cap_lib", spec.cap_lib, brief["cap_lib_word"] + ".lib")
    eq("monte_carlo.ci.runs", spec.mc_ci.runs, brief["mc_runs"])
    eq("monte_carlo.full.runs", spec.mc_full.runs, brief["mc_full_runs"])
    return bad


@pytest.fixture(scope="module")
def brief():
    return parse_brief(FIXTURE.read_text(encoding="utf-8"))


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


def test_spec_matches_the_brief(spec, brief):
    assert compare_with_brief(spec, brief) == []


def test_every_row_text_is_verbatim_in_the_brief(spec):
    text = FIXTURE.read_text(encoding="utf-8")
    for row in spec.rows.values():
        assert row.text in text, f"{row.id}: {row.text!r} is not in the brief"


def test_binding_and_stretch_rows(spec):
    assert [r.id for r in spec.binding_rows()] == ["gain", "bandwidth", "power", "offset", "thd", "area"]
    assert [r.id for r in spec.stretch_rows()] == ["cmrr", "psrr", "operation_0v4", "noise"]


def test_block_pins_and_kit(spec):
    assert list(spec.block["pins"]) == ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS"]
    assert spec.block["kit"] == kit.KIT


# mutated copies of the spec must fail the comparison --------------------

def _raw():
    return yaml.safe_load(SPEC.read_text(encoding="utf-8"))


def _write(tmp_path, data, name="mut.yaml"):
    p = tmp_path / name
    p.write_text(yaml.safe_dump(data, allow_unicode=True, sort_keys=False), encoding="utf-8")
    return p


MUTATIONS = [
    ("gain tolerance eased to 1.6", lambda d: d["rows"]["gain"].__setitem__("tolerance", 1.6)),
    ("gain nominal 25", lambda d: d["rows"]["gain"].__setitem__("nominal", 25)),
    ("power 501 nW", lambda d: d["rows"]["power"].__setitem__("limit", 501)),
    ("power min instead of max", lambda d: d["rows"]["power"].__setitem__("kind", "min")),
    ("bandwidth 19.9 Hz", lambda d: d["rows"]["bandwidth"].__setitem__("limit", 19.9)),
    ("bandwidth max instead of min", lambda d: d["rows"]["bandwidth"].__setitem__("kind", "max")),
    ("bandwidth load 11 pF", lambda d: d["rows"]["bandwidth"]["conditions"].__setitem__("load_pf_each_output", 11)),
    ("offset 2.1 mV", lambda d: d["rows"]["offset"].__setitem__("limit", 2.1)),
    ("offset statistic", lambda d: d["rows"]["offset"]["conditions"].__setitem__("statistic", "mean plus 2 sigma")),
    ("thd 3.1 %", lambda d: d["rows"]["thd"].__setitem__("limit", 3.1)),
    ("thd at 100 mVpp", lambda d: d["rows"]["thd"]["conditions"].__setitem__("output_mvpp_diff", 100)),
    ("thd at 10 Hz", lambda d: d["rows"]["thd"]["conditions"].__setitem__("frequency_hz", 10)),
    ("area 0.016 mm2", lambda d: d["rows"]["area"].__setitem__("limit", 0.016)),
    ("area unit um2", lambda d: d["rows"]["area"].__setitem__("unit", "mV")),
    ("cmrr 54 dB", lambda d: d["rows"]["cmrr"].__setitem__("limit", 54)),
    ("psrr 44 dB", lambda d: d["rows"]["psrr"].__setitem__("limit", 44)),
    ("operation at 0.45 V", lambda d: d["rows"]["operation_0v4"]["conditions"].__setitem__("supply_v", 0.45)),
    ("noise 5.1 uVrms", lambda d: d["rows"]["noise"].__setitem__("limit", 5.1)),
    ("noise band from 0.4 Hz", lambda d: d["rows"]["noise"]["conditions"].__setitem__("band_hz", [0.4, 100])),
    ("noise band to 120 Hz", lambda d: d["rows"]["noise"]["conditions"].__setitem__("band_hz", [0.5, 120])),
    ("gain text reworded", lambda d: d["rows"]["gain"].__setitem__("text", "closed-loop gain 26 dB ±2 dB")),
    ("supply 0.55 V", lambda d: d["block"].__setitem__("supply_v", 0.55)),
    ("row supply 0.45 V", lambda d: d["rows"]["power"]["conditions"].__setitem__("supply_v", 0.45)),
    ("gain load dropped", lambda d: d["rows"]["gain"]["conditions"].pop("load_pf_each_output")),
    ("block load 5 pF", lambda d: d["block"].__setitem__("load_pf_each_output", 5)),
    ("temperatures 0 and 85", lambda d: d["corners"].__setitem__("temperatures_c", [0, 85])),
    ("mos corner sf dropped", lambda d: (d["corners"].__setitem__("mos", ["tt", "ss", "ff", "fs"]),
                                         d["corners"].__setitem__("pairs", [p for p in d["corners"]["pairs"] if p["mos"] != "sf"]))),
    ("Monte Carlo 30 runs", lambda d: d["monte_carlo"]["ci"].__setitem__("runs", 30)),
    ("Monte Carlo make target 200 runs", lambda d: d["monte_carlo"]["full"].__setitem__("runs", 200)),
]


@pytest.mark.parametrize("name,mutate", MUTATIONS, ids=[m[0] for m in MUTATIONS])
def test_mutated_spec_fails_the_comparison(tmp_path, brief, name, mutate):
    d = _raw()
    mutate(d)
    s = load_spec(_write(tmp_path, d))
    assert compare_with_brief(s, brief) != [], f"{name}: not caught"


BRIEF_MUTATIONS = [
    ("closed-loop gain 26 dB ±1.5 dB", "closed-loop gain 26 dB ±1.6 dB"),
    ("supply power ≤ 500 nW", "supply power ≤ 501 nW"),
    ("≥ 20 Hz with 10 pF", "≥ 21 Hz with 10 pF"),
    ("≤ 0.015 mm²", "≤ 0.02 mm²"),
    ("at 0 and 70 °C", "at -40 and 70 °C"),
    ("a 40-run", "a 50-run"),
    ("at a 0.5 V supply", "at a 0.6 V supply"),
    ("PSRR ≥ 45 dB", "PSRR ≥ 40 dB"),
    ("0.5–100 Hz ≤ 5 µVrms", "0.5–100 Hz ≤ 6 µVrms"),
]


@pytest.mark.parametrize("old,new", BRIEF_MUTATIONS, ids=[m[1] for m in BRIEF_MUTATIONS])
def test_changed_brief_fails_the_comparison(spec, old, new):
    text = FIXTURE.read_text(encoding="utf-8")
    assert text.count(old) == 1
    assert compare_with_brief(spec, parse_brief(text.replace(old, new))) != []


def test_brief_parser_fails_on_a_missing_row():
    text = FIXTURE.read_text(encoding="utf-8").replace("supply power ≤ 500 nW", "supply draw small")
    with pytest.raises(AssertionError):
        parse_brief(text)


# --------------------------------------------------------------------------
# corners, against the kit and the decisions written in the spec


def test_corners_are_sections_of_the_kit(spec):
    root = kit.kit_root()
    for m in spec.mos:
        kit.check_corner(mos=m, root=root)
    for c in spec.cap:
        kit.check_corner(cap=c, root=root)
    for mc in (spec.mc_ci, spec.mc_full):
        kit.check_corner(mos=mc.mos, cap=mc.cap, mismatch=mc.mismatch, root=root)


def test_cap_corners_are_the_kit_s_three(spec):
    secs = kit.lib_sections(kit.models_dir(kit.kit_root()) / spec.cap_lib)
    plain = sorted(s for s in secs if not s.endswith(("_mismatch", "_stat")))
    assert sorted(spec.cap) == plain == ["cap_bcs", "cap_typ", "cap_wcs"]


def test_full_set_is_pairs_times_temperatures(spec):
    full = spec.full_corners()
    assert len(full) == len(spec.pairs) * len(spec.temperatures_c) == 10
    assert {(c.mos, c.cap) for c in full} == {("tt", "cap_typ"), ("ss", "cap_wcs"), ("ff", "cap_bcs"),
                                               ("sf", "cap_typ"), ("fs", "cap_typ")}
    assert {c.temp_c for c in full} == {0, 70}


def test_full_set_follows_the_brief_s_wording(spec, brief):
    """The brief: "Corners are tt, ss, ff, sf and fs with cornerCAP, at 0 and 70 °C". The
    full set holds 5 of the 15 MOS/CAP combinations, so it is held against those words, not
    only against the project's own list: every MOS corner the brief names runs, each with a
    section of the kit's cornerCAP library, at each of the brief's temperatures, and every
    cornerCAP section is used."""
    lib = kit.models_dir(kit.kit_root()) / (brief["cap_lib_word"] + ".lib")
    cap_sections = {x for x in kit.lib_sections(lib) if not x.endswith(("_mismatch", "_stat"))}
    combos = {}
    for c in spec.full_corners():
        combos.setdefault(c.mos, {}).setdefault(c.cap, set()).add(float(c.temp_c))
    assert sorted(combos) == sorted(brief["mos"]), "a MOS corner of the brief is not in the full set"
    for mos, caps in combos.items():
        assert set(caps) <= cap_sections, f"{mos}: {sorted(caps)} are not all cornerCAP sections"
        for cap, temps in caps.items():
            assert temps == set(brief["temps"]), f"{mos}/{cap} runs at {sorted(temps)}"
    assert {c.cap for c in spec.full_corners()} == cap_sections, "a cornerCAP section is never used"
    n_pairs = sum(len(caps) for caps in combos.values())
    assert n_pairs < len(brief["mos"]) * len(cap_sections)
    # a subset of the combinations: the spec says which and why, pair by pair
    assert all(p.why.strip() for p in spec.pairs)
    text = SPEC.read_text(encoding="utf-8")
    assert f"{n_pairs} of the {len(brief['mos']) * len(cap_sections)} MOS/CAP combinations" in text


def test_full_set_check_fails_on_a_dropped_temperature(spec, brief):
    import dataclasses
    short = dataclasses.replace(spec, temperatures_c=(0,))
    with pytest.raises(AssertionError):
        test_full_set_follows_the_brief_s_wording(short, brief)


def _tnom_of_kit() -> float:
    lib = kit.models_dir(kit.kit_root()) / "cornerMOSlv.lib"
    m = re.search(r"Nom\. Temperature\s*\(TNOM\):\s*([\d.]+)\s*grd C", lib.read_text())
    assert m, f"{lib}: TNOM line not found"
    return float(m.group(1))


def test_ci_short_form(spec, brief):
    ids = [c.id for c in spec.ci_corners()]
    assert ids == ["tt/cap_typ/27C", "ss/cap_wcs/0C", "ff/cap_bcs/70C"]
    typical = spec.ci_corners()[0]
    assert typical.temp_c == _tnom_of_kit()
    full_ids = {c.id for c in spec.full_corners()}
    for c in spec.ci_corners()[1:]:
        assert c.id in full_ids, f"{c.id}: an extreme corner must be a corner of the full set"
        assert c.temp_c in brief["temps"]
    # the slow corner is the coldest of the brief's temperatures, the fast one the hottest
    assert spec.ci_corners()[1].temp_c == min(brief["temps"])
    assert spec.ci_corners()[2].temp_c == max(brief["temps"])


def test_monte_carlo(spec):
    assert (spec.mc_ci.runs, spec.mc_ci.seed, spec.mc_ci.mismatch) == (40, 12345, True)
    assert (spec.mc_full.runs, spec.mc_full.seed, spec.mc_full.make_target) == (300, 12345, "mc300")


# --------------------------------------------------------------------------
# the validator: each bad case raises a clear error naming file and field
#
# The bad cases are made at test time from the current spec/amplifier.yaml by
# the table tests/cases/spec/mutations.yaml (its header gives the format), so
# each bad file differs from the real one in exactly the key it tests.

TABLE = CASES / "mutations.yaml"
DATA_OPS = {"set": ("path", "value"), "delete": ("path",), "insert": ("path", "value")}
TEXT_OPS = {"text_insert_after": ("line", "text"), "text_cut_at": ("line",),
            "text_replace": ("text",)}
OPS = {**DATA_OPS, **TEXT_OPS}
CASE_NAME = re.compile(r"[a-z0-9_]+\Z")


class TableError(Exception):
    """An entry of the mutation table that is malformed or cannot be made on the spec."""


class _TableLoader(yaml.SafeLoader):
    """Safe loader that refuses a key given twice in the table."""


def _no_repeated_keys(loader, node, deep=False):
    keys = [loader.construct_object(k, deep=deep) for k, _ in node.value]
    rep = sorted({str(k) for k in keys if keys.count(k) > 1})
    if rep:
        raise yaml.constructor.ConstructorError(
            None, None, f"key(s) given twice: {', '.join(rep)}", node.start_mark)
    return loader.construct_mapping(node, deep=deep)


_TableLoader.add_constructor("tag:yaml.org,2002:map", _no_repeated_keys)


def _dotted(path) -> str:
    """A concrete path in the spec's own style: corners.pairs[1].cap."""
    out = ""
    for step in path:
        out += f"[{step}]" if isinstance(step, int) else (f".{step}" if out else str(step))
    return out or "(top)"


def _check_path(path, where):
    if not isinstance(path, list) or not path:
        raise TableError(f"{where}: path must be a non-empty list of steps, got {path!r}")
    for step in path:
        if isinstance(step, bool):
            raise TableError(f"{where}: path step {step!r} is a boolean")
        if isinstance(step, dict):
            if len(step) != 1 or not all(isinstance(k, str) for k in step):
                raise TableError(f"{where}: selector {step!r} must be one {{key: value}}")
        elif not isinstance(step, (str, int)):
            raise TableError(f"{where}: path step {step!r} is not a key, an index or a selector")


def read_table(path: Path = TABLE) -> list[dict]:
    """The table's entries, each checked for its form (not yet against a spec)."""
    try:
        doc = yaml.load(path.read_text(encoding="utf-8"), Loader=_TableLoader)
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as e:
        raise TableError(f"{path}: cannot read the table: {e}") from None
    if not isinstance(doc, dict) or set(doc) != {"cases"} or not isinstance(doc["cases"], list):
        raise TableError(f"{path}: expected one key, cases, holding a list")
    names = set()
    for i, e in enumerate(doc["cases"]):
        where = f"{path}: cases[{i}]"
        if not isinstance(e, dict):
            raise TableError(f"{where}: expected a mapping")
        name = e.get("name")
        if not isinstance(name, str) or not CASE_NAME.match(name):
            raise TableError(f"{where}: name must match {CASE_NAME.pattern}, got {name!r}")
        where = f"{path}: {name}"
        if name in names:
            raise TableError(f"{where}: name given twice")
        names.add(name)
        op = e.get("op")
        if op not in OPS:
            raise TableError(f"{where}: op {op!r} is not one of {', '.join(OPS)}")
        fields = {"name", "op", "expect", *OPS[op]}
        if set(e) != fields:
            raise TableError(f"{where}: op {op} takes exactly {sorted(fields)}, has {sorted(e)}")
        if not isinstance(e["expect"], str) or not e["expect"].strip():
            raise TableError(f"{where}: expect must be the error's text")
        if "path" in e:
            _check_path(e["path"], where)
        if "line" in e and (not isinstance(e["line"], str) or not e["line"].strip()
                            or "\n" in e["line"]):
            raise TableError(f"{where}: line must be one non-empty line, got {e['line']!r}")
        if "text" in e and not isinstance(e["text"], str):
            raise TableError(f"{where}: text must be a string, got {e['text']!r}")
    return doc["cases"]


def _same(a, b) -> bool:
    """Equal parsed YAML data, types included; NaN equals NaN."""
    if type(a) is not type(b):
        return False
    if isinstance(a, dict):
        return a.keys() == b.keys() and all(_same(a[k], b[k]) for k in a)
    if isinstance(a, list):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    if isinstance(a, float) and math.isnan(a) and math.isnan(b):
        return True
    return a == b


def _diff(a, b, path=()):
    """The concrete paths at which parsed data b differs from a (key added,
    removed or changed; a list item removed or added)."""
    path = list(path)
    if isinstance(a, dict) and isinstance(b, dict):
        for k in list(a) + [k for k in b if k not in a]:
            if k not in a or k not in b:
                yield path + [k]
            else:
                yield from _diff(a[k], b[k], path + [k])
    elif isinstance(a, list) and isinstance(b, list) and len(a) == len(b):
        for i, (x, y) in enumerate(zip(a, b)):
            yield from _diff(x, y, path + [i])
    elif isinstance(a, list) and isinstance(b, list) and abs(len(a) - len(b)) == 1:
        longer, shorter = (a, b) if len(a) > len(b) else (b, a)
        hits = [i for i in range(len(longer)) if _same(longer[:i] + longer[i + 1:], shorter)]
        yield path + [hits[0]] if hits else path
    elif not _same(a, b):
        yield path


def _follow(data, path, name, *, new_key=False):
    """(parent, key, concrete path) of ``path`` in ``data``. Every step must be
    in the data, except the last when ``new_key`` (then it must not be)."""
    node, done = data, []
    for j, step in enumerate(path):
        last = j == len(path) - 1
        if isinstance(step, dict):
            (k, v), = step.items()
            if not isinstance(node, list):
                raise TableError(f"{name}: {_dotted(done)} is not a list: selector {step!r}")
            hits = [i for i, it in enumerate(node) if isinstance(it, dict) and k in it
                    and _same(it[k], v)]
            if len(hits) != 1:
                raise TableError(f"{name}: selector {step!r} matches {len(hits)} items of "
                                 f"{_dotted(done)} in the spec, not one")
            key = hits[0]
        elif isinstance(step, int):
            if not isinstance(node, list) or not 0 <= step < len(node):
                raise TableError(f"{name}: {_dotted(done + [step])} is not in the spec")
            key = step
        else:
            if not isinstance(node, dict):
                raise TableError(f"{name}: {_dotted(done)} is not a mapping: key {step!r}")
            if last and new_key:
                if step in node:
                    raise TableError(f"{name}: {_dotted(done + [step])} is already in the "
                                     "spec; insert adds a new key")
            elif step not in node:
                raise TableError(f"{name}: {_dotted(done + [step])} is not in the spec")
            key = step
        if last:
            if new_key and not isinstance(key, str):
                raise TableError(f"{name}: insert adds a mapping key, not {step!r}")
            return node, key, done + [key]
        node = node[key]
        done.append(key)
    raise TableError(f"{name}: empty path")


_FAST_LOADER = getattr(yaml, "CSafeLoader", yaml.SafeLoader)
_FAST_DUMPER = getattr(yaml, "CSafeDumper", yaml.SafeDumper)


def _parse(text: str):
    return yaml.load(text, Loader=_FAST_LOADER)


def _dump(data) -> str:
    return yaml.dump(data, Dumper=_FAST_DUMPER, allow_unicode=True, sort_keys=False)


def build_case(entry: dict, text: str, base=None) -> str:
    """The text of the bad file that ``entry`` makes from the spec text ``text``.

    Raises TableError when the entry cannot be made on this spec: a path or
    line that is not there, or a data edit that leaves the parsed data the
    same or changes more than the one key of its path. ``base`` is the
    parsed ``text`` when the caller has it already."""
    name, op = entry["name"], entry["op"]
    if op == "text_replace":
        out = entry["text"]
    elif op in TEXT_OPS:
        lines = text.splitlines(keepends=True)
        hits = [i for i, ln in enumerate(lines) if ln.rstrip("\r\n") == entry["line"]]
        if len(hits) != 1:
            raise TableError(f"{name}: line {entry['line']!r} is {len(hits)} times in the "
                             "spec, not once")
        i = hits[0]
        if op == "text_cut_at":
            out = "".join(lines[:i])
        else:
            head = "".join(lines[:i + 1])
            out = head + ("" if head.endswith("\n") else "\n") + entry["text"] + "\n" + \
                "".join(lines[i + 1:])
    else:
        if base is None:
            base = _parse(text)
        data = copy.deepcopy(base)
        parent, key, where = _follow(data, entry["path"], name, new_key=op == "insert")
        if op == "delete":
            del parent[key]
        else:
            parent[key] = copy.deepcopy(entry["value"])
        out = _dump(data)
        diffs = list(_diff(base, _parse(out)))
        if diffs != [where]:
            raise TableError(f"{name}: the written file differs from the spec in "
                             f"{[_dotted(d) for d in diffs] or 'nothing'}, not in "
                             f"{_dotted(where)} alone")
    if out == text:
        raise TableError(f"{name}: the written file is the spec unchanged")
    return out


def load_table(text: str, path: Path = TABLE) -> dict[str, tuple[dict, str]]:
    """Every entry of the table made on the spec text ``text``: name -> (entry,
    bad text). Raises TableError listing each entry that cannot be made."""
    out, bad = {}, []
    base = _parse(text)
    for e in read_table(path):
        try:
            out[e["name"]] = (e, build_case(e, text, base))
        except TableError as err:
            bad.append(str(err))
    if bad:
        raise TableError(f"{path}: {len(bad)} entr{'y' if len(bad) == 1 else 'ies'} cannot be "
                         "made on the spec:\n" + "\n".join(bad))
    return out


def run_case(entry: dict, text: str, folder: Path) -> str:
    """Write the bad file of ``entry`` as <name>.yaml in ``folder``, load it and
    check the SpecError; return its message. A missing or wrong error is an
    AssertionError; a spec that does not load unmutated raises its SpecError, and
    an entry that cannot be made on it a TableError."""
    name = entry["name"]
    # the spec as it is now loads cleanly, and so does its data as the data ops
    # write it, so the error below comes from the mutation
    for stem, body in (("unmutated", text), ("unmutated_dumped", _dump(_parse(text)))):
        clean = folder / stem / SPEC.name
        clean.parent.mkdir(parents=True)
        clean.write_text(body, encoding="utf-8")
        load_spec(clean)
    bad = build_case(entry, text)
    cases = folder / "case"
    cases.mkdir()
    path = cases / f"{name}.yaml"
    path.write_text(bad, encoding="utf-8")
    before = sorted(os.listdir(cases))
    try:
        load_spec(path)
    except SpecError as e:
        msg = str(e)
    else:
        raise AssertionError(f"{name}: {path} loaded without a SpecError")
    assert msg.startswith(f"{path}: "), f"{name}: error does not name the file: {msg}"
    assert entry["expect"] in msg, f"{name}: expected {entry['expect']!r} in {msg!r}"
    assert sorted(os.listdir(cases)) == before, f"{name}: loading wrote into {cases}"
    return msg


def _entries():
    """One param per table entry; a table that cannot be read is one failing param."""
    try:
        return [pytest.param(e, id=e["name"]) for e in read_table()]
    except TableError as e:
        return [pytest.param({"table_error": str(e)}, id="table-unreadable")]


def test_there_are_bad_cases():
    entries = read_table()
    assert len(entries) >= 35, f"{TABLE}: {len(entries)} cases"
    assert {e["op"] for e in entries} == set(OPS), "every op of the table is used by a case"


def test_mutation_table_fits_the_current_spec():
    made = load_table(SPEC.read_text(encoding="utf-8"))
    assert len(made) == len(read_table())


@pytest.mark.parametrize("entry", _entries())
def test_bad_spec_case_raises(tmp_path, entry):
    assert "table_error" not in entry, entry.get("table_error")
    run_case(entry, SPEC.read_text(encoding="utf-8"), tmp_path)


# the table's checks fail when they should -------------------------------

def _table_with(tmp_path, *entries: dict) -> Path:
    """A table of the given entries (name "extra" unless given), written to tmp_path."""
    doc = {"cases": [{"name": "extra", "expect": "anything", **e} for e in entries]}
    p = tmp_path / "mutations.yaml"
    p.write_text(_dump(doc), encoding="utf-8")
    return p


REFUSED = [
    # a key renamed in the spec: the entry's path is not there any more
    ({"op": "set", "path": ["rows", "gain", "tolerance_db"], "value": 1.6},
     r"extra: rows\.gain\.tolerance_db is not in the spec"),
    ({"op": "delete", "path": ["rows", "slew"]},
     r"extra: rows\.slew is not in the spec"),
    ({"op": "set", "path": ["corners", "pairs", 9, "cap"], "value": "cap_xyz"},
     r"extra: corners\.pairs\[9\] is not in the spec"),
    ({"op": "delete", "path": ["corners", "pairs", {"mos": "xx"}]},
     r"matches 0 items of corners\.pairs"),
    ({"op": "delete", "path": ["corners", "pairs", {"cap": "cap_typ"}]},
     r"matches ([2-9]|\d\d+) items of corners\.pairs"),
    ({"op": "insert", "path": ["rowz", "gain", "limit"], "value": 2},
     r"extra: rowz is not in the spec"),
    ({"op": "insert", "path": ["rows", "gain", "tolerance"], "value": 2},
     r"extra: rows\.gain\.tolerance is already in the spec"),
    # no change, and a change of more than the one key
    ({"op": "set", "path": ["rows", "gain", "class"], "value": "binding"},
     r"differs from the spec in nothing"),
    ({"op": "set", "path": ["rows", "gain", "conditions"],
      "value": {"supply_v": 0.6, "load_pf_each_output": 11}},
     r"not in rows\.gain\.conditions alone"),
    # a line that is not in the spec, or not once
    ({"op": "text_insert_after", "line": "    limit: 5000", "text": "x: 1"},
     r"is 0 times in the spec"),
    ({"op": "text_cut_at", "line": "    mos: tt"},
     r"is ([2-9]|\d\d+) times in the spec"),
]


@pytest.mark.parametrize("extra,match", REFUSED, ids=[str(r[1]) for r in REFUSED])
def test_table_refuses_an_entry_not_made_on_the_spec(tmp_path, extra, match):
    text = SPEC.read_text(encoding="utf-8")
    with pytest.raises(TableError, match=match):
        load_table(text, _table_with(tmp_path, extra))


MALFORMED = [
    ({"op": "rename", "path": ["rows"]}, r"op 'rename' is not one of"),
    ({"op": "set", "path": ["rows", "gain", "class"]}, r"takes exactly"),
    ({"op": "delete", "path": "rows.gain.tolerance"}, r"non-empty list of steps"),
    ({"op": "delete", "path": ["rows", "gain", True]}, r"is a boolean"),
    ({"op": "delete", "path": ["rows"], "expect": ""}, r"expect must be"),
    ({"op": "delete", "path": ["rows"], "name": "empty"}, r"empty: name given twice"),
    ({"op": "delete", "path": ["rows"], "name": "Bad name"}, r"name must match"),
]


@pytest.mark.parametrize("extra,match", MALFORMED, ids=[str(r[1]) for r in MALFORMED])
def test_table_refuses_a_malformed_entry(tmp_path, extra, match):
    with pytest.raises(TableError, match=match):
        read_table(_table_with(tmp_path, {"op": "delete", "path": ["rows"], "name": "empty"},
                               extra))


def test_table_refuses_a_repeated_key(tmp_path):
    p = tmp_path / "mutations.yaml"
    p.write_text("cases:\n  - name: a\n    name: b\n    op: delete\n    path: [rows]\n"
                 "    expect: x\n", encoding="utf-8")
    with pytest.raises(TableError, match="given twice: name"):
        read_table(p)


def test_a_case_fails_on_a_wrong_expected_text(tmp_path):
    entry = dict(next(e for e in read_table() if e["op"] == "set"), expect="no error says this")
    with pytest.raises(AssertionError, match="expected 'no error says this'"):
        run_case(entry, SPEC.read_text(encoding="utf-8"), tmp_path)


def test_a_case_fails_when_its_file_is_a_good_spec(tmp_path):
    entry = {"name": "quantity_reworded", "op": "set", "path": ["rows", "gain", "quantity"],
             "value": "gain", "expect": "rows.gain.quantity"}
    with pytest.raises(AssertionError, match="loaded without a SpecError"):
        run_case(entry, SPEC.read_text(encoding="utf-8"), tmp_path)


def test_missing_spec_file(tmp_path):
    with pytest.raises(SpecError, match="cannot read"):
        load_spec(tmp_path / "nothing.yaml")


def test_every_field_removal_is_caught(tmp_path):
    """Removing any one key anywhere in the spec is an error (except where optional)."""
    base = _raw()
    n = 0

    def walk(node, path):
        nonlocal n
        if isinstance(node, dict):
            for k in list(node):
                yield path + [k]
                yield from walk(node[k], path + [k])
        elif isinstance(node, list):
            for i, v in enumerate(node):
                yield from walk(v, path + [i])

    for path in walk(base, []):
        if path[0] == "rows" and len(path) >= 3 and path[2] == "conditions" and len(path) == 4:
            continue  # a condition is optional in the schema; the brief comparison catches it
        d = copy.deepcopy(base)
        node = d
        for k in path[:-1]:
            node = node[k]
        if not isinstance(node, dict):
            continue
        del node[path[-1]]
        n += 1
        with pytest.raises(SpecError, match=r"^mem\.yaml: "):
            spec_from_data(d, "mem.yaml")
    assert n > 100


# --------------------------------------------------------------------------
# judging figures: just past each limit, each side


EDGES = [
    ("gain", 24.5, True), ("gain", 24.49, False), ("gain", 27.5, True), ("gain", 27.51, False),
    ("gain", 26.0, True),
    ("bandwidth", 20, True), ("bandwidth", 19.99, False), ("bandwidth", 1e4, True),
    ("power", 500, True), ("power", 500.1, False), ("power", 0.0, True),
    ("offset", 2, True), ("offset", 2.01, False),
    ("thd", 3, True), ("thd", 3.01, False),
    ("area", 0.015, True), ("area", 0.01501, False),
    ("cmrr", 55, True), ("cmrr", 54.99, False),
    ("psrr", 45, True), ("psrr", 44.99, False),
    ("noise", 5, True), ("noise", 5.01, False),
    ("operation_0v4", True, True), ("operation_0v4", False, False), ("operation_0v4", 1, False),
    ("operation_0v4", None, False),
]


@pytest.mark.parametrize("rid,value,ok", EDGES, ids=[f"{r}={v}" for r, v, _ in EDGES])
def test_check_figure_edges(spec, rid, value, ok):
    assert check_figure(spec.row(rid), value) is ok


@pytest.mark.parametrize("rid", [r for r in ROW_CLASSES if r != "operation_0v4"])
@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, "25", True, [26]])
def test_missing_or_nan_figure_fails(spec, rid, bad):
    assert check_figure(spec.row(rid), bad) is False
    assert margin(spec.row(rid), bad) == -math.inf


# worst(): unequal inputs in both orders ----------------------------------

WORST = [
    # row, figures (in order), expected worst key
    ("bandwidth", {"a": 30.0, "b": 20.5}, "b"),      # min row: least
    ("bandwidth", {"b": 20.5, "a": 30.0}, "b"),
    ("power", {"a": 100.0, "b": 400.0}, "b"),        # max row: greatest
    ("power", {"b": 400.0, "a": 100.0}, "b"),
    ("area", {"a": 0.010, "b": 0.014}, "b"),
    ("area", {"b": 0.014, "a": 0.010}, "b"),
    ("cmrr", {"a": 60.0, "b": 56.0}, "b"),
    ("cmrr", {"b": 56.0, "a": 60.0}, "b"),
    ("gain", {"a": 26.5, "b": 27.2}, "b"),           # window: farthest from nominal
    ("gain", {"b": 27.2, "a": 26.5}, "b"),
    ("gain", {"a": 25.0, "b": 26.8}, "a"),           # below nominal is worse here
    ("gain", {"b": 26.8, "a": 25.0}, "a"),
    ("gain", {"a": 24.6, "b": 27.3}, "a"),           # nearer edge, either side
    ("gain", {"b": 27.3, "a": 24.6}, "a"),
    ("power", {"a": 10.0, "b": math.nan}, "b"),      # a NaN is worst of all
    ("power", {"b": math.nan, "a": 10.0}, "b"),
    ("bandwidth", {"a": 25.0, "b": None}, "b"),
    ("bandwidth", {"b": None, "a": 25.0}, "b"),
    ("operation_0v4", {"a": True, "b": False}, "b"),
    ("operation_0v4", {"b": False, "a": True}, "b"),
]


@pytest.mark.parametrize("rid,figs,expect", WORST, ids=[f"{w[0]}-{list(w[1])}" for w in WORST])
def test_worst_in_both_orders(spec, rid, figs, expect):
    key, val = worst(spec.row(rid), figs)
    assert key == expect
    assert val is figs[expect] or val == figs[expect]


def test_worst_of_nothing_is_an_error(spec):
    with pytest.raises(ValueError):
        worst(spec.row("gain"), {})


def test_lower_and_upper(spec):
    g = spec.row("gain")
    assert (g.lower, g.upper) == (24.5, 27.5)
    assert (spec.row("power").lower, spec.row("power").upper) == (None, 500)
    assert (spec.row("bandwidth").lower, spec.row("bandwidth").upper) == (20, None)
