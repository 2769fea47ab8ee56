"""The bench's speed and convergence choices against a tighter reference run of the same bench.

The production settings (benches/settings.yaml, section ``production``: gear-2,
reltol 1e-3, abstol 1e-14, chgtol 1e-18, max step = period / 250, the
voltage-limited PSP build) were chosen for speed and so that every corner
completes. Here the same step bench, on the same schematic netlist at the
typical corner (tt, cap_typ, 27 C), is run with the reference settings
(section ``reference``: the kit's own PSP build, reltol 2e-4, abstol 1e-15,
chgtol 1e-19, max step 2.5 times smaller) and every figure the bench reports
is compared with the main job's production run, with the tolerances stated
in benches/settings.yaml (``reference.tolerance``): gain 0.2 dB absolute,
bandwidth 25 % and power 5 % relative (both power states).

The production figures come from the main job's results (build/sim/schematic.json);
if they are missing, the test fails.
"""

import json
from pathlib import Path

import pytest

from iftrip import bench
from iftrip.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "sim" / "schematic.json"
NETLIST = ROOT / "build" / "netlist" / "iftrip_amp.spice"


@pytest.fixture(scope="module")
def production():
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing: run the main job (make) first")
    data = json.loads(SCHEMATIC.read_text())
    typ = load_spec(ROOT / "spec" / "amplifier.yaml").ci_corners()[0]
    runs = [r for r in data["runs"] if r["corner"] == typ.id]
    assert len(runs) == 1, f"no production run at {typ.id} in {SCHEMATIC}"
    assert runs[0]["settings"] == "production"
    return typ, runs[0]


@pytest.fixture(scope="module")
def reference(production, tmp_path_factory):
    typ, _ = production
    # from the same slow steady state as the production run (the main job's drift bench)
    return bench.run_step(NETLIST, "schematic", typ, tmp_path_factory.mktemp("reference"),
                          settings_name="reference",
                          lowfreq=ROOT / "build" / "sim" / "drift_schematic.json")


def test_reference_is_tighter(production, reference):
    st = bench.load_settings()
    prod, ref = st["production"], st["reference"]
    assert prod["model"] == "limited" and ref["model"] == "kit"
    def opt(s, key):
        return float(dict(x.split("=") for x in s.split() if "=" in x)[key])
    for key in ("reltol", "abstol", "chgtol"):
        assert opt(ref["options"], key) < opt(prod["options"], key)
    assert ref["maxstep_divisor"] > 1
    assert reference["maxstep_s"] < production[1]["maxstep_s"]


def test_gain_matches_reference(production, reference):
    tol = bench.load_settings()["reference"]["tolerance"]["gain_db"]
    p, r = production[1]["figures"]["gain_db"], reference["figures"]["gain_db"]
    assert abs(p - r) <= tol, f"production {p:.3f} dB, reference {r:.3f} dB, tolerance {tol} dB"


def test_bandwidth_matches_reference(production, reference):
    tol = bench.load_settings()["reference"]["tolerance"]["f3db_rel"]
    p, r = production[1]["figures"]["f3db_hz"], reference["figures"]["f3db_hz"]
    assert abs(p - r) <= tol * r, f"production {p:.0f} Hz, reference {r:.0f} Hz, tolerance {tol:.0%}"


@pytest.mark.parametrize("state", ["power_pre_nw", "power_post_nw"])
def test_power_matches_reference(production, reference, state):
    tol = bench.load_settings()["reference"]["tolerance"]["power_rel"]
    p, r = production[1]["figures"][state], reference["figures"][state]
    assert abs(p - r) <= tol * r, f"{state}: production {p:.3f} nW, reference {r:.3f} nW, tolerance {tol:.0%}"


def test_oscillation_matches_reference(production, reference):
    """Not a reported figure, but the state every figure depends on: within 3 %."""
    p, r = production[1]["figures"]["f0_hz"], reference["figures"]["f0_hz"]
    assert abs(p - r) <= 0.03 * r, f"production {p:.0f} Hz, reference {r:.0f} Hz"
