"""Extraction gate: Magic on the clean cell passes and loads in ngspice; a device-count
difference, a lost port and every garbled input fail."""
from __future__ import annotations

import json
import math
from pathlib import Path

import pytest

from iftrip.signoff.pex import load_in_ngspice, main as pex_main, parse_pex_run, run_pex
from signoff_helpers import PINS, TOP, copy_run


def test_clean_cell_passes(pex_clean):
    r = pex_clean
    assert r.passed, r.errors
    assert r.ngspice_ok and not r.rewritten
    assert sorted(r.ports) == sorted(PINS)
    assert r.devices == r.expected_devices == {"cap_cmim": 1, "sg13_lv_nmos": 1, "sg13_lv_pmos": 1}
    assert r.n_parasitic_caps > 0 and 0 < r.total_parasitic_cap_f < 1e-12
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
