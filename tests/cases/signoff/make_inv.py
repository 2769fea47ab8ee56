"""Draw the sign-off test cell ``inv_mim``: one inverter and one MIM capacitor.

Run inside KLayout with the kit's PCell library on the path:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -r make_inv.py -rd out=OUT/inv_mim.gds

Content (coordinates in um):
  * sg13_lv_nmos W=0.5u L=0.13u and sg13_lv_pmos W=1u L=0.13u (kit PCells of
    library SG13_dev), gates joined in poly, drains joined in Metal1 (net Y),
    a poly contact for the input (net A);
  * a p+ substrate tie drawn as plain shapes (not a PCell) under the VSS rail and an n+ well tie under
    the VDD rail (Activ + pSD or NWell + Cont + Metal1; no tap PCells, which
    would add tap devices to the extracted netlist);
  * one cap_cmim w=l=8.1u on its own nets CT (TopMetal1) and CB (Metal5);
  * pins as text on each metal's text purpose (8/25, 67/25, 126/25) plus pin
    rectangles on 8/2, 67/2 and 126/2 under the texts, and a prBoundary (189/0).

The schematic of this cell is inv_mim.cdl in this folder; its pin order is
PINS below. The GDS is written where ``out`` says (a test's tmp folder),
never into the repository.
"""
import os
import sys

import klayout.db as db

TOP = "inv_mim"
PINS = ["A", "Y", "VDD", "VSS", "CT", "CB"]

L = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "prBoundary": (189, 0),
}


def draw(path):
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    li = {k: ly.layer(*v) for k, v in L.items()}

    def box(layer, x1, y1, x2, y2):
        top.shapes(li[layer]).insert(db.DBox(x1, y1, x2, y2))

    def text(layer, name, x, y):
        top.shapes(li[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def cont_row(x0, x1, y0):
        # 0.16 um contacts on a 0.36 um pitch from x0 while they fit before x1
        x = x0
        while x + 0.16 <= x1 + 1e-9:
            box("Cont", x, y0, x + 0.16, y0 + 0.16)
            x += 0.36

    nmos = ly.create_cell("nmos", "SG13_dev",
                          {"model": "sg13_lv_nmos", "w": "0.5u", "l": "0.13u", "ng": "1"})
    pmos = ly.create_cell("pmos", "SG13_dev",
                          {"model": "sg13_lv_pmos", "w": "1u", "l": "0.13u", "ng": "1"})
    cmim = ly.create_cell("cmim", "SG13_dev",
                          {"model": "cap_cmim", "w": "8.1u", "l": "8.1u"})
    if nmos is None or pmos is None or cmim is None:
        raise RuntimeError("SG13_dev PCells not found: set KLAYOUT_PATH to the kit's klayout folder")

    yp = 1.7  # PMOS active bottom
    top.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans(db.DVector(0, 0))))
    top.insert(db.DCellInstArray(pmos.cell_index(), db.DTrans(db.DVector(0, yp))))
    xc, yc = 3.0, -1.0
    top.insert(db.DCellInstArray(cmim.cell_index(), db.DTrans(db.DVector(xc, yc))))

    # gate poly between the two devices and the input contact pad to the left
    box("GatPoly", 0.34, 0.68, 0.47, yp - 0.18)
    box("GatPoly", -0.60, 0.95, 0.47, 1.25)
    box("Cont", -0.53, 1.02, -0.37, 1.18)
    box("Metal1", -0.65, 0.80, -0.25, 1.40)
    box("Metal1.pin", -0.65, 0.80, -0.25, 1.40)
    text("Metal1.text", "A", -0.45, 1.10)

    # output: both drains (right diffusion, x 0.58..0.74)
    box("Metal1", 0.58, 0.0, 0.74, yp + 1.0)
    box("Metal1.pin", 0.58, 0.9, 0.74, 1.3)
    text("Metal1.text", "Y", 0.66, 1.10)

    # VSS rail with p+ substrate tie; NMOS source strap
    box("Metal1", 0.07, -0.70, 0.23, 0.0)
    box("Activ", -0.60, -1.00, 1.40, -0.70)
    box("pSD", -0.63, -1.03, 1.43, -0.67)
    cont_row(-0.53, 1.33, -0.93)
    box("Metal1", -0.65, -1.05, 1.45, -0.65)
    box("Metal1.pin", -0.65, -1.05, 1.45, -0.65)
    text("Metal1.text", "VSS", 0.4, -0.85)

    # VDD rail with n+ well tie; PMOS source strap; one NWell over both
    yt = yp + 1.6
    box("Metal1", 0.07, yp + 1.0, 0.23, yt)
    box("Activ", -0.60, yt, 1.40, yt + 0.30)
    cont_row(-0.53, 1.33, yt + 0.07)
    box("Metal1", -0.65, yt - 0.05, 1.45, yt + 0.35)
    box("Metal1.pin", -0.65, yt - 0.05, 1.45, yt + 0.35)
    text("Metal1.text", "VDD", 0.4, yt + 0.15)
    box("NWell", -0.90, yp - 0.31, 1.70, yt + 0.60)

    # MIM pins: top plate on TopMetal1, bottom plate on Metal5 outside TopMetal1
    # (the pin boxes make Magic take the texts as ports)
    box("TopMetal1.pin", xc + 3.85, yc + 3.85, xc + 4.25, yc + 4.25)
    text("TopMetal1.text", "CT", xc + 4.05, yc + 4.05)
    box("Metal5.pin", xc - 0.5, yc + 3.85, xc - 0.1, yc + 4.25)
    text("Metal5.text", "CB", xc - 0.3, yc + 4.05)

    bb = top.dbbox()
    box("prBoundary", bb.left, bb.bottom, bb.right, bb.top)

    ly.write(path)
    return path


out = globals().get("out")
if not out:
    sys.stderr.write("make_inv.py: give -rd out=<path.gds>\n")
    sys.exit(2)
os.makedirs(os.path.dirname(os.path.abspath(out)) or ".", exist_ok=True)
draw(out)
print("wrote", out)
