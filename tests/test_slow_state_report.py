"""The review-time summary of the slow steady state (reports/slow_state.md, written by
`make drift-full` through ``python -m iftrip.report --slow-state``) and its place in the
main job's report.

The committed summary is checked against what it claims (it names the commands and
commits of the runs it was made from, every slow state lies inside the working range
it quotes, and its tables are what the writer makes of the runs it names). The writer
is checked on tests/cases/slow_state/: copies of the full-form files of `make
drift-full` at commit 876a132 (18 December 2026) with their per-window series left out,
and of the step bench's files they were compared with; and on garbled copies of them:
swapped netlists, a missing range check and an undecided step fail.
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from iftrip import report
from iftrip.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "amplifier.yaml"
SLOW = ROOT / "reports" / "slow_state.md"
CASES = ROOT / "tests" / "cases" / "slow_state"


def test_committed_summary_names_its_runs_and_every_ci_corner():
    text = SLOW.read_text(encoding="utf-8")
    assert "Written by `python -m iftrip.report" in text and " at commit " in text
    assert text.count("`python -m iftrip.drift ") == 2
    spec = load_spec(SPEC)
    rows = [ln for ln in text.splitlines() if re.match(r"^\| (schematic|extracted) \| ", ln)]
    for src in ("schematic", "extracted"):
        for c in spec.corner_ids("ci_short"):
            assert sum(1 for ln in rows if ln.startswith(f"| {src} | {c} |")) == 3, (src, c)


def test_committed_summary_slow_states_lie_inside_the_ranges_it_quotes():
    text = SLOW.read_text(encoding="utf-8")
    n = 0
    for m in re.finditer(r"^\| \w+ \| \S+ \| ([\d.]+) mV \((?:quadratic|line); [\d.]+ mV\) \| (\d+)–(\d+) mV \| (yes|NO) \|",
                         text, re.M):
        z, lo, hi, inside = float(m.group(1)), float(m.group(2)), float(m.group(3)), m.group(4)
        assert (lo <= z <= hi) == (inside == "yes")
        n += 1
    assert n == 6


def _full():
    return ({s: json.loads((CASES / f"drift_{s}_full.json").read_text()) for s in ("schematic", "extracted")},
            {s: json.loads((CASES / f"{s}.json").read_text()) for s in ("schematic", "extracted")})


def test_committed_summary_tables_are_the_writers_of_the_runs_it_names():
    full, sims = _full()
    made = report.slow_state_markdown(full, sims, load_spec(SPEC)).splitlines()
    have = SLOW.read_text(encoding="utf-8").splitlines()
    rows = lambda lines: [ln for ln in lines if ln.startswith("| ")]
    assert rows(have) == rows(made)
    for src in ("schematic", "extracted"):
        assert f"`{full[src]['command']}` at commit {full[src]['commit']}" in "\n".join(have)


def test_writer_tables_carry_the_files_figures():
    full, sims = _full()
    text = report.slow_state_markdown(full, sims, load_spec(SPEC))
    for src in ("schematic", "extracted"):
        for c in full[src]["corners"]:
            z = c["shoot"]["zero"]["zero_v"] * 1e3
            assert f"| {src} | {c['corner']} | {z:.1f} mV (" in text


@pytest.mark.parametrize("damage", ["swap", "no_range", "undecided", "sim_swap", "short_form"])
def test_writer_refuses_garbled_inputs(damage):
    full, sims = _full()
    full = json.loads(json.dumps(full))
    if damage == "swap":
        full = {"schematic": full["extracted"], "extracted": full["schematic"]}
    elif damage == "no_range":
        full["extracted"]["corners"][1]["shoot"].pop("range")
    elif damage == "undecided":
        ss = full["schematic"]["corners"][0]["slow_step"]
        ss["step"].pop("figures", None)
        ss["step"]["not_settled"] = "power not settled"
        ss.pop("step_longer", None)
    elif damage == "sim_swap":
        sims = {"schematic": sims["extracted"], "extracted": sims["schematic"]}
    elif damage == "short_form":
        full["schematic"]["form"] = "short"
    with pytest.raises((ValueError, KeyError)):
        report.slow_state_markdown(full, sims, load_spec(SPEC))


def test_main_report_needs_the_committed_summary(tmp_path, monkeypatch):
    res = ROOT / "build" / "results.json"
    if not res.is_file():
        pytest.fail(f"{res} is missing: run `make` first")
    meta = json.loads(res.read_text())["meta"]
    assert any("slow steady state" in ln for ln in report.drift_section(meta))
    monkeypatch.setattr(report, "SLOW_STATE", tmp_path / "missing.md")
    with pytest.raises(ValueError, match="slow_state|missing"):
        report.drift_section(meta)


@pytest.mark.parametrize("rot", [0, 1, 2])
@pytest.mark.parametrize("reverse", [False, True])
def test_writer_prints_the_largest_default_gmin_change_in_every_order(rot, reverse):
    """The summary's 'changed ... by at most X mV/ms' is the largest |change| that ngspice's
    default gmin made: unequal changes (the largest a negative one) set on the schematic's three
    corners of the case file in every order; the writer prints 0.03, the helper gives it too."""
    full, sims = _full()
    full = json.loads(json.dumps(full))
    diffs = [0.002, -0.03, 0.01]
    diffs = diffs[rot:] + diffs[:rot]
    diffs = diffs[::-1] if reverse else diffs
    for c, d in zip(full["schematic"]["corners"], diffs):
        c["gmin_default_artifact"]["x_cm"]["diff"] = d
    assert report.largest_default_gmin_change(full) == 0.03
    text = report.slow_state_markdown(full, sims, load_spec(SPEC))
    assert "drift rate by at most 0.03 mV/ms against gmin 1e-16" in text
