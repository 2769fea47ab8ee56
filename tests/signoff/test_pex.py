"""Extraction gate: Magic on the clean cell passes and loads in ngspice; a device-count
difference, a lost port and every garbled input fail. The capacitance calibration (the
reference cell against the kit's extraction table) passes on the clean run and fails on
values just outside its band, on scaled values and unit-suffix slips in the handed-on
netlist, on a slip in the gate's reader, on a damaged table, on a missing reference
netlist and with the planted fault tests/faults/pex_cap_scaled.patch."""
from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from iftrip.signoff import netlist as sig_netlist
from iftrip.signoff import pex as pexmod
from iftrip.signoff._common import SignoffError
from iftrip.signoff.pex import (CALIBRATION, EXTRACT_TECH, MAIN_TECH, REF_PINS, REF_TOL, REF_TOP, caps_in_file,
                                check_reference, check_totals, compare_sums, judge_reference, load_in_ngspice,
                                main as pex_main, parse_pex_run, read_cap_table, reference_keys, reference_sums,
                                run_pex, sum_caps)
from signoff_helpers import PINS, REPO, TOP, apply_fault_patch, copy_repo_files, copy_run


def test_clean_cell_passes(pex_clean):
    r = pex_clean
    assert r.passed, r.errors
    assert r.ngspice_ok and not r.rewritten
    assert sorted(r.ports) == sorted(PINS)
    assert r.devices == r.expected_devices == {"cap_cmim": 1, "sg13_lv_nmos": 1, "sg13_lv_pmos": 1}
    assert r.n_parasitic_caps > 0 and 0 < r.total_parasitic_cap_f < 1e-12
    assert r.ngspice_caps_checked == r.n_parasitic_caps        # every value read back from ngspice
    # driven ports read back; the inverter output (driven by A = 0.25 V) is a real number
    assert r.port_voltages["VDD"] == pytest.approx(0.5)
    assert r.port_voltages["A"] == pytest.approx(0.25)
    assert 0.0 < r.port_voltages["Y"] < 0.5 and math.isfinite(r.port_voltages["Y"])


def test_magic_port_order_is_reported(pex_clean):
    """Magic's port order is its own; callers instantiate by the returned order."""
    spice = Path(pex_clean.spice).read_text()
    line = next(ln for ln in spice.splitlines() if ln.lower().startswith(".subckt"))
    assert line.split()[2:] == pex_clean.ports


def test_device_count_differs_from_schematic_fails(pex_clean, inv_cdl, tmp_path):
    cdl = tmp_path / "extra.cdl"
    cdl.write_text(inv_cdl.read_text().replace(".ENDS", "MN2 Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u\n.ENDS"))
    r = parse_pex_run(Path(pex_clean.run_dir), pex_clean.gds, TOP, cdl=cdl, declared_pins=PINS)
    assert not r.passed and any("device count per model" in e for e in r.errors)


def test_schematic_fingers_counted(pex_clean, inv_cdl, tmp_path):
    """ng=2 in the schematic expects two extracted devices (Magic writes each finger)."""
    cdl = tmp_path / "ng2.cdl"
    cdl.write_text(inv_cdl.read_text().replace("W=0.5u L=0.13u", "W=0.5u L=0.13u ng=2"))
    r = parse_pex_run(Path(pex_clean.run_dir), pex_clean.gds, TOP, cdl=cdl)
    assert r.expected_devices["sg13_lv_nmos"] == 2
    assert any("device count per model" in e for e in r.errors)


def test_declared_pin_not_a_port_fails(pex_clean):
    r = parse_pex_run(Path(pex_clean.run_dir), pex_clean.gds, TOP, declared_pins=PINS + ["EXTRA"])
    assert any("differ from the declared pins" in e for e in r.errors)


# ---- garbled inputs: each must fail -----------------------------------------

@pytest.fixture
def magic_copy(pex_clean, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    copy_run(Path(pex_clean.run_dir) / "magic", run / "magic")
    return run, Path(pex_clean.gds)


def _spice(run):
    return run / "magic" / f"{TOP}_pex.spice"


def _reparse(run, gds, cdl=None):
    return parse_pex_run(run, gds, TOP, cdl=cdl, declared_pins=PINS)


def test_reparse_of_clean_copy_has_no_error(magic_copy, inv_cdl):
    run, gds = magic_copy
    r = _reparse(run, gds, inv_cdl)
    assert r.errors == []
    assert not r.passed  # passing needs the ngspice load as well
    r = load_in_ngspice(r, port_voltages={"VDD": 0.5})
    assert r.passed, r.errors


def test_missing_netlist_fails(magic_copy):
    run, gds = magic_copy
    _spice(run).unlink()
    assert any("missing" in e for e in _reparse(run, gds).errors)


def test_unparsable_line_fails(magic_copy):
    run, gds = magic_copy
    p = _spice(run)
    p.write_text(p.read_text().replace(".ends", "K1 L1 L2 0.5\n.ends"))
    assert any("unsupported element" in e for e in _reparse(run, gds).errors)


def test_bad_value_fails(magic_copy):
    run, gds = magic_copy
    p = _spice(run)
    t = p.read_text()
    first_c = next(ln for ln in t.splitlines() if ln.startswith("C0 "))
    p.write_text(t.replace(first_c, first_c.rsplit(" ", 1)[0] + " 0.1xf"))
    assert _reparse(run, gds).errors


def test_empty_netlist_fails(magic_copy):
    run, gds = magic_copy
    _spice(run).write_text(f".subckt {TOP} A Y VSS VDD CB CT\n.ends\n")
    assert any("holds no device" in e for e in _reparse(run, gds).errors)


def test_truncated_netlist_fails(magic_copy):
    run, gds = magic_copy
    p = _spice(run)
    t = p.read_text()
    p.write_text(t[: t.index(".ends")])
    assert any("no .ENDS" in e for e in _reparse(run, gds).errors)


def test_lost_port_fails(magic_copy):
    run, gds = magic_copy
    p = _spice(run)
    t = p.read_text()
    sub = next(ln for ln in t.splitlines() if ln.startswith(".subckt"))
    p.write_text(t.replace(sub, sub.rsplit(" ", 1)[0]))
    assert any("differ from the declared pins" in e for e in _reparse(run, gds).errors)


def test_magic_log_without_finish_line_fails(magic_copy):
    run, gds = magic_copy
    p = run / "magic" / "iftrip_magic.out"
    p.write_text(p.read_text().replace("exttospice finished.", ""))
    assert any("exttospice finished" in e for e in _reparse(run, gds).errors)


def test_magic_nonzero_exit_fails(magic_copy):
    run, gds = magic_copy
    p = run / "magic" / "iftrip_magic.json"
    rec = json.loads(p.read_text())
    rec["exit_code"] = 1
    p.write_text(json.dumps(rec))
    assert any("exit code" in e for e in _reparse(run, gds).errors)


def test_missing_magic_record_fails(magic_copy):
    run, gds = magic_copy
    (run / "magic" / "iftrip_magic.json").unlink()
    assert _reparse(run, gds).errors


def test_ngspice_rejecting_a_model_fails(magic_copy, tmp_path, inv_cdl):
    run, gds = magic_copy
    p = _spice(run)
    p.write_text(p.read_text().replace(" sg13_lv_pmos ", " sg13_lv_pmosx "))
    cdl = tmp_path / "x.cdl"   # the schematic renamed alike, so that only ngspice objects
    cdl.write_text(inv_cdl.read_text().replace(" sg13_lv_pmos ", " sg13_lv_pmosx "))
    r = _reparse(run, gds, cdl)
    assert r.errors == []   # the reader does not know models; ngspice must refuse it
    r = load_in_ngspice(r, port_voltages={"VDD": 0.5})
    assert not r.passed and not r.ngspice_ok


def test_port_voltage_for_unknown_port_fails(magic_copy, inv_cdl):
    run, gds = magic_copy
    r = load_in_ngspice(_reparse(run, gds, inv_cdl), port_voltages={"NOPE": 0.5})
    assert not r.passed and any("NOPE" in e for e in r.errors)


# ---- the gate cannot run: fails -----------------------------------------------

def test_unknown_top_cell_fails(inv_gds, inv_cdl, tmp_path):
    """Magic exits 0 when it finds nothing to extract; the gate must fail."""
    r = run_pex(inv_gds, tmp_path / "run", inv_cdl, topcell="nocell")
    assert not r.passed and r.errors


def test_unknown_kit_fails(inv_gds, inv_cdl, tmp_path):
    r = run_pex(inv_gds, tmp_path / "run", inv_cdl, kit="nokit")
    assert not r.passed and any("nokit" in e for e in r.errors)


def test_missing_magic_fails(inv_gds, inv_cdl, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    r = run_pex(inv_gds, tmp_path / "run", inv_cdl, topcell=TOP)
    assert not r.passed and any("magic" in e for e in r.errors)


def test_cli(inv_gds, inv_cdl, tmp_path):
    assert pex_main([str(inv_gds), str(tmp_path / "ok"), "--cdl", str(inv_cdl),
                     "--pins", ",".join(PINS), "--v", "VDD=0.5", "--v", "VSS=0"]) == 0
    assert pex_main([str(tmp_path / "none.gds"), str(tmp_path / "bad"), "--cdl", str(inv_cdl),
                     "--topcell", TOP]) == 1


def test_missing_schematic_fails(inv_gds, tmp_path):
    r = run_pex(inv_gds, tmp_path / "run", tmp_path / "none.cdl")
    assert not r.passed and any("schematic" in e for e in r.errors)


def test_load_without_schematic_fails(magic_copy):
    run, gds = magic_copy
    r = load_in_ngspice(_reparse(run, gds), port_voltages={"VDD": 0.5})
    assert not r.passed and any("no schematic" in e for e in r.errors)



# ---- capacitance calibration: the reference cell against the kit's table -------------

KIT_MAGIC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "magic"
# The closed forms that c-pex-known-cap states for its plates (the same Metal1/Metal2 pair,
# 100 x 100 um): 67.225 aF/um^2 x 10,000 um^2; 35.015 aF/um^2 x 10,000 um^2 + 39.585 aF/um x 400 um.
CASE_A_B_F = 672.25e-15
CASE_A_OTHER_F = 365.984e-15


def test_reference_cell_matches_the_table(pex_clean):
    ref = pex_clean.reference
    assert ref is not None and ref["passed"], ref and ref["errors"]
    for row in ref["sums"]:
        print(f"{row['name']}: expected {row['expected_f'] * 1e15:.5g} fF, in the handed-on netlist "
              f"{row['found_f'] * 1e15:.5g} fF, as the gate reads it {row['found_gate_f'] * 1e15:.5g} fF")
        assert row["ok"]
        for got in (row["found_f"], row["found_gate_f"]):
            assert abs(got - row["expected_f"]) <= REF_TOL * row["expected_f"], row
    names = [row["name"] for row in ref["sums"]]
    assert names == ["A-B", "A-other", "B-other", "C-D", "C-other", "D-other", "E-other", "F-other"]
    # the table reading gives the case's closed forms for the pair the case draws
    sums = {row["name"]: row["expected_f"] for row in ref["sums"]}
    assert sums["A-B"] == pytest.approx(CASE_A_B_F, rel=1e-9)
    assert sums["A-other"] == pytest.approx(CASE_A_OTHER_F, rel=1e-9)
    # the reference went through the block's port rewrite (its drain N demoted) and ngspice
    assert ref["rewritten"] and ref["demoted_ports"] == ["N"]
    assert ref["devices"] == {"cap_cmim": 1, "sg13_lv_nmos": 1}
    assert ref["ngspice_caps_checked"] > 0
    assert Path(ref["spice"]).is_file() and Path(ref["run_dir"]).parent == Path(pex_clean.run_dir)
    print(f"reference cell: {ref['seconds']} s")


def test_clean_cell_mim_bottom_plate_matches_the_table(pex_clean):
    """An independent figure on the block's own netlist: the MIM's bottom plate CB (Metal5,
    8.1 um + 2 x 0.6 um enclosure = 9.3 um square; nothing under it) to the substrate is the
    table's Metal5 area and perimeter terms, within the calibration's band (the inverter
    within the side halo shields a little of the fringe)."""
    table = read_cap_table(KIT_MAGIC, [("defaultareacap", "allm5", "metal5"), ("defaultperimeter", "allm5", "metal5")])
    side = 8.1 + 2 * 0.6
    want = (table[("defaultareacap", "allm5", "metal5")] * side ** 2
            + table[("defaultperimeter", "allm5", "metal5")] * 4 * side) * 1e-18
    got = sum_caps(caps_in_file(pex_clean.spice, TOP), {"nets": ["CB", "VSS"]})
    print(f"CB-VSS: {got * 1e15:.5g} fF, table {want * 1e15:.5g} fF")
    assert abs(got - want) <= REF_TOL * want


# -- the comparison itself: planted values -------------------------------------

@pytest.mark.parametrize("factor, ok", [(1.0501, False), (0.9499, False), (1.0499, True), (0.9501, True),
                                        (1.0, True)])
def test_compare_sums_band(factor, ok):
    want = {"A-B": 672.25e-15}
    errs = compare_sums(want, {"A-B": want["A-B"] * factor})
    assert (errs == []) is ok, errs
    if not ok:
        assert errs[0].startswith(f"{CALIBRATION}: A-B:")


@pytest.mark.parametrize("bad", ["A-B", "A-other"])
def test_compare_sums_each_sum_fails_alone(bad):
    want = {"A-B": CASE_A_B_F, "A-other": CASE_A_OTHER_F}
    found = dict(want)
    found[bad] *= 1.06
    errs = compare_sums(want, found)
    assert len(errs) == 1 and errs[0].startswith(f"{CALIBRATION}: {bad}:"), errs


@pytest.mark.parametrize("found", [{}, {"A-B": None}, {"A-B": float("nan")}, {"A-B": 0.0}])
def test_compare_sums_without_a_value_fails(found):
    assert compare_sums({"A-B": CASE_A_B_F}, found)


def test_compare_sums_without_an_expected_value_fails():
    assert compare_sums({"A-B": None}, {"A-B": CASE_A_B_F})
    assert compare_sums({"A-B": 0.0}, {"A-B": 0.0})


# -- the kit's table: read at run time; a damaged one fails ----------------------

def _kit_copy(tmp_path) -> Path:
    d = tmp_path / "magic"
    d.mkdir()
    for name in (MAIN_TECH, EXTRACT_TECH):
        shutil.copy(KIT_MAGIC / name, d / name)
    return d


def _nominal_line(text: str, key) -> str:
    """The line of ``key`` in the nominal (variant ()) section: the first one in the file."""
    return next(ln for ln in text.splitlines() if tuple(ln.split("#")[0].split()[:-1]) == tuple(key))


def test_table_reads_the_nominal_style(tmp_path):
    table = read_cap_table(_kit_copy(tmp_path), reference_keys())
    assert table[("defaultoverlap", "allm2", "metal2", "allm1", "metal1")] == 67.225
    assert table[("defaultareacap", "allm1", "metal1")] == 35.015
    assert table[("defaultperimeter", "allm1", "metal1")] == 39.585
    assert len(table) == len(reference_keys()) == 7


@pytest.mark.parametrize("key", reference_keys(), ids=lambda k: "_".join(k))
def test_table_entry_removed_fails(tmp_path, key):
    d = _kit_copy(tmp_path)
    p = d / EXTRACT_TECH
    t = p.read_text()
    p.write_text(t.replace(_nominal_line(t, key) + "\n", "", 1))
    with pytest.raises(SignoffError, match="missing"):
        read_cap_table(d, reference_keys())


@pytest.mark.parametrize("value", ["67.2x25", "0", "-67.225", "nan", "inf", ""])
def test_table_entry_garbled_fails(tmp_path, value):
    d = _kit_copy(tmp_path)
    p = d / EXTRACT_TECH
    t = p.read_text()
    key = ("defaultoverlap", "allm2", "metal2", "allm1", "metal1")
    line = _nominal_line(t, key)
    p.write_text(t.replace(line, line.rsplit(None, 1)[0] + (" " + value if value else ""), 1))
    with pytest.raises(SignoffError):
        read_cap_table(d, reference_keys())


def test_table_entry_given_twice_fails(tmp_path):
    d = _kit_copy(tmp_path)
    p = d / EXTRACT_TECH
    t = p.read_text()
    line = _nominal_line(t, ("defaultareacap", "allm1", "metal1"))
    p.write_text(t.replace(line, line + "\n" + line.replace("35.015", "3.5015"), 1))
    with pytest.raises(SignoffError, match="given 2 times"):
        read_cap_table(d, reference_keys())


def test_table_in_other_units_fails(tmp_path):
    d = _kit_copy(tmp_path)
    p = d / EXTRACT_TECH
    t = p.read_text()
    assert t.count(" units\tmicrons") + t.count(" units microns") >= 1
    p.write_text(t.replace(" units\tmicrons", " units\tlambda").replace(" units microns", " units lambda"))
    with pytest.raises(SignoffError, match="not microns"):
        read_cap_table(d, reference_keys())


def test_table_not_included_by_the_main_tech_fails(tmp_path):
    d = _kit_copy(tmp_path)
    p = d / MAIN_TECH
    p.write_text(p.read_text().replace("include ihp-sg13g2-extract", "include other-extract"))
    with pytest.raises(SignoffError, match="does not include"):
        read_cap_table(d, reference_keys())


def test_table_file_missing_fails(tmp_path):
    d = _kit_copy(tmp_path)
    (d / EXTRACT_TECH).unlink()
    with pytest.raises(SignoffError, match="unreadable"):
        read_cap_table(d, reference_keys())


def _fake_kit(tmp_path, edit) -> Path:
    """A PDK_ROOT whose ihp-sg13g2 links to the real kit except libs.tech/magic, which is a
    copy passed through ``edit(magic_dir)``."""
    real = KIT_MAGIC.parents[1]
    root = tmp_path / "pdk"
    kit = root / "ihp-sg13g2"
    (kit / "libs.tech").mkdir(parents=True)
    for e in real.iterdir():
        if e.name != "libs.tech":
            (kit / e.name).symlink_to(e)
    for e in (real / "libs.tech").iterdir():
        if e.name != "magic":
            (kit / "libs.tech" / e.name).symlink_to(e)
    magic = kit / "libs.tech" / "magic"
    shutil.copytree(real / "libs.tech" / "magic", magic)
    edit(magic)
    return root


def test_gate_calibration_fails_on_a_damaged_table(tmp_path, monkeypatch, kit_env):
    def drop_overlap(magic):
        p = magic / EXTRACT_TECH
        t = p.read_text()
        p.write_text(t.replace(_nominal_line(t, ("defaultoverlap", "allm2", "metal2", "allm1", "metal1")) + "\n",
                               "", 1))
    monkeypatch.setenv("PDK_ROOT", str(_fake_kit(tmp_path, drop_overlap)))
    info = check_reference(tmp_path / "ref")
    assert not info["passed"]
    assert any(e.startswith(CALIBRATION) and "defaultoverlap allm2 metal2 allm1 metal1' missing" in e
               for e in info["errors"]), info["errors"]


def test_gate_calibration_that_cannot_draw_fails(tmp_path, monkeypatch, kit_env):
    def broken(*_a, **_k):
        raise RuntimeError("no PCell library")
    monkeypatch.setattr(pexmod, "draw_reference", broken)
    info = check_reference(tmp_path / "ref")
    assert not info["passed"] and any("could not run" in e for e in info["errors"]), info["errors"]


def test_gate_refuses_a_used_run_folder_without_writing_into_it(inv_gds, inv_cdl, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "old.txt").write_text("stale")
    r = run_pex(inv_gds, run, inv_cdl, declared_pins=PINS)
    assert not r.passed and any(CALIBRATION in e and "not new" in e for e in r.errors), r.errors
    assert sorted(p.name for p in run.iterdir()) == ["old.txt"]


# -- the handed-on reference netlist: slips between Magic and the netlist ----------

@pytest.fixture
def ref_copy(pex_clean, tmp_path):
    """A copy of the clean run's reference extraction, Magic's own netlist put back in place
    of the handed-on one (as it stands after Magic, before the gate reads it)."""
    src = Path(pex_clean.reference["run_dir"])
    run = tmp_path / "ref"
    run.mkdir()
    copy_run(src / "pex" / "magic", run / "magic")
    magic_out = run / "magic" / f"{REF_TOP}_pex_magic.spice"
    assert magic_out.is_file()          # the port rewrite ran on the reference cell
    shutil.copy(magic_out, run / "magic" / f"{REF_TOP}_pex.spice")
    (run / "magic" / f"{REF_TOP}_pex_magic.spice").unlink()
    return run, src / "cell"


def _table():
    return read_cap_table(KIT_MAGIC, reference_keys())


def _reread(run, cell):
    """The gate's reading of a reference run folder (with its port rewrite) and the judgement."""
    r = parse_pex_run(run, cell / f"{REF_TOP}.gds", REF_TOP, cdl=cell / f"{REF_TOP}.cdl", declared_pins=REF_PINS)
    rows, errs = judge_reference(r.spice, REF_TOP, reference_sums(_table()))
    return r, rows, errs


def _slip(path: Path, fn) -> None:
    """Apply ``fn`` to the value of every parasitic capacitance line of ``path``."""
    out = []
    for ln in path.read_text().splitlines():
        f = ln.split()
        if len(f) == 4 and f[0][:1] in "Cc":
            ln = " ".join(f[:3] + [fn(f[3])])
        out.append(ln)
    path.write_text("\n".join(out) + "\n")


def _scaled(k):
    def fn(v):
        num, suf = (v[:-1], v[-1]) if v[-1].isalpha() else (v, "")
        return f"{float(num) * k:g}{suf}"
    return fn


SLIPS = {
    "x0.1": _scaled(0.1), "x10": _scaled(10), "x0.5": _scaled(0.5), "x2": _scaled(2),
    "x0.9": _scaled(0.9), "x1.1": _scaled(1.1),
    "suffix_f_to_a_p_to_f": lambda v: v[:-1] + {"f": "a", "p": "f"}.get(v[-1], v[-1]),
    "suffix_p_to_f": lambda v: v[:-1] + "f" if v.endswith("p") else v,
    "suffix_f_to_p": lambda v: v[:-1] + "p" if v.endswith("f") else v,
    "suffix_dropped": lambda v: v[:-1] if v[-1].isalpha() else v,
}


def test_reference_reread_without_slip_passes(ref_copy):
    r, rows, errs = _reread(*ref_copy)
    assert r.errors == [] and errs == [] and all(row["ok"] for row in rows)
    assert r.rewritten and r.demoted_ports == ["N"]


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_reference_slip_fails(ref_copy, slip):
    run, cell = ref_copy
    _slip(run / "magic" / f"{REF_TOP}_pex.spice", SLIPS[slip])
    r, rows, errs = _reread(run, cell)
    assert errs and all(e.startswith(CALIBRATION) for e in errs), errs
    assert any("in the handed-on netlist" in e for e in errs) and any("as the gate reads" in e for e in errs)
    assert not all(row["ok"] for row in rows)


def test_reference_slip_in_the_port_rewrite_fails(ref_copy, monkeypatch):
    """A slip in the rewrite that makes the handed-on netlist (which the reference takes,
    as the block does) shows in the reference's sums."""
    run, cell = ref_copy
    orig = pexmod._demote_internal_labels

    def slipped(spice, *a, **k):
        orig(spice, *a, **k)
        _slip(spice, _scaled(0.5))
    monkeypatch.setattr(pexmod, "_demote_internal_labels", slipped)
    _r, _rows, errs = _reread(run, cell)
    assert errs and all(e.startswith(CALIBRATION) for e in errs), errs


def test_reference_slip_in_the_gate_reader_fails(ref_copy, monkeypatch):
    """The gate's reader taking 'f' as 1e-14: the file is right, the gate's reading is
    not; the calibration and the ngspice read-back both fail."""
    run, cell = ref_copy
    monkeypatch.setitem(sig_netlist._SUFFIX, "f", 1e-14)
    r, rows, errs = _reread(run, cell)
    assert errs and all("as the gate reads" in e for e in errs), errs
    r = load_in_ngspice(r)
    assert not r.passed and any("ngspice reads" in e for e in r.errors), r.errors


def test_missing_reference_netlist_fails(ref_copy):
    run, cell = ref_copy
    (run / "magic" / f"{REF_TOP}_pex.spice").unlink()
    r = parse_pex_run(run, cell / f"{REF_TOP}.gds", REF_TOP, cdl=cell / f"{REF_TOP}.cdl", declared_pins=REF_PINS)
    assert r.errors and not r.spice
    with pytest.raises(SignoffError):
        judge_reference(r.spice, REF_TOP, reference_sums(_table()))
    with pytest.raises(SignoffError):
        judge_reference(run / "magic" / f"{REF_TOP}_pex.spice", REF_TOP, reference_sums(_table()))


def test_reference_netlist_without_its_subckt_fails(ref_copy):
    run, _cell = ref_copy
    p = run / "magic" / f"{REF_TOP}_pex.spice"
    p.write_text(p.read_text().replace(f".subckt {REF_TOP}", ".subckt other"))
    with pytest.raises(SignoffError, match="0 .subckt"):
        caps_in_file(p, REF_TOP)


def test_unreadable_capacitor_line_fails_the_file_reader(ref_copy):
    run, _cell = ref_copy
    p = run / "magic" / f"{REF_TOP}_pex.spice"
    _slip(p, lambda v: v + "F")         # 0.67225pF: not a SPICE value this reader takes
    with pytest.raises(SignoffError, match="cannot read the capacitor"):
        caps_in_file(p, REF_TOP)


def test_result_total_differing_from_the_netlist_fails(magic_copy, inv_cdl):
    run, gds = magic_copy
    r = parse_pex_run(run, gds, TOP, cdl=inv_cdl, declared_pins=PINS)
    assert check_totals(r) == []
    r.total_parasitic_cap_f *= 0.1
    assert any("total" in e for e in check_totals(r))
    r.n_parasitic_caps += 1
    assert len(check_totals(r)) == 2


# -- the planted fault: tests/faults/pex_cap_scaled.patch on a copy ------------------

def test_pex_cap_scaled_fault_fails_the_gate(inv_gds, inv_cdl, pex_clean, tmp_path):
    """Every parasitic capacitance value multiplied by 0.1 after Magic writes and before
    the gate reads: the gate run from the patched copy must fail with its calibration
    message, and the block's handed-on values must be the tenth the patch says."""
    copy = copy_repo_files(tmp_path / "repo")
    apply_fault_patch(copy, REPO / "tests" / "faults" / "pex_cap_scaled.patch")
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    env["PDK"] = "ihp-sg13g2"
    run = tmp_path / "run"
    r = subprocess.run([sys.executable, "-m", "iftrip.signoff.pex", str(inv_gds), str(run), "--cdl", str(inv_cdl),
                        "--pins", ",".join(PINS), "--v", "VDD=0.5", "--v", "VSS=0", "--v", "A=0.25"],
                       cwd=copy, env=env, capture_output=True, text=True, timeout=300)
    assert r.returncode == 1, r.stdout[-3000:] + r.stderr[-3000:]
    res = json.loads(r.stdout)
    assert res["passed"] is False
    cal = [e for e in res["errors"] if e.startswith(f"{CALIBRATION}: ")]
    assert cal and any("A-B" in e and "found/expected 0.1" in e for e in cal), res["errors"]
    assert res["total_parasitic_cap_f"] == pytest.approx(0.1 * pex_clean.total_parasitic_cap_f, rel=1e-3)
    print(f"pex_cap_scaled: {len(cal)} calibration errors; first: {cal[0]}")
