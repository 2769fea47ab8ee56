"""Kit input checks: unknown kit, missing PDK_ROOT, corners, device sizes, run folders.

These tests read the kit under $PDK_ROOT; a missing kit or ngspice is a
failure, not a skip.
"""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iftrip import kit  # noqa: E402
from iftrip.kit import KitError  # noqa: E402
from iftrip.spec import load_spec  # noqa: E402


@pytest.fixture(scope="module")
def root():
    return kit.kit_root()


# --------------------------------------------------------------------------
# kit name and PDK_ROOT


def test_unknown_kit_name():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.kit_root("nokit")


def test_pdk_root_missing():
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root(env={})
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root(env={"PDK_ROOT": ""})


def test_pdk_root_without_the_kit(tmp_path):
    with pytest.raises(KitError, match="not a folder"):
        kit.kit_root(env={"PDK_ROOT": str(tmp_path)})


def test_kit_present(root):
    assert root.name == "ihp-sg13g2"
    assert (kit.models_dir(root) / "cornerMOSlv.lib").is_file()


# --------------------------------------------------------------------------
# corner sections


def test_sections_of_the_kit(root):
    mos = kit.lib_sections(kit.models_dir(root) / "cornerMOSlv.lib")
    cap = kit.lib_sections(kit.models_dir(root) / "cornerCAP.lib")
    assert mos == {f"mos_{c}" for c in ("tt", "ss", "ff", "sf", "fs")} | \
        {f"mos_{c}_mismatch" for c in ("tt", "ss", "ff", "sf", "fs")} | {"mos_tt_stat"}
    assert cap == {"cap_typ", "cap_bcs", "cap_wcs", "cap_typ_mismatch", "cap_bcs_mismatch",
                   "cap_wcs_mismatch", "cap_typ_stat"}


def test_every_spec_corner_is_in_the_kit(root):
    spec = load_spec(ROOT / "spec" / "amplifier.yaml")
    for c in spec.full_corners() + spec.ci_corners():
        assert kit.check_corner(c.mos, c.cap, root=root) == (f"mos_{c.mos}", c.cap)
    for mc in (spec.mc_ci, spec.mc_full):
        assert kit.check_corner(mc.mos, mc.cap, mismatch=True, root=root) == (
            f"mos_{mc.mos}_mismatch", f"{mc.cap}_mismatch")


@pytest.mark.parametrize("mos,cap,mismatch,match", [
    ("xx", None, False, "MOS corner 'xx': no section mos_xx"),
    ("typical", None, False, "no section mos_typical"),
    ("mos_tt", None, False, "no section mos_mos_tt"),
    (None, "cap_xyz", False, "CAP corner 'cap_xyz': no section cap_xyz"),
    (None, "typ", False, "no section typ"),
    ("sf", None, True, None),      # present: mos_sf_mismatch
    (None, "cap_bcs", True, None),
    ("tt_stat", None, True, "no section mos_tt_stat_mismatch"),
])
def test_corner_checks(root, mos, cap, mismatch, match):
    if match is None:
        kit.check_corner(mos, cap, mismatch=mismatch, root=root)
    else:
        with pytest.raises(KitError, match=match):
            kit.check_corner(mos, cap, mismatch=mismatch, root=root)


def _fake_kit(tmp_path, mos_lib: str | None = None, cap_lib: str | None = None,
              spiceinit: str | None = None) -> Path:
    r = tmp_path / "fakepdk" / "ihp-sg13g2"
    m = r / "libs.tech" / "ngspice" / "models"
    m.mkdir(parents=True)
    if mos_lib is not None:
        (m / "cornerMOSlv.lib").write_text(mos_lib)
    if cap_lib is not None:
        (m / "cornerCAP.lib").write_text(cap_lib)
    if spiceinit is not None:
        (r / "libs.tech" / "ngspice" / ".spiceinit").write_text(spiceinit)
    return r


@pytest.mark.parametrize("body,match", [
    (".LIB mos_tt\n.param a=1\n", "not closed"),
    (".LIB mos_tt\n.LIB mos_ss\n.ENDL mos_ss\n.ENDL mos_tt\n", "opens inside"),
    (".ENDL mos_tt\n", "without .LIB"),
    (".LIB mos_tt\n.ENDL mos_ss\n", "closes mos_tt"),
    ("* nothing here\n", "no .LIB sections"),
])
def test_garbled_corner_library(tmp_path, body, match):
    r = _fake_kit(tmp_path, mos_lib=body)
    with pytest.raises(KitError, match=match):
        kit.lib_sections(kit.models_dir(r) / "cornerMOSlv.lib")


def test_missing_corner_library(tmp_path):
    r = _fake_kit(tmp_path)
    with pytest.raises(KitError, match="cannot read corner library"):
        kit.check_corner("tt", root=r)


# --------------------------------------------------------------------------
# device sizes


def test_model_range_from_the_kit(root):
    rng = kit.model_range(root)
    assert round(rng["l"][0] * 1e9) == 130 and round(rng["l"][1] * 1e9) == 10000
    assert round(rng["w"][0] * 1e9) == 150 and round(rng["w"][1] * 1e9) == 10000


def test_model_range_is_read_not_assumed(tmp_path):
    r = _fake_kit(tmp_path, mos_lib="* Valid range for model:                L = (0.2 - 5)um\n"
                                     "*                                       W = (0.3 - 8)um\n")
    rng = kit.model_range(r)
    assert round(rng["l"][0] * 1e9) == 200 and round(rng["w"][1] * 1e9) == 8000
    with pytest.raises(KitError, match="outside"):
        kit.check_device_size("sg13_lv_nmos", "0.25u", "0.19u", root=r)


def test_model_range_missing(tmp_path):
    r = _fake_kit(tmp_path, mos_lib=".LIB mos_tt\n.ENDL mos_tt\n")
    with pytest.raises(KitError, match="Valid range for model"):
        kit.model_range(r)


SIZES = [
    # model, W, L, ng, ok
    ("sg13_lv_nmos", "0.15u", "0.13u", 1, True),
    ("sg13_lv_nmos", "0.149u", "0.13u", 1, False),
    ("sg13_lv_nmos", "0.15u", "0.129u", 1, False),
    ("sg13_lv_pmos", "10u", "10u", 1, True),
    ("sg13_lv_pmos", "10.001u", "1u", 1, False),
    ("sg13_lv_pmos", "1u", "10.001u", 1, False),
    ("sg13_lv_nmos", "0.3u", "0.13u", 2, True),
    ("sg13_lv_nmos", "0.29u", "0.13u", 2, False),
    ("sg13_lv_nmos", "20u", "1u", 2, True),
    ("sg13_lv_nmos", "20.01u", "1u", 2, False),
    ("sg13_lv_nmos", 0.5e-6, 0.13e-6, 1, True),
    ("sg13_lv_nmos", "0.5um", "0.13um", 1, True),
    ("sg13_lv_nmos", "500n", "130n", 1, True),
]


@pytest.mark.parametrize("model,w,l,ng,ok", SIZES, ids=[f"{s[0]}-{s[1]}-{s[2]}-ng{s[3]}" for s in SIZES])
def test_device_size(root, model, w, l, ng, ok):
    if ok:
        kit.check_device_size(model, w, l, ng=ng, root=root)
    else:
        with pytest.raises(KitError, match="outside the model's range"):
            kit.check_device_size(model, w, l, ng=ng, root=root)


@pytest.mark.parametrize("model,w,l,ng,match", [
    ("sg13_hv_nmos", "1u", "1u", 1, "is not one of"),
    ("nfet", "1u", "1u", 1, "is not one of"),
    ("sg13_lv_nmos", "1x", "1u", 1, "cannot read the number"),
    ("sg13_lv_nmos", "1u", None, 1, "not a size"),
    ("sg13_lv_nmos", "1u", "1u", 0, "ng must be a positive integer"),
    ("sg13_lv_nmos", True, "1u", 1, "not a size"),
])
def test_device_size_bad_input(root, model, w, l, ng, match):
    with pytest.raises(KitError, match=match):
        kit.check_device_size(model, w, l, ng=ng, root=root)


def test_parse_spice_number():
    assert kit.parse_spice_number("0.5u") == pytest.approx(0.5e-6)
    assert kit.parse_spice_number("10e-6") == pytest.approx(10e-6)
    assert kit.parse_spice_number("1meg") == pytest.approx(1e6)
    assert kit.parse_spice_number("2m") == pytest.approx(2e-3)
    assert kit.parse_spice_number("0.13um") == pytest.approx(0.13e-6)


# --------------------------------------------------------------------------
# run folders


def test_prepare_run_folder(root, tmp_path):
    dest = tmp_path / "run1"
    env = kit.prepare_run_folder(dest, env={"PDK": "nokit", "PDK_ROOT": str(root.parent),
                                            "PATH": os.environ.get("PATH", "")})
    assert env["PDK"] == "ihp-sg13g2"
    assert env["PDK_ROOT"] == str(root.parent)
    body = (dest / ".spiceinit").read_text()
    kit_body = (root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    assert body.startswith(kit_body)
    assert body.rstrip().splitlines()[-1] == "set num_threads=1"
    assert sorted(os.listdir(dest)) == [".spiceinit"]


def test_prepare_run_folder_refuses_unknown_kit_and_writes_nothing(root, tmp_path):
    dest = tmp_path / "run"
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.prepare_run_folder(dest, kit="nokit")
    assert not dest.exists()
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.prepare_run_folder(dest, root=root, kit="nokit")
    assert not dest.exists()


def test_prepare_run_folder_without_pdk_root_writes_nothing(tmp_path):
    dest = tmp_path / "run"
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.prepare_run_folder(dest, env={})
    assert not dest.exists()


def test_prepare_run_folder_without_kit_spiceinit(tmp_path):
    r = _fake_kit(tmp_path, mos_lib=".LIB mos_tt\n.ENDL mos_tt\n")
    dest = tmp_path / "run"
    with pytest.raises(KitError, match="no ngspice .spiceinit"):
        kit.prepare_run_folder(dest, root=r)
    assert not dest.exists()


def test_prepare_run_folder_cleans_up_on_failure(tmp_path, monkeypatch):
    r = _fake_kit(tmp_path, spiceinit="* init\n")
    dest = tmp_path / "run"

    def boom(*a, **k):
        raise OSError("disk full (simulated)")
    monkeypatch.setattr(kit.os, "replace", boom)
    with pytest.raises(OSError):
        kit.prepare_run_folder(dest, root=r)
    assert not dest.exists()
    # an existing folder is kept, and holds no partial file
    dest.mkdir()
    (dest / "keep.txt").write_text("x")
    with pytest.raises(OSError):
        kit.prepare_run_folder(dest, root=r)
    assert sorted(os.listdir(dest)) == ["keep.txt"]


INV_DECK = """* inverter with input tied to output: its trip point
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 0.5
XMN out out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP out out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.control
op
print v(out)
.endc
.end
"""


def test_ngspice_runs_in_a_prepared_folder(root, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH"
    dest = tmp_path / "run"
    env = kit.prepare_run_folder(dest, root=root)
    (dest / "inv.cir").write_text(INV_DECK)
    p = subprocess.run([ngspice, "-b", "inv.cir"], cwd=dest, env=env, capture_output=True,
                       text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    vals = [ln.split("=")[1] for ln in out.splitlines() if ln.strip().startswith("v(out) =")]
    assert len(vals) == 1, out
    v = float(vals[0])
    # Toolchain notes, "ngspice with the kit's models": 232-312 mV over corners and temperatures
    assert 0.2 < v < 0.35, v
