"""Small GDS cases for the guard-ring rule script (layout/check_guard_ring.py).

``write(folder)`` draws every case of CASES into ``folder`` as ``<name>.gds`` (a test's
tmp folder, never the repository) and returns {name: path}. Plain boxes on the layers
the script reads; the cases are not DRC clean, only meaningful to the rule script.

The clean case (coordinates in um, dbu 0.001, top cell ``gr_case``):

  * p+ ring: Activ (1/0), outer box (0,0)-(20,20), 0.6 wide, drawn as four legs;
    pSD (14/0) over it 0.1 wider on each edge;
  * Cont (6/0), 0.16 squares at about 0.36 pitch: the bottom and top rows run the full width
    of the ring (through the corners), the left and right rows only beside the hole
    (y 1.0 to 19.0), as the layout generator draws them;
  * Metal1 (8/0): a closed ring on the same four legs as the Activ;
  * one Via1 (19/0) on the bottom leg to a Metal2 (10/0) strap that leaves the ring
    downwards and carries the text "VSS" on 10/25: the ring's net is named only through
    the Via1, so the net trace is exercised;
  * devices in a child cell ``dev`` placed in the top cell (the script flattens):
    an n+ Activ (NMOS-like) box, an NWell with a p+ Activ (PMOS-like) and an n+ well
    tap, and a p+ substrate tap; all inside the ring's hole.

Every other case is the clean case with one change (CASES says which); ``layers_changed``
names the layers on which it differs from the clean case, for the test to compare.
"""
import os

import klayout.db as db

TOP = "gr_case"
DEV = "dev"
NET = "VSS"

L = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
}

OUT, W = 20.0, 0.6          # ring outer size and Activ width (um)
CONT, PITCH = 0.16, 0.36    # contact size and pitch (um)
GAP = (9.5, 10.5)           # where a leg is cut in the "open" cases (um along the leg)

# name: (what the one change is, layers on which the case differs from the clean case,
#        reason text the script must print; None for the clean case)
CASES = {
    "clean": ("nothing changed", (), None),
    "ring_open_activ": ("the ring's top Activ leg has a 1 um gap at x 9.5..10.5",
                        ("Activ",), "no closed p+ ring"),
    "ring_open_psd": ("the ring's top pSD leg has a 1 um gap at x 9.5..10.5 (the Activ "
                      "there is n+)", ("pSD",), "no closed p+ ring"),
    "device_outside_activ": ("an n+ Activ box (20.5,9)-(21.5,11): 0.5 um right of the "
                             "ring", ("Activ",),
                             "1 device Activ/NWell region(s) lie outside the ring"),
    "device_outside_nwell": ("an NWell box (20.5,3)-(22,6): 0.5 um right of the ring",
                             ("NWell",),
                             "1 device Activ/NWell region(s) lie outside the ring"),
    "no_contacts_left": ("the left contact row is left out (the bottom and top rows "
                         "still reach the left corners)", ("Cont",),
                         "has no contacts on its left side(s)"),
    "no_contacts_top": ("the top contact row (through both top corners) is left out",
                        ("Cont",), "has no contacts on its top side(s)"),
    "metal1_open": ("the ring's right Metal1 leg has a 1 um gap at y 9.5..10.5",
                    ("Metal1",), "has no closed Metal1 ring over it"),
    "wrong_net": ("the Metal2 text on the ring's strap reads VDD", ("Metal2.text",),
                  "is on net 'VDD', not 'VSS'"),
    "unnamed_net": ("the Via1 from the ring to the labelled Metal2 strap is left out",
                    ("Via1",), "is on net None, not 'VSS'"),
    "no_activ": ("no Activ at all (ring and devices)", ("Activ",),
                 "no Activ in gr_case: nothing to guard"),
    "no_ptie": ("no pSD at all: Activ everywhere is n+", ("pSD",),
                "no p+ Activ (Activ over pSD outside NWell): the guard ring is missing"),
}


def _ring_legs(gap_leg=None):
    """The four legs of a ring of outer size OUT and width W; ``gap_leg`` ('top' or
    'right') is drawn as two pieces with the GAP between them."""
    o, w = OUT, W
    legs = {"bottom": [(0, 0, o, w)], "top": [(0, o - w, o, o)],
            "left": [(0, 0, w, o)], "right": [(o - w, 0, o, o)]}
    if gap_leg == "top":
        legs["top"] = [(0, o - w, GAP[0], o), (GAP[1], o - w, o, o)]
    elif gap_leg == "right":
        legs["right"] = [(o - w, 0, o, GAP[0]), (o - w, GAP[1], o, o)]
    return [b for leg in legs.values() for b in leg]


def _row(x0, x1, y0, y1):
    """Contact centres from (x0, y0) to (x1, y1) (one of the two spans is zero)."""
    n = int(round(max(x1 - x0, y1 - y0) / PITCH))
    return [(x0 + (x1 - x0) * k / n, y0 + (y1 - y0) * k / n) for k in range(n + 1)]


def draw(path, name):
    if name not in CASES:
        raise KeyError("unknown guard-ring case %r" % name)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    dev = ly.create_cell(DEV)
    li = {k: ly.layer(*v) for k, v in L.items()}

    def box(cell, layer, x1, y1, x2, y2):
        cell.shapes(li[layer]).insert(db.DBox(x1, y1, x2, y2))

    def text(cell, layer, s, x, y):
        cell.shapes(li[layer]).insert(db.DText(s, db.DTrans(db.DVector(x, y))))

    activ = name != "no_activ"
    psd = name != "no_ptie"

    # ring Activ, pSD, Metal1
    if activ:
        for b in _ring_legs("top" if name == "ring_open_activ" else None):
            box(top, "Activ", *b)
    if psd:
        for (x1, y1, x2, y2) in _ring_legs("top" if name == "ring_open_psd" else None):
            box(top, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    for b in _ring_legs("right" if name == "metal1_open" else None):
        box(top, "Metal1", *b)

    # ring contacts: bottom/top rows through the corners, left/right rows beside the hole
    c, h = W / 2, CONT / 2
    rows = {"bottom": _row(c, OUT - c, c, c), "top": _row(c, OUT - c, OUT - c, OUT - c),
            "left": _row(c, c, 1.0, OUT - 1.0), "right": _row(OUT - c, OUT - c, 1.0, OUT - 1.0)}
    if name == "no_contacts_left":
        del rows["left"]
    if name == "no_contacts_top":
        del rows["top"]
    for pts in rows.values():
        for (x, y) in pts:
            box(top, "Cont", x - h, y - h, x + h, y + h)

    # the ring's net: Via1 on the bottom leg to a Metal2 strap with the label
    if name != "unnamed_net":
        box(top, "Via1", 3.0 - 0.095, c - 0.095, 3.0 + 0.095, c + 0.095)
    box(top, "Metal2", 2.5, -3.0, 3.5, W)
    text(top, "Metal2.text", "VDD" if name == "wrong_net" else NET, 3.0, -2.5)

    # devices, in a child cell
    if activ:
        box(dev, "Activ", 3, 3, 7, 5)            # n+ (NMOS-like)
        box(dev, "Activ", 11, 9, 16, 11)         # p+ in NWell (PMOS-like)
        box(dev, "Activ", 11, 13, 16, 14)        # n+ well tap
        box(dev, "Activ", 3, 15, 7, 16)          # p+ substrate tap
    if psd:
        box(dev, "pSD", 10.8, 8.8, 16.2, 11.2)
        box(dev, "pSD", 2.8, 14.8, 7.2, 16.2)
    box(dev, "NWell", 10, 8, 17, 15)
    top.insert(db.DCellInstArray(dev.cell_index(), db.DTrans()))

    # the planted device just outside the ring
    if name == "device_outside_activ":
        box(top, "Activ", 20.5, 9, 21.5, 11)
    if name == "device_outside_nwell":
        box(top, "NWell", 20.5, 3, 22, 6)

    ly.write(path)
    return path


def write(folder, names=None):
    """Draw the named cases (default: all of CASES) into ``folder``; {name: path}."""
    os.makedirs(folder, exist_ok=True)
    return {n: draw(os.path.join(str(folder), n + ".gds"), n) for n in (names or CASES)}


def layers_changed(path_a, path_b):
    """Names (keys of L) of the layers whose flattened content differs between two
    GDS files; text layers are compared by their strings and positions."""
    out = []
    lys = []
    for p in (path_a, path_b):
        ly = db.Layout()
        ly.read(p)
        lys.append(ly)
    for k, ld in L.items():
        got = []
        for ly in lys:
            top = ly.top_cells()[0]
            i = ly.find_layer(*ld)
            if i is None:
                got.append([] if k.endswith(".text") else db.Region())
            elif k.endswith(".text"):
                it = top.begin_shapes_rec(i)
                texts = []
                while not it.at_end():
                    if it.shape().is_text():
                        t = it.shape().text.transformed(it.trans())
                        texts.append((t.string, t.x, t.y))
                    it.next()
                got.append(sorted(texts))
            else:
                got.append(db.Region(top.begin_shapes_rec(i)))
        if k.endswith(".text"):
            if got[0] != got[1]:
                out.append(k)
        elif not (got[0] ^ got[1]).is_empty():
            out.append(k)
    return tuple(out)


if __name__ == "__main__":
    import sys
    for n, p in write(sys.argv[1] if len(sys.argv) > 1 else ".").items():
        print(n, p)
