"""Render the amplifier's netlist from design/templates/amp.spice.j2.

One template, two forms:

- ``sim``: ngspice form; kit devices as subcircuit calls (``X... sg13_lv_nmos
  w= l= ng=1 m=1``, ``X... cap_cmim w= l= m=``), loaded with the kit's
  cornerMOSlv/cornerCAP libraries;
- ``cdl``: LVS form for the kit's KLayout deck (``M... W= L=``, ``C... cap_cmim``).

Every MOS size is checked against the model's valid range (iftrip.kit) and
every MIM side against the project's bounds before anything is written; the
file is written under a temporary name and renamed, so a failed render leaves
no netlist behind.

Command line::

    python -m iftrip.netlist --params design/params.yaml --mode sim --out build/netlist/iftrip_amp.spice
"""

from __future__ import annotations

import argparse
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2
import yaml

from . import kit

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE_DIR = ROOT / "design" / "templates"
TEMPLATE = "amp.spice.j2"
PARAMS_FILE = ROOT / "design" / "params.yaml"
MODES = ("sim", "cdl")
# MIM side bounds used by the project (the cmim PCell's own minimum is larger
# than the DRC minimum; the layout generator draws squares of this side).
MIM_SIDE_UM = (2.0, 40.0)


class NetlistError(ValueError):
    """A parameter file or a rendered netlist that cannot be used."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # "nmos", "pmos" or "mim"
    nets: tuple[str, ...]
    w_um: float
    l_um: float
    m: int


def load_params(path=PARAMS_FILE) -> dict:
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text(encoding="utf-8"))
    except (OSError, yaml.YAMLError) as e:
        raise NetlistError(f"{path}: cannot read the parameter file: {e}") from None
    if not isinstance(data, dict):
        raise NetlistError(f"{path}: the parameter file is not a mapping")
    for key in ("cell", "pins", "cunit", "nin", "cmul", "cd"):
        if key not in data:
            raise NetlistError(f"{path}: missing parameter {key!r}")
    return data


def _num(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise NetlistError(f"{where}: {x!r} is not a number")
    return float(x)


_DEV = re.compile(r"^([XMC])(\S+)\s+(.*)$")


def parse(text: str) -> tuple[str, list[str], list[Device]]:
    """Parse a rendered netlist (either form) into cell name, pins and devices."""
    cell, pins, devices, inside = None, None, [], False
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            f = s.split()
            if len(f) < 2:
                raise NetlistError(f"line {n}: .SUBCKT without a name")
            cell, pins, inside = f[1], f[2:], True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside:
            raise NetlistError(f"line {n}: text outside the .SUBCKT: {s!r}")
        m = _DEV.match(s)
        if not m:
            raise NetlistError(f"line {n}: unparsed line {s!r}")
        f = m.group(3).split()
        params = {}
        words = []
        for w in f:
            if "=" in w:
                k, v = w.split("=", 1)
                params[k.lower()] = v
            else:
                words.append(w)
        model = words[-1] if words else ""
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if len(words) != 5:
                raise NetlistError(f"line {n}: MOS needs 4 nets and a model: {s!r}")
            kind = "nmos" if model.endswith("nmos") else "pmos"
        elif model == "cap_cmim":
            if len(words) != 3:
                raise NetlistError(f"line {n}: MIM needs 2 nets and a model: {s!r}")
            kind = "mim"
        else:
            raise NetlistError(f"line {n}: unknown device model {model!r}")
        try:
            w = kit.parse_spice_number(params["w"]) * 1e6
            l = kit.parse_spice_number(params["l"]) * 1e6
            mult = int(params.get("m", "1"))
        except (KeyError, ValueError, kit.KitError) as e:
            raise NetlistError(f"line {n}: bad or missing size in {s!r}: {e}") from None
        devices.append(Device(m.group(1) + m.group(2), kind, tuple(words[:-1]), w, l, mult))
    if cell is None:
        raise NetlistError("no .SUBCKT line")
    if inside:
        raise NetlistError(f"{cell}: no .ENDS line")
    if not devices:
        raise NetlistError(f"{cell}: no devices")
    return cell, pins, devices


def check_sizes(devices, ranges=None) -> None:
    """Raise NetlistError for a MOS outside the model's range or a MIM outside bounds."""
    for d in devices:
        if d.kind in ("nmos", "pmos"):
            try:
                kit.check_device_size(f"sg13_lv_{d.kind}", f"{d.w_um}u", f"{d.l_um}u", ranges=ranges)
            except kit.KitError as e:
                raise NetlistError(f"device {d.name}: {e}") from None
        else:
            lo, hi = MIM_SIDE_UM
            for v in (d.w_um, d.l_um):
                if not lo <= v <= hi:
                    raise NetlistError(f"device {d.name}: MIM side {v:g} um outside {lo:g}-{hi:g} um")
            if d.m < 1:
                raise NetlistError(f"device {d.name}: m = {d.m} must be at least 1")


SPEC = ROOT / "spec" / "amplifier.yaml"


def _spec_pins(spec_path=SPEC) -> list[str]:
    from .spec import SpecError, load_spec
    try:
        return list(load_spec(spec_path).block["pins"])
    except (SpecError, OSError) as e:
        raise NetlistError(f"cannot read the block's pins from {spec_path}: {e}") from None


def render(params: dict, mode: str) -> str:
    if mode not in MODES:
        raise NetlistError(f"unknown netlist mode {mode!r}: one of {', '.join(MODES)}")
    for key in ("cunit", "nin", "cmul", "cd"):
        _num(params[key], key)
    pairs = params.get("pres", {}).get("pairs") if isinstance(params.get("pres"), dict) else None
    if pairs is not None and (isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < 1):
        raise NetlistError(f"pres.pairs: {pairs!r} is not a whole number of at least 1")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        text = env.get_template(TEMPLATE).render(p=params, mode=mode)
    except jinja2.UndefinedError as e:
        raise NetlistError(f"{TEMPLATE}: a parameter is missing: {e}") from None
    return text


def write(params_path, mode: str, out, ranges=None, spec_path=SPEC) -> list[Device]:
    """Render, parse back, check sizes and pins (against the specification's block
    pins, read from ``spec_path``), then write ``out`` atomically, readable by all."""
    params = load_params(params_path)
    text = render(params, mode)
    cell, pins, devices = parse(text)
    if cell != params["cell"] or pins != list(params["pins"]):
        raise NetlistError(f"rendered .SUBCKT {cell} {pins} differs from the declared "
                           f"{params['cell']} {params['pins']}")
    spec_pins = _spec_pins(spec_path)
    if pins != spec_pins:
        raise NetlistError(f"rendered .SUBCKT pins {pins} differ from the specification's block pins "
                           f"{spec_pins} ({spec_path})")
    check_sizes(devices, ranges=ranges)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=out.name + ".", suffix=".part", dir=out.parent)
    try:
        with os.fdopen(fd, "w", encoding="utf-8") as f:
            f.write(text)
        # mkstemp makes the file 0600; a netlist is read by other users' tools too
        os.chmod(tmp, 0o644)
        os.replace(tmp, out)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return devices


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", default=str(PARAMS_FILE))
    ap.add_argument("--spec", default=str(SPEC), help="the specification file (block pins)")
    ap.add_argument("--mode", choices=MODES, required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        devices = write(a.params, a.mode, a.out, spec_path=a.spec)
    except (NetlistError, kit.KitError) as e:
        print(f"netlist: ERROR: {e}", file=sys.stderr)
        return 1
    mos = sum(d.kind != "mim" for d in devices)
    print(f"netlist: wrote {a.out} ({a.mode}): {mos} MOS, {len(devices) - mos} MIM")
    return 0


if __name__ == "__main__":
    sys.exit(main())
