"""Fixtures of the sign-off gate tests.

The test cell (an inverter and a MIM capacitor, tests/cases/signoff) is drawn
once per session into a tmp folder by KLayout with the kit's PCells; each
tool run that several tests read is made once per session, and tests that
garble a gate's input work on a copy of that run folder. Wall times of the
tool runs are printed at the end of the session.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from signoff_helpers import CASES, PINS, TIMES, TOP, gds_add_box, timed


def _need_env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        pytest.fail(f"{name} is not set: the sign-off tests cannot run (a check that cannot run fails)")
    return v


@pytest.fixture(scope="session")
def kit_env():
    pdk_root = _need_env("PDK_ROOT")
    _need_env("PYTHON_EXE")
    for tool in ("klayout", "magic", "ngspice"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} not on PATH")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        pytest.fail(f"kit folder {kit} missing")
    return kit


@pytest.fixture(scope="session")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("signoff")


@pytest.fixture(scope="session")
def inv_gds(kit_env, work) -> Path:
    out = work / "cell" / f"{TOP}.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(kit_env / "libs.tech" / "klayout"))
    t0 = time.monotonic()
    proc = subprocess.run(["klayout", "-zz", "-r", str(CASES / "make_inv.py"), "-rd", f"out={out}"],
                          env=env, capture_output=True, text=True, timeout=300)
    TIMES["make_inv.py (klayout)"] = time.monotonic() - t0
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert out.is_file(), proc.stdout + proc.stderr
    return out


@pytest.fixture(scope="session")
def inv_cdl() -> Path:
    return CASES / f"{TOP}.cdl"


# ---- damaged copies (deliberate test damage; the product is not touched) -----

# Metal1 strip from the Y drain strap towards the A pad, stopping 0.10 um short
# of it (rule M1.b asks 0.18 um): a spacing cut between two nets.
M1_SPACING_CUT = (-0.15, 1.0, 0.58, 1.2)
# The same strip carried on to touch the A pad: a DRC-clean Metal1 short A-Y.
M1_SHORT_A_Y = (-0.25, 1.0, 0.58, 1.2)


def cdl_variant(src: Path, dst: Path, old: str, new: str) -> Path:
    text = src.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {src}"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text.replace(old, new))
    return dst


# ---- tool runs shared by several tests ----------------------------------------

@pytest.fixture(scope="session")
def drc_clean(inv_gds, work):
    from iftrip.signoff.drc import run_drc
    return timed("DRC clean cell", run_drc, inv_gds, work / "drc_clean")


@pytest.fixture(scope="session")
def drc_cut(inv_gds, work):
    from iftrip.signoff.drc import run_drc
    gds = gds_add_box(inv_gds, work / "cut" / f"{TOP}.gds", (8, 0), M1_SPACING_CUT)
    return timed("DRC Metal1 spacing cut", run_drc, gds, work / "drc_cut")


@pytest.fixture(scope="session")
def lvs_clean(inv_gds, inv_cdl, work):
    from iftrip.signoff.lvs import run_lvs
    return timed("LVS clean cell", run_lvs, inv_gds, inv_cdl, work / "lvs_clean", PINS)


@pytest.fixture(scope="session")
def lvs_wide(inv_gds, inv_cdl, work):
    """Schematic W of MN1 1 nm wider than drawn (0.5u -> 0.501u)."""
    from iftrip.signoff.lvs import run_lvs
    cdl = cdl_variant(inv_cdl, work / "cdl_wide" / f"{TOP}.cdl",
                      "MN1 Y A VSS VSS sg13_lv_nmos W=0.5u", "MN1 Y A VSS VSS sg13_lv_nmos W=0.501u")
    return timed("LVS W +1 nm", run_lvs, inv_gds, cdl, work / "lvs_wide", PINS)


@pytest.fixture(scope="session")
def lvs_swap(inv_gds, inv_cdl, work):
    """Ports A and Y swapped in the .SUBCKT line of the schematic."""
    from iftrip.signoff.lvs import run_lvs
    cdl = cdl_variant(inv_cdl, work / "cdl_swap" / f"{TOP}.cdl",
                      ".SUBCKT inv_mim A Y VDD", ".SUBCKT inv_mim Y A VDD")
    return timed("LVS ports swapped", run_lvs, inv_gds, cdl, work / "lvs_swap", PINS)


@pytest.fixture(scope="session")
def lvs_short(inv_gds, inv_cdl, work):
    from iftrip.signoff.lvs import run_lvs
    gds = gds_add_box(inv_gds, work / "short" / f"{TOP}.gds", (8, 0), M1_SHORT_A_Y)
    return timed("LVS Metal1 short A-Y", run_lvs, gds, inv_cdl, work / "lvs_short", PINS)


@pytest.fixture(scope="session")
def pex_clean(inv_gds, inv_cdl, work):
    from iftrip.signoff.pex import run_pex
    return timed("PEX clean cell (Magic + ngspice, and the reference cell)", run_pex, inv_gds, work / "pex_clean",
                 cdl=inv_cdl, declared_pins=PINS, port_voltages={"VDD": 0.5, "VSS": 0.0, "A": 0.25})


def pytest_terminal_summary(terminalreporter):
    if TIMES:
        terminalreporter.write_sep("-", "sign-off tool runs, wall time")
        for k, v in TIMES.items():
            terminalreporter.write_line(f"{v:7.1f} s  {k}")
