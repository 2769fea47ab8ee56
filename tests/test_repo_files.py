"""The committed files, read as text: what the project's writing rules forbid in them.

- no absolute path of a machine (a folder under /work, /tmp, /root or /home): a clone
  elsewhere has none of them, so a committed file names paths relative to the repository;
- no sentence that says a person did the work ("by hand", "manually", "hand drawn",
  "hand-written", "a manual run" and their kin; "hand analysis", the brief's name for an
  analysis written as code, and a "manual" that is a document are allowed):
  a file says how it was made (by which script or command);
- no issue number and no "the issue's" / "the issue asked": a project file cites a
  document by title and section.

Files taken from elsewhere (tests/fixtures/) are copies and are not read; layout and
waveform files are binary. Each check is also run on a planted line, which must be found,
so that a check that matches nothing cannot pass silently.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SELF = Path(__file__).resolve().relative_to(ROOT).as_posix()

CHECKS = {
    "absolute path of a machine": re.compile(r"(^|[^A-Za-z0-9_.])/(work|tmp|root|home)/"),
    "says a person did the work": re.compile(
        r"\bby (hand|eye)\b|\bmanually\b"
        r"|\bmanual\s+(runs?|steps?|edits?|checks?|mutations?|labell?ing|counts?|fix(es)?|work|review"
        r"|inspection|tuning|placement|routing|entry)\b"
        r"|\bhand[- ]?(drawn|made|written|labell?ed|tuned|placed|routed|edited|checked|counted|typed|picked"
        r"|crafted|coded|sized|traced|built|computed|calculated|entered|copied|fitted|derived|adjusted|set"
        r"|tweaked|optimi[sz]ed|drew|wrote)\b", re.I),
    "cites an issue by number or as 'the issue'": re.compile(r"\bissues?\s+#?\d+|\bthe issue('s)?\b", re.I),
}
SKIP_PREFIX = ("tests/fixtures/",)
SKIP_SUFFIX = (".gds", ".gds.gz", ".oas", ".png", ".jpg", ".raw")


def committed_files() -> list[str]:
    r = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z"], capture_output=True, text=True, timeout=60)
    if r.returncode != 0:
        pytest.fail(f"git ls-files failed: {r.stderr}")
    files = [f for f in r.stdout.split("\0") if f]
    if not files:
        pytest.fail("git ls-files lists no file")
    return files


def finds(text: str, pattern: re.Pattern) -> list[tuple[int, str]]:
    return [(n, line.strip()[:160]) for n, line in enumerate(text.splitlines(), 1) if pattern.search(line)]


def read_text(path: Path) -> str | None:
    data = path.read_bytes()
    if b"\0" in data[:4096]:
        return None                          # binary
    return data.decode("utf-8", errors="replace")


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_no_committed_file_breaks_the_rule(name):
    pattern = CHECKS[name]
    bad = []
    n_read = 0
    for f in committed_files():
        if f == SELF or f.startswith(SKIP_PREFIX) or f.endswith(SKIP_SUFFIX):
            continue
        p = ROOT / f
        if not p.is_file():
            continue                         # deleted in the work tree, not yet committed
        text = read_text(p)
        if text is None:
            continue
        n_read += 1
        bad += [f"{f}:{n}: {line}" for n, line in finds(text, pattern)]
    assert n_read > 50, f"only {n_read} committed text files read"
    assert not bad, f"{name}:\n" + "\n".join(bad[:40])


# The planted paths are put together at run time, so that this file names no machine path itself.
@pytest.mark.parametrize("name, line", [
    ("absolute path of a machine", "- Netlist: `" + "/".join(["", "work", "main", "build/netlist/iftrip_amp.spice`"])),
    ("absolute path of a machine", '"run_folder": "' + "/".join(["", "tmp", "x", "run"]) + '"'),
    ("says a person did the work", '"command": "written by hand for tests/test_drift.py"'),
    ("says a person did the work", "fixtures labelled manually"),
    ("says a person did the work", "# nets). They are hand drawn, extracted as no device"),
    ("says a person did the work", "a hand-tuned start for the probe"),
    ("says a person did the work", "IFTRIP_X (for a manual mutation run only)"),
    ("says a person did the work", "the wave was checked by eye"),
    ("cites an issue by number or as 'the issue'", "Deliberate test bug (issue 7, item 6)."),
    ("cites an issue by number or as 'the issue'", "# the issue's bounds, extrapolated"),
])
def test_each_check_finds_a_planted_line(name, line):
    assert finds("first line\n" + line + "\nlast line\n", CHECKS[name]) == [(2, line.strip()[:160])]


@pytest.mark.parametrize("line", ["paths relative to the repository: build/netlist/x.spice",
                                  "PDK_ROOT=/opt/pdk", "its first lines say it is a deliberate test bug",
                                  "the unmet list names the issues of the layout",
                                  "the hand analysis of requirement 1", "the kit's manual, section 3",
                                  "the manual in the flow's docs folder"])
def test_checks_pass_an_allowed_line(line):
    for name, pattern in CHECKS.items():
        assert not finds(line, pattern), (name, line)


def test_repo_path_is_relative_inside_the_repository(tmp_path):
    """The writers of committed reports name paths inside the repository relative to it."""
    from iftrip import provenance
    assert provenance.repo_path(ROOT / "build" / "netlist" / "x.spice") == "build/netlist/x.spice"
    assert provenance.repo_path(ROOT / "spec" / ".." / "spec" / "amplifier.yaml") == "spec/amplifier.yaml"
    assert provenance.repo_path(tmp_path / "x") == str(tmp_path / "x")
