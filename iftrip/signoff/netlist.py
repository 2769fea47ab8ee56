"""A strict reader for the SPICE/CDL subset that the sign-off gates meet.

It reads the schematic CDL (``M`` MOS, ``C`` MIM with a model name, ``X``
subcircuit calls, ``.SUBCKT``/``.ENDS``), the layout netlist that the kit's
KLayout LVS deck writes (``M$1 ...``, ``C$1 ...``, ``X$1 ...``, escaped net
names such as ``\\$1``) and Magic's ngspice output (``X0 ... sg13_lv_nmos
w= l=``, parasitic ``C0 a b 0.11f``). Any line it does not understand raises
NetlistError: an unparsed line is never skipped.
"""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass, field

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CAP_MODELS = {"cap_cmim"}

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_IDENT_RE = re.compile(r"^[A-Za-z_][\w.$\-]*$")
_NUM_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.I)


class NetlistError(ValueError):
    """A netlist line could not be read."""


def parse_value(text: str) -> float:
    """SPICE number with an optional scale suffix (0.5u, 95f, 1e-6, 2meg)."""
    m = _NUM_RE.match(text.strip())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    value = float(m.group(1))
    if m.group(2):
        value *= _SUFFIX[m.group(2).lower()]
    return value


def is_value(text: str) -> bool:
    return bool(_NUM_RE.match(text.strip()))


@dataclass
class Element:
    name: str                 # as written, e.g. MN1, X0, C$1
    kind: str                 # 'M', 'X', 'C', 'R'
    nets: list[str]
    model: str | None         # device model or subcircuit name; None for a plain value
    value: float | None       # for C/R given by value
    params: dict[str, str]    # lower-case keys, raw text values
    line: int                 # line number in the file (first line of a continued card)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)
    line: int = 0


@dataclass
class Netlist:
    subckts: dict[str, Subckt]          # keyed by lower-case name
    top_level: list[Element]            # elements outside any .subckt
    order: list[str]                    # subckt names (as written) in file order

    def subckt(self, name: str) -> Subckt:
        try:
            return self.subckts[name.lower()]
        except KeyError:
            raise NetlistError(f"no .SUBCKT {name!r} in the netlist "
                               f"(has: {', '.join(self.order) or 'none'})") from None


@dataclass
class Device:
    """One flattened device (a leaf element)."""
    path: str
    model: str
    kind: str                  # 'mos', 'cap', 'res', 'other'
    nets: tuple[str, ...]
    params: dict[str, float]   # numeric parameters, lower-case keys
    mult: float                # m of the element times m of every enclosing instance


def _cards(text: str):
    """Yield (line_number, card_text) with '+' continuations joined and comments removed."""
    card, start = None, 0
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip("\n")
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        # inline comments: ngspice '$ ...' and ';' (only when preceded by blank)
        stripped = re.split(r"\s[$;]", " " + stripped, maxsplit=1)[0].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if card is None:
                raise NetlistError(f"line {no}: continuation '+' without a card")
            card += " " + stripped[1:].strip()
            continue
        if card is not None:
            yield start, card
        card, start = stripped, no
    if card is not None:
        yield start, card


def _split_params(tokens: list[str], no: int) -> tuple[list[str], dict[str, str]]:
    """Split trailing key=value tokens from positional ones ('k = v' spacing accepted)."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    toks = joined.split()
    pos, params = [], {}
    for t in toks:
        if "=" in t:
            k, _, v = t.partition("=")
            if not k or not v:
                raise NetlistError(f"line {no}: bad parameter {t!r}")
            if "{" in v or "'" in v:
                raise NetlistError(f"line {no}: expressions are not supported: {t!r}")
            params[k.lower()] = v
        else:
            if params:
                raise NetlistError(f"line {no}: positional token {t!r} after parameters")
            pos.append(t)
    return pos, params


def parse_netlist(text: str) -> Netlist:
    """Parse a netlist text; raise NetlistError on any line it cannot read."""
    subckts: dict[str, Subckt] = {}
    order: list[str] = []
    top_level: list[Element] = []
    current: Subckt | None = None
    ended = False
    for no, card in _cards(text):
        if ended:
            raise NetlistError(f"line {no}: text after .END")
        toks = card.split()
        head = toks[0].lower()
        if head.startswith("."):
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"line {no}: nested .SUBCKT inside {current.name}")
                if len(toks) < 2:
                    raise NetlistError(f"line {no}: .SUBCKT without a name")
                ports, params = _split_params(toks[2:], no)
                if params:
                    raise NetlistError(f"line {no}: .SUBCKT parameters are not supported")
                if len(set(ports)) != len(ports):
                    raise NetlistError(f"line {no}: repeated port in .SUBCKT {toks[1]}")
                if toks[1].lower() in subckts:
                    raise NetlistError(f"line {no}: .SUBCKT {toks[1]} defined twice")
                current = Subckt(toks[1], ports, line=no)
                subckts[toks[1].lower()] = current
                order.append(toks[1])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"line {no}: .ENDS without .SUBCKT")
                if len(toks) > 1 and toks[1].lower() != current.name.lower():
                    raise NetlistError(f"line {no}: .ENDS {toks[1]} closes .SUBCKT {current.name}")
                current = None
            elif head == ".end":
                ended = True
            elif head == ".global":
                continue
            else:
                raise NetlistError(f"line {no}: unsupported control card {toks[0]!r}")
            continue
        kind = head[0].upper()
        name = toks[0]
        pos, params = _split_params(toks[1:], no)
        if kind == "M":
            if len(pos) != 5:
                raise NetlistError(f"line {no}: MOS card needs 4 nets and a model: {card!r}")
            el = Element(name, "M", pos[:4], pos[4], None, params, no)
        elif kind == "X":
            if len(pos) < 2:
                raise NetlistError(f"line {no}: X card needs nets and a subcircuit: {card!r}")
            el = Element(name, "X", pos[:-1], pos[-1], None, params, no)
        elif kind in ("C", "R"):
            if len(pos) < 3:
                raise NetlistError(f"line {no}: {kind} card needs 2 nets and a model or value: {card!r}")
            nets, rest = pos[:2], pos[2:]
            if len(rest) == 1 and is_value(rest[0]):
                el = Element(name, kind, nets, None, parse_value(rest[0]), params, no)
            elif len(rest) == 1:
                el = Element(name, kind, nets, rest[0], None, params, no)
            elif len(rest) == 2 and rest[-1] and not is_value(rest[-1]) and len(nets) == 2:
                # a 3-terminal form (e.g. substrate net) followed by a model
                el = Element(name, kind, nets + rest[:1], rest[1], None, params, no)
            else:
                raise NetlistError(f"line {no}: cannot read {kind} card: {card!r}")
        else:
            raise NetlistError(f"line {no}: unsupported element {name!r}: {card!r}")
        if el.model is not None and not _IDENT_RE.match(el.model):
            raise NetlistError(f"line {no}: {el.model!r} is neither a number nor a model name: {card!r}")
        for k, v in el.params.items():
            if k not in ("model",) and not is_value(v):
                raise NetlistError(f"line {no}: parameter {k}={v!r} is not a number")
        (current.elements if current is not None else top_level).append(el)
    if current is not None:
        raise NetlistError(f".SUBCKT {current.name} (line {current.line}) has no .ENDS")
    return Netlist(subckts, top_level, order)


def read_netlist(path) -> Netlist:
    with open(path) as f:
        return parse_netlist(f.read())


def _kind_of(model: str) -> str:
    m = model.lower()
    if m in MOS_MODELS:
        return "mos"
    if m in CAP_MODELS:
        return "cap"
    if m.startswith("r") or "res" in m:
        return "res"
    return "other"


def flatten(netlist: Netlist, top: str, max_depth: int = 32) -> list[Device]:
    """Flatten the hierarchy under ``top`` into leaf devices.

    ``X`` calls whose target is a ``.SUBCKT`` of the file are expanded (their
    ``m=`` multiplies everything inside); ``X`` calls of anything else are
    devices (Magic writes the kit's MOS and MIM this way). Plain-valued C/R
    elements (parasitics) are not devices and are left out.
    """
    devices: list[Device] = []

    def walk(sub: Subckt, netmap: dict[str, str], prefix: str, mult: float, depth: int):
        if depth > max_depth:
            raise NetlistError(f"hierarchy deeper than {max_depth} under {top} (recursion?)")

        def net(n):
            return netmap.get(n, f"{prefix}{n}" if prefix else n)

        for el in sub.elements:
            m = parse_value(el.params.get("m", "1"))
            if m <= 0 or m != int(m):
                raise NetlistError(f"line {el.line}: m={el.params.get('m')} is not a positive integer")
            if el.kind == "X" and el.model.lower() in netlist.subckts:
                child = netlist.subckts[el.model.lower()]
                if len(el.nets) != len(child.ports):
                    raise NetlistError(f"line {el.line}: {el.name} gives {len(el.nets)} nets to "
                                       f"{child.name} with {len(child.ports)} ports")
                cmap = {p: net(n) for p, n in zip(child.ports, el.nets)}
                walk(child, cmap, f"{prefix}{el.name}/", mult * m, depth + 1)
                continue
            if el.model is None:   # plain-valued C or R: not a device
                continue
            params = {k: parse_value(v) for k, v in el.params.items()}
            devices.append(Device(f"{prefix}{el.name}", el.model.lower(), _kind_of(el.model),
                                  tuple(net(n) for n in el.nets), params, mult * m))

    sub = netlist.subckt(top)
    walk(sub, {p: p for p in sub.ports}, "", 1.0, 0)
    return devices


def physical_counts(devices: list[Device], count_fingers: bool = False) -> dict[str, int]:
    """Devices per model, each counted m times (and ng times for MOS if count_fingers)."""
    out: dict[str, int] = defaultdict(int)
    for d in devices:
        n = d.mult
        if count_fingers and d.kind == "mos":
            n *= d.params.get("ng", 1.0)
        out[d.model] += int(round(n))
    return dict(out)


def combined_summary(devices: list[Device]) -> dict[str, dict[str, float]]:
    """Per model, the count after the parallel combination that the kit's LVS deck
    applies before comparing (netlist simplify): MOS devices of one model with the
    same L, gate, bulk and the same source/drain pair become one device whose W is
    the sum of W*m; MIM devices of one model with the same plates and the same w, l
    become one device whose m is the sum. Also returns total W*m (MOS, metres) and
    total m (all models)."""
    groups: dict[tuple, float] = {}
    width: dict[str, float] = defaultdict(float)
    mult: dict[str, float] = defaultdict(float)
    for d in devices:
        if d.kind == "mos":
            if len(d.nets) != 4:
                raise NetlistError(f"MOS {d.path} has {len(d.nets)} terminals, not 4")
            dn, g, s, b = d.nets
            if "w" not in d.params or "l" not in d.params:
                raise NetlistError(f"MOS {d.path} lacks W or L")
            key = (d.model, round(d.params["l"] * 1e12), g, b, frozenset((s, dn)))
            width[d.model] += d.params["w"] * d.mult
        elif d.kind == "cap":
            key = (d.model, tuple(d.nets), round(d.params.get("w", 0) * 1e12),
                   round(d.params.get("l", 0) * 1e12))
        else:
            key = (d.model, d.path)
        groups[key] = groups.get(key, 0.0) + d.mult
        mult[d.model] += d.mult
    out: dict[str, dict[str, float]] = {}
    for key in groups:
        model = key[0]
        out.setdefault(model, {"devices": 0, "mult": mult[model], "width": width.get(model, 0.0)})
        out[model]["devices"] += 1
    return out
