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
devices); and the ngspice operating-point bench ends with exit code 0, no
error line, a finite voltage for every port, and W of each MOS read back from
the kit's model equal to the netlist's.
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
    ``port_voltages`` drives ports in the OP bench (others get 1 GOhm to ground)."""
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
    res.errors.extend(errs)
    res.ngspice_ok = not errs


def parse_w(text):
    from .netlist import parse_value
    if text is None:
        raise SignoffError("MOS without w= in the extracted netlist")
    return parse_value(text)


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
