"""The guard-ring rule script (layout/check_guard_ring.py) on small planted GDS cases.

The cases are drawn by tests/cases/guardring/make_cases.py into pytest's tmp folder
(nothing generated is kept in the repository). Each planted case is the clean case plus
one change, and fails exactly one of the script's five verdict terms:

  term                                   planted cases
  (1) no closed p+ ring                  ring_open_activ, ring_open_psd
  (2) a device outside the ring          device_outside_activ, device_outside_nwell
  (3) a side of the ring without Cont    no_contacts_left, no_contacts_top
  (4) no closed Metal1 ring over it      metal1_open
  (5) the ring on the wrong net (--net)  wrong_net, unnamed_net

The script is run as the Makefile runs it (``$PYTHON_EXE layout/check_guard_ring.py
X.gds --net VSS``). Each planted case must exit 1 with one FAIL line that carries that
term's reason text and no other term's; the clean case must exit 0 with PASS; input that
cannot be read (missing, garbled, empty or truncated GDS) must exit 2 with a FAIL line.
A missing PYTHON_EXE or script fails the test; nothing here is skipped.

IFTRIP_GUARD_RING_SCRIPT (for a mutation run only, unset in the project's runs):
path of a damaged scratch copy of the script to run instead of layout/check_guard_ring.py,
to see that these tests fail when a term's check is taken out.
"""
from __future__ import annotations

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE_CASES = ROOT / "tests" / "cases" / "guardring" / "make_cases.py"
TIMEOUT = 120   # s per script run (a hung run fails); on the clean case one run took
                # 0.45 s of wall time on this machine (December 2026)

# Reason text of each verdict the script can give (a FAIL line must carry exactly one).
REASONS = {
    "no_activ": "no Activ in ",
    "no_ptie": "no p+ Activ (Activ over pSD outside NWell)",
    "ring": "no closed p+ ring",
    "outside": "device Activ/NWell region(s) lie outside the ring",
    "contacts": "has no contacts on its ",
    "metal1": "has no closed Metal1 ring over it",
    "net": "is on net ",
}

# planted case -> the verdict it must fail
PLANTED = {
    "ring_open_activ": "ring",
    "ring_open_psd": "ring",
    "device_outside_activ": "outside",
    "device_outside_nwell": "outside",
    "no_contacts_left": "contacts",
    "no_contacts_top": "contacts",
    "metal1_open": "metal1",
    "wrong_net": "net",
    "unnamed_net": "net",
    "no_activ": "no_activ",
    "no_ptie": "no_ptie",
}


def _load_cases():
    spec = importlib.util.spec_from_file_location("guardring_make_cases", MAKE_CASES)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


mc = _load_cases()


def python_exe() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not (os.path.isfile(exe) and os.access(exe, os.X_OK)):
        raise RuntimeError("PYTHON_EXE (%r) is not an executable Python with the klayout "
                           "module" % exe)
    return exe


def script() -> str:
    s = os.environ.get("IFTRIP_GUARD_RING_SCRIPT") or str(ROOT / "layout" / "check_guard_ring.py")
    if not os.path.isfile(s):
        raise RuntimeError("guard-ring script %s not found" % s)
    return s


def ring_check(gds, net="VSS"):
    cmd = [python_exe(), script(), str(gds)] + (["--net", net] if net else [])
    env = dict(os.environ)
    env.pop("PYTHONPATH", None)
    p = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=TIMEOUT)
    return p.returncode, p.stdout, p.stdout + p.stderr


def fail_lines(stdout):
    return [ln for ln in stdout.splitlines() if ln.startswith("FAIL")]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return mc.write(tmp_path_factory.mktemp("guardring"))


def test_case_list_matches_the_drawing_script():
    assert set(mc.CASES) == set(PLANTED) | {"clean"}
    for name, verdict in PLANTED.items():
        assert REASONS[verdict] in mc.CASES[name][2], name


def test_clean_case_passes(cases):
    rc, out, text = ring_check(cases["clean"])
    assert rc == 0, text
    assert out.startswith("PASS: closed p+ guard ring"), text
    assert out.rstrip().endswith("; net VSS"), text
    assert not fail_lines(out), text


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_case_is_clean_plus_one_change(cases, name):
    assert mc.layers_changed(cases["clean"], cases[name]) == mc.CASES[name][1]


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_case_fails_its_term_alone(cases, name):
    rc, out, text = ring_check(cases[name])
    assert rc == 1, text
    lines = fail_lines(out)
    assert len(lines) == 1 and lines[0].startswith("FAIL: guard ring: "), text
    line = lines[0]
    # the specific reason of this case (side name, net names) ...
    assert mc.CASES[name][2] in line, text
    # ... and no other verdict's reason
    others = [k for k, r in REASONS.items() if k != PLANTED[name] and r in line]
    assert not others, "%s also names %s: %s" % (name, others, line)


@pytest.mark.parametrize("name", ["wrong_net", "unnamed_net"])
def test_net_cases_pass_without_net(cases, name):
    """Without --net the net term is not asked: the other four terms pass."""
    rc, out, text = ring_check(cases[name], net=None)
    assert rc == 0 and out.startswith("PASS"), text


def _truncated_mid(clean, path):
    data = Path(clean).read_bytes()
    path.write_bytes(data[: len(data) // 2])


def _truncated_endlib(clean, path):
    data = Path(clean).read_bytes()
    # the last GDS record is ENDLIB (4 bytes: length 4, type 0x04, no data)
    assert data[-4:] == b"\x00\x04\x04\x00", "clean case does not end with ENDLIB"
    path.write_bytes(data[:-4])


@pytest.mark.parametrize("kind", ["missing", "garbled", "empty", "truncated_mid",
                                  "truncated_endlib"])
def test_unreadable_input_fails_with_exit_2(cases, tmp_path, kind):
    p = tmp_path / (kind + ".gds")
    if kind == "garbled":
        p.write_bytes(b"\x00\x06\x00\x02garbage, not a GDS stream\n")
    elif kind == "empty":
        p.write_bytes(b"")
    elif kind == "truncated_mid":
        _truncated_mid(cases["clean"], p)
    elif kind == "truncated_endlib":
        _truncated_endlib(cases["clean"], p)
    assert p.exists() == (kind != "missing")
    rc, out, text = ring_check(p)
    assert rc == 2, text
    lines = fail_lines(out)
    assert len(lines) == 1, text
    assert lines[0].startswith("FAIL: guard ring check could not run: cannot read"), text
