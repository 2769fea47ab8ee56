"""The voltage-limited PSP 103 build (iftrip/models.py) against the kit's own build.

The limited build is a numerical aid: it is valid only where it reproduces the
kit build on runs the kit build completes (Toolchain notes, section "Long
transients of a self-oscillating gate-level circuit"). Compared here, at the
specification's CI corners:

- operating points: drain currents of n- and p-devices of the design's sizes
  at several biases, and the trip point of the Muller input pair: the two
  builds agree within 1e-4 relative (1e-15 A absolute floor) and 0.1 mV;
- a DC sweep of an inverter's transfer curve: within 0.1 mV at every point;
- a short transient of a five-stage inverter ring: period within 1 %.

The tolerances are stated here and are not eased to make a run pass. The
build is reused only when it is newer than every one of its inputs (checked on
files with set times, the inputs in both orders). The
tighter comparison of a whole bench (production settings on this build
against tight settings on the kit build) is in tests/test_bench_settings.py.
"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from iftrip import kit, models
from iftrip.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
CORNERS = load_spec(ROOT / "spec" / "amplifier.yaml").ci_corners()
REL_TOL, ABS_TOL = 1e-4, 1e-15
V_TOL = 1e-4
PERIOD_TOL = 0.01

SIZES = [("n", 0.3, 8), ("p", 1.2, 8), ("n", 0.15, 0.13), ("p", 0.3, 0.13), ("n", 1.05, 4), ("p", 4.2, 4),
         ("p", 0.15, 10)]
BIASES = [(0.18, 0.25), (0.25, 0.05), (0.5, 0.25), (0.1, 0.4)]   # (|Vgs|, |Vds|)


def deck_op(corner):
    lines = ["* op comparison", f".lib cornerMOSlv.lib mos_{corner.mos}", f".temp {corner.temp_c}",
             "VDD VDD 0 0.5"]
    k = 0
    for t, w, l in SIZES:
        for vg, vd in BIASES:
            if t == "n":
                lines += [f"VG{k} G{k} 0 {vg}", f"VD{k} D{k} 0 {vd}",
                          f"XM{k} D{k} G{k} 0 0 sg13_lv_nmos w={w}u l={l}u ng=1 m=1"]
            else:
                lines += [f"VG{k} G{k} 0 {0.5 - vg}", f"VD{k} D{k} 0 {0.5 - vd}",
                          f"XM{k} D{k} G{k} VDD VDD sg13_lv_pmos w={w}u l={l}u ng=1 m=1"]
            k += 1
    lines += ["XTN A A 0 0 sg13_lv_nmos w=0.3u l=8u ng=1 m=1", "XTP A A VDD VDD sg13_lv_pmos w=1.2u l=8u ng=1 m=1",
              ".control", "op"]
    lines += [f'echo "i{j}=$&i(VD{j})"' for j in range(k)]
    lines += ['echo "trip=$&v(a)"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_dc(corner):
    return f"""* dc comparison
.lib cornerMOSlv.lib mos_{corner.mos}
.temp {corner.temp_c}
VDD VDD 0 0.5
VIN IN 0 0
XN OUT IN 0 0 sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XP OUT IN VDD VDD sg13_lv_pmos w=0.6u l=2u ng=1 m=1
.control
dc VIN 0 0.5 0.005
wrdata dc.dat v(out)
.endc
.end
"""


# rough ring periods seen at the CI corners (tt/27: 38 ns, ss/0: 0.37 us, ff/70: 9 ns); they only
# size the run (12 periods, 50 steps per period at most), the comparison does not use them
RING_PERIOD_GUESS = {"tt": 40e-9, "ss": 400e-9, "ff": 10e-9}


def deck_ring(corner):
    stages = 5
    if corner.mos not in RING_PERIOD_GUESS:
        raise AssertionError(f"no ring period guess for corner {corner.mos}")
    pg = RING_PERIOD_GUESS[corner.mos]
    lines = ["* ring comparison", f".lib cornerMOSlv.lib mos_{corner.mos}", f".temp {corner.temp_c}",
             "VDD VDD 0 0.5"]
    for i in range(stages):
        a, y = f"N{i}", f"N{(i + 1) % stages}"
        lines += [f"XN{i} {y} {a} 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
                  f"XP{i} {y} {a} VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
                  f"C{i} {y} 0 5f"]
    lines += [".ic v(N0)=0 v(N1)=0.5 v(N2)=0 v(N3)=0.5 v(N4)=0.5",
              ".options method=gear maxord=2 reltol=1e-4 abstol=1e-15 chgtol=1e-19",
              ".control", f"tran {pg / 100:.3e} {12 * pg:.3e} 0 {pg / 50:.3e}",
              "meas tran t1 WHEN v(n0)=0.25 RISE=2", "meas tran t2 WHEN v(n0)=0.25 RISE=4",
              'echo "period=$&t1 $&t2"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder, osdi=None):
    env = kit.prepare_run_folder(folder, psp_osdi=osdi)
    (folder / "d.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "d.sp"], cwd=folder, env=env, capture_output=True, text=True,
                       timeout=600)
    assert r.returncode == 0, r.stdout[-1500:] + r.stderr[-1500:]
    return r.stdout


def values(out, key):
    v = {m.group(1): float(m.group(2)) for m in re.finditer(rf"^({key}\d*)=(\S+)$", out, re.M)}
    assert v, f"no {key} values in ngspice's output"
    return v


@pytest.fixture(scope="module")
def osdi():
    return models.build()


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_operating_points_agree(corner, tmp_path, osdi):
    kit_out = run(deck_op(corner), tmp_path / "kit")
    lim_out = run(deck_op(corner), tmp_path / "lim", osdi)
    a, b = values(kit_out, "i"), values(lim_out, "i")
    assert a.keys() == b.keys() and len(a) == len(SIZES) * len(BIASES)
    for k in a:
        assert abs(a[k] - b[k]) <= REL_TOL * abs(a[k]) + ABS_TOL, (k, a[k], b[k])
    ta, tb = values(kit_out, "trip")["trip"], values(lim_out, "trip")["trip"]
    assert abs(ta - tb) <= V_TOL


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_dc_sweep_agrees(corner, tmp_path, osdi):
    import numpy as np
    run(deck_dc(corner), tmp_path / "kit")
    run(deck_dc(corner), tmp_path / "lim", osdi)
    a = np.loadtxt(tmp_path / "kit" / "dc.dat")
    b = np.loadtxt(tmp_path / "lim" / "dc.dat")
    assert a.shape == b.shape == (101, 2)
    assert np.array_equal(a[:, 0], b[:, 0])
    worst = float(np.max(np.abs(a[:, 1] - b[:, 1])))
    assert worst <= V_TOL, f"largest difference {worst * 1e3:.4f} mV"


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_ring_period_agrees(corner, tmp_path, osdi):
    def period(out):
        m = re.search(r"^period=(\S+) (\S+)$", out, re.M)
        assert m, "no period line"
        return (float(m.group(2)) - float(m.group(1))) / 2
    pa = period(run(deck_ring(corner), tmp_path / "kit"))
    pb = period(run(deck_ring(corner), tmp_path / "lim", osdi))
    assert pa > 0 and abs(pa - pb) <= PERIOD_TOL * pa, (pa, pb)


def test_limited_build_differs_from_kit_file(osdi):
    """The build is a separate file outside the kit, and the kit's file is untouched."""
    kit_osdi = kit.kit_root() / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    assert osdi.is_file() and kit_osdi.is_file()
    assert not str(osdi.resolve()).startswith(str(kit.kit_root().resolve()))


@pytest.mark.parametrize("order", [+1, -1])
def test_build_is_reused_only_when_newer_than_every_input(tmp_path, order):
    """The built model is reused only when it is newer than the newest of its inputs: with
    one input older and one newer than the build (listed in either order) it is stale;
    newer than both it is reused; a missing build is stale."""
    old, new, target = tmp_path / "old.va", tmp_path / "new.va", tmp_path / "m.osdi"
    for p, t in ((old, 1_000_000), (target, 2_000_000), (new, 3_000_000)):
        p.write_text(p.name)
        os.utime(p, (t, t))
    inputs = [old, new][::order]
    assert not models.up_to_date(target, inputs)
    os.utime(target, (4_000_000, 4_000_000))
    assert models.up_to_date(target, inputs)
    assert not models.up_to_date(tmp_path / "none.osdi", inputs)
