"""The corners, temperatures, loads and supply that the benches actually run,
against the specification (spec/amplifier.yaml).

The rendered decks of the main job (build/runs/step_<source>_<settings>_*/: the
step run step.sp, the probe run probe.sp and the trip-point deck trip.sp)
are read line by line here, independently of iftrip.bench, and compared with
the specification's CI short form (corners.ci_short), block.supply_v and
block.load_pf_each_output. The comparison is one function,
:func:`compare_decks`, which returns a list of mismatches; it is run on the
main job's decks and on planted decks (rendered in tmp_path from the bench
template, then changed in one place each) that it must report.

If the main job's build/runs is missing, the tests on it fail: they do not skip.
"""

from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iftrip import bench  # noqa: E402
from iftrip.spec import load_spec  # noqa: E402

SPEC = ROOT / "spec" / "amplifier.yaml"
BUILD = ROOT / "build"
SOURCES = ("schematic", "extracted")
FIGURE_SETTINGS = "production"      # the settings every reported figure is made with

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class DeckError(ValueError):
    pass


def number(tok: str) -> float:
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumk])?", tok.strip(), re.I)
    if not m:
        raise DeckError(f"cannot read the number {tok!r}")
    return float(m.group(1)) * (_SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)


STEP_KEYS = ("mos", "cap", "temp", "vdd", "vss", "clp", "cln", "include", "xa")
TRIP_KEYS = ("mos", "temp", "vdd")
# elements a deck may hold besides the ones whose values are read above
OTHER_ELEMENTS = {"step": ("VINP", "VINN"), "trip": ("XN", "XP", "XNH", "XPH")}


def deck_conditions(text: str, kind: str = "step") -> dict:
    """The conditions a deck sets; DeckError on a missing, repeated or unread statement.

    ``kind`` "step" is a deck rendered from the step template (the probe run
    and the step run); "trip" is the trip-point deck (MOS corner, temperature
    and supply only: it holds no capacitor library and no load).
    """
    keys = STEP_KEYS if kind == "step" else TRIP_KEYS
    found: dict[str, list] = {k: [] for k in STEP_KEYS}
    control = False
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        f = s.split()
        if low.startswith(".control"):
            control = True
            continue
        if low.startswith(".endc"):
            control = False
            continue
        if control:
            if re.search(r"\b(option|options|set)\s+(temp|tnom)\b", low) or re.search(r"\btemp\s*=", low):
                raise DeckError(f"line {n}: a second temperature setting in {s!r}")
            continue
        if low.startswith(".lib"):
            if len(f) != 3:
                raise DeckError(f"line {n}: unread .lib line {s!r}")
            if f[1] == "cornerMOSlv.lib":
                if not f[2].startswith("mos_"):
                    raise DeckError(f"line {n}: MOS section {f[2]!r} is not mos_<corner>")
                found["mos"].append(f[2][4:])
            elif f[1] == "cornerCAP.lib":
                found["cap"].append(f[2])
            else:
                raise DeckError(f"line {n}: unknown library {f[1]!r}")
        elif low.startswith(".temp"):
            if len(f) != 2:
                raise DeckError(f"line {n}: unread .temp line {s!r}")
            found["temp"].append(number(f[1]))
        elif low.startswith(".option"):
            if re.search(r"\b(temp|tnom)\s*=", low):
                raise DeckError(f"line {n}: a second temperature setting in {s!r}")
        elif low.startswith(".include"):
            found["include"].append(s.split(None, 1)[1].strip())
        elif f[0].upper() == "VDD":
            if len(f) != 4 or f[1] != "VDD" or f[2] != "0":
                raise DeckError(f"line {n}: unread supply line {s!r}")
            found["vdd"].append(number(f[3]))
        elif f[0].upper() == "VSS":
            if len(f) != 4 or f[1] != "VSS" or f[2] != "0":
                raise DeckError(f"line {n}: unread ground line {s!r}")
            found["vss"].append(number(f[3]))
        elif f[0].upper() in ("CLP", "CLN"):
            if len(f) != 4 or f[2] != "0":
                raise DeckError(f"line {n}: unread load line {s!r}")
            found[f[0].lower()].append((f[1], number(f[3])))
        elif f[0].upper() == "XA" and kind == "step":
            found["xa"].append((f[1:-1], f[-1]))
        elif f[0][0].isalpha():
            # any other element is a condition nobody checks
            if f[0].upper() not in OTHER_ELEMENTS[kind]:
                raise DeckError(f"line {n}: element {f[0]!r} is not a known part of the {kind} deck")
    out = {}
    for k, v in found.items():
        if k not in keys:
            if v:
                raise DeckError(f"{len(v)} {k} statements in a {kind} deck (none expected)")
            continue
        if len(v) != 1:
            raise DeckError(f"{len(v)} {k} statements (one expected)")
        out[k] = v[0]
    return out


def subckt_ports(path: Path) -> tuple[str, list[str]]:
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as e:
        raise DeckError(f"included netlist {path}: {e}") from None
    m = re.search(r"^\s*\.subckt\s+(\S+)([^\n]*)$", text, re.I | re.M)
    if not m:
        raise DeckError(f"included netlist {path}: no .SUBCKT line")
    return m.group(1), m.group(2).split()


def compare_decks(decks: dict[str, list[tuple[str, str]]], spec, kind: str = "step") -> list[str]:
    """Mismatches between the decks of each source and the specification.

    ``decks`` maps a source to its decks as (label, text). Each source must
    run exactly the spec's CI short-form corners (MOS section, CAP section
    and temperature together), at the spec's supply, with the spec's load on
    each output, the block connected pin by pin, and one netlist per source.
    For ``kind`` "trip" (the trip-point deck, which holds the MOS corner, the
    temperature and the supply only) the corners are (MOS section, temperature).
    """
    bad: list[str] = []
    step = kind == "step"
    if step:
        want = {(c.mos, c.cap, float(c.temp_c)) for c in spec.ci_short}
    else:
        want = {(c.mos, float(c.temp_c)) for c in spec.ci_short}
    vdd = float(spec.block["supply_v"])
    cl = float(spec.block["load_pf_each_output"]) * 1e-12
    for src in decks:
        if src not in SOURCES:
            bad.append(f"unknown source {src!r}")
    includes = {}
    for src in SOURCES:
        if src not in decks or not decks[src]:
            bad.append(f"{src}: no decks")
            continue
        got: list[tuple] = []
        incs = set()
        for label, text in decks[src]:
            try:
                d = deck_conditions(text, kind)
            except DeckError as e:
                bad.append(f"{src} {label}: {e}")
                continue
            if abs(d["vdd"] - vdd) > 1e-12:
                bad.append(f"{src} {label}: supply {d['vdd']} V, spec {vdd} V")
            if not step:
                got.append((d["mos"], float(d["temp"])))
                continue
            got.append((d["mos"], d["cap"], float(d["temp"])))
            incs.add(d["include"])
            if d["vss"] != 0:
                bad.append(f"{src} {label}: VSS at {d['vss']} V, not 0")
            for k, node in (("clp", "OUTP"), ("cln", "OUTN")):
                n, c = d[k]
                if n != node:
                    bad.append(f"{src} {label}: {k.upper()} on {n}, not {node}")
                if abs(c - cl) > 1e-6 * cl:
                    bad.append(f"{src} {label}: load on {n} {c * 1e12:g} pF, spec {cl * 1e12:g} pF")
            nets, cell = d["xa"]
            try:
                pcell, ports = subckt_ports(Path(d["include"]))
            except DeckError as e:
                bad.append(f"{src} {label}: {e}")
            else:
                if pcell != cell:
                    bad.append(f"{src} {label}: XA calls {cell}, the netlist holds {pcell}")
                if nets != ports:
                    bad.append(f"{src} {label}: XA nets {nets} are not the block's ports {ports} by name")
                if sorted(ports) != sorted(spec.block["pins"]):
                    bad.append(f"{src} {label}: block ports {ports}, spec pins {list(spec.block['pins'])}")
        if len(set(got)) != len(got):
            bad.append(f"{src}: a corner runs twice: {sorted(got)}")
        for c in sorted(want - set(got)):
            bad.append(f"{src}: spec corner {c} not run")
        for c in sorted(set(got) - want):
            bad.append(f"{src}: corner {c} run but not in the spec's CI short form")
        if step:
            if len(incs) != 1:
                bad.append(f"{src}: decks include {len(incs)} different netlists: {sorted(incs)}")
            includes[src] = incs
    if len(includes) == 2 and includes["schematic"] & includes["extracted"]:
        bad.append(f"the schematic and extracted decks include the same netlist {includes['schematic']}")
    return bad


# --------------------------------------------------------------------------
# the main job's decks


# Every run folder of the bench (iftrip.bench.run_step) holds three decks, each
# run at the folder's corner: trip.sp (trip point of the Muller input pair),
# probe.sp (the probe run, rendered from the step template without a step) and
# step.sp (the step run that gives the figures).
DECKS = {"step.sp": "step", "probe.sp": "step", "trip.sp": "trip"}


def main_job_decks(runs: Path, name="step.sp", settings=FIGURE_SETTINGS) -> dict[str, list[tuple[str, str]]]:
    if not runs.is_dir():
        raise AssertionError(f"the main job's run folder {runs} is missing (run `make` first)")
    decks: dict[str, list] = {}
    for d in sorted(runs.glob("step_*")):
        m = re.fullmatch(r"step_([a-z]+)_([a-z]+)_.*", d.name)
        assert m, f"run folder name {d.name} not in the form step_<source>_<settings>_..."
        if m.group(2) != settings:
            continue
        deck = d / name
        assert deck.is_file(), f"{deck} is missing"
        decks.setdefault(m.group(1), []).append((d.name, deck.read_text(encoding="utf-8")))
    return decks


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.mark.parametrize("name", sorted(DECKS))
def test_main_job_runs_the_spec_conditions(spec, name):
    decks = main_job_decks(BUILD / "runs", name)
    assert set(decks) == set(SOURCES), f"sources run: {sorted(decks)}"
    assert compare_decks(decks, spec, DECKS[name]) == []


@pytest.mark.parametrize("src", SOURCES)
def test_figures_carry_the_corner_their_deck_ran(spec, src):
    """Each run in build/sim/<source>.json: its corner label equals what its decks ran."""
    p = BUILD / "sim" / f"{src}.json"
    assert p.is_file(), f"{p} is missing (run `make` first)"
    data = json.loads(p.read_text(encoding="utf-8"))
    assert data["source"] == src and data["settings"] == FIGURE_SETTINGS
    assert data["runs"], f"{p}: no runs"
    ids = set()
    for r in data["runs"]:
        for name, kind in DECKS.items():
            deck = Path(r["run_folder"]) / name
            d = deck_conditions(deck.read_text(encoding="utf-8"), kind)
            if kind == "step":
                assert r["corner"] == f"{d['mos']}/{d['cap']}/{d['temp']:g}C", deck
                assert r["cload_pf"] * 1e-12 == pytest.approx(d["clp"][1], rel=1e-9)
                assert r["cload_pf"] * 1e-12 == pytest.approx(d["cln"][1], rel=1e-9)
            else:
                assert r["corner"].split("/")[0] == d["mos"], deck
                assert r["corner"].split("/")[2] == f"{d['temp']:g}C", deck
            assert r["vdd"] == d["vdd"], deck
        ids.add(r["corner"])
    assert ids == set(spec.corner_ids("ci_short"))
    assert len(data["runs"]) == len(ids)


# --------------------------------------------------------------------------
# planted decks


def _netlist(tmp: Path, name: str, ports: list[str]) -> Path:
    p = tmp / name
    p.write_text(f".SUBCKT iftrip_amp {' '.join(ports)}\n.ENDS iftrip_amp\n", encoding="utf-8")
    return p


def render_deck(netlist: Path, ports, mos, cap, temp, vdd, cload_pf, source="schematic"):
    return bench.render(
        "step.sp.j2", title=f"planted {source} {mos}/{cap}/{temp}", mos=mos, cap=cap, temp=temp,
        source=source, netlist=str(netlist), options="method=gear maxord=2", vdd=vdd, vin_cm=0.25,
        vstep=0.001, tstep=1e-4, trise=1e-6, ports=ports, cell="iftrip_amp", cload=f"{cload_pf:g}p",
        v_out=0.18, v_x=0.18, vos=0.0, ic_nodes=None, save_all=False, tprint="1e-8", tstop="3e-4",
        maxstep="2e-8", outfile="step.dat")


@pytest.fixture
def planted(tmp_path, spec):
    """A good set of decks for both sources, rendered from the bench template; and a maker."""
    pins = list(spec.block["pins"])
    nets = {"schematic": (_netlist(tmp_path, "amp.spice", pins), pins),
            "extracted": (_netlist(tmp_path, "amp_pex.spice", pins[::-1]), pins[::-1])}
    vdd = spec.block["supply_v"]
    cl = spec.block["load_pf_each_output"]

    def make(src, mos, cap, temp, vdd=vdd, cl=cl):
        path, ports = nets[src]
        return (f"{mos}_{cap}_{temp}", render_deck(path, ports, mos, cap, temp, vdd, cl, src))

    decks = {src: [make(src, c.mos, c.cap, c.temp_c) for c in spec.ci_short] for src in SOURCES}
    return decks, make


def test_planted_good_set_matches(spec, planted):
    decks, _ = planted
    assert len(decks["schematic"]) == len(spec.ci_short) >= 3
    assert compare_decks(decks, spec) == []


def _replace(decks, src, i, new):
    d = {k: list(v) for k, v in decks.items()}
    d[src][i] = new
    return d


def _edit(decks, src, i, old, new, count=1):
    label, text = decks[src][i]
    assert text.count(old) >= 1, (old, text)
    return _replace(decks, src, i, (label, text.replace(old, new, count)))


def _hot_index(spec):
    return max(range(len(spec.ci_short)), key=lambda i: spec.ci_short[i].temp_c)


@pytest.mark.parametrize("src", SOURCES)
@pytest.mark.parametrize("delta", [+1, -1], ids=["too hot", "too cold"])
@pytest.mark.parametrize("which", ["hottest", "typical"])
def test_one_temperature_wrong(spec, planted, src, delta, which):
    decks, make = planted
    i = _hot_index(spec) if which == "hottest" else [c.name for c in spec.ci_short].index("typical")
    c = spec.ci_short[i]
    bad = compare_decks(_replace(decks, src, i, make(src, c.mos, c.cap, c.temp_c + delta)), spec)
    assert any(f"{src}: spec corner ('{c.mos}', '{c.cap}', {float(c.temp_c)}) not run" == b for b in bad), bad
    assert any("not in the spec's CI short form" in b and str(float(c.temp_c + delta)) in b for b in bad), bad


@pytest.mark.parametrize("src", SOURCES)
def test_missing_corner(spec, planted, src):
    decks, _ = planted
    d = {k: list(v) for k, v in decks.items()}
    gone = spec.ci_short[1]
    del d[src][1]
    bad = compare_decks(d, spec)
    assert bad == [f"{src}: spec corner ('{gone.mos}', '{gone.cap}', {float(gone.temp_c)}) not run"]


@pytest.mark.parametrize("src", SOURCES)
def test_extra_corner(spec, planted, src):
    decks, make = planted
    d = {k: list(v) for k, v in decks.items()}
    d[src].append(make(src, "sf", "cap_typ", 0))
    bad = compare_decks(d, spec)
    assert bad == [f"{src}: corner ('sf', 'cap_typ', 0.0) run but not in the spec's CI short form"]


@pytest.mark.parametrize("src", SOURCES)
def test_corner_run_twice(spec, planted, src):
    decks, _ = planted
    d = {k: list(v) for k, v in decks.items()}
    d[src].append(d[src][0])
    assert any("runs twice" in b for b in compare_decks(d, spec))


@pytest.mark.parametrize("src", SOURCES)
def test_wrong_cap_with_right_mos(spec, planted, src):
    decks, make = planted
    i = next(k for k, c in enumerate(spec.ci_short) if c.cap != "cap_typ")
    c = spec.ci_short[i]
    bad = compare_decks(_replace(decks, src, i, make(src, c.mos, "cap_typ", c.temp_c)), spec)
    assert f"{src}: spec corner ('{c.mos}', '{c.cap}', {float(c.temp_c)}) not run" in bad
    assert f"{src}: corner ('{c.mos}', 'cap_typ', {float(c.temp_c)}) run but not in the spec's CI short form" in bad


@pytest.mark.parametrize("src", SOURCES)
def test_wrong_mos_with_right_cap(spec, planted, src):
    decks, make = planted
    i = next(k for k, c in enumerate(spec.ci_short) if c.mos == "ss")
    c = spec.ci_short[i]
    bad = compare_decks(_replace(decks, src, i, make(src, "sf", c.cap, c.temp_c)), spec)
    assert f"{src}: spec corner ('ss', '{c.cap}', {float(c.temp_c)}) not run" in bad


@pytest.mark.parametrize("src", SOURCES)
@pytest.mark.parametrize("node,other", [("CLP", "CLN"), ("CLN", "CLP")])
@pytest.mark.parametrize("value", ["5p", "20p", "10f"])
def test_wrong_load_on_one_output(spec, planted, src, node, other, value):
    decks, _ = planted
    out = "OUTP" if node == "CLP" else "OUTN"
    d = _edit(decks, src, 0, f"{node} {out} 0 10p", f"{node} {out} 0 {value}")
    bad = compare_decks(d, spec)
    assert len(bad) == 1 and f"load on {out}" in bad[0], bad


@pytest.mark.parametrize("src", SOURCES)
def test_load_on_the_wrong_node(spec, planted, src):
    decks, _ = planted
    d = _edit(decks, src, 0, "CLN OUTN 0 10p", "CLN OUTP 0 10p")
    assert any("CLN on OUTP, not OUTN" in b for b in compare_decks(d, spec))


@pytest.mark.parametrize("src", SOURCES)
@pytest.mark.parametrize("vdd", [0.45, 0.55, 0.4])
def test_wrong_supply(spec, planted, src, vdd):
    decks, make = planted
    c = spec.ci_short[2]
    bad = compare_decks(_replace(decks, src, 2, make(src, c.mos, c.cap, c.temp_c, vdd=vdd)), spec)
    assert bad == [f"{src} {c.mos}_{c.cap}_{c.temp_c}: supply {vdd} V, spec {spec.block['supply_v']} V"]


@pytest.mark.parametrize("old,new,match", [
    (".temp ", "*.temp ", "0 temp statements"),
    (".lib cornerCAP.lib", "*.lib cornerCAP.lib", "0 cap statements"),
    (".lib cornerMOSlv.lib mos_", ".lib cornerMOSlv.lib ", "is not mos_<corner>"),
    (".options ", ".options temp=70 ", "a second temperature setting"),
    ("VDD VDD 0 0.5", "VDD VDD 0 half", "cannot read the number"),
    ("CLP OUTP 0 10p", "CLP OUTP 0 10p\nCLX OUTP 0 1p", "element 'CLX'"),
    ("CLP OUTP 0 10p", "CLP OUTP 0 10p\nRLEAK OUTP 0 1G", "element 'RLEAK'"),
    ("VSS VSS 0 0", "VSS VSS 0 0.01", "VSS at 0.01 V"),
    (".temp ", ".temp 0\n.temp ", "2 temp statements"),
    ("tran ", "option temp=70\ntran ", "a second temperature setting"),
])
def test_garbled_deck_is_a_mismatch(spec, planted, old, new, match):
    decks, _ = planted
    d = _edit(decks, "schematic", 0, old, new)
    bad = compare_decks(d, spec)
    assert any(match in b for b in bad), bad


def test_block_connected_out_of_order(spec, planted):
    decks, _ = planted
    label, text = decks["extracted"][0]
    pins = list(spec.block["pins"])
    line = "XA " + " ".join(pins[::-1]) + " iftrip_amp"
    swapped = pins[::-1]
    swapped[2], swapped[3] = swapped[3], swapped[2]
    d = _edit(decks, "extracted", 0, line, "XA " + " ".join(swapped) + " iftrip_amp")
    bad = compare_decks(d, spec)
    assert len(bad) == 1 and "are not the block's ports" in bad[0], bad


def test_included_netlist_missing(spec, planted, tmp_path):
    decks, _ = planted
    (tmp_path / "amp_pex.spice").unlink()
    bad = compare_decks(decks, spec)
    assert len([b for b in bad if "included netlist" in b]) == len(decks["extracted"])


def test_sources_include_the_same_netlist(spec, planted, tmp_path):
    decks, _ = planted
    d = {k: [(lbl, t.replace(str(tmp_path / "amp_pex.spice"), str(tmp_path / "amp.spice"))
               .replace("XA " + " ".join(list(spec.block["pins"])[::-1]), "XA " + " ".join(spec.block["pins"])))
              for lbl, t in v] for k, v in decks.items()}
    bad = compare_decks(d, spec)
    assert any("include the same netlist" in b for b in bad), bad


@pytest.mark.parametrize("src", SOURCES)
def test_source_missing(spec, planted, src):
    decks, _ = planted
    d = {k: v for k, v in decks.items() if k != src}
    assert f"{src}: no decks" in compare_decks(d, spec)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        main_job_decks(tmp_path / "runs")


# --------------------------------------------------------------------------
# planted trip-point decks


def trip_decks(spec, edit=None):
    """Trip-point decks of both sources from the bench template; ``edit(i, kw)`` changes one."""
    out = {}
    for src in SOURCES:
        out[src] = []
        for i, c in enumerate(spec.ci_short):
            kw = dict(title=f"trip point {c.id}", mos=c.mos, temp=c.temp_c, vdd=spec.block["supply_v"],
                      wn=0.3, ln=8, wp=1.2, lp=8, hi={"wn": 0.15, "ln": 8, "wp": 0.96, "lp": 8})
            if edit is not None and src == "extracted":
                edit(i, kw)
            out[src].append((f"{c.mos}_{c.temp_c}", bench.render("trip.sp.j2", **kw)))
    return out


def test_planted_trip_decks_match(spec):
    assert compare_decks(trip_decks(spec), spec, "trip") == []


@pytest.mark.parametrize("delta", [+1, -1], ids=["too hot", "too cold"])
def test_trip_deck_temperature_wrong(spec, delta):
    def edit(i, kw):
        if i == 0:
            kw["temp"] = kw["temp"] + delta
    bad = compare_decks(trip_decks(spec, edit), spec, "trip")
    c = spec.ci_short[0]
    assert f"extracted: spec corner ('{c.mos}', {float(c.temp_c)}) not run" in bad
    assert len(bad) == 2, bad


def test_trip_deck_mos_wrong(spec):
    def edit(i, kw):
        if i == 1:
            kw["mos"] = "fs"
    bad = compare_decks(trip_decks(spec, edit), spec, "trip")
    assert any("('fs'," in b and "not in the spec's CI short form" in b for b in bad), bad


@pytest.mark.parametrize("vdd", [0.45, 0.55])
def test_trip_deck_supply_wrong(spec, vdd):
    def edit(i, kw):
        if i == 2:
            kw["vdd"] = vdd
    bad = compare_decks(trip_decks(spec, edit), spec, "trip")
    assert len(bad) == 1 and f"supply {vdd} V" in bad[0], bad


def test_step_deck_read_as_trip_deck_is_a_mismatch(spec, planted):
    decks, _ = planted
    bad = compare_decks(decks, spec, "trip")
    n = len(spec.ci_short)
    assert len([b for b in bad if "not a known part of the trip deck" in b]) == 2 * n, bad
    assert len([b for b in bad if b.endswith(") not run")]) == 2 * n, bad
