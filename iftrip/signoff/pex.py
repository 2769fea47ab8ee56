"""Extraction gate: Magic extraction of the GDS into an ngspice netlist with
parasitic capacitances, read strictly, and loaded by ngspice with the kit's models.

Magic is run in its own folder ``<run_dir>/magic`` as::

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc extract.tcl

with the Tcl script: ``gds read``; ``load``; ``select top cell``;
``extract style ngspice()``; ``extract all``; ``ext2spice lvs``;
``ext2spice cthresh 0`` (after ``lvs``, which resets the options);
``ext2spice format ngspice``; ``ext2spice hierarchy off``;
``ext2spice subcircuit top on``; ``ext2spice -o <top>_pex.spice``.

What was seen on the kit's test cell (Magic 8.3.629, ngspice 45):
  * Port order: Magic writes the ``.subckt`` ports in its own order (for the
    test cell ``A Y VSS VDD CB CT`` against the schematic's ``A Y VDD VSS CT
    CB``). ``ports`` in the result gives that order: instantiate by name.
  * A text label becomes a port only where a pin shape (``N/2``) lies under
    it; without the pin boxes the MIM plates' texts (on 67/25 and 126/25)
    named the nets but were not ports. With ``declared_pins`` given, a
    declared pin that is not a port fails the gate.
  * Devices come out as X-prefixed subcircuit calls with the kit's model
    names, ``X1 Y A VSS VSS sg13_lv_nmos ad= pd= as= ps= w=0.5u l=0.13u`` and
    ``X0 CT CB cap_cmim l=8.1u w=8.1u``; a PCell with ng=2 comes out as two
    devices of half the width. ngspice with the kit's models loads this as
    written (``@n.xdut.x1.nsg13_lv_nmos[w]`` reads back 5e-07), so no
    rewriting is done; the load check below reads W back for each MOS.
  * Magic exits 0 even when the GDS cannot be read ("Cannot open ...",
    "There is nothing here to extract"), so success is decided from its
    output and the files it wrote.

The gate passes only when: Magic's run record exists with exit code 0 and no
time-out; the log holds "exttospice finished." and none of the read-failure
lines; the netlist reads strictly (an unparsed line fails) and holds the
``.subckt`` of the top cell; every declared pin is a port; the device count
per model (each device counted m times) equals the schematic's (each device
counted m times, MOS also ng times, since Magic writes fingers as separate
devices); the ngspice operating-point bench ends with exit code 0, no
error line, a finite voltage for every port, W of each MOS read back from
the kit's model equal to the netlist's, and every parasitic capacitor's value
read back from ngspice equal to the gate's reading of it (relative 1e-5); the
count and total of parasitic capacitance in the result equal those of a second,
separate reading of the handed-on netlist (:func:`caps_in_file`); and the
capacitance calibration below passes.

Capacitance calibration (:func:`check_reference`). None of the checks above
compares a capacitance value with anything known, so a slip between Magic's
output and the handed-on netlist (a value scaled, a unit suffix changed) would
pass them. On every run the gate therefore draws a reference cell
``iftrip_pexref`` (klayout.db; MOS and MIM are the kit's PCells) into
``<run_dir>/reference`` and takes it through the block's own steps
(:func:`_extract_cell`: the same Magic script, the same reading, the same port
rewrite that makes the handed-on netlist, the same ngspice load). The cell
holds Metal1 A under Metal2 B (100 x 100 um), Metal2 C under Metal3 D (80 x 40
um), and Metal1 plates E (2 x 2 um) and F (0.4 x 0.4 um) alone, all spaced
beyond the table's ``sidehalo``; an NMOS whose drain N is labelled but not
declared, which the port rewrite takes off the ``.subckt`` line as it does the
block's inner nets; a cap_cmim; and a substrate tie. Eight sums (A-B, A-other,
B-other, C-D, C-other, D-other, E-other, F-other) are computed in closed form
from the kit's extraction table, read at run time from
``libs.tech/magic/ihp-sg13g2-extract.tech`` (style ngspice, variant ``()``,
``units microns``; the entries defaultoverlap Metal2/Metal1 and Metal3/Metal2,
defaultareacap Metal1 and Metal2, defaultperimeter Metal1, Metal2 and Metal3;
see :func:`reference_sums`). Each sum is read from the handed-on reference
netlist twice, by :func:`caps_in_file` and by the gate's reader, and must lie
within 5 % (REF_TOL, reason there) of its closed form. A missing, repeated or
non-numeric table entry, units other than microns, a main tech file that does
not include that table, a Magic script of another style, a missing or
unreadable reference netlist, or any failure of the reference cell's own steps
fails the gate. The expected and found sums, the table entries and the
reference run's folder are in the result as ``reference``. Seen in the run of
``pytest tests/signoff/test_pex.py`` on 19 December 2026 (Magic 8.3.629,
ngspice 45; test_reference_cell_matches_the_table prints the sums): every found
sum equal to its closed form to the digits Magic prints (A-B 672.25 fF,
A-other 365.98 fF, E-other 0.45674 fF), the reference cell taking 1.45 and
1.54 s in two such runs. Gate runs on the main job's
build/layout/iftrip_amp.gds the same day took 10.3 and 11.0 s against 7.7 and
9.0 s for the gate without the reference cell and the capacitance read-back.
"""
from __future__ import annotations

import argparse
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ._common import (verdict_line, KIT, SignoffError, fresh_dir, kit_root, print_result, read_record,
                      require_exe, run_tool, tool_env)
from .netlist import NetlistError, flatten, parse_netlist, physical_counts

TIMEOUT_MAGIC_S = 600
TIMEOUT_NGSPICE_S = 300
MAGIC_FAIL_PATTERNS = ("Cannot open", "couldn't be read", "There is nothing here to extract",
                       "Creating new cell")
NGSPICE_FAIL_PATTERNS = (r"\berror\b", r"could not find", r"unknown (?:parameter|model|subckt)",
                         r"can't find", r"singular matrix", r"no such", r"simulation\(s\) aborted",
                         r"timestep too small")
MAX_W_READBACK = 200
MAX_C_READBACK = 20000          # every parasitic capacitor is read back (the block has about 930)
CAP_READBACK_REL = 1e-5


@dataclass
class PexResult:
    passed: bool
    gds: str
    topcell: str
    run_dir: str
    spice: str = ""
    subckt: str = ""
    ports: list[str] = field(default_factory=list)
    devices: dict[str, int] = field(default_factory=dict)
    expected_devices: dict[str, int] | None = None
    n_parasitic_caps: int | None = None
    total_parasitic_cap_f: float | None = None
    n_parasitic_res: int | None = None
    magic_seconds: float | None = None
    ngspice_seconds: float | None = None
    ngspice_ok: bool = False
    port_voltages: dict[str, float] = field(default_factory=dict)
    rewritten: bool = False
    demoted_ports: list[str] = field(default_factory=list)
    ngspice_caps_checked: int = 0
    reference: dict | None = None
    errors: list[str] = field(default_factory=list)


def _tcl_quote(path: Path) -> str:
    s = str(path)
    if re.search(r'[\s{}"\[\]$\\]', s):
        raise SignoffError(f"path {s!r} holds characters that the Magic script cannot take")
    return s


def run_pex(gds, run_dir, cdl, topcell: str | None = None, declared_pins=None,
            port_voltages: dict[str, float] | None = None, kit: str = KIT,
            mos_lib: str = "mos_tt", cap_lib: str = "cap_typ") -> PexResult:
    """Extract ``gds`` with Magic into the empty folder ``run_dir``; compare device
    counts with the schematic ``cdl`` (required) and load the result in ngspice.
    ``port_voltages`` drives ports in the OP bench (others get 1 GOhm to ground).

    Then the reference cell (plates with a closed-form capacitance, drawn at run time)
    goes through the same steps (:func:`_extract_cell`) in ``<run_dir>/reference``, and
    its handed-on netlist is compared with the kit's extraction table
    (:func:`check_reference`); the result is ``reference`` and a miss fails the gate."""
    run_dir = Path(run_dir).resolve()
    reused = run_dir.exists() and (not run_dir.is_dir() or any(run_dir.iterdir()))
    res = _extract_cell(gds, run_dir, cdl, topcell=topcell, declared_pins=declared_pins,
                        port_voltages=port_voltages, kit=kit, mos_lib=mos_lib, cap_lib=cap_lib)
    if res.spice and res.total_parasitic_cap_f is not None:
        res.errors.extend(check_totals(res))
    if reused:   # the block's run refused the folder; nothing is written into it
        res.errors.append(f"{CALIBRATION}: not run (the run folder {run_dir} was not new)")
    else:
        res.reference = check_reference(run_dir / REF_DIR, kit=kit, mos_lib=mos_lib, cap_lib=cap_lib)
        res.errors.extend(res.reference["errors"])
    res.passed = bool(res.passed and not res.errors)
    return res


def _extract_cell(gds, run_dir, cdl, topcell: str | None = None, declared_pins=None,
                  port_voltages: dict[str, float] | None = None, kit: str = KIT,
                  mos_lib: str = "mos_tt", cap_lib: str = "cap_typ") -> PexResult:
    """The steps every extracted cell goes through, the block and the reference cell
    alike: Magic, the reading of its netlist (and the port rewrite that makes the
    handed-on netlist), the device count and the ngspice load."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    res = PexResult(False, str(gds), topcell or "", str(run_dir))
    try:
        root = kit_root(kit)
        if cdl is None or not Path(cdl).is_file():
            raise SignoffError(f"schematic {cdl} not found: the device count cannot be compared")
        rc = root / "libs.tech/magic/ihp-sg13g2.magicrc"
        if not rc.is_file():
            raise SignoffError(f"Magic rcfile missing: {rc}")
        magic = require_exe("magic")
        if not gds.is_file():
            raise SignoffError(f"layout {gds} not found")
        if topcell is None:
            from .drc import _top_cell_of
            topcell = _top_cell_of(gds)
        res.topcell = topcell
        fresh_dir(run_dir)
        mdir = run_dir / "magic"
        mdir.mkdir()
        script = mdir / "extract.tcl"
        script.write_text("\n".join([
            f"gds read {_tcl_quote(gds)}",
            f"load {topcell}",
            "select top cell",
            "extract style ngspice()",
            "extract all",
            "ext2spice lvs",
            "ext2spice cthresh 0",
            "ext2spice format ngspice",
            "ext2spice hierarchy off",
            "ext2spice subcircuit top on",
            f"ext2spice -o {topcell}_pex.spice",
            "quit -noprompt",
            ""]))
        run_tool("magic", [magic, "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                 mdir, TIMEOUT_MAGIC_S, env=tool_env(kit), cwd=mdir)
    except SignoffError as exc:
        res.errors.append(str(exc))
        return res
    res = parse_pex_run(run_dir, gds, topcell, cdl=cdl, declared_pins=declared_pins)
    if res.errors:
        return res
    return load_in_ngspice(res, kit=kit, port_voltages=port_voltages, mos_lib=mos_lib, cap_lib=cap_lib)


def load_in_ngspice(res: PexResult, kit: str = KIT, port_voltages: dict[str, float] | None = None,
                    mos_lib: str = "mos_tt", cap_lib: str = "cap_typ") -> PexResult:
    """Load the netlist of a parsed extraction in ngspice with the kit's models (an OP
    bench in ``<run_dir>/ngspice``); sets ``ngspice_ok`` and the verdict ``passed``."""
    try:
        if res.expected_devices is None:
            res.errors.append("no schematic was read: the device count was not compared")
        if not res.spice or res.errors:
            raise SignoffError("no readable extracted netlist to load (or errors before loading)")
        _ngspice_check(res, kit, port_voltages or {}, mos_lib, cap_lib)
    except SignoffError as exc:
        res.errors.append(str(exc))
    except NetlistError as exc:
        res.errors.append(f"extracted netlist: {exc}")
    res.passed = not res.errors and res.ngspice_ok
    return res


def parse_pex_run(run_dir, gds, topcell: str, cdl=None, declared_pins=None) -> PexResult:
    """Read Magic's run folder strictly (no ngspice step: ``passed`` stays False
    until ``run_pex`` has loaded the netlist in ngspice)."""
    run_dir = Path(run_dir)
    res = PexResult(False, str(gds), topcell, str(run_dir))
    errs = res.errors
    mdir = run_dir / "magic"
    try:
        rec = read_record(mdir, "magic")
        res.magic_seconds = rec["seconds"]
        if rec["exit_code"] != 0:
            errs.append(f"Magic exit code {rec['exit_code']}")
        out = (mdir / rec["output"]).read_text(errors="replace")
        for pat in MAGIC_FAIL_PATTERNS:
            if pat in out:
                errs.append(f"Magic log: {pat!r}")
        if "exttospice finished." not in out:
            errs.append("Magic log lacks 'exttospice finished.' (extraction did not complete)")
        if not (mdir / f"{topcell}.ext").is_file():
            errs.append(f"Magic wrote no {topcell}.ext")
        spice = mdir / f"{topcell}_pex.spice"
        if not spice.is_file():
            raise SignoffError(f"extracted netlist {spice.name} missing")
        res.spice = str(spice)
        if declared_pins is not None and cdl is not None:
            _demote_internal_labels(spice, topcell, declared_pins, Path(cdl), res)
        try:
            nl = parse_netlist(spice.read_text(errors="replace"))
            sub = nl.subckt(topcell)
            devices = flatten(nl, topcell)
        except NetlistError as exc:
            raise SignoffError(f"extracted netlist {spice.name}: {exc}") from exc
        res.subckt = sub.name
        res.ports = list(sub.ports)
        if nl.top_level:
            errs.append(f"{len(nl.top_level)} element(s) outside any .subckt in {spice.name}")
        caps = [e for e in sub.elements if e.kind == "C" and e.model is None]
        ress = [e for e in sub.elements if e.kind == "R" and e.model is None]
        res.n_parasitic_caps = len(caps)
        res.total_parasitic_cap_f = sum(e.value for e in caps)
        res.n_parasitic_res = len(ress)
        if any(e.value < 0 for e in caps):
            errs.append("negative parasitic capacitance in the extracted netlist")
        res.devices = dict(sorted(physical_counts(devices).items()))
        if not devices:
            errs.append(f"extracted netlist {spice.name} holds no device")
        if not res.ports:
            errs.append(f".subckt {topcell} has no ports")
        if declared_pins is not None:
            missing = [p for p in declared_pins if p not in res.ports]
            extra = [p for p in res.ports if p not in declared_pins]
            if missing or extra:
                errs.append(f"extracted ports {res.ports} differ from the declared pins "
                            f"{list(declared_pins)} (missing {missing}, extra {extra})")
        if cdl is not None:
            try:
                sch = parse_netlist(Path(cdl).read_text())
                exp = physical_counts(flatten(sch, topcell), count_fingers=True)
            except (OSError, NetlistError) as exc:
                raise SignoffError(f"schematic {cdl}: {exc}") from exc
            res.expected_devices = dict(sorted(exp.items()))
            if res.devices != res.expected_devices:
                errs.append(f"device count per model: extracted {res.devices}, "
                            f"schematic {res.expected_devices}")
    except SignoffError as exc:
        errs.append(str(exc))
    except OSError as exc:
        errs.append(f"cannot read Magic output: {exc}")
    return res


def _demote_internal_labels(spice: Path, topcell: str, declared_pins, cdl: Path, res: PexResult) -> None:
    """Drop internal net names from Magic's ``.subckt`` port list.

    The layout generator names every internal net by a text on the Metal3 pin
    purpose (30/2), which the kit's KLayout LVS does not read as a pin, so
    that extracted netlists keep the schematic's net names (benches set
    initial conditions on them and probe them). Magic reads such texts as
    ports. Here every port that is not a declared pin is taken off the
    ``.subckt`` line (it stays the same net inside), but only if it is a net
    name of the schematic; any other extra port is left, and then fails the
    port check below. Magic's own file is kept as ``<top>_pex_magic.spice``.
    """
    text = spice.read_text(errors="replace")
    m = re.search(r"^(\.subckt\s+" + re.escape(topcell) + r")((?:[ \t]+[^\n]*)?(?:\n\+[^\n]*)*)$",
                  text, re.M | re.I)
    if not m:
        return
    ports = m.group(2).replace("\n+", " ").split()
    extra = [p for p in ports if p not in declared_pins]
    if not extra:
        return
    try:
        sch = parse_netlist(cdl.read_text())
        sch_nets = set()
        for e in sch.subckt(topcell).elements:
            sch_nets.update(e.nets)
    except (OSError, NetlistError) as exc:
        raise SignoffError(f"schematic {cdl}: {exc}") from exc
    demote = [p for p in extra if p in sch_nets]
    if not demote:
        return
    keep = [p for p in ports if p not in demote]
    shutil.copyfile(spice, spice.with_name(f"{topcell}_pex_magic.spice"))
    new = text[:m.start()] + m.group(1) + " " + " ".join(keep) + text[m.end():]
    spice.write_text(new)
    res.rewritten = True
    res.demoted_ports = sorted(demote)


def _node(port: str) -> str:
    return "p_" + re.sub(r"[^A-Za-z0-9_]", "_", port).lower()


def _ngspice_check(res: PexResult, kit: str, port_voltages: dict[str, float],
                   mos_lib: str, cap_lib: str) -> None:
    """Tiny OP bench that loads the extracted netlist with the kit's models."""
    ngspice = require_exe("ngspice")
    root = kit_root(kit)
    spiceinit = root / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SignoffError(f"kit .spiceinit missing: {spiceinit}")
    unknown = [p for p in port_voltages if p not in res.ports]
    if unknown:
        raise SignoffError(f"port_voltages name ports that the netlist lacks: {unknown}")
    sdir = fresh_dir(Path(res.run_dir) / "ngspice")
    shutil.copy(spiceinit, sdir / ".spiceinit")
    with open(sdir / ".spiceinit", "a") as f:
        f.write("\nset num_threads=1\n")
    nl = parse_netlist(Path(res.spice).read_text(errors="replace"))
    mos = [e for e in nl.subckt(res.topcell).elements
           if e.kind == "X" and e.model and e.model.lower().startswith("sg13_")
           and e.model.lower().endswith(("nmos", "pmos"))][:MAX_W_READBACK]
    caps = [e for e in nl.subckt(res.topcell).elements if e.kind == "C" and e.model is None]
    if len(caps) > MAX_C_READBACK:
        raise SignoffError(f"{len(caps)} parasitic capacitors: more than the {MAX_C_READBACK} that the "
                           f"load check reads back (raise MAX_C_READBACK)")
    lines = ["* extracted-netlist load check (OP)",
             f".lib cornerMOSlv.lib {mos_lib}",
             f".lib cornerCAP.lib {cap_lib}",
             f".include {res.spice}"]
    for i, p in enumerate(res.ports):
        if p in port_voltages:
            lines.append(f"V{i} {_node(p)} 0 {float(port_voltages[p])!r}")
        else:
            lines.append(f"R{i} {_node(p)} 0 1e9")
    lines.append("XDUT " + " ".join(_node(p) for p in res.ports) + f" {res.subckt}")
    lines += [".control", "op"]
    lines += [f"print v({_node(p)})" for p in res.ports]
    lines += [f"print @n.xdut.{e.name.lower()}.n{e.model.lower()}[w]" for e in mos]
    lines += [f"print {_cap_tag(e.name)}" for e in caps]
    lines += ["quit", ".endc", ".end", ""]
    (sdir / "load_op.cir").write_text("\n".join(lines))
    run_tool("ngspice", [ngspice, "-b", "load_op.cir"], sdir, TIMEOUT_NGSPICE_S,
             env=tool_env(kit), cwd=sdir)
    rec = read_record(sdir, "ngspice")
    res.ngspice_seconds = rec["seconds"]
    out = (sdir / rec["output"]).read_text(errors="replace")
    errs = []
    if rec["exit_code"] != 0:
        errs.append(f"ngspice exit code {rec['exit_code']}")
    for pat in NGSPICE_FAIL_PATTERNS:
        m = re.search(pat, out, re.I)
        if m:
            line = out[out.rfind("\n", 0, m.start()) + 1: out.find("\n", m.end())]
            errs.append(f"ngspice output: {line.strip()!r}")
    vals = {}
    for p in res.ports:
        m = re.search(rf"^v\({re.escape(_node(p))}\)\s*=\s*(\S+)\s*$", out, re.M)
        if not m:
            errs.append(f"ngspice printed no voltage for port {p}")
            continue
        try:
            v = float(m.group(1))
        except ValueError:
            errs.append(f"ngspice voltage of {p} is not a number: {m.group(1)!r}")
            continue
        if not math.isfinite(v):
            errs.append(f"ngspice voltage of {p} is {v}")
        vals[p] = v
    res.port_voltages = vals
    for e in mos:
        tag = f"@n.xdut.{e.name.lower()}.n{e.model.lower()}[w]"
        m = re.search(rf"^{re.escape(tag)}\s*=\s*(\S+)\s*$", out, re.M)
        want = float(parse_w(e.params.get("w")))
        if not m:
            errs.append(f"ngspice did not report W of {e.name} ({e.model})")
            continue
        got = float(m.group(1))
        if abs(got - want) > 1e-6 * want:
            errs.append(f"ngspice W of {e.name} is {got}, netlist says {want}")
    errs += _cap_readback(out, caps)
    res.ngspice_caps_checked = len(caps)
    res.errors.extend(errs)
    res.ngspice_ok = not errs


def _cap_tag(name: str) -> str:
    return f"@c.xdut.{name.lower()}[capacitance]"


def _cap_readback(out: str, caps) -> list[str]:
    """Each parasitic capacitor's value as ngspice read it (what the extracted benches
    get) against the gate's own reading of the same line; ngspice prints 7 digits."""
    missing, differ = [], []
    for e in caps:
        m = re.search(rf"^{re.escape(_cap_tag(e.name))}\s*=\s*(\S+)\s*$", out, re.M)
        try:
            got = float(m.group(1)) if m else None
        except ValueError:
            got = None
        if got is None or not math.isfinite(got):
            missing.append(e.name)
        elif abs(got - e.value) > CAP_READBACK_REL * abs(e.value) + 1e-24:
            differ.append(f"{e.name} {got!r} F against {e.value!r} F")
    errs = []
    if missing:
        errs.append(f"ngspice did not report the capacitance of {len(missing)} parasitic capacitor(s) "
                    f"(first: {', '.join(missing[:3])})")
    if differ:
        errs.append(f"ngspice reads {len(differ)} parasitic capacitor(s) otherwise than the gate "
                    f"(first: {'; '.join(differ[:3])})")
    return errs


def parse_w(text):
    from .netlist import parse_value
    if text is None:
        raise SignoffError("MOS without w= in the extracted netlist")
    return parse_value(text)


# ---- reference cell: capacitances with a closed form ------------------------------------

CALIBRATION = "extraction calibration"
REF_TOP = "iftrip_pexref"
REF_DIR = "reference"
# Within 5 %: on this geometry Magic writes the table's products themselves (to the last
# digit it prints, in the runs the module's description names), so the band only has to
# hold the rounding of printed values and a later Magic's small changes at plate corners.
# The slips this check is for are off by a factor 2 or more (a halved or doubled value, a
# power of ten, a wrong SI suffix); a 10 % scale fails as well (a test plants 0.9 and 1.1).
# The kit's other corner tables differ from the nominal one by about 10 % (Metal2 over
# Metal1 73.947 and 60.502 against 67.225 aF/um^2), so a run in the wrong style fails too.
REF_TOL = 0.05
MAGIC_STYLE = "ngspice"          # the Magic script's ``extract style ngspice()``
MAGIC_VARIANT = ""
EXTRACT_TECH = "ihp-sg13g2-extract.tech"
MAIN_TECH = "ihp-sg13g2.tech"
# routing layer: (Magic types, Magic plane, GDS layer number; drawing N/0, pin N/2, text N/25)
REF_LAYERS = {"metal1": ("allm1", "metal1", 8), "metal2": ("allm2", "metal2", 10),
              "metal3": ("allm3", "metal3", 30)}
# stacked plates of the same size: (lower net, upper net, lower layer, upper layer, box in um)
REF_PAIRS = (("A", "B", "metal1", "metal2", (0.0, 0.0, 100.0, 100.0)),
             ("C", "D", "metal2", "metal3", (150.0, 0.0, 230.0, 40.0)))
# plates alone over the substrate: (net, layer, box in um); small (0.46 and 0.07 fF by the
# table), so that a cut of small capacitors (a Magic threshold) shows as well
REF_SINGLE = (("E", "metal1", (280.0, 0.0, 282.0, 2.0)),
              ("F", "metal1", (300.0, 0.0, 300.4, 0.4)))
REF_PINS = ["A", "B", "C", "D", "E", "F", "G", "CT", "CB", "VSS"]
# The MOS drain N is labelled with a pin box but is not a declared pin: Magic makes it a
# port and the gate's port rewrite takes it off again, as it does for the block's inner nets.
REF_CDL = f"""* {REF_TOP}: reference cell of the extraction gate (iftrip.signoff.pex), written at run time.
* The plates A..F are wiring, not devices; their capacitances are compared with the kit's table.
.SUBCKT {REF_TOP} {' '.join(REF_PINS)}
MN1 N G VSS VSS sg13_lv_nmos W=1u L=0.13u
C1 CT CB cap_cmim w=8.1u l=8.1u m=1
.ENDS
"""


def _key_overlap(upper: str, lower: str) -> tuple[str, ...]:
    return ("defaultoverlap", *REF_LAYERS[upper][:2], *REF_LAYERS[lower][:2])


def _key_area(layer: str) -> tuple[str, ...]:
    return ("defaultareacap", *REF_LAYERS[layer][:2])


def _key_perimeter(layer: str) -> tuple[str, ...]:
    return ("defaultperimeter", *REF_LAYERS[layer][:2])


def _area_perimeter(box) -> tuple[float, float]:
    x1, y1, x2, y2 = box
    return (x2 - x1) * (y2 - y1), 2 * ((x2 - x1) + (y2 - y1))


def reference_sums(table: dict) -> dict[str, dict]:
    """The reference cell's capacitance sums in closed form from the table (aF/um^2 and
    aF/um, as ``units microns`` makes them); values in farads.

    For each pair of stacked plates (lower L, upper U, area S, perimeter P, same outline):
      * ``L-U``: all of U's area faces L: ``defaultoverlap U L`` x S;
      * ``L-other``: L's area and edges face the substrate: ``defaultareacap L`` x S +
        ``defaultperimeter L`` x P;
      * ``U-other``: U's area is shielded by L; its edges, which stand on L's edges, see the
        substrate: ``defaultperimeter U`` x P.
    For a plate alone: ``defaultareacap`` x S + ``defaultperimeter`` x P. The plates lie
    further apart than the table's ``sidehalo`` (8 um), so no sidewall term enters.
    A missing table entry raises KeyError (the table reader has refused it before)."""
    out: dict[str, dict] = {}

    def term(key, factor, unit):
        return {"entry": " ".join(key), "af": table[key], "times": factor, "unit": unit}

    for lo, up, llo, lup, box in REF_PAIRS:
        s, p = _area_perimeter(box)
        out[f"{lo}-{up}"] = {"nets": [lo, up], "exclude": [],
                             "terms": [term(_key_overlap(lup, llo), s, "um^2")]}
        out[f"{lo}-other"] = {"nets": [lo], "exclude": [up],
                              "terms": [term(_key_area(llo), s, "um^2"), term(_key_perimeter(llo), p, "um")]}
        out[f"{up}-other"] = {"nets": [up], "exclude": [lo],
                              "terms": [term(_key_perimeter(lup), p, "um")]}
    for net, layer, box in REF_SINGLE:
        s, p = _area_perimeter(box)
        out[f"{net}-other"] = {"nets": [net], "exclude": [],
                               "terms": [term(_key_area(layer), s, "um^2"), term(_key_perimeter(layer), p, "um")]}
    for v in out.values():
        v["expected_f"] = sum(t["af"] * t["times"] for t in v["terms"]) * 1e-18
    return out


def reference_keys() -> list[tuple[str, ...]]:
    keys = []
    for _lo, _up, llo, lup, _box in REF_PAIRS:
        keys += [_key_overlap(lup, llo), _key_area(llo), _key_perimeter(llo), _key_perimeter(lup)]
    for _net, layer, _box in REF_SINGLE:
        keys += [_key_area(layer), _key_perimeter(layer)]
    return list(dict.fromkeys(keys))


def read_cap_table(magic_dir, keys, style: str = MAGIC_STYLE, variant: str = MAGIC_VARIANT) -> dict:
    """Read the entries ``keys`` (tuples of the words before the value, as in
    ``defaultoverlap allm2 metal2 allm1 metal1 67.225``) of the extraction style
    ``style(variant)`` from the kit's Magic extraction file. Raises SignoffError when the
    main tech file does not include that file, when the style or its variant is absent,
    when its units are not microns, or when an entry is missing, given twice or not a
    positive number."""
    magic_dir = Path(magic_dir)
    main_tech, ext_tech = magic_dir / MAIN_TECH, magic_dir / EXTRACT_TECH
    try:
        main_text = main_tech.read_text(errors="strict")
        text = ext_tech.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as exc:
        raise SignoffError(f"kit's Magic tech file unreadable: {exc}") from exc
    inc = re.escape(EXTRACT_TECH[:-len(".tech")])
    if not re.search(rf"^\s*include\s+{inc}(?:\.tech)?\s*$", main_text, re.M):
        raise SignoffError(f"{main_tech.name} does not include {EXTRACT_TECH}: "
                           f"the table read is not the one Magic loads")
    want = {tuple(k) for k in keys}
    found: dict[tuple, list[tuple[int, str]]] = {}
    units: set[str] = set()
    in_extract, cur_style, style_variants, active = False, None, None, None
    want_variant = f"({variant})"
    for no, raw in enumerate(text.splitlines(), 1):
        toks = raw.split("#", 1)[0].split()
        if not toks:
            continue
        if not in_extract:
            in_extract = toks == ["extract"]
            continue
        if toks == ["end"]:
            in_extract = False
            continue
        if toks[0] == "style":
            cur_style = toks[1] if len(toks) > 1 else None
            active = None
            if cur_style == style:
                vs = "".join(toks[3:]) if len(toks) > 3 and toks[2] == "variants" else "()"
                style_variants = {v.strip() for v in vs.split(",")}
            continue
        if cur_style != style:
            continue
        if toks[0] == "variants":
            active = {v.strip() for v in "".join(toks[1:]).split(",")}
            continue
        if active is not None and "*" not in active and want_variant not in active:
            continue
        if toks[0] == "units":
            units.update(toks[1:])
            continue
        key = tuple(toks[:-1])
        if key in want:
            found.setdefault(key, []).append((no, toks[-1]))
    errs = []
    if style_variants is None:
        raise SignoffError(f"{EXTRACT_TECH}: no extraction style {style!r}")
    if want_variant not in style_variants:
        raise SignoffError(f"{EXTRACT_TECH}: style {style} has no variant {want_variant}")
    if units != {"microns"}:
        errs.append(f"units of style {style}{want_variant} are {sorted(units) or 'not given'}, not microns "
                    f"(the values would not be aF/um^2 and aF/um)")
    table = {}
    for key in sorted(want):
        hits = found.get(key, [])
        name = " ".join(key)
        if not hits:
            errs.append(f"entry '{name}' missing")
            continue
        if len(hits) > 1:
            errs.append(f"entry '{name}' given {len(hits)} times (lines {', '.join(str(h[0]) for h in hits)})")
            continue
        no, val = hits[0]
        try:
            v = float(val)
        except ValueError:
            v = float("nan")
        if not (math.isfinite(v) and v > 0):
            errs.append(f"entry '{name}' (line {no}): {val!r} is not a positive number")
            continue
        table[key] = v
    if errs:
        raise SignoffError(f"{ext_tech}: " + "; ".join(errs))
    return table


_REF_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_REF_NUM = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
_REF_NAME = re.compile(r"[A-Za-z_][\w.$\-]*")


def caps_in_file(spice, topcell: str) -> list[tuple[str, str, float]]:
    """The parasitic capacitors ``C<name> <net> <net> <value>`` of ``.subckt topcell`` in
    the file ``spice``, read on their own (SPICE scale suffixes; not through
    iftrip.signoff.netlist, the gate's reader). A capacitor with a model name (a device)
    is left out; any other C line that cannot be read raises SignoffError."""
    if not spice:
        raise SignoffError("no handed-on netlist to read")
    try:
        text = Path(spice).read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as exc:
        raise SignoffError(f"handed-on netlist unreadable: {exc}") from exc
    cards: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+"):
            if not cards:
                raise SignoffError(f"{Path(spice).name} line {no}: continuation without a card")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + ln[1:])
        else:
            cards.append((no, ln))
    caps, inside, seen = [], False, 0
    for no, card in cards:
        toks = card.split()
        head = toks[0].lower()
        if head == ".subckt":
            inside = len(toks) > 1 and toks[1].lower() == topcell.lower()
            seen += inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "c":
            continue
        m = _REF_NUM.fullmatch(toks[3]) if len(toks) > 3 else None
        if m and len(toks) == 4:
            scale = _REF_SCALE[m.group(2).lower()] if m.group(2) else 1.0
            caps.append((toks[1], toks[2], float(m.group(1)) * scale))
        elif len(toks) > 3 and not m and _REF_NAME.fullmatch(toks[3]):
            continue        # a capacitor device with a model (cap_cmim ...)
        else:
            raise SignoffError(f"{Path(spice).name} line {no}: cannot read the capacitor {card!r}")
    if seen != 1:
        raise SignoffError(f"{Path(spice).name}: {seen} .subckt {topcell} found (one expected)")
    return caps


def sum_caps(caps, spec: dict) -> float:
    """Sum of the capacitors between the two nets of ``spec['nets']``, or, for one net,
    of all its capacitors to nets other than those of ``spec['exclude']`` (names compared
    without case, as SPICE does)."""
    nets = [n.lower() for n in spec["nets"]]
    excl = {n.lower() for n in spec.get("exclude", [])}
    total = 0.0
    for a, b, v in caps:
        a, b = a.lower(), b.lower()
        if a == b:
            continue
        if len(nets) == 2:
            if {a, b} == set(nets):
                total += v
        elif nets[0] in (a, b) and (b if a == nets[0] else a) not in excl:
            total += v
    return total


def compare_sums(expected: dict[str, float], found: dict[str, float | None], tol: float = REF_TOL,
                 where: str = "") -> list[str]:
    """One error per sum of ``expected`` (farads) that ``found`` lacks or that differs from
    it by more than ``tol`` of the expected value."""
    errs = []
    for name, want in expected.items():
        got = found.get(name)
        if want is None or not math.isfinite(want) or want <= 0:
            errs.append(f"{CALIBRATION}: {name}: no expected value")
        elif got is None or not math.isfinite(got):
            errs.append(f"{CALIBRATION}: {name}: no value {where}".rstrip())
        elif abs(got - want) > tol * want:
            errs.append(f"{CALIBRATION}: {name}: {got * 1e15:.4g} fF {where}, expected "
                        f"{want * 1e15:.4g} fF within {tol:.0%} (found/expected {got / want:.4g})")
    return errs


def judge_reference(spice, topcell: str, sums: dict[str, dict], tol: float = REF_TOL) -> tuple[list[dict], list[str]]:
    """Compare the sums of the handed-on reference netlist ``spice`` with ``sums``
    (from :func:`reference_sums`), each read twice: by :func:`caps_in_file` (what the
    file says) and by the gate's own reader (what the gate's result records)."""
    file_caps = caps_in_file(spice, topcell)
    try:
        sub = parse_netlist(Path(spice).read_text(errors="replace")).subckt(topcell)
    except (OSError, NetlistError) as exc:
        raise SignoffError(f"the gate's reader cannot read {spice}: {exc}") from exc
    gate_caps = [(e.nets[0], e.nets[1], e.value) for e in sub.elements if e.kind == "C" and e.model is None]
    expected = {k: v["expected_f"] for k, v in sums.items()}
    in_file = {k: sum_caps(file_caps, v) for k, v in sums.items()}
    in_gate = {k: sum_caps(gate_caps, v) for k, v in sums.items()}
    errs = compare_sums(expected, in_file, tol, "in the handed-on netlist")
    errs += compare_sums(expected, in_gate, tol, "as the gate reads the netlist")
    rows = []
    for k, v in sums.items():
        ok = all(abs(x - expected[k]) <= tol * expected[k] for x in (in_file[k], in_gate[k]))
        rows.append({"name": k, "nets": v["nets"], "exclude": v["exclude"], "terms": v["terms"],
                     "expected_f": expected[k], "found_f": in_file[k], "found_gate_f": in_gate[k], "ok": ok})
    return rows, errs


def check_totals(res: PexResult) -> list[str]:
    """The count and total of parasitic capacitance in the gate's result (the figures the
    report quotes) against :func:`caps_in_file` on the netlist the gate hands on."""
    try:
        caps = caps_in_file(res.spice, res.topcell)
    except SignoffError as exc:
        return [f"parasitic capacitance total not checked: {exc}"]
    total = sum(v for _a, _b, v in caps)
    errs = []
    if len(caps) != res.n_parasitic_caps:
        errs.append(f"{res.n_parasitic_caps} parasitic capacitors in the result, {len(caps)} in the "
                    f"handed-on netlist {Path(res.spice).name}")
    if abs(total - res.total_parasitic_cap_f) > 1e-9 * abs(total) + 1e-24:
        errs.append(f"parasitic capacitance total {res.total_parasitic_cap_f!r} F in the result, "
                    f"{total!r} F in the handed-on netlist {Path(res.spice).name}")
    return errs


def _load_kit_pcells(root: Path):
    """The kit's PCell library SG13_dev in this process (for the reference cell's MOS and MIM)."""
    import contextlib
    import tempfile

    import klayout.db as kdb
    lib = kdb.Library.library_by_name("SG13_dev")
    if lib is not None:
        return lib
    kdir = root / "libs.tech" / "klayout"
    for p in (kdir / "python", kdir / "python" / "pycell4klayout-api" / "source" / "python"):
        if not p.is_dir():
            raise SignoffError(f"kit PCell folder missing: {p}")
        if str(p) not in sys.path:
            sys.path.append(str(p))
    # The kit's library writes and deletes preprocessed modules in the temp folder: give it
    # a private one, and keep its messages off stdout (the gate prints its JSON there).
    priv = tempfile.mkdtemp(prefix="iftrip_pcell_")
    old = tempfile.tempdir
    tempfile.tempdir = priv
    try:
        with contextlib.redirect_stdout(sys.stderr):
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    except Exception as exc:  # the kit's library raises what it raises
        raise SignoffError(f"the kit's PCell library did not load: {exc}") from exc
    finally:
        tempfile.tempdir = old
        shutil.rmtree(priv, ignore_errors=True)
    lib = kdb.Library.library_by_name("SG13_dev")
    if lib is None:
        raise SignoffError("the kit's PCell library SG13_dev did not register")
    return lib


def draw_reference(gds, root: Path) -> Path:
    """Draw the reference cell ``REF_TOP`` into ``gds`` (klayout.db; the MOS and the MIM are
    the kit's PCells). Plates of REF_PAIRS and REF_SINGLE with a pin box and text per net;
    an NMOS W/L 1/0.13 um (gate G on a poly contact, source strapped to the substrate tie,
    drain N labelled); a cap_cmim 8.1 x 8.1 um on CT/CB; a p+ substrate tie on VSS."""
    import klayout.db as kdb
    _load_kit_pcells(root)
    ly = kdb.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell(REF_TOP)

    def box(layer, x1, y1, x2, y2):
        top.shapes(ly.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))

    def pin(num, name, x, y, size=0.4):
        box((num, 2), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        top.shapes(ly.layer(num, 25)).insert(kdb.DText(name, kdb.DTrans(kdb.DVector(x, y))))

    for lo, up, llo, lup, (x1, y1, x2, y2) in REF_PAIRS:
        box((REF_LAYERS[llo][2], 0), x1, y1, x2, y2)
        box((REF_LAYERS[lup][2], 0), x1, y1, x2, y2)
        pin(REF_LAYERS[llo][2], lo, x1 + 1, y1 + 1)
        pin(REF_LAYERS[lup][2], up, x1 + 1, y1 + 1)
    for net, layer, (x1, y1, x2, y2) in REF_SINGLE:
        box((REF_LAYERS[layer][2], 0), x1, y1, x2, y2)
        pin(REF_LAYERS[layer][2], net, (x1 + x2) / 2, (y1 + y2) / 2, size=min(0.4, (x2 - x1) / 2))
    # p+ substrate tie (Activ, pSD, Cont, Metal1) on VSS, 30 um left of the plates
    box((1, 0), -32.0, 0.0, -30.0, 0.30)
    box((14, 0), -32.03, -0.03, -29.97, 0.33)
    for i in range(5):
        x = -31.93 + 0.36 * i
        box((6, 0), x, 0.07, x + 0.16, 0.23)
    box((8, 0), -32.05, -0.05, -29.95, 0.35)
    pin(8, "VSS", -31.0, 0.15, size=0.3)
    # NMOS (kit PCell; Activ from (0, 0) to (0.81, 1.0), source strip x 0.07..0.23, gate
    # x 0.34..0.47, drain strip x 0.58..0.74)
    x0 = -29.0
    mos = ly.create_cell("nmos", "SG13_dev", {"model": "sg13_lv_nmos", "w": "1u", "l": "0.13u", "ng": "1", "m": "1"})
    cmim = ly.create_cell("cmim", "SG13_dev", {"model": "cap_cmim", "w": "8.1u", "l": "8.1u"})
    if mos is None or cmim is None:
        raise SignoffError("the kit's PCells sg13_lv_nmos / cap_cmim could not be created")
    top.insert(kdb.DCellInstArray(mos.cell_index(), kdb.DTrans(kdb.DVector(x0, 0.0))))
    box((8, 0), -30.0, 0.0, x0 + 0.20, 0.35)                      # source to the tie
    box((5, 0), x0 + 0.34, 1.0, x0 + 0.47, 1.6)                    # gate up to its contact
    box((5, 0), x0 + 0.245, 1.5, x0 + 0.565, 1.82)
    box((6, 0), x0 + 0.325, 1.58, x0 + 0.485, 1.74)
    box((8, 0), x0 + 0.2, 1.5, x0 + 0.6, 1.9)
    pin(8, "G", x0 + 0.405, 1.66, size=0.16)
    pin(8, "N", x0 + 0.66, 0.5, size=0.16)
    xc, yc = 320.0, 10.0
    top.insert(kdb.DCellInstArray(cmim.cell_index(), kdb.DTrans(kdb.DVector(xc, yc))))
    pin(126, "CT", xc + 4.05, yc + 4.05)
    pin(67, "CB", xc - 0.3, yc + 4.05)
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    try:
        ly.write(str(gds))
    except Exception as exc:  # klayout raises RuntimeError
        raise SignoffError(f"cannot write the reference cell {gds}: {exc}") from exc
    return gds


def _script_style(script: Path) -> str | None:
    try:
        lines = script.read_text().splitlines()
    except OSError:
        return None
    hits = [ln.split(None, 2)[2].strip() for ln in lines if ln.startswith("extract style ")]
    return hits[0] if len(hits) == 1 else None


def check_reference(ref_dir, kit: str = KIT, mos_lib: str = "mos_tt", cap_lib: str = "cap_typ",
                    tol: float = REF_TOL) -> dict:
    """Draw the reference cell into the new folder ``ref_dir``, take it through the steps of
    the block (:func:`_extract_cell`), and compare the capacitance sums of the netlist it
    hands on with the closed forms of :func:`reference_sums`, computed from the kit's
    extraction table read at run time. Returns the record stored as ``reference`` in the
    gate's result; ``errors`` is empty only when every sum is within ``tol``."""
    t0 = time.monotonic()
    ref_dir = Path(ref_dir)
    info = {"topcell": REF_TOP, "run_dir": str(ref_dir), "passed": False, "tolerance": tol,
            "tech_file": None, "style": f"{MAGIC_STYLE}({MAGIC_VARIANT})", "table_af": {}, "sums": [],
            "spice": "", "rewritten": False, "demoted_ports": [], "devices": {},
            "ngspice_caps_checked": 0, "errors": [], "seconds": None}
    errs = info["errors"]
    try:
        root = kit_root(kit)
        magic_dir = root / "libs.tech" / "magic"
        info["tech_file"] = str(magic_dir / EXTRACT_TECH)
        table = read_cap_table(magic_dir, reference_keys())
        info["table_af"] = {" ".join(k): v for k, v in table.items()}
        sums = reference_sums(table)
        fresh_dir(ref_dir)
        cell_dir = ref_dir / "cell"
        cell_dir.mkdir()
        gds = draw_reference(cell_dir / f"{REF_TOP}.gds", root)
        cdl = cell_dir / f"{REF_TOP}.cdl"
        cdl.write_text(REF_CDL)
        ref = _extract_cell(gds, ref_dir / "pex", cdl, topcell=REF_TOP, declared_pins=REF_PINS,
                            port_voltages={}, kit=kit, mos_lib=mos_lib, cap_lib=cap_lib)
        info.update(spice=ref.spice, rewritten=ref.rewritten, demoted_ports=ref.demoted_ports,
                    devices=ref.devices, ngspice_caps_checked=ref.ngspice_caps_checked)
        errs.extend(f"{CALIBRATION}: reference cell: {e}" for e in ref.errors)
        if ref.spice and ref.total_parasitic_cap_f is not None:
            errs.extend(f"{CALIBRATION}: reference cell: {e}" for e in check_totals(ref))
        if not ref.passed and not ref.errors:
            errs.append(f"{CALIBRATION}: reference cell did not pass the extraction steps")
        style = _script_style(ref_dir / "pex" / "magic" / "extract.tcl")
        if style != info["style"]:
            errs.append(f"{CALIBRATION}: Magic ran style {style!r}, the table was read for {info['style']!r}")
        info["sums"], serrs = judge_reference(ref.spice, REF_TOP, sums, tol)
        errs.extend(serrs)
    except SignoffError as exc:
        errs.append(f"{CALIBRATION}: {exc}")
    except Exception as exc:  # klayout, the kit's PCells or a file write: the check did not run
        errs.append(f"{CALIBRATION}: could not run: {type(exc).__name__}: {exc}")
    info["passed"] = not errs
    info["seconds"] = round(time.monotonic() - t0, 2)
    return info


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m iftrip.signoff.pex",
                                 description="Magic extraction with parasitic C, read strictly and loaded in ngspice")
    ap.add_argument("gds")
    ap.add_argument("run_dir", help="new or empty folder for this run")
    ap.add_argument("--cdl", required=True, help="schematic CDL for the device count")
    ap.add_argument("--pins", help="declared pins, comma-separated")
    ap.add_argument("--topcell")
    ap.add_argument("--v", action="append", default=[], metavar="PORT=VOLTS",
                    help="drive a port in the OP load bench (repeatable)")
    ap.add_argument("--kit", default=KIT)
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    pv = {}
    for item in args.v:
        k, _, v = item.partition("=")
        pv[k] = float(v)
    pins = [p for p in args.pins.split(",") if p] if args.pins else None
    res = run_pex(args.gds, args.run_dir, cdl=args.cdl, topcell=args.topcell,
                  declared_pins=pins, port_voltages=pv, kit=args.kit)
    print_result(res)
    verdict_line("pex", res.passed, t0)
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
