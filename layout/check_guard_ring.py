#!/usr/bin/env python3
"""Layout rule: a closed p+ guard ring encloses every device of the top cell.

Usage (runs under $PYTHON_EXE or any Python with the klayout module):

    $PYTHON_EXE layout/check_guard_ring.py X.gds [--top CELL] [--net VSS]

Exit 0 and a line starting with 'PASS' when all of these hold; otherwise exit 1 and a
line starting with 'FAIL' that says which one did not (exit 2 when the input cannot be
read):

1. p+ tie regions exist: Activ (1/0) over pSD (14/0), outside NWell (31/0), flattened
   over the whole hierarchy of the top cell.
2. One of them is a closed ring: a merged polygon with a hole.
3. The hole of that ring holds all other Activ and all NWell of the layout (the devices,
   their wells and the taps).
4. The ring carries contacts (6/0) on each of its four sides (a side is the part of the
   ring beside its hole; a contact in a corner counts for neither side) and Metal1 (8/0)
   that also forms a closed ring over it.
5. With --net: the ring's Metal1 is on the net whose label (metal text, N/25) is that
   name, traced through Cont, Metal1..Metal5, Via1..Via4.
"""

import argparse
import sys

try:
    import klayout.db as db
except ImportError:  # pragma: no cover  (inside KLayout)
    import pya as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
         "Metal5": (67, 25)}


class Fail(Exception):
    pass


def _region(ly, top, name):
    li = ly.find_layer(*LAYERS[name])
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def check(path, top_name=None, net=None):
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # unreadable input is not a pass
        raise IOError("cannot read %s: %s" % (path, e))
    if top_name:
        if not ly.has_cell(top_name):
            raise IOError("cell %s not in %s" % (top_name, path))
        top = ly.cell(top_name)
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise IOError("%s has %d top cells; name one with --top" % (path, len(tops)))
        top = tops[0]
    activ = _region(ly, top, "Activ")
    psd = _region(ly, top, "pSD")
    nwell = _region(ly, top, "NWell")
    if activ.is_empty():
        raise Fail("no Activ in %s: nothing to guard" % top.name)
    ptie = ((activ & psd) - nwell).merged()
    if ptie.is_empty():
        raise Fail("no p+ Activ (Activ over pSD outside NWell): the guard ring is missing")
    rings = [p for p in ptie.each() if p.holes() > 0]
    if not rings:
        raise Fail("no closed p+ ring: no p+ Activ region encloses a hole "
                   "(the ring is missing or broken)")
    cont = _region(ly, top, "Cont")
    m1 = _region(ly, top, "Metal1")
    reasons = []
    for ring in sorted(rings, key=lambda p: -p.area()):
        ring_r = db.Region(ring)
        inside = db.Region()
        for h in range(ring.holes()):
            inside.insert(db.Polygon(list(ring.each_point_hole(h))))
        content = ((activ - ring_r) + nwell).merged()
        if content.is_empty():
            reasons.append("ring at %s encloses no device" % ring.bbox())
            continue
        outside = content - inside
        if not outside.is_empty():
            reasons.append("%d device Activ/NWell region(s) lie outside the ring at %s, "
                           "first at %s" % (outside.count(), ring.bbox(),
                                            next(outside.each()).bbox()))
            continue
        # contacts on all four sides; a side is the part of the ring beside the hole
        # (within the hole's extent along that side), so a contact in a corner counts
        # for neither of its two sides and the ring's whole width is looked at
        rc = cont & ring_r
        bb = ring.bbox()
        hb = inside.bbox()
        sides = {"bottom": db.Box(hb.left, bb.bottom, hb.right, hb.bottom),
                 "top": db.Box(hb.left, hb.top, hb.right, bb.top),
                 "left": db.Box(bb.left, hb.bottom, hb.left, hb.top),
                 "right": db.Box(hb.right, hb.bottom, bb.right, hb.top)}
        missing = [k for k, b in sides.items() if (rc & db.Region(b)).is_empty()]
        if missing:
            reasons.append("ring at %s has no contacts on its %s side(s)"
                           % (bb, ", ".join(missing)))
            continue
        m1_ring = [p for p in (m1 & ring_r).merged().each() if p.holes() > 0]
        ok_m1 = False
        for p in m1_ring:
            hole = db.Region()
            for h in range(p.holes()):
                hole.insert(db.Polygon(list(p.each_point_hole(h))))
            if (content - hole).is_empty():
                ok_m1 = True
        if not ok_m1:
            reasons.append("ring at %s has no closed Metal1 ring over it" % bb)
            continue
        if net is not None:
            got = _ring_net(ly, top, ring_r & m1)
            if got != net:
                reasons.append("ring at %s is on net %r, not %r" % (bb, got, net))
                continue
        return ("PASS: closed p+ guard ring %s (%.2f x %.2f um) encloses %d Activ/NWell "
                "region(s); %d contacts%s"
                % (bb, bb.width() * ly.dbu, bb.height() * ly.dbu, content.count(),
                   rc.count(), "" if net is None else "; net %s" % net))
    raise Fail("; ".join(reasons))


def _ring_net(ly, top, ring_m1):
    """Name of the net that the ring's Metal1 belongs to (None when unnamed)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for name, (l, d) in LAYERS.items():
        if name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
                    "Metal5"):
            li = ly.find_layer(l, d)
            lay[name] = l2n.make_layer(li if li is not None else ly.layer(l, d), name)
    order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
    for a, b in zip(order, order[1:]):
        l2n.connect(lay[a], lay[b])
    for name in order:
        l2n.connect(lay[name])
    for name, (l, d) in TEXTS.items():
        li = ly.find_layer(l, d)
        t = l2n.make_text_layer(li if li is not None else ly.layer(l, d), name + "_t")
        l2n.connect(lay[name], t)
    l2n.extract_netlist()
    p = next(ring_m1.each())
    # a point inside the ring's Metal1
    pt = None
    for e in p.each_edge():
        c = e.p1 + (e.p2 - e.p1) * 0.5
        d = e.d()
        n = db.Vector(-d.y, d.x)
        n = n * (1.0 / max(1.0, n.length()))
        for s in (1, -1):
            q = db.Point(int(c.x + s * 20 * n.x), int(c.y + s * 20 * n.y))
            if p.inside(q):
                pt = q
                break
        if pt:
            break
    if pt is None:
        return None
    net = l2n.probe_net(lay["Metal1"], db.DPoint(pt.x * ly.dbu, pt.y * ly.dbu))
    if net is None:
        return None
    return net.name or None   # an unlabelled net has the name ''


def main(argv=None):
    ap = argparse.ArgumentParser(description="closed p+ guard ring check")
    ap.add_argument("gds")
    ap.add_argument("--top")
    ap.add_argument("--net", help="net name the ring must be on (e.g. VSS)")
    a = ap.parse_args(argv)
    try:
        msg = check(a.gds, a.top, a.net)
    except Fail as e:
        print("FAIL: guard ring: %s" % e)
        return 1
    except (IOError, OSError) as e:
        print("FAIL: guard ring check could not run: %s" % e)
        return 2
    print(msg)
    return 0


if __name__ == "__main__":
    sys.exit(main())
