"""The amplifier's netlist template (iftrip.netlist, design/templates/amp.spice.j2).

The rendered text is read here with this file's own line reader (regular
expressions over the device lines), not only with iftrip.netlist.parse, so a
fault in the product's parser does not hide a fault in the template. Bad
parameter files are variants of design/params.yaml written to tmp_path (one
change each), plus the two damaged parameter files in tests/cases/netlist/ (YAML that
does not parse, and a file that is not a mapping); each must
give a clear NetlistError and leave no file behind.
"""

from __future__ import annotations

import copy
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iftrip import bench, kit, netlist as nl  # noqa: E402
from iftrip.kit import KitError  # noqa: E402
from iftrip.netlist import NetlistError  # noqa: E402
from iftrip.spec import Corner, load_spec  # noqa: E402

PARAMS = ROOT / "design" / "params.yaml"
SPEC = ROOT / "spec" / "amplifier.yaml"
CASES = ROOT / "tests" / "cases" / "netlist"

# Device count of the small form, by kind, counted from the structure the
# template's header describes:
#   pseudo-resistors 2 chains x 6 pairs x 2 P = 24 P (design/params.yaml pres.pairs = 6) | Muller C-elements 2 x (2 P + 2 N) + 2 MIM |
#   inverters MUL->SP/SM and SP->SPB, SM->SMB 4 x (1 P + 1 N) |
#   MCswap 4 P + 4 N + 1 MIM (CD) | PD inverter 1 P + 1 N |
#   output sense 4 x (1 P + 1 N) | NOR 2 P + 2 N | NAND 2 P + 2 N |
#   output drivers 2 x (7 P + 7 N) | Cin, Cf 4 MIM
EXPECTED = {"pmos": 24 + 4 + 4 + 4 + 1 + 4 + 2 + 2 + 14,       # 59
            "nmos": 4 + 4 + 4 + 1 + 4 + 2 + 2 + 14,            # 35
            "mim": 2 + 1 + 4}                                   # 7

SIM_MOS = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=(\S+)u l=(\S+)u ng=1 m=1$")
SIM_MIM = re.compile(r"^X(\S+) (\S+) (\S+) cap_cmim w=(\S+)u l=(\S+)u m=(\d+)$")
CDL_MOS = re.compile(r"^(M\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) W=(\S+)u L=(\S+)u$")
CDL_MIM = re.compile(r"^(C\S+) (\S+) (\S+) cap_cmim w=(\S+)u l=(\S+)u m=(\d+)$")


def device_lines(text):
    """Lines between .SUBCKT and .ENDS that are not comments."""
    out, inside = [], False
    for line in text.splitlines():
        s = line.strip()
        if s.upper().startswith(".SUBCKT"):
            inside = True
            continue
        if s.upper().startswith(".ENDS"):
            inside = False
            continue
        if inside and s and not s.startswith("*"):
            out.append(s)
    return out


def read_devices(text, mode):
    """(name, kind, nets, w, l, m) per device, read with this file's regular expressions."""
    mos_re, mim_re = (SIM_MOS, SIM_MIM) if mode == "sim" else (CDL_MOS, CDL_MIM)
    devs = []
    for s in device_lines(text):
        m = mos_re.match(s)
        if m:
            kind = "nmos" if m.group(6).endswith("nmos") else "pmos"
            devs.append((m.group(1), kind, m.group(2, 3, 4, 5), float(m.group(7)), float(m.group(8)), 1))
            continue
        m = mim_re.match(s)
        if m:
            devs.append((m.group(1), "mim", m.group(2, 3), float(m.group(4)), float(m.group(5)),
                         int(m.group(6))))
            continue
        raise AssertionError(f"{mode} form: line not in the expected form: {s!r}")
    return devs


@pytest.fixture(scope="module")
def params():
    return nl.load_params(PARAMS)


@pytest.fixture(scope="module")
def rendered(params):
    return {mode: nl.render(params, mode) for mode in ("sim", "cdl")}


# --------------------------------------------------------------------------
# both forms


@pytest.mark.parametrize("mode", ["sim", "cdl"])
def test_device_counts(rendered, mode):
    devs = read_devices(rendered[mode], mode)
    assert dict(Counter(d[1] for d in devs)) == EXPECTED
    assert len({d[0] for d in devs}) == len(devs), "repeated device name"
    # the product's parser reads the same
    _, _, pdevs = nl.parse(rendered[mode])
    assert dict(Counter(d.kind for d in pdevs)) == EXPECTED


def test_sim_form_uses_kit_subcircuits(rendered):
    lines = device_lines(rendered["sim"])
    assert all(s.startswith("X") for s in lines)
    mos = [s for s in lines if " sg13_lv_" in s]
    assert len(mos) == EXPECTED["nmos"] + EXPECTED["pmos"]
    assert all(s.endswith(" ng=1 m=1") for s in mos)
    assert all(SIM_MOS.match(s) or SIM_MIM.match(s) for s in lines)


def test_cdl_form_uses_m_and_c(rendered):
    lines = device_lines(rendered["cdl"])
    for s in lines:
        if " cap_cmim " in s:
            assert s.startswith("C"), s
        else:
            assert s.startswith("M") and " ng=" not in s, s
    assert all(CDL_MOS.match(s) or CDL_MIM.match(s) for s in lines)


def test_both_forms_hold_the_same_circuit(rendered):
    sim = sorted(read_devices(rendered["sim"], "sim"))
    cdl = sorted(read_devices(rendered["cdl"], "cdl"))
    assert sim == cdl


@pytest.mark.parametrize("mode", ["sim", "cdl"])
def test_bulks_and_models(rendered, mode):
    for name, kind, nets, w, l, m in read_devices(rendered[mode], mode):
        if kind == "nmos":
            assert nets[3] == "VSS", name
        elif kind == "pmos":
            assert nets[3] == "VDD", name


@pytest.mark.parametrize("mode", ["sim", "cdl"])
def test_pins_in_declared_order(rendered, params, mode):
    spec = load_spec(SPEC)
    sub = [s for s in rendered[mode].splitlines() if s.upper().startswith(".SUBCKT")]
    assert len(sub) == 1
    f = sub[0].split()
    assert f[1] == params["cell"] == spec.block["name"]
    assert f[2:] == list(params["pins"]) == list(spec.block["pins"])
    assert f[2:] == ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS"]


@pytest.mark.parametrize("mode", ["sim", "cdl"])
def test_sizes_are_the_parameters(rendered, params, mode):
    devs = {d[0]: d for d in read_devices(rendered[mode], mode)}
    assert devs["CINP"][3:] == (params["cunit"], params["cunit"], params["nin"])
    assert devs["CFP"][3:] == (params["cunit"], params["cunit"], 1)
    assert devs["CD"][3:5] == (params["cd"], params["cd"])
    assert devs["CMULP"][3:5] == (params["cmul"], params["cmul"])
    n = params["pres"]["pairs"]
    for s_ in ("P", "N"):
        for k in range(n):
            for ab in ("A", "B"):
                assert devs[f"MR{s_}{ab}{k}"][3:5] == (params["pres"]["w"], params["pres"]["l"])
    assert devs["MN1P"][3:5] == (params["mul_in"]["wn"], params["mul_in"]["ln"])
    assert devs["MP1P"][3:5] == (params["mul_in"]["wp"], params["mul_in"]["lp"])


@pytest.mark.parametrize("mode", ["sim", "cdl"])
def test_cin_over_cf_is_20(rendered, mode):
    """Cin/Cf from the rendered netlist: area and perimeter (both scale with m) on each side.

    Cin is the MIM between an OTA input (XP/XN) and a block input; Cf the MIM
    between the same OTA input and the opposite output.
    """
    devs = read_devices(rendered[mode], mode)
    mims = [d for d in devs if d[1] == "mim"]
    for x, inp, out in (("XP", "INP", "OUTN"), ("XN", "INN", "OUTP")):
        cin = [d for d in mims if set(d[2]) == {x, inp}]
        cf = [d for d in mims if set(d[2]) == {x, out}]
        assert len(cin) == 1 and len(cf) == 1
        (_, _, _, wi, li, mi), (_, _, _, wf, lf, mf) = cin[0], cf[0]
        assert (wi * li * mi) / (wf * lf * mf) == pytest.approx(20, rel=1e-12)
        assert (2 * (wi + li) * mi) / (2 * (wf + lf) * mf) == pytest.approx(20, rel=1e-12)
        # MIM top plate on the OTA input for both
        assert cin[0][2][0] == x and cf[0][2][0] == x


@pytest.mark.parametrize("mode", ["sim", "cdl"])
def test_pseudo_resistor_across_each_cf(rendered, params, mode):
    """Read with this file's own expressions: from each input node a chain of back-to-back
    pairs of diode-connected PMOS (pres.pairs of them) whose last source is the opposite
    output; every inner node carries exactly the two chain devices."""
    devs = read_devices(rendered[mode], mode)
    pm = [d for d in devs if d[1] == "pmos"]
    for x, out in (("XP", "OUTN"), ("XN", "OUTP")):
        node, pairs, used = x, 0, set()
        for _ in range(50):
            a = [d for d in pm if d[2][2] == node and d[2][0] == d[2][1] != node and d[0] not in used]
            assert len(a) == 1, f"{node}: {len(a)} chain devices with their source on it"
            mid = a[0][2][0]
            b = [d for d in pm if d is not a[0] and d[2][0] == d[2][1] == mid]
            assert len(b) == 1, f"middle node {mid}: {len(b)} partners"
            used |= {a[0][0], b[0][0]}
            pairs += 1
            node = b[0][2][2]
            if node == out:
                break
            on = [d for d in devs if node in d[2][:3]]
            assert len(on) == 2, f"inner node {node} carries {len(on)} devices"
        assert node == out and pairs == params["pres"]["pairs"], f"no chain of pres.pairs pairs from {x} to {out}"


def test_no_ideal_element(rendered):
    for mode in ("sim", "cdl"):
        for s in device_lines(rendered[mode]):
            assert s[0] in "XMC", s
            assert re.search(r"\b(sg13_lv_nmos|sg13_lv_pmos|cap_cmim)\b", s), s


@pytest.mark.parametrize("mode", ["sim", "cdl"])
def test_write_both_modes(tmp_path, mode):
    out = tmp_path / f"amp.{mode}"
    devs = nl.write(PARAMS, mode, out)
    assert out.is_file()
    assert out.read_text(encoding="utf-8") == nl.render(nl.load_params(PARAMS), mode)
    assert len(devs) == sum(EXPECTED.values())
    assert sorted(p.name for p in tmp_path.iterdir()) == [out.name]


@pytest.mark.parametrize("mode", ["sim", "cdl"])
def test_written_netlist_is_readable_by_all(tmp_path, mode):
    out = tmp_path / f"amp.{mode}"
    nl.write(PARAMS, mode, out)
    assert out.stat().st_mode & 0o444 == 0o444, oct(out.stat().st_mode)


def test_write_reads_the_pins_of_the_given_spec(tmp_path):
    """The pin check reads the specification path it is given, not a fixed one."""
    data = yaml.safe_load(SPEC.read_text(encoding="utf-8"))
    data["block"]["pins"] = ["INN", "INP", "OUTP", "OUTN", "VDD", "VSS"]
    other = tmp_path / "other.yaml"
    other.write_text(yaml.safe_dump(data, allow_unicode=True, sort_keys=False), encoding="utf-8")
    out = tmp_path / "amp.spice"
    with pytest.raises(NetlistError, match="other.yaml"):
        nl.write(PARAMS, "sim", out, spec_path=other)
    assert not out.exists()
    r = subprocess.run([sys.executable, "-m", "iftrip.netlist", "--spec", str(other), "--mode", "sim",
                        "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode == 1 and "other.yaml" in r.stderr, r.stderr


# --------------------------------------------------------------------------
# bad input: a clear error and no file


def variant(tmp_path, edit):
    data = yaml.safe_load(PARAMS.read_text(encoding="utf-8"))
    data = copy.deepcopy(data)
    edit(data)
    p = tmp_path / "params.yaml"
    p.write_text(yaml.safe_dump(data, sort_keys=False), encoding="utf-8")
    return p


def assert_refused(tmp_path, params_path, mode, match):
    outdir = tmp_path / "out"
    out = outdir / "amp.spice"
    with pytest.raises(NetlistError, match=match):
        nl.write(params_path, mode, out)
    assert not out.exists()
    left = list(outdir.iterdir()) if outdir.exists() else []
    assert left == [], f"files left behind: {left}"


def _set(path, value):
    def edit(d):
        node = d
        for k in path[:-1]:
            node = node[k]
        node[path[-1]] = value
    return edit


def _del(path):
    def edit(d):
        node = d
        for k in path[:-1]:
            node = node[k]
        del node[path[-1]]
    return edit


# (edit, error pattern): each one value just past a limit, on each side
OUT_OF_RANGE = {
    "W 0.14u": (_set(("mul_sw", "wn"), 0.14), r"W/ng = 0.14 um .*outside the model's range 0.15-10 um"),
    "W 0.149u": (_set(("mul_sw", "wn"), 0.149), r"W/ng = 0.149 um"),
    "W 10.01u": (_set(("drv_cur", "wp"), 10.01), r"W/ng = 10.01 um"),
    "L 10.5u": (_set(("pres", "l"), 10.5), r"L = 10.5 um is outside the model's range 0.13-10 um"),
    "L 10.01u": (_set(("mul_in", "ln"), 10.01), r"L = 10.01 um"),
    "L 0.12u": (_set(("mcswap", "l"), 0.12), r"L = 0.12 um"),
    "MIM side 1.9": (_set(("cunit",), 1.9), r"MIM side 1.9 um outside 2-40 um"),
    "MIM side 40.1": (_set(("cd",), 40.1), r"MIM side 40.1 um outside 2-40 um"),
    "MIM m 0": (_set(("nin",), 0), r"m = 0 must be at least 1"),
}


@pytest.mark.parametrize("mode", ["sim", "cdl"])
@pytest.mark.parametrize("case", sorted(OUT_OF_RANGE))
def test_out_of_range_is_refused(tmp_path, mode, case):
    edit, match = OUT_OF_RANGE[case]
    assert_refused(tmp_path, variant(tmp_path, edit), mode, match)


@pytest.mark.parametrize("edit", [_set(("mul_sw", "wn"), 0.15), _set(("pres", "l"), 10),
                                  _set(("mul_in", "ln"), 0.13), _set(("drv_cur", "wp"), 10),
                                  _set(("cunit",), 2), _set(("cd",), 40)],
                         ids=["W 0.15", "L 10", "L 0.13", "W 10", "MIM 2", "MIM 40"])
def test_limits_themselves_pass(tmp_path, edit):
    out = tmp_path / "amp.spice"
    nl.write(variant(tmp_path, edit), "sim", out)
    assert out.is_file()


@pytest.mark.parametrize("edit,match", [
    (_del(("cunit",)), "missing parameter 'cunit'"),
    (_del(("pins",)), "missing parameter 'pins'"),
    (_del(("pres",)), "a parameter is missing"),
    (_del(("mul_in", "wn")), "a parameter is missing"),
    (_del(("drv_sw", "l")), "a parameter is missing"),
    (_set(("cunit",), "eight"), "not a number"),
    (_set(("nin",), True), "not a number"),
    (_set(("mul_in", "wp"), "wide"), "bad or missing size"),
    (_set(("nin",), 2.5), "bad or missing size"),
], ids=["no cunit", "no pins", "no pres", "no mul_in.wn", "no drv_sw.l", "cunit text", "nin bool",
        "W text", "nin 2.5"])
def test_missing_or_bad_parameter_is_refused(tmp_path, edit, match):
    assert_refused(tmp_path, variant(tmp_path, edit), "sim", match)


@pytest.mark.parametrize("pins", [["INP", "INN", "OUTP", "OUTN", "VDD"],
                                  ["INN", "INP", "OUTP", "OUTN", "VDD", "VSS"]],
                         ids=["VSS dropped", "INP INN swapped"])
def test_pins_other_than_the_spec_are_refused(tmp_path, pins):
    assert_refused(tmp_path, variant(tmp_path, _set(("pins",), pins)), "sim", "pin")


@pytest.mark.parametrize("name,match", [("malformed.yaml", "cannot read the parameter file"),
                                        ("not_a_mapping.yaml", "not a mapping")])
def test_malformed_parameter_file_is_refused(tmp_path, name, match):
    assert_refused(tmp_path, CASES / name, "sim", match)


def test_missing_parameter_file_is_refused(tmp_path):
    assert_refused(tmp_path, tmp_path / "absent.yaml", "sim", "cannot read the parameter file")


def test_unknown_mode_is_refused(tmp_path, params):
    with pytest.raises(NetlistError, match="unknown netlist mode 'spectre'"):
        nl.render(params, "spectre")
    assert_refused(tmp_path, PARAMS, "spectre", "unknown netlist mode")


def test_command_line_refuses_and_writes_nothing(tmp_path):
    p = variant(tmp_path, _set(("mul_sw", "wn"), 0.14))
    out = tmp_path / "o" / "amp.spice"
    r = subprocess.run([sys.executable, "-m", "iftrip.netlist", "--params", str(p), "--mode", "sim",
                        "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode == 1
    assert "netlist: ERROR" in r.stderr and "0.14" in r.stderr
    assert not out.exists()
    assert not (tmp_path / "o").exists() or list((tmp_path / "o").iterdir()) == []


def test_an_earlier_netlist_is_not_overwritten_by_a_failed_render(tmp_path):
    out = tmp_path / "out" / "amp.spice"
    nl.write(PARAMS, "sim", out)
    before = out.read_text(encoding="utf-8")
    with pytest.raises(NetlistError):
        nl.write(variant(tmp_path, _set(("pres", "l"), 10.5)), "sim", out)
    assert out.read_text(encoding="utf-8") == before
    assert sorted(p.name for p in out.parent.iterdir()) == ["amp.spice"]


# --------------------------------------------------------------------------
# kit name and corners


def test_unknown_kit_nokit(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.kit_root("nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.prepare_run_folder(tmp_path / "run", kit="nokit")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("mos,cap,match", [
    ("xx", None, "no section mos_xx"),
    ("mos_tt", None, "no section mos_mos_tt"),
    (None, "cap_xx", "no section cap_xx"),
    (None, "typ", "no section typ"),
    ("tt", "cap_nokit", "no section cap_nokit"),
])
def test_corner_not_in_the_kit(mos, cap, match):
    with pytest.raises(KitError, match=match):
        kit.check_corner(mos=mos, cap=cap)


def test_spec_ci_corners_are_in_the_kit():
    for c in load_spec(SPEC).ci_corners():
        assert kit.check_corner(mos=c.mos, cap=c.cap) == (f"mos_{c.mos}", c.cap)


def test_bench_refuses_a_corner_not_in_the_kit_before_running(tmp_path):
    run_root = tmp_path / "runs"
    net = tmp_path / "amp.spice"
    nl.write(PARAMS, "sim", net)
    with pytest.raises(KitError, match="no section mos_xx"):
        bench.run_step(net, "schematic", Corner("bad", "xx", "cap_typ", 27.0), run_root)
    with pytest.raises(KitError, match="no section cap_nokit"):
        bench.run_step(net, "schematic", Corner("bad", "tt", "cap_nokit", 27.0), run_root)
    assert not run_root.exists() or list(run_root.iterdir()) == []
