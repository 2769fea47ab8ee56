#!/usr/bin/env python3
"""Netlist-driven layout generator for IHP SG13G2 analog blocks.

Reads one subcircuit of a CDL netlist that holds only sg13_lv_nmos, sg13_lv_pmos and
cap_cmim devices and draws the whole block with the kit's PCells (library SG13_dev):
devices in mirrored PMOS/NMOS row pairs around routing channels, MIM unit-cap arrays in
rows above them, every terminal on a Metal2 column to a Metal3 track owned by its net,
Metal4 trunks between channels, grounded (VSS) shields between neighbouring signal
tracks, beside every trunk and between cap arrays, VDD/VSS rails and straps, a p+ guard
ring, pins and a prBoundary.  See the README beside this file for the scheme and its
limits.

Two ways to run it (both were run on tests/cases/amp_draft.cdl on 17 December 2026 and
gave the same geometry; layout/README.md, "Running it"):

  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gen_layout.py \
      -rd netlist=X.cdl -rd cell=NAME -rd out=X.gds [-rd params=P.yaml]

  $PYTHON_EXE layout/gen_layout.py --netlist X.cdl --cell NAME --out X.gds [--params P.yaml]

A JSON summary (area, placement, routing counts) is written beside the GDS as <out>.json.
Any input the generator cannot handle raises GenError with a message; nothing is written
then.
"""

import json
import math
import os
import re
import sys
import time

try:  # inside KLayout, or the klayout pip package's compatibility module
    import pya as db
except ImportError:  # pragma: no cover
    import klayout.db as db


class GenError(Exception):
    """Input or configuration the generator cannot handle."""


# --------------------------------------------------------------------------------------
# Layers (GDS layer, datatype) of SG13G2
# --------------------------------------------------------------------------------------
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "pSD": (14, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0),
    "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "prBoundary": (189, 0),
}

# --------------------------------------------------------------------------------------
# Geometry constants in nm (database unit 1 nm).  Rule names refer to the SG13G2
# layout rules as implemented by the kit's KLayout DRC deck.
# --------------------------------------------------------------------------------------
GRID = 5
P = 440            # Metal2 column / Metal3 track / Metal4 trunk pitch (0.2 wide + 0.24 gap)
WIRE = 200         # Metal2/3/4 wire width (M2.a..M4.a 0.2)
VIA = 190          # Via1..Via4 size (V1.a)
HV = VIA // 2      # 95
ENDCAP = 50        # metal endcap over vias (V*.c1, M*.c1)
PAD1 = 310         # Metal1 landing pad (Via1 + 0.06 each side; area 0.096 >= M1.d 0.09)
PADX = 400         # Metal2..4 stack pads (area 0.16 >= M2.d..M4.d 0.144)
MIN_WIRE_LEN = 760  # 0.2 x 0.76 = 0.152 um2 >= 0.144 (M2.d/M3.d/M4.d)
GATE_CONT_OFF = 260   # gate contact bottom above the Activ channel-side edge (Cnt.e + M1 gap)
SP = {"Activ": 220, "GatPoly": 190, "Metal1": 230, "Cont": 190}   # device-to-device gaps
RAIL_GAP = 500     # tap strip centre to the nearest device Activ edge
STRIP_ACT = 300    # tap strip Activ height
STRIP_SD = 400     # pSD height over a substrate strip
CHAN_MIN = 1200    # minimum Activ-to-Activ distance across a channel
VIA_OFF = 340      # gate Via1 centre above the Activ channel-side edge
RING_GAP = 1000    # content bounding box to guard-ring pSD
RING_ACT = 300
STRAP_W = 600      # VDD/VSS Metal2 straps
CONT = 160
CONT_PITCH = 500
MIM_GAP = 600      # MIM.b
M5_ENC = 600       # MIM.c
TM1_W = 1640       # TM1.a
TV1 = 420
CAP_TY = -1300     # via-stack centre of a cap terminal, relative to the MIM bottom edge
CAP_CHAN_GAP = 600  # last track to the cap via stacks
BLOCK_GAP = 400    # Metal5 gap between cap blocks (M5.e 0.24 plus margin)
CAP_SHIELD_GAP = 3 * TM1_W   # TopMetal1 plate gap that holds a grounded shield strip
CAP_BX_MIN = 4 * P  # bottom-plate stack at least this far right of the top-plate stack

LIMITS = {"w_min": 150, "w_max": 10000, "l_min": 130, "l_max": 20000}


# Antenna (rules Ant.b / Ant.d of the kit's antenna deck, $PDK_ROOT/ihp-sg13g2/libs.tech/
# klayout/tech/drc/rule_decks/antenna.drc).  The ratio limits are read from the deck's rule
# file sg13g2_tech_default.json beside it (the deck lets that file's values win over the
# PCell library's sg13g2_tech_mod.json); these are the values that file held when this was
# written, used only where it cannot be found (the JSON summary names the source).
ANT_RULE_FILE = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                             "rule_decks", "sg13g2_tech_default.json")
ANT_RULES_FALLBACK = {"Ant_b": 200.0, "Ant_d": 20.0}
# A net gets a diode when its estimated ratio exceeds this fraction of the deck limit.  The
# estimate follows the deck's connectivity per layer from the generator's own shapes (see
# Drawer.antenna_ratios) and matched a copy of the deck's ratio computation within rounding
# on every gate net compared (layout/README.md, "Antenna diodes"), but it knows nothing of
# shapes drawn without a net and the plan of the second pass can differ from the first;
# half the limit leaves a factor two for that while the amplifier's OTA inputs stay far
# below it (about 24 of 200).
ANT_FRACTION = 0.5
ANT_DIFF_PROTECT = 0.2   # um2 of S/D diffusion above which a net counts as protected
#                          (the deck: more than 0.16 um2 on the net; 0.04 um2 margin)
# cumulative-ratio layers in the deck's order, with the part of a gate net that they see:
# "dev" = one gate with its own Metal1 pad and Metal2 column, "chan" = the Metal3 track of
# one channel with the gates whose columns land on it, "net" = the whole net (Metal4 trunks
# join the channels, cap plates hang on via stacks from the tracks)
ANT_METALS = (("Metal1", "dev"), ("Metal2", "dev"), ("Metal3", "chan"), ("Metal4", "net"),
              ("Metal5", "net"), ("TopMetal1", "net"), ("TopMetal2", "net"))
ANT_VIAS = (("Via1", "dev"), ("Via2", "dev"), ("Via3", "chan"), ("Via4", "net"),
            ("TopVia1", "net"), ("TopVia2", "net"))


def kit_antenna_rules():
    """({'Ant_b': .., 'Ant_d': ..}, source) from the kit's rule file, found through
    PDK_ROOT or KLAYOUT_PATH; the fallback constants otherwise."""
    cands = []
    if os.environ.get("PDK_ROOT"):
        cands.append(os.path.join(os.environ["PDK_ROOT"], ANT_RULE_FILE))
    for k in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep):
        if k:
            cands.append(os.path.join(k, "tech", "drc", "rule_decks",
                                      os.path.basename(ANT_RULE_FILE)))
    for c in cands:
        if os.path.isfile(c):
            try:
                with open(c) as f:
                    r = json.load(f)["drc_rules"]
                return {k: float(r[k]) for k in ANT_RULES_FALLBACK}, c
            except (ValueError, KeyError, TypeError) as e:
                raise GenError("cannot read the antenna ratios from %s: %s" % (c, e))
    return dict(ANT_RULES_FALLBACK), "fallback constants (kit rule file not found)"


X_VDD = -1300      # VDD strap centre (device rows start at x = 0)
X_VSS_OFF = 1300   # VSS strap centre beyond the right end of the rows
TRACK_GAP = 300    # Metal3 end-to-end gap between two nets sharing a track
ORDER_PASSES = 20  # bound on the improvement passes of the track order


def wire_extent(x0, x1):
    """Extent of a Metal2/3/4 wire between via centres x0..x1 (endcaps, minimum area)."""
    a, b = min(x0, x1) - HV - ENDCAP, max(x0, x1) + HV + ENDCAP
    if b - a < MIN_WIRE_LEN:
        extra = MIN_WIRE_LEN - (b - a)
        a -= snap(extra / 2.0) + GRID
        b += snap(extra / 2.0) + GRID
    return a, b


def snap(v, g=GRID):
    return int(math.floor(v / g + 0.5)) * g


def um(v_nm):
    return v_nm / 1000.0


def fmt_um(v_nm):
    s = ("%.3f" % (v_nm / 1000.0)).rstrip("0").rstrip(".")
    return s + "u"


# --------------------------------------------------------------------------------------
# CDL parsing
# --------------------------------------------------------------------------------------
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def parse_value(text):
    """SPICE number -> float (SI).  Raises GenError on anything else."""
    t = text.strip().lower()
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", t)
    if not m:
        raise GenError("cannot parse number %r" % text)
    v = float(m.group(1))
    if m.group(2):
        v *= _SCALE[m.group(2)]
    return v


def to_nm(text, what):
    v = parse_value(text) * 1e9
    n = int(round(v))
    if abs(v - n) > 1e-3:
        raise GenError("%s=%s is not on the 1 nm grid" % (what, text))
    return n


class Device:
    def __init__(self, name, kind, terms, w, l, m=1, model=""):
        self.name, self.kind, self.terms = name, kind, terms
        self.w, self.l, self.m, self.model = w, l, m, model

    def __repr__(self):
        return "Device(%s %s %s w=%s l=%s m=%s)" % (self.name, self.kind, self.terms,
                                                    self.w, self.l, self.m)


class Circuit:
    def __init__(self, name, ports, devices):
        self.name, self.ports, self.devices = name, ports, devices


def read_cdl(path, cell):
    if not os.path.isfile(path):
        raise GenError("netlist not found: %s" % path)
    with open(path) as f:
        raw = f.read().splitlines()
    lines = []
    for ln in raw:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise GenError("continuation line without a statement: %r" % ln)
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    subckts = {}
    cur = None
    for s in lines:
        tok = s.split()
        key = tok[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise GenError("nested .SUBCKT %s inside %s" % (tok[1], cur[0]))
            if len(tok) < 2:
                raise GenError("malformed .SUBCKT line: %r" % s)
            ports = [t for t in tok[2:] if "=" not in t]
            cur = (tok[1], ports, [])
        elif key == ".ends":
            if cur is None:
                raise GenError(".ENDS without .SUBCKT")
            if cur[0] in subckts:
                raise GenError("subcircuit %s defined twice" % cur[0])
            subckts[cur[0]] = cur
            cur = None
        elif key.startswith("."):
            if key in (".global", ".param", ".option", ".end"):
                if key == ".global" and cur is not None:
                    raise GenError(".GLOBAL inside a subcircuit is not supported")
                continue
            raise GenError("unsupported statement: %r" % s)
        else:
            if cur is None:
                raise GenError("device outside a subcircuit: %r" % s)
            cur[2].append(s)
    if cur is not None:
        raise GenError("missing .ENDS for %s" % cur[0])
    if cell not in subckts:
        raise GenError("subcircuit %s not found in %s (found: %s)"
                       % (cell, path, ", ".join(sorted(subckts)) or "none"))
    name, ports, dlines = subckts[cell]
    if len(set(ports)) != len(ports):
        raise GenError("duplicate port names on .SUBCKT %s" % name)
    devices = []
    seen = set()
    for s in dlines:
        s = re.sub(r"\s*=\s*", "=", s)
        tok = s.split()
        dname = tok[0]
        if dname.upper() in seen:
            raise GenError("device name %s used twice" % dname)
        seen.add(dname.upper())
        params = {}
        pos = []
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = v
            else:
                pos.append(t)
        c = dname[0].upper()
        if c == "M":
            if len(pos) != 5:
                raise GenError("%s: expected D G S B model, got %r" % (dname, pos))
            d, g, src, b, model = pos
            model_l = model.lower()
            if model_l not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise GenError("%s: unsupported MOS model %s (only sg13_lv_nmos, "
                               "sg13_lv_pmos)" % (dname, model))
            for k in params:
                if k not in ("w", "l", "m", "ng"):
                    raise GenError("%s: unsupported parameter %s" % (dname, k))
            if "w" not in params or "l" not in params:
                raise GenError("%s: W and L are required" % dname)
            w = to_nm(params["w"], dname + " W")
            l_ = to_nm(params["l"], dname + " L")
            for k in ("m", "ng"):
                if k in params and parse_value(params[k]) != 1:
                    raise GenError("%s: %s=%s is not supported (write separate devices)"
                                   % (dname, k, params[k]))
            if not (LIMITS["w_min"] <= w <= LIMITS["w_max"]):
                raise GenError("%s: W=%s outside the generator's range %s..%s um"
                               % (dname, um(w), um(LIMITS["w_min"]), um(LIMITS["w_max"])))
            if not (LIMITS["l_min"] <= l_ <= LIMITS["l_max"]):
                raise GenError("%s: L=%s outside the generator's range %s..%s um"
                               % (dname, um(l_), um(LIMITS["l_min"]), um(LIMITS["l_max"])))
            if w % GRID or l_ % GRID:
                raise GenError("%s: W and L must be multiples of 5 nm" % dname)
            kind = "nmos" if model_l.endswith("nmos") else "pmos"
            devices.append(Device(dname, kind, {"D": d, "G": g, "S": src, "B": b},
                                  w, l_, 1, model_l))
        elif c == "C":
            if len(pos) != 3:
                raise GenError("%s: expected TOP BOT cap_cmim, got %r" % (dname, pos))
            top, bot, model = pos
            if model.lower() != "cap_cmim":
                raise GenError("%s: unsupported capacitor model %s (only cap_cmim)"
                               % (dname, model))
            for k in params:
                if k not in ("w", "l", "m"):
                    raise GenError("%s: unsupported parameter %s" % (dname, k))
            if "w" not in params or "l" not in params:
                raise GenError("%s: w and l are required" % dname)
            w = to_nm(params["w"], dname + " w")
            l_ = to_nm(params["l"], dname + " l")
            mval = parse_value(params.get("m", "1"))
            if mval != int(mval) or mval < 1:
                raise GenError("%s: m=%s must be a positive integer" % (dname, params["m"]))
            if w < 2500 or l_ < 2500:
                raise GenError("%s: cap_cmim w and l below 2.5 um are not supported by the "
                               "generator's cap landing" % dname)
            if w * l_ > 5625e6:
                raise GenError("%s: unit MIM area above 5625 um2 (MIM.g)" % dname)
            if w % GRID or l_ % GRID:
                raise GenError("%s: w and l must be multiples of 5 nm" % dname)
            devices.append(Device(dname, "cap", {"TOP": top, "BOT": bot}, w, l_,
                                  int(mval), "cap_cmim"))
        else:
            raise GenError("%s: unsupported device kind (only M and C lines)" % dname)
    if not devices:
        raise GenError("subcircuit %s holds no devices" % cell)
    return Circuit(name, ports, devices)


# --------------------------------------------------------------------------------------
# Kit PCells
# --------------------------------------------------------------------------------------
def load_kit_library():
    lib = db.Library.library_by_name("SG13_dev")
    if lib is not None:
        return lib
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GenError("PDK_ROOT is not set and the SG13_dev library is not loaded")
    kdir = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(kdir):
        raise GenError("kit folder not found: %s" % kdir)
    for p in (os.path.join(kdir, "python"),
              os.path.join(kdir, "python", "pycell4klayout-api", "source", "python")):
        if p not in sys.path:
            sys.path.append(p)
    # The kit's library writes preprocessed modules to <tempdir>/<module>_pre.py and
    # deletes them again: two processes loading it at once can remove each other's file.
    # Give this process a private temp folder while it loads.
    import shutil
    import tempfile
    priv = tempfile.mkdtemp(prefix="sg13g2_pycell_")
    old = tempfile.tempdir
    tempfile.tempdir = priv
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        tempfile.tempdir = old
        shutil.rmtree(priv, ignore_errors=True)
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise GenError("the SG13_dev PCell library did not load")
    return lib


def _bbox(region):
    b = region.bbox()
    return (b.left, b.bottom, b.right, b.top)


class MosTemplate:
    """Geometry of one nmos/pmos PCell variant, read from the drawn PCell."""

    def __init__(self, ly, kind, w, l_):
        self.kind, self.w, self.l = kind, w, l_
        params = {"model": "sg13_lv_" + kind, "w": fmt_um(w), "l": fmt_um(l_), "ng": "1",
                  "m": "1"}
        cell = ly.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise GenError("PCell %s could not be created with %r" % (kind, params))
        self.cell = cell

        def reg(name):
            return db.Region(cell.begin_shapes_rec(ly.layer(*L[name])))
        act, poly, m1 = reg("Activ"), reg("GatPoly"), reg("Metal1")
        if act.is_empty() or poly.is_empty() or m1.is_empty():
            raise GenError("PCell %s %s lacks Activ/GatPoly/Metal1" % (kind, params))
        self.activ = _bbox(act)
        self.gate = _bbox(poly)
        gate_act = (poly & act)
        if abs(gate_act.area() - w * l_) > 1:
            raise GenError("PCell %s: gate area %s differs from W*L" % (params, gate_act.area()))
        self.gx = (self.gate[0] + self.gate[2]) // 2
        strips = sorted([(_bbox(db.Region(p))) for p in m1.merged().each()])
        left = [s for s in strips if (s[0] + s[2]) / 2 < self.gx]
        right = [s for s in strips if (s[0] + s[2]) / 2 > self.gx]
        if len(left) != 1 or len(right) != 1:
            raise GenError("PCell %s: unexpected Metal1 strips %r" % (params, strips))
        self.strip = {"S": left[0], "D": right[0]}
        # The kit's PCells draw no source/drain contacts for some widths (seen for
        # W = 0.155, 0.165 ... 0.205 and 0.295 um).  Add one contact in the middle of each
        # Metal1 strip where the Activ encloses it by 0.07 um; otherwise refuse.
        cont = reg("Cont")
        self.extra_cont = {}
        for key, s in self.strip.items():
            sb = db.Region(db.Box(*s))
            if not (cont & sb).is_empty():
                continue
            col = (act & db.Region(db.Box(s[0], -10 ** 7, s[2], 10 ** 7))).bbox()
            cx, cy = (s[0] + s[2]) // 2, snap((col.bottom + col.top) / 2.0)
            cb = db.Box(cx - CONT // 2, cy - CONT // 2, cx + CONT // 2, cy + CONT // 2)
            if not (db.Region(cb.enlarged(70, 70)) - act).is_empty() or \
                    not (db.Region(cb) - sb).is_empty() or (s[3] - s[1]) < CONT + 100:
                raise GenError("PCell %s %s: no %s contact and no room to add one"
                               % (kind, params, key))
            self.extra_cont[key] = (cb.left, cb.bottom, cb.right, cb.top)
        # Metal1 over an added contact with the 0.05 um endcap (M1.c1)
        self.extra_m1 = {k: (b[0], b[1] - 50, b[2], b[3] + 50) for k, b in self.extra_cont.items()}
        diff = act - poly
        self.diff_area = {"S": 0.0, "D": 0.0}
        for p in diff.merged().each():
            b = p.bbox()
            key = "S" if (b.left + b.right) / 2 < self.gx else "D"
            self.diff_area[key] += p.area() * 1e-6
        self.gate_area = w * l_ * 1e-6
        self.psd = _bbox(reg("pSD")) if not reg("pSD").is_empty() else None
        self.nwell = _bbox(reg("NWell")) if not reg("NWell").is_empty() else None


class CapTemplate:
    def __init__(self, ly, w, l_):
        self.w, self.l = w, l_
        params = {"model": "cap_cmim", "w": fmt_um(w), "l": fmt_um(l_)}
        cell = ly.create_cell("cmim", "SG13_dev", params)
        if cell is None:
            raise GenError("PCell cmim could not be created with %r" % params)
        self.cell = cell

        def reg(name):
            return db.Region(cell.begin_shapes_rec(ly.layer(*L[name])))
        mim = reg("MIM")
        self.mim = _bbox(mim)
        if (self.mim[2] - self.mim[0], self.mim[3] - self.mim[1]) != (w, l_):
            raise GenError("PCell cmim drew %r for w=%s l=%s" % (self.mim, w, l_))
        if self.mim[:2] != (0, 0):
            raise GenError("PCell cmim MIM not at the origin: %r" % (self.mim,))
        self.m5 = _bbox(reg("Metal5"))
        self.tm1 = _bbox(reg("TopMetal1"))


# --------------------------------------------------------------------------------------
# Placement objects
# --------------------------------------------------------------------------------------
class PlacedMos:
    """One MOS instance (or an antenna diode) in a row; coordinates in the row's normalized
    frame: x absolute, y relative to the channel-side Activ edge with the channel at +y."""

    def __init__(self, dev, tmpl, row_net):
        self.dev, self.t = dev, tmpl
        self.row_net = row_net           # rail net of the row (VSS for n rows, VDD for p rows)
        self.gs = None                   # gate slot index
        # terminal handling
        self.term_mode = {}
        if dev.kind == "ndiode":
            self.term_mode["A"] = "col"
        else:
            for t in ("S", "D"):
                self.term_mode[t] = "strap" if dev.terms[t] == row_net else "col"
            self.term_mode["G"] = "col"
        self._rel()

    # relative slot offsets from the gate slot (all even)
    def _rel(self):
        t = self.t
        self.rel = {}
        if self.dev.kind == "ndiode":
            self.rel["A"] = 0
            return
        gxs = snap(t.gx)
        self.gxs = gxs
        for key, lim in (("S", -2), ("D", 2)):
            s = t.strip[key]
            c = (s[0] + s[2]) / 2.0
            k = 2 * int(round((c - gxs) / (2.0 * P)))
            self.rel[key] = min(lim, k) if key == "S" else max(lim, k)
        self.rel["G"] = 0

    def local_shapes(self):
        """(layer, box, terminal) of the shapes added around the PCell, relative to the
        gate slot (x = 0) and the channel-side Activ edge (y = 0, channel at +y).  Also
        sets the PCell offset and the Via1 height of every column terminal."""
        t = self.t
        shapes = []   # (layer, box, term)
        if self.dev.kind == "ndiode":
            a = (-240, -480, 240, 0)
            shapes.append(("Activ", a, "A"))
            shapes.append(("Cont", (-80, -320, 80, -160), "A"))
            shapes.append(("Metal1", (-155, -395, 155, -85), "A"))
            self.via_y = {"A": -240}
            self.pcell_dx = None
            return shapes
        ox = -self.gxs                         # PCell origin x relative to gate slot x
        oy = -t.activ[3]                       # PCell origin y so that Activ top is at 0
        self.pcell_dx, self.pcell_dy = ox, oy

        def tr(b):
            return (b[0] + ox, b[1] + oy, b[2] + ox, b[3] + oy)
        ya1 = 0
        for key, cb in t.extra_cont.items():
            shapes.append(("Cont", tr(cb), key))
            shapes.append(("Metal1", tr(t.extra_m1[key]), key))
        # gate contact on the channel side
        g = tr(t.gate)
        shapes.append(("Cont", (-80, ya1 + GATE_CONT_OFF, 80, ya1 + GATE_CONT_OFF + CONT), "G"))
        shapes.append(("GatPoly", (-150, ya1 + GATE_CONT_OFF - 70, 150,
                                   ya1 + GATE_CONT_OFF + CONT + 70), "G"))
        neck_x0, neck_x1 = max(g[0], -150), min(g[2], 150)
        if g[3] < ya1 + GATE_CONT_OFF - 70:
            shapes.append(("GatPoly", (neck_x0, g[3] - 10, neck_x1, ya1 + GATE_CONT_OFF - 70),
                           "G"))
        shapes.append(("Metal1", (-155, ya1 + GATE_CONT_OFF + 80 - 155, 155,
                                  ya1 + GATE_CONT_OFF + 80 + 155), "G"))
        self.via_y = {"G": ya1 + GATE_CONT_OFF + 80}
        for key in ("S", "D"):
            s = tr(t.strip[key])
            sx = self.rel[key] * P
            cx = (s[0] + s[2]) // 2
            if self.term_mode[key] == "col":
                vy = s[3] - PAD1 // 2
                shapes.append(("Metal1", (min(cx, sx) - PAD1 // 2, vy - PAD1 // 2,
                                          max(cx, sx) + PAD1 // 2, vy + PAD1 // 2), key))
                self.via_y[key] = vy
            else:
                # strap to the rail: drawn by the row (needs the rail position)
                self.via_y[key] = None
        return shapes

    def footprint(self):
        """x-range per layer relative to the gate slot x."""
        t = self.t
        fp = {}

        def add(layer, b):
            lo, hi = fp.get(layer, (None, None))
            fp[layer] = (b[0] if lo is None else min(lo, b[0]), b[2] if hi is None else max(hi, b[2]))
        for layer, b, _ in self.local_shapes():
            add(layer, b)
        if self.dev.kind != "ndiode":
            ox = self.pcell_dx
            add("Activ", (t.activ[0] + ox, 0, t.activ[2] + ox, 0))
            add("GatPoly", (t.gate[0] + ox, 0, t.gate[2] + ox, 0))
            for key in ("S", "D"):
                s = t.strip[key]
                add("Metal1", (s[0] + ox, 0, s[2] + ox, 0))
        slots = [self.rel[k] for k, m in self.term_mode.items() if m == "col"] + [0]
        return fp, min(slots), max(slots)

    def height(self):
        """Activ height below the channel-side edge."""
        if self.dev.kind == "ndiode":
            return 480
        return self.t.activ[3] - self.t.activ[1]


class CapBlock:
    """A cap_cmim device with m unit caps as an nx x ny array sharing one Metal5 sheet and
    one TopMetal1 sheet.  Local frame: MIM of unit (0, 0) at the origin; the terminal via
    stacks sit below the array (channel at -y)."""

    def __init__(self, dev, tmpl, wide=True):
        self.dev, self.t = dev, tmpl
        m = dev.m
        best = None
        for ny in range(1, m + 1):
            nx = int(math.ceil(m / ny))
            if nx * ny - m >= nx:
                continue
            if m > 1 and ((wide and nx < ny) or (not wide and nx > ny)):
                continue
            wx = nx * (tmpl.w + MIM_GAP)
            hy = ny * (tmpl.l + MIM_GAP)
            score = (max(wx, hy) / min(wx, hy), nx * ny - m, -nx)
            # the bottom-plate tab (centre >= 4 slots right of the top-plate stack) must
            # overlap the Metal5 sheet by 0.3 um
            if (nx - 1) * (tmpl.w + MIM_GAP) + tmpl.w + M5_ENC < tmpl.tm1[0] + TM1_W // 2 + \
                    CAP_BX_MIN - 400 + 300:
                continue
            if best is None or score < best[0]:
                best = (score, nx, ny)
        if best is None:
            raise GenError("%s: no array shape fits the cap landing" % dev.name)
        self.nx, self.ny = best[1], best[2]
        self.units = [(i % self.nx, i // self.nx) for i in range(m)]
        self.px, self.py = tmpl.w + MIM_GAP, tmpl.l + MIM_GAP
        self.m5_right = (self.nx - 1) * self.px + tmpl.w + M5_ENC
        self.m5_left = -M5_ENC
        self.top = (self.ny - 1) * self.py + tmpl.l + M5_ENC
        self.tx_local = tmpl.tm1[0] + TM1_W // 2   # TopMetal1 tab, left-aligned to the plate
        over = max(0, self.tx_local + CAP_BX_MIN + 400 - self.m5_right)
        self.width = self.m5_right + over - self.m5_left
        self.tm1_top = (self.ny - 1) * self.py + tmpl.tm1[3]
        self.plate_right = (self.nx - 1) * self.px + tmpl.tm1[2]


# --------------------------------------------------------------------------------------
# Planner
# --------------------------------------------------------------------------------------
class Plan:
    pass


def _partition(items, widths, limit):
    rows, cur, cw = [], [], 0
    for it, w in zip(items, widths):
        if cur and cw + w > limit:
            rows.append(cur)
            cur, cw = [], 0
        cur.append(it)
        cw += w
    if cur:
        rows.append(cur)
    return rows


class Generator:
    def __init__(self, circuit, params=None):
        self.c = circuit
        self.params = dict(params or {})
        self.vdd = self.params.get("vdd")
        self.vss = self.params.get("vss")
        self._power_nets()

    # ---- nets ----------------------------------------------------------------------
    def _power_nets(self):
        nb = {d.terms["B"] for d in self.c.devices if d.kind == "nmos"}
        pb = {d.terms["B"] for d in self.c.devices if d.kind == "pmos"}
        if len(nb) > 1:
            raise GenError("NMOS bulks on several nets %s: all must be on VSS" % sorted(nb))
        if len(pb) > 1:
            raise GenError("PMOS bulks on several nets %s: all must be on VDD" % sorted(pb))
        self.vss = self.vss or (nb.pop() if nb else "VSS")
        self.vdd = self.vdd or (pb.pop() if pb else "VDD")
        if self.vss == self.vdd:
            raise GenError("VDD and VSS are the same net %s" % self.vdd)
        for d in self.c.devices:
            if d.kind == "nmos" and d.terms["B"] != self.vss:
                raise GenError("%s: NMOS bulk %s is not %s" % (d.name, d.terms["B"], self.vss))
            if d.kind == "pmos" and d.terms["B"] != self.vdd:
                raise GenError("%s: PMOS bulk %s is not %s" % (d.name, d.terms["B"], self.vdd))
        used = set()
        for d in self.c.devices:
            used.update(v for k, v in d.terms.items() if k != "B")
        for p in self.c.ports:
            if p not in used and p not in (self.vdd, self.vss):
                raise GenError("port %s connects to no device" % p)

    def is_power(self, net):
        return net in (self.vdd, self.vss)

    # ---- templates -----------------------------------------------------------------
    def build_templates(self, ly):
        self.mos_t, self.cap_t = {}, {}
        for d in self.c.devices:
            if d.kind in ("nmos", "pmos"):
                key = (d.kind, d.w, d.l)
                if key not in self.mos_t:
                    self.mos_t[key] = MosTemplate(ly, d.kind, d.w, d.l)
            else:
                key = (d.w, d.l)
                if key not in self.cap_t:
                    self.cap_t[key] = CapTemplate(ly, d.w, d.l)

    # ---- antenna estimate ----------------------------------------------------------
    def net_diffusion(self):
        gate, diff = {}, {}
        for d in self.c.devices:
            if d.kind not in ("nmos", "pmos"):
                continue
            t = self.mos_t[(d.kind, d.w, d.l)]
            gate.setdefault(d.terms["G"], []).append(t.gate_area)
            for k in ("S", "D"):
                diff[d.terms[k]] = diff.get(d.terms[k], 0.0) + t.diff_area[k]
        return gate, diff

    # ---- row placement ---------------------------------------------------------------
    def _place_row(self, pms, parity, x_start):
        """Assign gate slots left to right. Returns the right end x of the row."""
        prev = None
        for pm in pms:
            fp, smin, smax = pm.footprint()
            pm.fp, pm.smin, pm.smax = fp, smin, smax
            if prev is None:
                lo = max(int(math.ceil((x_start - v[0]) / float(P))) for v in fp.values())
                lo = max(lo, -smin)
            else:
                lo = prev.gs + prev.smax - smin + 2
                for layer, (a, b) in fp.items():
                    if layer in prev.fp and layer in SP:
                        pa = prev.gs * P + prev.fp[layer][1]
                        need = pa + SP[layer] - a
                        lo = max(lo, int(math.ceil(need / float(P))))
            if (lo - parity) % 2:
                lo += 1
            pm.gs = lo
            prev = pm
        if prev is None:
            return x_start
        return max(pm.gs * P + max(v[1] for v in pm.fp.values()) for pm in pms)

    def _row_width_units(self, pm):
        fp, smin, smax = pm.footprint()
        lo = min(v[0] for v in fp.values())
        hi = max(v[1] for v in fp.values())
        return max(hi - lo + 250, (smax - smin + 2) * P)

    # ---- the plan ------------------------------------------------------------------
    def plan(self, width_limit, diodes, cap_wide=True, order_tracks=True):
        pl = Plan()
        pl.width_limit = width_limit
        ndev = [d for d in self.c.devices if d.kind == "nmos"]
        # each antenna diode goes right after the first NMOS that touches its net
        for dio in diodes:
            net = dio.terms["A"]
            at = [i for i, d in enumerate(ndev)
                  if d.kind == "nmos" and net in (d.terms["D"], d.terms["G"], d.terms["S"])]
            ndev.insert(at[0] + 1 if at else len(ndev), dio)
        pdev = [d for d in self.c.devices if d.kind == "pmos"]
        cdev = [d for d in self.c.devices if d.kind == "cap"]

        def mk(d, row_net):
            if d.kind == "ndiode":
                return PlacedMos(d, None, row_net)
            return PlacedMos(d, self.mos_t[(d.kind, d.w, d.l)], row_net)
        npm = [mk(d, self.vss) for d in ndev]
        ppm = [mk(d, self.vdd) for d in pdev]
        nrows = _partition(npm, [self._row_width_units(p) for p in npm], width_limit)
        prows = _partition(ppm, [self._row_width_units(p) for p in ppm], width_limit)
        k = max(len(nrows), len(prows), 1)
        nrows += [[] for _ in range(k - len(nrows))]
        prows += [[] for _ in range(k - len(prows))]
        pl.k = k
        # bands
        bands = []
        for s in range(k):
            if s % 2 == 0:
                if s == 0:
                    bands.append({"type": "strip", "net": self.vss})
                bands.append({"type": "row", "kind": "n", "face": "up", "pms": nrows[s]})
                bands.append({"type": "chan", "id": s})
                bands.append({"type": "row", "kind": "p", "face": "down", "pms": prows[s]})
                bands.append({"type": "strip", "net": self.vdd})
            else:
                bands.append({"type": "row", "kind": "p", "face": "up", "pms": prows[s]})
                bands.append({"type": "chan", "id": s})
                bands.append({"type": "row", "kind": "n", "face": "down", "pms": nrows[s]})
                bands.append({"type": "strip", "net": self.vss})
        # x placement of the rows; parity 0 for rows below their channel, 1 above
        x_right = 0
        for i, b in enumerate(bands):
            if b["type"] != "row":
                continue
            parity = 0 if b["face"] == "up" else 1
            b["parity"] = parity
            x_right = max(x_right, self._place_row(b["pms"], parity, 0))
        dev_right = x_right
        # cap blocks
        blocks = [CapBlock(d, self.cap_t[(d.w, d.l)], cap_wide) for d in cdev]
        pl.blocks = blocks
        # channels: which nets have terminals on each
        # (determined after cap packing since cap rows add channels)
        corridor = 0
        for _ in range(3):
            cap_rows = self._pack_caps(blocks, corridor, max(dev_right, 1))
            cbands = []
            for ci, row in enumerate(cap_rows):
                cbands.append({"type": "chan", "id": k + ci, "cap": True})
                cbands.append({"type": "caprow", "blocks": row})
            allb = bands + cbands
            chan_nets = self._channel_nets(allb)
            crossing = self._crossing_nets(allb, chan_nets)
            # trunks on even slots with a VSS shield on each odd slot beside them
            need = ((2 * len(crossing) + 2) * P) if crossing else 0
            if need <= corridor:
                break
            corridor = need
        pl.corridor = corridor
        pl.bands = allb
        pl.chan_nets = chan_nets
        pl.crossing = crossing
        pl.dev_right = dev_right
        pl.x_right = max(dev_right, max([r[-1]["x1"] for r in cap_rows if r] or [0]))
        self.assign_trunks(pl)
        self._assign_tracks(pl, order_tracks)
        self._stack_y(pl)
        return pl

    def _assign_tracks(self, pl, order_tracks=True):
        """Left-edge track assignment per channel: nets whose Metal3 extents (with the
        minimum spacing) do not overlap share a track.  Port nets get a pin on the block
        edge: their track in the lowest channel that holds them runs to that edge."""
        x_vdd, x_vss = X_VDD, pl.x_right + X_VSS_OFF
        pl.pin_choice = {}
        mid = pl.x_right / 2.0
        for p in self.c.ports:
            if self.is_power(p):
                continue
            js = sorted(j for j, nets in pl.chan_nets.items() if p in nets)
            if not js:
                raise GenError("port %s has no routing track" % p)
            xs = pl.chan_nets[js[0]][p]
            side = "L" if sum(xs) / float(len(xs)) <= mid else "R"
            pl.pin_choice[p] = (js[0], side)
        big = 1 << 40
        cols = self._channel_columns(pl.bands)
        for j, nets in sorted(pl.chan_nets.items()):
            ivs = []
            for n, xs in nets.items():
                xs = list(xs)
                if n in pl.trunks:
                    xs.append(pl.trunks[n][0])
                if n == self.vdd:
                    xs.append(x_vdd)
                elif n == self.vss:
                    xs.append(x_vss)
                a, b = wire_extent(min(xs), max(xs))
                if n in pl.pin_choice and pl.pin_choice[n][0] == j:
                    if pl.pin_choice[n][1] == "L":
                        a = -big
                    else:
                        b = big
                ivs.append((a, b, n))
            order = {n: i for i, n in enumerate(self._net_order())}
            ivs.sort(key=lambda t: (t[0], order.get(t[2], 1 << 30), t[2]))
            ends = []
            idx = {}
            for a, b, n in ivs:
                for k, e in enumerate(ends):
                    if e + TRACK_GAP <= a:
                        ends[k] = b
                        idx[n] = k
                        break
                else:
                    ends.append(b)
                    idx[n] = len(ends) - 1
            if order_tracks:
                rank = self._order_tracks(idx, len(ends), cols.get(j, {}))
                idx = {n: rank[k] for n, k in idx.items()}
            pos, shields = self._shield_tracks(idx, len(ends), pl.bands[j].get("cap", False),
                                               pl.bands[j - 1]["type"] == "caprow")
            pl.bands[j]["track_idx"] = {n: pos[k] for n, k in idx.items()}
            pl.bands[j]["shield_idx"] = shields
            pl.bands[j]["ntracks"] = len(pos) + len(shields)

    def _channel_columns(self, bands):
        """{channel band: {"lo"/"hi": {slot: net}}}: the Metal2 columns that reach each
        channel from the band below it (lo) and from the band above it (hi)."""
        out = {}
        for i, b in enumerate(bands):
            j = self._band_channel(bands, i)
            if j is None:
                continue
            side = out.setdefault(j, {}).setdefault("lo" if i < j else "hi", {})
            for net, x in self._terms_of_band(b):
                side[x // P] = net
        return out

    def _order_tracks(self, idx, ntr, cols):
        """Order of a channel's tracks (returns {left-edge track: rank}, rank 0 next to
        the band below), chosen to shorten the stretches where Metal2 columns of two
        different nets run side by side:
          * a column coming up from below at slot s and one coming down from above at
            slot s +- 1 (0.24 um apart) run together between their tracks when the
            lower column's track lies above the upper one's: that overlap in ranks;
          * two columns from the same side at slots s and s + 2 (0.68 um apart) run
            together up to the nearer of their tracks: that track's rank counted from
            their side, at a third of the weight (Metal2 sidewall capacitance per
            length falls about threefold from 0.24 to 0.68 um).
        The stretches are summed per pair of nets and the cost is the sum of the
        squares, so that no single pair of nets collects a long coupling.  A start
        from the balance of wanted-below and wanted-above pairs, then moves of one
        track while the cost falls (at most ORDER_PASSES passes)."""
        lo, hi = cols.get("lo", {}), cols.get("hi", {})
        opp, same = [], []   # (pair index, track a, track b, weight)
        pairs = {}

        def pair(a, b):
            return pairs.setdefault((min(a, b), max(a, b)), len(pairs))
        for s, a in sorted(lo.items()):
            for s2 in (s - 1, s + 1):
                b = hi.get(s2)
                if b is None or b == a or a not in idx or b not in idx:
                    continue
                if idx[a] != idx[b]:
                    opp.append((pair(a, b), idx[a], idx[b], 3))
        for side, cs in ((0, lo), (1, hi)):
            for s, a in sorted(cs.items()):
                b = cs.get(s + 2)
                if b is None or b == a or a not in idx or b not in idx:
                    continue
                same.append((pair(a, b), side, idx[a], idx[b], 1))
        if not opp and not same:
            return {k: k for k in range(ntr)}
        bal = [0] * ntr
        for _, ta, tb, w in opp:
            bal[ta] += w
            bal[tb] -= w
        order = sorted(range(ntr), key=lambda k: (-bal[k], k))
        top = ntr - 1

        def cost(o):
            r = [0] * ntr
            for i, k in enumerate(o):
                r[k] = i
            acc = [0] * len(pairs)
            for p, ta, tb, w in opp:
                if r[ta] > r[tb]:
                    acc[p] += w * (r[ta] - r[tb])
            for p, side, ta, tb, w in same:
                acc[p] += w * (1 + (min(r[ta], r[tb]) if side == 0 else top - max(r[ta], r[tb])))
            return sum(v * v for v in acc)
        best = cost(order)
        for _ in range(ORDER_PASSES):
            moved = False
            for k in list(order):
                rest = [t for t in order if t != k]
                for i in range(ntr):
                    cand = rest[:i] + [k] + rest[i:]
                    c = cost(cand)
                    if c < best:
                        order, best, moved = cand, c, True
                        break
            if not moved:
                break
        return {k: i for i, k in enumerate(order)}

    def _shield_tracks(self, idx, ntr, cap_channel=False, over_caps=False):
        """Positions of a channel's tracks with VSS shield tracks put in: one between
        every two neighbouring tracks that both carry a signal net (a track that holds
        only supply nets is a shield itself), and one after the last track unless that
        one holds only the ground net (so that every Metal4 shield beside a trunk that
        leaves this channel upwards crosses a ground track it can tie to).  A channel
        below a cap row always ends with a shield: the cap-array shields tie to it;
        one above a cap row also starts with one, between its tracks and the edge of
        the bottom plates (Metal5) below.  Returns ({track: position}, [shield
        positions])."""
        sig = [False] * ntr
        gnd_only = [True] * ntr
        for n, k in idx.items():
            if not self.is_power(n):
                sig[k] = True
            if n != self.vss:
                gnd_only[k] = False
        pos, shields, at = {}, [], 0
        if over_caps and ntr and not gnd_only[0]:
            shields.append(at)
            at += 1
        for k in range(ntr):
            if k and sig[k] and sig[k - 1]:
                shields.append(at)
                at += 1
            pos[k] = at
            at += 1
        if ntr and (cap_channel or not gnd_only[ntr - 1]):
            shields.append(at)
        return pos, shields

    def _pack_caps(self, blocks, corridor, dev_right):
        order = sorted(blocks, key=lambda b: (-(b.top - CAP_TY), -b.width, b.dev.name))
        x0 = snap(corridor + 2 * P, P)
        limit = max(dev_right, x0 + max([b.width for b in blocks] or [0]) + 2 * P)
        rows, cur = [], []
        x = x0
        for b in order:
            w = b.width
            shield = False
            if cur and self._cap_shield(cur[-1]["block"].dev, b.dev):
                # room for a grounded TopMetal1 strip between the two plates
                prev = cur[-1]
                p_right = prev["ox"] + prev["block"].plate_right
                x = max(x, p_right + CAP_SHIELD_GAP + b.m5_left - b.t.tm1[0])
                shield = True
            if cur and x + w > limit:
                rows.append(cur)
                cur, x, shield = [], x0, False
            # align the top-plate stack to an even slot
            tx_abs = x - b.m5_left + b.tx_local
            tx_slot = int(math.ceil(tx_abs / float(P)))
            if tx_slot % 2:
                tx_slot += 1
            ox = tx_slot * P - b.tx_local
            bx_max = ox + b.m5_right - 400
            bx_slot = int(math.floor(bx_max / float(P)))
            if bx_slot % 2:
                bx_slot -= 1
            bx_slot = max(bx_slot, tx_slot + CAP_BX_MIN // P)
            if bx_slot * P - 400 > ox + b.m5_right - 300:
                raise GenError("%s: array too narrow for its landing" % b.dev.name)
            x1 = max(ox + b.m5_right, bx_slot * P + 400)
            rec = {"block": b, "ox": ox, "x1": x1, "tx": tx_slot * P, "bx": bx_slot * P,
                   "shield": shield}
            cur.append(rec)
            x = x1 + BLOCK_GAP
        if cur:
            rows.append(cur)
        return rows

    def _cap_shield(self, a, b):
        """True if two neighbouring cap arrays get a grounded shield between them: their
        top plates (TopMetal1) or bottom plates (Metal5) are different nets of which
        neither is a supply."""
        for k in ("TOP", "BOT"):
            na, nb = a.terms[k], b.terms[k]
            if na != nb and not self.is_power(na) and not self.is_power(nb):
                return True
        return False

    def _rows_shield(self, lower, upper):
        """True if a cap row faces the row below it with a plate pair that needs a
        grounded shield between them (see _cap_shield)."""
        return any(self._cap_shield(a["block"].dev, b["block"].dev)
                   for a in lower for b in upper)

    def _terms_of_band(self, b):
        """(net, x) of every column that ends in the band's channel."""
        out = []
        if b["type"] == "row":
            for pm in b["pms"]:
                for key, mode in pm.term_mode.items():
                    if mode == "col":
                        out.append((pm.dev.terms[key], (pm.gs + pm.rel[key]) * P))
        elif b["type"] == "caprow":
            for r in b["blocks"]:
                d = r["block"].dev
                out.append((d.terms["TOP"], r["tx"]))
                out.append((d.terms["BOT"], r["bx"]))
        return out

    def _band_channel(self, bands, i):
        """Index of the channel band that the columns of band i go to."""
        b = bands[i]
        if b["type"] == "row":
            j = i + 1 if b["face"] == "up" else i - 1
        elif b["type"] == "caprow":
            j = i - 1
        else:
            return None
        if bands[j]["type"] != "chan":
            raise GenError("internal: band %d does not face a channel" % i)
        return j

    def _channel_nets(self, bands):
        chan = {}
        for i, b in enumerate(bands):
            if b["type"] == "chan":
                chan.setdefault(i, {})
        for i, b in enumerate(bands):
            j = self._band_channel(bands, i)
            if j is None:
                continue
            for net, x in self._terms_of_band(b):
                chan[j].setdefault(net, []).append(x)
        return chan

    def _crossing_nets(self, bands, chan_nets):
        """Signal nets whose trunk must pass a cap row."""
        cap_idx = [i for i, b in enumerate(bands) if b["type"] == "caprow"]
        span = {}
        for j, nets in chan_nets.items():
            for n in nets:
                if self.is_power(n):
                    continue
                lo, hi = span.get(n, (j, j))
                span[n] = (min(lo, j), max(hi, j))
        out = []
        for n, (lo, hi) in sorted(span.items()):
            if any(lo < ci < hi for ci in cap_idx):
                out.append(n)
        return out

    # ---- vertical stacking -----------------------------------------------------------
    def _row_height(self, b):
        hs = [pm.height() for pm in b["pms"]]
        return max(hs) if hs else 300

    def _track_order(self, nets):
        order = {n: i for i, n in enumerate(self._net_order())}
        return sorted(nets, key=lambda n: (order.get(n, 1 << 30), n))

    def _net_order(self):
        if not hasattr(self, "_norder"):
            seen = []
            for p in self.c.ports:
                if p not in seen:
                    seen.append(p)
            for d in self.c.devices:
                for k, v in d.terms.items():
                    if k != "B" and v not in seen:
                        seen.append(v)
            self._norder = seen
        return self._norder

    def _stack_y(self, pl):
        bands = pl.bands
        y = 0
        prev = None
        for i, b in enumerate(bands):
            t = b["type"]
            if t == "strip":
                if prev is None:
                    b["c"] = y + 200
                elif prev["type"] == "row":
                    b["c"] = prev["rail_edge"] + RAIL_GAP
                else:
                    raise GenError("internal: strip after %s" % prev["type"])
                b["top"] = b["c"] + 200
            elif t == "row":
                h = self._row_height(b)
                if b["face"] == "up":
                    if prev["type"] != "strip":
                        raise GenError("internal: row facing up after %s" % prev["type"])
                    b["rail_edge"] = prev["c"] + RAIL_GAP
                    b["ch_edge"] = b["rail_edge"] + h
                    b["top"] = b["ch_edge"]
                else:
                    # y of the channel-side edge was fixed by the channel below
                    b["ch_edge"] = prev["ch_top_edge"]
                    b["rail_edge"] = b["ch_edge"] + h
                    b["top"] = b["rail_edge"]
            elif t == "chan":
                idx = b.get("track_idx", {})
                n = b.get("ntracks", 0)
                if b.get("cap"):
                    lo = prev["top"] + 300 + 200 if prev["type"] == "strip" else prev["top"] + 300
                    lo = snap(lo)
                    b["tracks"] = {net: lo + k * P for net, k in idx.items()}
                    b["shields"] = [lo + k * P for k in b.get("shield_idx", [])]
                    last = lo + (n - 1) * P if n else lo
                    b["ty"] = last + CAP_CHAN_GAP
                    if prev["type"] == "caprow":
                        # the TopMetal1 tabs below the via stacks keep TM1.b from the
                        # plates of the cap row below; the Metal5 islands keep M5.b
                        b["ty"] = max(b["ty"], prev["tm1_top"] + TM1_W + TM1_W // 2 + 20,
                                      prev["top"] + 700)
                        if self._rows_shield(prev["blocks"], bands[i + 1]["blocks"]):
                            # a grounded TopMetal1 strip centred on the last track (a
                            # shield) between the plates below and the tabs above, each
                            # TM1.b away
                            sh = max(last, snap(prev["tm1_top"] + TM1_W + TM1_W // 2))
                            if b["shields"][-1] != last:
                                raise GenError("internal: cap channel %d ends in no shield" % i)
                            b["shields"][-1] = last = sh
                            b["hshield"] = True
                            b["ty"] = max(b["ty"], last + 2 * TM1_W)
                    b["top"] = b["ty"]
                else:
                    below = prev
                    gap = max(CHAN_MIN, 2 * VIA_OFF + max(n - 1, 0) * P)
                    lo = below["ch_edge"] + VIA_OFF
                    b["tracks"] = {net: lo + k * P for net, k in idx.items()}
                    b["shields"] = [lo + k * P for k in b.get("shield_idx", [])]
                    b["ch_top_edge"] = below["ch_edge"] + gap
                    b["top"] = b["ch_top_edge"]
            elif t == "caprow":
                ty = prev["ty"]
                b["oy"] = ty - CAP_TY
                tops = [r["block"].top for r in b["blocks"]]
                b["top"] = b["oy"] + (max(tops) if tops else 0)
                b["tm1_top"] = b["oy"] + max([r["block"].tm1_top for r in b["blocks"]] or [0])
            prev = b
        pl.top = prev["top"]

    # ---- trunks ----------------------------------------------------------------------
    def assign_trunks(self, pl):
        """Metal4 trunk per signal net that has tracks in more than one channel.  Slots are
        shared only by trunks whose channel ranges are disjoint."""
        per_net = {}
        for j, nets in pl.chan_nets.items():
            for n, xs in nets.items():
                if self.is_power(n):
                    continue
                per_net.setdefault(n, []).append((j, xs))
        trunks = {}
        used = []   # (slot, jlo, jhi)
        for n in self._track_order(list(per_net.keys())):
            chans = per_net[n]
            if len(chans) < 2:
                continue
            js = sorted(j for j, _ in chans)
            jlo, jhi = js[0], js[-1]
            allx = [x for _, xs in chans for x in xs]
            want = sum(allx) / float(len(allx))
            # even slots only: the odd slots beside a trunk hold its VSS shields
            if n in pl.crossing:
                smin, smax = 2, int(pl.corridor // P) - 2
            else:
                smin, smax = 0, int(pl.x_right // P)
            cand = sorted((s for s in range(smin, smax + 1) if s % 2 == 0),
                          key=lambda s: (abs(s * P - want), s))
            ok = None
            for s in cand:
                if not any(s2 == s and not (b < jlo or jhi < a) for (s2, a, b) in used):
                    ok = s
                    break
            if ok is None:
                raise GenError("no Metal4 trunk slot left for net %s" % n)
            used.append((ok, jlo, jhi))
            trunks[n] = (ok * P, js)
        pl.trunks = trunks


# --------------------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------------------
class Drawer:
    def __init__(self, gen, pl, ly, top):
        self.g, self.pl, self.ly, self.top = gen, pl, ly, top
        self.li = {k: ly.layer(*v) for k, v in L.items()}
        self.net_area = {}   # net -> layer -> um2 (routing drawn here)
        # for the antenna estimate: areas per part of a net as the deck's layer-by-layer
        # connectivity sees it, key ("gate", device) / ("col", column index) /
        # ("chan", channel band, net) -> layer -> um2; and every gate terminal as
        # (device, net, channel band, column index, gate um2)
        self.frag_area = {}
        self.gate_terms = []
        self.cap_shield_x = {}   # channel band -> x of the cap-array shields tied to it
        self.shield_count = {"metal3_tracks": 0, "metal4_wires": 0, "cap_between_arrays": 0,
                             "cap_between_rows": 0, "cap_row_tie_stacks": 0}

    def rect(self, layer, b, net=None, frag=None):
        b = tuple(int(v) for v in b)
        if b[2] <= b[0] or b[3] <= b[1]:
            raise GenError("internal: empty rectangle on %s: %r" % (layer, b))
        for v in b:
            if v % GRID:
                raise GenError("internal: off-grid rectangle on %s: %r" % (layer, b))
        self.top.shapes(self.li[layer]).insert(db.Box(*b))
        if net is not None:
            area = (b[2] - b[0]) * (b[3] - b[1]) * 1e-6
            a = self.net_area.setdefault(net, {})
            a[layer] = a.get(layer, 0.0) + area
            if frag is not None:
                f = self.frag_area.setdefault(frag, {})
                f[layer] = f.get(layer, 0.0) + area

    def text(self, layer, s, x, y):
        self.top.shapes(self.li[layer]).insert(db.Text(s, db.Trans(int(x), int(y))))

    def via(self, layer, x, y, net=None, frag=None):
        self.rect(layer, (x - HV, y - HV, x + HV, y + HV), net, frag)

    def vwire(self, layer, x, y0, y1, net=None, frag=None):
        a, b = wire_extent(y0, y1)
        self.rect(layer, (x - WIRE // 2, a, x + WIRE // 2, b), net, frag)
        return a, b

    def hwire(self, layer, y, x0, x1, net=None, frag=None):
        a, b = wire_extent(x0, x1)
        self.rect(layer, (a, y - WIRE // 2, b, y + WIRE // 2), net, frag)
        return a, b

    # ---- rows ------------------------------------------------------------------------
    def draw_rows(self):
        pl = self.pl
        self.cols = []   # (x, y_start, channel band index, net)
        for i, b in enumerate(pl.bands):
            if b["type"] != "row":
                continue
            up = b["face"] == "up"
            sign = 1 if up else -1
            ych = b["ch_edge"]
            j = i + 1 if up else i - 1
            # rail centre of the neighbouring strip
            strip = pl.bands[i - 1] if up else pl.bands[i + 1]
            rail_c = strip["c"]

            def Y(v):
                return ych + sign * v
            for pm in b["pms"]:
                xg = pm.gs * P
                is_mos = pm.dev.kind != "ndiode"
                gfrag = ("gate", pm.dev.name)
                for layer, bx, term in pm.local_shapes():
                    net = pm.dev.terms.get(term)
                    yy = sorted((Y(bx[1]), Y(bx[3])))
                    self.rect(layer, (xg + bx[0], yy[0], xg + bx[2], yy[1]), net,
                              gfrag if is_mos and term == "G" else None)
                if pm.dev.kind != "ndiode":
                    t = pm.t
                    dx = xg + pm.pcell_dx
                    if up:
                        tr = db.Trans(0, False, dx, ych + pm.pcell_dy)
                    else:
                        tr = db.Trans(0, True, dx, ych - pm.pcell_dy)
                    self.top.insert(db.CellInstArray(t.cell.cell_index(), tr))
                    for key in ("S", "D"):
                        net = pm.dev.terms[key]
                        s = t.strip[key]
                        x0, x1 = s[0] + dx, s[2] + dx
                        if pm.term_mode[key] == "strap":
                            ys = sorted((Y(s[1] + pm.pcell_dy), rail_c))
                            self.rect("Metal1", (x0, ys[0], x1, ys[1]), net)
                for key, mode in pm.term_mode.items():
                    if mode != "col":
                        continue
                    net = pm.dev.terms[key]
                    x = (pm.gs + pm.rel[key]) * P
                    y = Y(pm.via_y[key])
                    gate = is_mos and key == "G"
                    self.via("Via1", x, y, net, gfrag if gate else None)
                    if gate:
                        self.gate_terms.append((pm.dev.name, net, j, len(self.cols),
                                                pm.t.gate_area))
                    self.cols.append((x, y, j, net))
            # well and implant for p rows
            if b["kind"] == "p" and b["pms"]:
                psd = [pm for pm in b["pms"] if pm.t.psd]
                xs0 = min(pm.gs * P + pm.pcell_dx + pm.t.psd[0] for pm in psd)
                xs1 = max(pm.gs * P + pm.pcell_dx + pm.t.psd[2] for pm in psd)
                y_in = max(pm.t.psd[3] - pm.t.activ[3] for pm in psd)     # beyond ch edge
                y_out = max(pm.t.activ[3] - pm.t.psd[1] for pm in psd)
                y_out = max(y_out, self.g._row_height(b) + 300)
                yy = sorted((Y(y_in), Y(-y_out)))
                self.rect("pSD", (xs0, yy[0], xs1, yy[1]))
                b["psd_x"] = (xs0, xs1)

    def draw_strips(self):
        pl, g = self.pl, self.g
        x0, x1 = -800, pl.dev_right + 500
        self.rails = []
        for i, b in enumerate(pl.bands):
            if b["type"] != "strip":
                continue
            c = b["c"]
            net = b["net"]
            self.rect("Activ", (x0, c - STRIP_ACT // 2, x1, c + STRIP_ACT // 2))
            if net == g.vss:
                self.rect("pSD", (x0 - 50, c - STRIP_SD // 2, x1 + 50, c + STRIP_SD // 2))
            n = (x1 - x0 - 2 * 100 - CONT) // CONT_PITCH
            start = x0 + ((x1 - x0) - (n * CONT_PITCH + CONT)) // 2
            start = snap(start)
            for k in range(n + 1):
                cx = start + k * CONT_PITCH
                self.rect("Cont", (cx, c - CONT // 2, cx + CONT, c + CONT // 2))
            self.rails.append((net, c))
        # n wells: each vdd strip with its two neighbouring p rows
        for i, b in enumerate(pl.bands):
            if b["type"] != "strip" or b["net"] != g.vdd:
                continue
            ys = [b["c"] - STRIP_ACT // 2 - 400, b["c"] + STRIP_ACT // 2 + 400]
            xs = [x0 - 400, x1 + 400]
            for j in (i - 1, i + 1):
                if 0 <= j < len(pl.bands) and pl.bands[j]["type"] == "row" and \
                        pl.bands[j]["kind"] == "p":
                    r = pl.bands[j]
                    ys.append(r["ch_edge"] + (310 if r["face"] == "up" else -310))
                    for pm in r["pms"]:
                        xa = pm.gs * P + pm.pcell_dx
                        xs += [xa + pm.t.nwell[0], xa + pm.t.nwell[2]]
            self.rect("NWell", (min(xs), min(ys), max(xs), max(ys)))

    # ---- caps ------------------------------------------------------------------------
    def draw_caps(self):
        pl = self.pl
        for i, b in enumerate(pl.bands):
            if b["type"] != "caprow":
                continue
            oy = b["oy"]
            j = i - 1
            for r in b["blocks"]:
                blk = r["block"]
                t = blk.t
                ox = r["ox"]
                top_net, bot_net = blk.dev.terms["TOP"], blk.dev.terms["BOT"]
                m5 = db.Region()
                tm1 = db.Region()
                mim = db.Region()
                filled = set(blk.units)
                for (ix, iy) in blk.units:
                    ux, uy = ox + ix * blk.px, oy + iy * blk.py
                    self.top.insert(db.CellInstArray(t.cell.cell_index(),
                                                     db.Trans(0, False, ux, uy)))
                    m5.insert(db.Box(ux + t.m5[0], uy + t.m5[1], ux + t.m5[2], uy + t.m5[3]))
                    tm1.insert(db.Box(ux + t.tm1[0], uy + t.tm1[1], ux + t.tm1[2], uy + t.tm1[3]))
                    # fill the TopMetal1 gaps towards filled neighbours.  The fills reach
                    # 10 nm into the neighbouring MIMs (the PCell plate may overhang or be
                    # inset), so that no TM1 edge faces a MIM edge from outside (MIM.e)
                    p = t.tm1
                    gx0 = ux + min(p[2], t.w) - 10
                    gx1 = ux + blk.px + max(p[0], 0) + 10
                    gy0 = uy + min(p[3], t.l) - 10
                    gy1 = uy + blk.py + max(p[1], 0) + 10
                    if (ix + 1, iy) in filled:
                        tm1.insert(db.Box(gx0, uy + p[1], gx1, uy + p[3]))
                    if (ix, iy + 1) in filled:
                        tm1.insert(db.Box(ux + p[0], gy0, ux + p[2], gy1))
                    # crossing square: also for an L of three units
                    if {(ix + 1, iy), (ix, iy + 1)} <= filled:
                        tm1.insert(db.Box(gx0, gy0, gx1, gy1))
                    mim.insert(db.Box(ux, uy, ux + t.w, uy + t.l))
                tx, bx = r["tx"], r["bx"]
                ty = oy + CAP_TY
                # top plate: TopMetal1 tab down to a TopVia1 on a Metal5 island
                tm1.insert(db.Box(tx - TM1_W // 2, ty - TM1_W // 2, tx + TM1_W // 2,
                                  oy + t.tm1[1] + 100))
                # bottom plate: Metal5 tab down to the via stack
                m5.insert(db.Box(bx - 400, ty - 400, bx + 400, oy + t.m5[1] + 100))
                self._check_cap_block(blk, tm1.merged(), mim.merged(), m5.merged())
                for p in m5.merged().each():
                    self.top.shapes(self.li["Metal5"]).insert(p)
                for p in tm1.merged().each():
                    self.top.shapes(self.li["TopMetal1"]).insert(p)
                self._acc(bot_net, "Metal5", m5.merged().area() * 1e-6)
                self._acc(top_net, "TopMetal1", tm1.merged().area() * 1e-6)
                self.rect("Metal5", (tx - 400, ty - 400, tx + 400, ty + 400), top_net)
                self.rect("TopVia1", (tx - TV1 // 2, ty - TV1 // 2, tx + TV1 // 2, ty + TV1 // 2),
                          top_net)
                for x, net in ((tx, top_net), (bx, bot_net)):
                    self.via("Via4", x, ty, net)
                    self.via("Via2", x, ty, net)
                    self.rect("Metal4", (x - PADX // 2, ty - PADX // 2, x + PADX // 2,
                                         ty + PADX // 2), net)
                    self.via("Via3", x, ty, net, ("chan", j, net))
                    self.rect("Metal3", (x - PADX // 2, ty - PADX // 2, x + PADX // 2,
                                         ty + PADX // 2), net, ("chan", j, net))
                    self.cols.append((x, ty, j, net))

    def draw_cap_shields(self):
        """Grounded shields of the cap arrays, where the planner asked for them.
        Between two neighbouring arrays of a row: a TopMetal1 strip (TM1.a wide, TM1.b
        from both plates) over a Metal5 strip, over the arrays' height, with a stack
        TopVia1 / Via4 / Via3 in the via-stack row and a Metal3 stub down to the last
        track of the channel below, a VSS shield.  Between two cap rows: a TopMetal1
        strip over a Metal5 strip centred on that last track across both rows' plates,
        joined to the vertical strips of the row above, and tied down to the track by
        a TopVia1 / Via4 / Via3 stack where no vertical strip does it."""
        pl, g = self.pl, self.g
        for i, b in enumerate(pl.bands):
            if b["type"] != "caprow":
                continue
            chan = pl.bands[i - 1]
            if chan["type"] != "chan" or not chan.get("shields"):
                raise GenError("internal: cap row %d has no shielded channel below" % i)
            last = max(list(chan["tracks"].values()) + chan["shields"])
            if last not in chan["shields"]:
                raise GenError("internal: the last track below cap row %d is no shield" % i)
            oy = b["oy"]
            ty = oy + CAP_TY
            hs = chan.get("hshield", False)
            y_tm1 = last - TM1_W // 2 if hs else ty - TM1_W // 2
            y_m5 = last - 400 if hs else ty - 400
            nvert = 0
            for left, right in zip(b["blocks"], b["blocks"][1:]):
                if not right["shield"]:
                    continue
                p0 = left["ox"] + left["block"].plate_right
                p1 = right["ox"] + right["block"].t.tm1[0]
                if p1 - p0 < CAP_SHIELD_GAP:
                    raise GenError("internal: no room for the shield between %s and %s"
                                   % (left["block"].dev.name, right["block"].dev.name))
                xg = snap((p0 + p1) / 2.0)
                top_tm1 = oy + max(left["block"].tm1_top, right["block"].tm1_top)
                top_m5 = oy + max(left["block"].top, right["block"].top)
                self.rect("TopMetal1", (xg - TM1_W // 2, y_tm1, xg + TM1_W // 2, top_tm1),
                          g.vss)
                self.rect("Metal5", (xg - 400, y_m5, xg + 400, top_m5), g.vss)
                self._tie_stack(xg, ty)
                self.rect("Metal3", (xg - PADX // 2, ty - PADX // 2, xg + PADX // 2,
                                     ty + PADX // 2), g.vss)
                self.rect("Metal3", (xg - WIRE // 2, last - WIRE // 2, xg + WIRE // 2, ty), g.vss)
                self.cap_shield_x.setdefault(i - 1, []).append(xg)
                self.shield_count["cap_between_arrays"] += 1
                nvert += 1
            if not hs:
                continue
            lower = pl.bands[i - 2]
            recs = lower["blocks"] + b["blocks"]
            xa = min(r["ox"] + r["block"].t.tm1[0] for r in recs)
            xb = max(r["ox"] + r["block"].plate_right for r in recs)
            self.rect("TopMetal1", (xa, last - TM1_W // 2, xb, last + TM1_W // 2), g.vss)
            self.rect("Metal5", (xa, last - 400, xb, last + 400), g.vss)
            self.shield_count["cap_between_rows"] += 1
            if nvert:
                continue
            # a tie stack on the last track, away from every trunk and its shields
            trunk_x = [x for x, _ in pl.trunks.values()]
            for x in range(snap((xa + xb) / 2.0, P), xb - TM1_W, P):
                if all(abs(x - t) >= 3 * P for t in trunk_x):
                    break
            else:
                raise GenError("internal: no place to tie the shield above cap row %d" % (i - 2))
            self._tie_stack(x, last)
            self.cap_shield_x.setdefault(i - 1, []).append(x)
            self.shield_count["cap_row_tie_stacks"] += 1

    def _tie_stack(self, x, y):
        """TopVia1 / Via4 / Via3 with a Metal4 pad: TopMetal1 + Metal5 shield to Metal3."""
        g = self.g
        self.rect("TopVia1", (x - TV1 // 2, y - TV1 // 2, x + TV1 // 2, y + TV1 // 2), g.vss)
        self.via("Via4", x, y, g.vss)
        self.rect("Metal4", (x - PADX // 2, y - PADX // 2, x + PADX // 2, y + PADX // 2), g.vss)
        self.via("Via3", x, y, g.vss)

    @staticmethod
    def _check_cap_block(blk, tm1, mim, m5):
        """Own check of the rules that the array construction could break; a violation
        here is a generator bug, reported as an error instead of a layout."""
        errs = []
        if not tm1.width_check(TM1_W).is_empty():
            errs.append("TM1.a")
        if not tm1.space_check(TM1_W).is_empty():
            errs.append("TM1.b")
        if not tm1.separation_check(mim, MIM_GAP).is_empty():
            errs.append("MIM.e")
        if not m5.space_check(210).is_empty():
            errs.append("M5.b")
        if errs:
            raise GenError("internal: cap array %s breaks %s" % (blk.dev.name, ", ".join(errs)))

    def _acc(self, net, layer, a):
        d = self.net_area.setdefault(net, {})
        d[layer] = d.get(layer, 0.0) + a

    # ---- antenna estimate ------------------------------------------------------------
    def antenna_ratios(self):
        """Estimated cumulative antenna ratios of every non-power net that drives gates,
        from the shapes drawn here, as the kit's antenna deck computes them: for each
        layer (Metal1 .. TopMetal2 for Ant.b/e, Via1 .. TopVia2 for Ant.d/f) the deck
        connects the layers up to that one and divides the layer's area on the piece of
        net that a gate sits on by the gate area on that piece (KLayout evaluate_nets with
        the gate as primary layer), then sums over the layers per gate.  With this
        routing a gate's piece is the gate alone with its Metal1 pad and Metal2 column
        up to Metal2/Via2, one channel's Metal3 track with the gates whose columns land
        on it for Metal3/Via3, and the whole net from Metal4/Via4 on (ANT_METALS).
        Returns {net: {"gate_um2", "ratio", "via_ratio", "worst_gate"}}, the ratios
        being the largest over the net's gates."""
        power = (self.g.vdd, self.g.vss)
        tot, chan = {}, {}
        for name, net, j, ci, ga in self.gate_terms:
            tot[net] = tot.get(net, 0.0) + ga
            chan[(net, j)] = chan.get((net, j), 0.0) + ga
        out = {}
        for name, net, j, ci, ga in self.gate_terms:
            if net in power:
                continue
            dev = dict(self.frag_area.get(("gate", name), {}))
            for layer, a in self.frag_area.get(("col", ci), {}).items():
                dev[layer] = dev.get(layer, 0.0) + a
            parts = {"dev": (dev, ga),
                     "chan": (self.frag_area.get(("chan", j, net), {}), chan[(net, j)]),
                     "net": (self.net_area.get(net, {}), tot[net])}
            r = [sum(parts[k][0].get(layer, 0.0) / parts[k][1] for layer, k in table)
                 for table in (ANT_METALS, ANT_VIAS)]
            e = out.setdefault(net, {"gate_um2": tot[net], "ratio": -1.0, "via_ratio": 0.0,
                                     "worst_gate": None})
            if r[0] > e["ratio"]:
                e["ratio"], e["worst_gate"] = r[0], name
            e["via_ratio"] = max(e["via_ratio"], r[1])
        return out

    # ---- routing ---------------------------------------------------------------------
    def draw_routing(self):
        pl, g = self.pl, self.g
        self.x_vdd = X_VDD
        self.x_vss = pl.x_right + X_VSS_OFF
        # Metal2 columns
        for ci, (x, y, j, net) in enumerate(self.cols):
            ty = pl.bands[j]["tracks"][net]
            self.vwire("Metal2", x, y, ty, net, ("col", ci))
            self.via("Via2", x, ty, net, ("col", ci))
        # Metal3 tracks
        self.track_ext = {}
        for j, b in enumerate(pl.bands):
            if b["type"] != "chan":
                continue
            for net, ty in b["tracks"].items():
                xs = list(pl.chan_nets[j][net])
                if net in pl.trunks:
                    xs.append(pl.trunks[net][0])
                if net == g.vdd:
                    xs.append(self.x_vdd)
                    self.via("Via2", self.x_vdd, ty, net)
                elif net == g.vss:
                    xs.append(self.x_vss)
                    self.via("Via2", self.x_vss, ty, net)
                self.track_ext[(j, net)] = (min(xs), max(xs), ty)
        # Metal4 trunks
        for net, (x, chans) in sorted(pl.trunks.items()):
            ys = [pl.bands[j]["tracks"][net] for j in chans]
            self.vwire("Metal4", x, min(ys), max(ys), net)
            for j in chans:
                self.via("Via3", x, pl.bands[j]["tracks"][net], net, ("chan", j, net))
        self.draw_shields()

    def draw_shields(self):
        """VSS shields: a Metal3 track at each shield position of a channel, from the
        channel's leftmost wire (or the VDD strap) to the VSS strap, tied there by a
        Via2; a Metal4 wire on each odd slot beside a trunk over the trunk's length,
        tied by a Via3 wherever it crosses a ground track on Metal3."""
        pl, g = self.pl, self.g
        gnd = []    # (y, x0, x1) of Metal3 ground wires (drawn extent)
        for j, b in enumerate(pl.bands):
            if b["type"] != "chan" or not b.get("shields"):
                continue
            xs = [v[0] for (jj, _), v in self.track_ext.items() if jj == j]
            xs += self.cap_shield_x.get(j, [])
            x0 = max(min(xs) - 2 * P, self.x_vdd) if xs else self.x_vdd
            for y in b["shields"]:
                a, c = self.hwire("Metal3", y, x0, self.x_vss, g.vss)
                self.via("Via2", self.x_vss, y, g.vss)
                gnd.append((y, a, c))
                self.shield_count["metal3_tracks"] += 1
        for (j, net), (x0, x1, ty) in self.track_ext.items():
            if net == g.vss:
                a, c = wire_extent(x0, x1)
                gnd.append((ty, a, c))
        m4 = db.Region()
        for net, (x, chans) in sorted(pl.trunks.items()):
            ys = [pl.bands[j]["tracks"][net] for j in chans]
            a, c = wire_extent(min(ys), max(ys))
            for sx in (x - P, x + P):
                m4.insert(db.Box(sx - WIRE // 2, a, sx + WIRE // 2, c))
        m4.merge()
        for poly in m4.each():
            bx = poly.bbox()
            if not poly.is_box():
                raise GenError("internal: Metal4 shield at x=%d is not a straight wire" % bx.left)
            x = (bx.left + bx.right) // 2
            self.rect("Metal4", (bx.left, bx.bottom, bx.right, bx.top), g.vss)
            ties = [y for (y, a, c) in gnd
                    if bx.bottom + HV + ENDCAP <= y <= bx.top - HV - ENDCAP and
                    a + HV + ENDCAP <= x <= c - HV - ENDCAP]
            if not ties:
                raise GenError("internal: Metal4 shield at x=%d crosses no ground track" % x)
            for y in sorted(set(ties)):
                self.via("Via3", x, y, g.vss)
            self.shield_count["metal4_wires"] += 1

    def draw_tracks(self, pin_side):
        labelled = set(self.g.c.ports)
        for (j, net), (x0, x1, ty) in sorted(self.track_ext.items(), key=lambda kv: kv[1][2]):
            if (j, net) in pin_side:
                side, edge = pin_side[(j, net)]
                if side == "L":
                    x0 = edge + HV + ENDCAP
                else:
                    x1 = edge - HV - ENDCAP
            self.hwire("Metal3", ty, x0, x1, net, ("chan", j, net))
            # name each internal net once, by a text on its own track (no pin shape, so
            # neither LVS nor Magic makes it a port), so that extracted netlists keep
            # the schematic's net names (benches set initial conditions and probe them)
            if net not in labelled:
                labelled.add(net)
                self.text("Metal3.pin", net, snap((x0 + x1) // 2), ty)

    # ---- power straps, ring, pins ------------------------------------------------------
    def content_bbox(self):
        bb = self.top.bbox()
        return (bb.left, bb.bottom, bb.right, bb.top)

    def draw_power(self):
        pl, g = self.pl, self.g
        for net, c in self.rails:
            if net == g.vdd:
                self.rect("Metal1", (self.x_vdd - STRAP_W // 2, c - 150, pl.dev_right + 500,
                                     c + 150), net)
                for dy in (-0,):
                    self.via("Via1", self.x_vdd, c + dy, net)
            else:
                self.rect("Metal1", (-800, c - 150, self.x_vss + STRAP_W // 2, c + 150), net)
                self.via("Via1", self.x_vss, c, net)

    def ring_bounds(self):
        """Outer edge of the guard ring (= prBoundary), fixed once before the tracks."""
        bb = self.content_bbox()
        self.ring = (snap(bb[0] - RING_GAP - 50, 10), snap(bb[1] - RING_GAP - 50, 10),
                     snap(bb[2] + RING_GAP + 50, 10), snap(bb[3] + RING_GAP + 50, 10))
        return self.ring

    def draw_ring_and_pins(self):
        g = self.g
        xi0, yi0, xi1, yi1 = self.ring
        # ring activ centre line
        a0, a1 = xi0 + 50, xi1 - 50
        b0, b1 = yi0 + 50, yi1 - 50
        ra = RING_ACT
        for bx in ((a0, b0, a1, b0 + ra), (a0, b1 - ra, a1, b1), (a0, b0, a0 + ra, b1),
                   (a1 - ra, b0, a1, b1)):
            self.rect("Activ", bx)
            self.rect("Metal1", bx, g.vss)
        for bx in ((xi0, yi0, xi1, yi0 + ra + 100), (xi0, yi1 - ra - 100, xi1, yi1),
                   (xi0, yi0, xi0 + ra + 100, yi1), (xi1 - ra - 100, yi0, xi1, yi1)):
            self.rect("pSD", bx)
        # ring contacts
        half = ra // 2
        for (xa, xb, yc) in ((a0, a1, b0 + half), (a0, a1, b1 - half)):
            n = (xb - xa - 2 * 70 - CONT) // CONT_PITCH
            st = snap(xa + ((xb - xa) - (n * CONT_PITCH + CONT)) // 2)
            for k in range(n + 1):
                cx = st + k * CONT_PITCH
                self.rect("Cont", (cx, yc - CONT // 2, cx + CONT, yc + CONT // 2))
        for (ya, yb, xc) in ((b0 + ra + 200, b1 - ra - 200, a0 + half),
                             (b0 + ra + 200, b1 - ra - 200, a1 - half)):
            n = (yb - ya - CONT) // CONT_PITCH
            st = snap(ya + ((yb - ya) - (n * CONT_PITCH + CONT)) // 2)
            for k in range(n + 1):
                cy = st + k * CONT_PITCH
                self.rect("Cont", (xc - CONT // 2, cy, xc + CONT // 2, cy + CONT))
        # VSS rails reach the ring on both sides
        for net, c in self.rails:
            if net == g.vss:
                self.rect("Metal1", (a0, c - 150, -800, c + 150), net)
                self.rect("Metal1", (self.x_vss, c - 150, a1, c + 150), net)
        # straps from ring edge to ring edge (pins on the top edge)
        for x, net in ((self.x_vdd, g.vdd), (self.x_vss, g.vss)):
            self.rect("Metal2", (x - STRAP_W // 2, yi0, x + STRAP_W // 2, yi1), net)
            self.rect("Metal2.pin", (x - STRAP_W // 2, yi1 - 1000, x + STRAP_W // 2, yi1))
            self.text("Metal2.text", net, x, yi1 - 500)
        self.bound = (xi0, yi0, xi1, yi1)
        self.rect("prBoundary", self.bound)

    def pin_sides(self):
        """Track and block edge of every signal port (chosen by the planner)."""
        pl = self.pl
        xi0, _, xi1, _ = self.ring
        out = {}
        self.pins = {}
        for p, (j, side) in sorted(pl.pin_choice.items()):
            ty = pl.bands[j]["tracks"][p]
            out[(j, p)] = (side, xi0 if side == "L" else xi1)
            self.pins[p] = (side, ty, xi0, xi1)
        return out

    def draw_pin_shapes(self):
        for p, (side, ty, xi0, xi1) in sorted(self.pins.items()):
            if side == "L":
                bx = (xi0, ty - WIRE // 2, xi0 + 1000, ty + WIRE // 2)
            else:
                bx = (xi1 - 1000, ty - WIRE // 2, xi1, ty + WIRE // 2)
            self.rect("Metal3.pin", bx)
            self.text("Metal3.text", p, (bx[0] + bx[2]) // 2, ty)


# --------------------------------------------------------------------------------------
# Top-level
# --------------------------------------------------------------------------------------
def _make_layout():
    ly = db.Layout()
    try:
        ly.technology_name = "sg13g2"
    except Exception:   # pragma: no cover  (technology not registered outside KLayout)
        pass
    ly.dbu = 0.001
    return ly


def _plan_and_draw(gen, ly, name, limits, max_aspect, diodes):
    """Choose the row width limit that gives the smallest area (aspect ratio bounded),
    plan with it and draw the block into a new top cell.  Returns (best, plan, top
    cell, Drawer) with best = (key, width limit, cap arrays wide)."""
    best = None
    last_err = None
    for wide in (True, False):
        for wl in limits:
            try:
                # the track order is left out while searching (it costs time and
                # moves no more than a shield track per channel)
                pl = gen.plan(int(wl), diodes, wide, order_tracks=False)
            except GenError as e:
                last_err = e
                continue
            w = pl.x_right + 2 * (1300 + STRAP_W + RING_GAP + 600)
            h = pl.top + 2 * (RING_GAP + 600)
            aspect = max(w, h) / float(min(w, h))
            area = w * h * 1e-6
            key = (aspect > max_aspect, area, wl, not wide)
            if best is None or key < best[0]:
                best = (key, wl, wide)
    if best is None:
        raise last_err or GenError("no row width limit to try")
    pl = gen.plan(int(best[1]), diodes, best[2])

    top = ly.create_cell(name)
    dr = Drawer(gen, pl, ly, top)
    dr.draw_rows()
    dr.draw_strips()
    dr.draw_caps()
    dr.draw_cap_shields()
    dr.draw_routing()
    dr.draw_power()
    dr.ring_bounds()
    sides = dr.pin_sides()
    dr.draw_tracks(sides)
    dr.draw_ring_and_pins()
    dr.draw_pin_shapes()
    return best, pl, top, dr


def generate(netlist, cell, out, params_path=None, no_junction_nets=()):
    """Draw ``cell`` of ``netlist`` into ``out``. ``no_junction_nets``: nets on which no
    antenna diode may be drawn (nets whose DC level femtoamperes set, such as an
    amplifier's inputs: a diode's picoamperes would move it, and neither LVS nor the
    extraction sees the diode); where the antenna estimate of such a net needs one, the
    generator fails instead of drawing it."""
    t0 = time.time()
    no_junction = set(no_junction_nets or ())
    params = {}
    if params_path:
        if not os.path.isfile(params_path):
            raise GenError("params file not found: %s" % params_path)
        import yaml
        with open(params_path) as f:
            params = yaml.safe_load(f) or {}
        if not isinstance(params, dict):
            raise GenError("params file must hold a mapping")
        known = {"vdd", "vss", "width_limits", "antenna_diodes", "max_aspect"}
        bad = set(params) - known
        if bad:
            raise GenError("unknown layout parameters: %s" % ", ".join(sorted(bad)))
    circuit = read_cdl(netlist, cell)
    load_kit_library()
    ly = _make_layout()
    gen = Generator(circuit, params)
    gen.build_templates(ly)

    max_aspect = float(params.get("max_aspect", 2.0))
    limits = params.get("width_limits") or list(range(20000, 160001, 5000))
    diode_mode = params.get("antenna_diodes", "auto")
    if diode_mode is False:      # YAML reads a bare 'off' as false
        diode_mode = "off"
    if diode_mode not in ("auto", "off"):
        raise GenError("antenna_diodes must be auto or off")
    rules, rule_src = kit_antenna_rules()
    limit_b, limit_d = ANT_FRACTION * rules["Ant_b"], ANT_FRACTION * rules["Ant_d"]
    gate, diff = gen.net_diffusion()
    # nets the deck would judge without a diode: they drive gates and carry (almost) no
    # source/drain diffusion
    bare = [net for net in gen._net_order()
            if net in gate and not gen.is_power(net) and diff.get(net, 0.0) <= ANT_DIFF_PROTECT]

    def over(est):
        return [n for n in bare if n in est and
                (est[n]["ratio"] > limit_b or est[n]["via_ratio"] > limit_d)]

    # Two passes at most: the diodes take room in the rows, so they must be in the plan,
    # but whether a net needs one is known only from the drawn routing.  Pass 1 plans and
    # draws without diodes; if a net's estimate exceeds the threshold, pass 2 plans and
    # draws again with a diode on each such net.
    diodes = []
    passes = 0
    for _ in range(2):
        passes += 1
        best, pl, top, dr = _plan_and_draw(gen, ly, circuit.name, limits, max_aspect, diodes)
        est = dr.antenna_ratios()
        if diode_mode == "off" or diodes:
            break
        need = over(est)
        barred = sorted(set(need) & no_junction)
        if barred:
            raise GenError("the antenna estimate of %s needs a diode (ratio over %g of Ant.b %g or Ant.d %g: "
                           "%s), but no junction may be drawn on %s (--no-junction-nets); change the "
                           "routing instead"
                           % (", ".join(barred), ANT_FRACTION, rules["Ant_b"], rules["Ant_d"],
                              "; ".join("%s %.1f / %.2f" % (n, est[n]["ratio"], est[n]["via_ratio"])
                                        for n in barred),
                              "them" if len(barred) > 1 else "it"))
        if not need:
            break
        ly.delete_cell(top.cell_index())
        diodes = [Device("ANTD_%d" % i, "ndiode", {"A": n}, 0, 0) for i, n in enumerate(need)]
    diode_nets = [d.terms["A"] for d in diodes]
    # nets over the threshold without a diode: with 'off', those the rule would protect;
    # with 'auto', only if the second plan moved a net over it (reported, not redone)
    unprotected = [n for n in over(est) if n not in diode_nets]
    if unprotected and diode_mode == "auto":
        sys.stderr.write("gen_layout: warning: antenna estimate over %g of Ant.b/Ant.d "
                         "without a diode after %d passes: %s\n"
                         % (ANT_FRACTION, passes, ", ".join(unprotected)))

    # antenna estimate for the JSON summary
    ant = {}
    for net, areas in dr.net_area.items():
        if net in gate and not gen.is_power(net):
            ga = min(gate[net])
            ant[net] = {"metal_um2": round(sum(areas.values()), 3),
                        "min_gate_um2": round(ga, 4),
                        "diff_um2": round(diff.get(net, 0.0), 4)}
            e = est.get(net)
            if e:
                ant[net].update({"gate_um2": round(e["gate_um2"], 4),
                                 "ratio": round(e["ratio"], 2),
                                 "via_ratio": round(e["via_ratio"], 3),
                                 "worst_gate": e["worst_gate"]})

    outdir = os.path.dirname(os.path.abspath(out))
    if not os.path.isdir(outdir):
        raise GenError("output folder does not exist: %s" % outdir)
    x0, y0, x1, y1 = dr.bound
    summary = {
        "cell": circuit.name, "netlist": os.path.abspath(netlist),
        "devices": {"nmos": sum(d.kind == "nmos" for d in circuit.devices),
                    "pmos": sum(d.kind == "pmos" for d in circuit.devices),
                    "cap_cmim_units": sum(d.m for d in circuit.devices if d.kind == "cap"),
                    "cap_cmim_lines": sum(d.kind == "cap" for d in circuit.devices)},
        "antenna_diodes": diode_nets,
        "antenna_rule": {"mode": diode_mode, "Ant_b": rules["Ant_b"], "Ant_d": rules["Ant_d"],
                         "fraction": ANT_FRACTION, "diff_protect_um2": ANT_DIFF_PROTECT,
                         "no_junction_nets": sorted(no_junction),
                         "source": rule_src, "passes": passes,
                         "over_threshold_without_diode": unprotected},
        "slices": pl.k, "row_width_limit_um": um(best[1]), "cap_arrays_wide": best[2],
        "width_um": um(x1 - x0), "height_um": um(y1 - y0),
        "area_um2": round(um(x1 - x0) * um(y1 - y0), 2),
        "trunks": len(pl.trunks), "corridor_um": um(pl.corridor),
        "shields": dict(dr.shield_count),
        "ports": list(circuit.ports),
        "pins": {p: s[0] for p, s in dr.pins.items()},
        "vdd": gen.vdd, "vss": gen.vss,
        "antenna_estimate": ant,
        "seconds": round(time.time() - t0, 2),
    }
    # write both files under temporary names first, so that a failure leaves neither
    tmp_gds, tmp_json = out + ".part", out + ".json.part"
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    ly.write(tmp_gds, opt)
    with open(tmp_json, "w") as f:
        json.dump(summary, f, indent=1, sort_keys=True)
    os.replace(tmp_json, out + ".json")
    os.replace(tmp_gds, out)
    return summary


def _main_klayout():
    g = globals()
    missing = [k for k in ("netlist", "cell", "out") if k not in g]
    if missing:
        raise GenError("missing -rd %s" % ", ".join(missing))
    s = generate(g["netlist"], g["cell"], g["out"], g.get("params"))
    print("gen_layout: wrote %s (%.1f x %.1f um, %.0f um2) in %.1f s"
          % (g["out"], s["width_um"], s["height_um"], s["area_um2"], s["seconds"]))


def _main_cli(argv):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--params")
    ap.add_argument("--no-junction-nets", default="",
                    help="comma-separated nets on which no antenna diode may be drawn (fails instead)")
    a = ap.parse_args(argv)
    try:
        s = generate(a.netlist, a.cell, a.out, a.params,
                     [n for n in a.no_junction_nets.split(",") if n.strip()])
    except GenError as e:
        sys.stderr.write("gen_layout: error: %s\n" % e)
        return 2
    print("gen_layout: wrote %s (%.1f x %.1f um, %.0f um2) in %.1f s"
          % (a.out, s["width_um"], s["height_um"], s["area_um2"], s["seconds"]))
    return 0


if __name__ == "__main__":
    if "netlist" in globals() and "out" in globals():
        try:
            _main_klayout()
        except GenError as e:
            sys.stderr.write("gen_layout: error: %s\n" % e)
            sys.exit(2)
    else:
        sys.exit(_main_cli(sys.argv[1:]))
