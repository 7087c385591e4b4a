#!/usr/bin/env python3
"""Draws ht_cell, ht_spine and the 18 x 16 ht_array with klayout.db; usage: ht_array.py OUT.gds [PNG]."""
import os
import sys

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON, MET1, VIA, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
BOUNDARY = (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

ROWS, WORDS, BITS, HALF = 18, 16, 16, 8

# CELL FRAME
# Rows are mirrored in pairs about their rails; the replicas are rows 16 and 17, the far end of the
# search lines, which are driven from the bottom edge.
CELL_W, CELL_H = 2.9, 4.3
RAIL = 0.17                       # half width of the met1 rails, centred on the row edges
TAP_HALF = 0.13
MML_Y, SML_Y, WL_Y = (0.74, 1.01), (1.15, 1.41), (2.45, 2.74)
LVT_Y = (0.76, 1.40)              # compare stacks
NMOS_Y, PG_TOP = (1.88, 2.52), 2.30
PMOS_Y = (3.47, 3.89)
NWELL_BOTTOM = 3.29
SL_X, BL_X = 0.75, 1.2            # met2 columns either side of the cell's VSS column
CONTACT_Y = 2.09                  # bit-line and ground contacts of the storage devices


class Canvas:
    """Shapes of one cell, in um, with an optional mirror about the cell's vertical centre."""

    def __init__(self, layout, name, width):
        self.layout, self.cell, self.width = layout, layout.create_cell(name), width

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def poly_contact(self, x, y, pad_x=0.05, pad_y=0.08):
        self.square(LICON, x, y, 0.085)
        self.box(POLY, x - 0.085 - pad_x, y - 0.085 - pad_y, x + 0.085 + pad_x, y + 0.085 + pad_y)
        self.square(NPC, x, y, 0.185)

    def via1(self, x, y, pad_x=0.16, pad_y=0.13):
        self.square(VIA, x, y, 0.075)
        self.box(MET1, x - pad_x, y - pad_y, x + pad_x, y + pad_y)

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.085)


def contacts_along(canvas, layer, x0, x1, y, margin=0.175, pitch=0.34):
    """A row of contacts centred in [x0, x1], none closer than margin to either end."""
    count = int((x1 - x0 - 2 * margin - 0.17) / pitch) + 1
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        canvas.square(layer, start + k * pitch, y, 0.085)


def rails(canvas, width, tap_start=0.0):
    """Ground rail over a p-tap at the bottom edge and supply rail over an n-tap at the top edge."""
    for y, implant in ((0.0, PSDM), (CELL_H, NSDM)):
        canvas.box(TAP, tap_start, y - TAP_HALF, width, y + TAP_HALF)
        canvas.box(implant, 0, y - 0.255, width, y + 0.255)
        canvas.box(LI, 0, y - RAIL, width, y + RAIL)
        canvas.box(MET1, 0, y - RAIL, width, y + RAIL)
        contacts_along(canvas, LICON, tap_start, width, y)
        contacts_along(canvas, MCON, tap_start, width, y, pitch=0.36)
    canvas.box(NWELL, 0, NWELL_BOTTOM, width, CELL_H + 0.31)
    canvas.box(PSDM, 0, PMOS_Y[0] - 0.125, width, PMOS_Y[1] + 0.125)


# STORAGE AND COMPARE CELL
def draw_cell(layout, name="ht_cell", dummy=False):
    """The 10T cell, drawn left-handed (bit line on the left). A dummy has every signal on ground and
    lets the word line pass over it. Its taps stop short of the array's edge, inside the wells."""
    canvas = Canvas(layout, name, CELL_W)
    c = CELL_W / 2
    rails(canvas, CELL_W, tap_start=0.3 if dummy else 0.0)
    canvas.box(NSDM, 0, LVT_Y[0] - 0.125, CELL_W, NMOS_Y[1] + 0.125)
    canvas.box(LVTN, 0, LVT_Y[0] - 0.18, CELL_W, LVT_Y[1] + 0.18)

    for side in (-1, 1):
        def x(u):
            return c + side * u

        # compare stack, search-line device on the master-line side
        canvas.box(POLY, x(0.675), 0.32, x(0.825), LVT_Y[1] + 0.13)
        canvas.poly_contact(x(0.75), 0.455, pad_x=0.08, pad_y=0.05)
        canvas.box(LI, x(0.915), 0.37, x(0.585), 0.54)
        canvas.mcon(x(0.75), 0.455)
        canvas.box(MET1, x(0.91), 0.31, x(0.59), 0.60)
        canvas.square(VIA, x(0.75), 0.455, 0.075)
        canvas.square(LICON, x(0.965), 1.08, 0.085)
        canvas.box(LI, x(1.05), 0.78, x(0.88), 1.245)
        canvas.mcon(x(0.965), 0.865)

        # storage column: pull-down and pull-up gates, compare data gate
        canvas.box(POLY, x(0.175), LVT_Y[0] - 0.13, x(0.325), PMOS_Y[1] + 0.13)

        # access device and its word-line contact
        canvas.box(POLY, x(0.81), NMOS_Y[0] - 0.13, x(0.96), 2.73)
        canvas.square(LICON, x(1.045), 2.595, 0.085)
        canvas.box(POLY, x(1.21), 2.46, x(0.81), 2.73)
        canvas.square(NPC, x(1.045), 2.595, 0.185)
        canvas.box(LI, x(1.13), 2.43, x(0.96), 2.76)
        if dummy:
            canvas.box(LI, x(1.185), 1.925, x(0.96), 2.76)
        else:
            canvas.mcon(x(1.045), 2.595)

        # bit-line contact
        canvas.square(LICON, x(1.1), CONTACT_Y, 0.085)
        canvas.box(LI, x(1.185), 1.925, x(1.015), 2.255)
        canvas.mcon(x(1.1), CONTACT_Y)
        canvas.box(MET1, x(1.36), 1.945, x(0.985), 2.235)
        canvas.square(VIA, x(BL_X), CONTACT_Y, 0.075)

        # storage node: access, pull-down and pull-up contacts on one li strap
        canvas.square(LICON, x(0.67), CONTACT_Y, 0.085)
        canvas.square(LICON, x(0.67), 3.68, 0.085)
        canvas.box(LI, x(0.755), 1.925, x(0.585), 3.845)

        # met2 columns
        canvas.box(MET2, x(BL_X - 0.13), 0, x(BL_X + 0.13), CELL_H)
        canvas.box(MET2, x(SL_X - 0.13), 0, x(SL_X + 0.13), CELL_H)

    # diffusions
    canvas.box(DIFF, c - 1.11, LVT_Y[0], c + 1.11, LVT_Y[1])
    canvas.box(DIFF, c - 1.245, NMOS_Y[0], c + 1.245, PG_TOP)
    canvas.box(DIFF, c - 0.575, NMOS_Y[0], c + 0.575, NMOS_Y[1])
    canvas.box(DIFF, c - 0.815, PMOS_Y[0], c + 0.815, PMOS_Y[1])

    # slave-line contact between the data gates
    canvas.square(LICON, c, 1.08, 0.085)
    canvas.box(LI, c - 0.085, 0.915, c + 0.085, 1.36)
    canvas.mcon(c, 1.275)

    # ground contact of the pull-downs, to the met2 ground column
    canvas.square(LICON, c, CONTACT_Y, 0.085)
    canvas.box(LI, c - 0.085, 1.925, c + 0.085, 2.255)
    canvas.mcon(c, CONTACT_Y)
    canvas.via1(c, CONTACT_Y, pad_x=0.16, pad_y=0.145)
    canvas.box(MET2, c - 0.13, 0, c + 0.13, CELL_H)
    canvas.square(VIA, c, 0, 0.075)
    canvas.box(MET2, c - 0.13, -0.16, c + 0.13, 0.16)

    # supply contact of the pull-ups
    canvas.square(LICON, c, 3.68, 0.085)
    canvas.box(LI, c - 0.085, 3.515, c + 0.085, CELL_H)

    # cross-coupling: q to the right column, qb to the left column
    canvas.poly_contact(c + 0.25, 2.805, pad_x=0.05, pad_y=0.08)
    canvas.box(LI, c - 0.755, 2.72, c + 0.415, 2.89)
    canvas.poly_contact(c - 0.25, 3.145, pad_x=0.05, pad_y=0.08)
    canvas.box(LI, c - 0.415, 3.06, c + 0.755, 3.23)
    canvas.box(NPC, c - 0.435, 2.62, c + 0.435, 3.33)

    # horizontal tracks
    inner = CELL_W - 0.2 if dummy else CELL_W
    canvas.box(MET1, 0, MML_Y[0], inner, MML_Y[1])
    canvas.box(MET1, 0, SML_Y[0], inner, SML_Y[1])
    canvas.box(MET1, 0, WL_Y[0], CELL_W, WL_Y[1])
    if dummy:
        # every column and both match-line stubs on ground
        for u in (-BL_X, -SL_X, SL_X, BL_X):
            canvas.square(VIA, c + u, 0, 0.075)
            canvas.box(MET2, c + u - 0.13, -0.16, c + u + 0.13, 0.16)
        canvas.square(VIA, c, 0.875, 0.075)
        canvas.square(VIA, c, 1.28, 0.075)
    canvas.box(BOUNDARY, 0, 0, CELL_W, CELL_H)
    return canvas.cell


# SPINE
SPINE_W = 12.45
XPD_X = 2.0                       # left edge of the segment-0 pull-down's diffusion
XCM_X, XCM_W = 4.6, 3.5
PRE_N_X, VPRE_X, MML_STUB_X = 0.33, 0.845, 1.32
SMLRST_X, VDD_X = SPINE_W / 2, 5.2
FML_Y = 1.28


def draw_spine(layout, name="ht_spine"):
    canvas = Canvas(layout, name, SPINE_W)
    rails(canvas, SPINE_W)
    canvas.box(NSDM, 0, 0.275, SPINE_W, NMOS_Y[1] + 0.125)

    for side in (-1, 1):
        def x(u):
            return u if side < 0 else SPINE_W - u

        # slave-line reset, SML to ground
        canvas.box(DIFF, x(0.55), 1.07, x(1.27), 1.49)
        canvas.box(POLY, x(0.835), 0.94, x(0.985), 2.2)
        canvas.square(LICON, x(0.695), FML_Y, 0.085)
        canvas.box(LI, x(0.61), 0.17, x(0.78), 1.445)
        canvas.square(LICON, x(1.125), FML_Y, 0.085)
        canvas.box(LI, x(1.04), 1.115, x(1.21), 1.445)
        canvas.mcon(x(1.125), FML_Y)
        canvas.poly_contact(x(0.91), 2.035, pad_x=0.05, pad_y=0.08)
        canvas.box(LI, x(0.825), 1.87, x(0.995), 2.2)
        canvas.mcon(x(0.91), 2.035)

        # FML pull-down, two fingers of 1.5 um gated by the slave line
        x0, x1 = XPD_X, XPD_X + 1.5
        canvas.box(DIFF, x(x0), 0.505, x(x1), 2.055)
        canvas.box(LVTN, x(x0 - 0.18), 0.325, x(x1 + 0.18), 2.235)
        for gate in ((0.79, 1.14), (1.42, 1.77)):
            canvas.box(POLY, x(x0 - 0.45), gate[0], x(x1 + 0.13), gate[1])
        canvas.box(POLY, x(x0 - 0.45), 0.79, x(x0 - 0.13), 1.77)
        canvas.square(LICON, x(x0 - 0.29), FML_Y, 0.085)
        canvas.square(NPC, x(x0 - 0.29), FML_Y, 0.185)
        canvas.box(LI, x(x0 - 0.375), 1.115, x(x0 - 0.205), 1.445)
        canvas.mcon(x(x0 - 0.29), FML_Y)
        canvas.box(MET1, x(0), SML_Y[0], x(x0 - 0.145), SML_Y[1])
        for y in (0.65, FML_Y, 1.91):
            contacts_along(canvas, LICON, min(x(x0), x(x1)), max(x(x0), x(x1)), y, margin=0.155)
        canvas.box(LI, x(x0 + 0.075), 0.565, x(x1 + 0.23), 0.735)
        canvas.box(LI, x(x0 + 0.075), 1.825, x(x1 + 0.23), 1.995)
        canvas.box(LI, x(x0 + 0.075), 0.17, x(x0 + 0.245), 0.735)
        canvas.box(LI, x(x1 + 0.06), 0.17, x(x1 + 0.23), 1.995)
        canvas.box(LI, x(x0 + 0.155), 1.115, x(x1 - 0.155), 1.445)
        fml_x = x(x0 + 0.58)
        canvas.mcon(fml_x, FML_Y)
        canvas.via1(fml_x, FML_Y, pad_x=0.16, pad_y=0.13)
        canvas.box(MET2, fml_x - 0.185, 1.14, fml_x + 0.185, 1.42)
        canvas.square(VIA2, fml_x, FML_Y, 0.1)

    # MOS capacitor on the master line
    xc = XCM_X
    canvas.box(DIFF, xc, 0.40, xc + XCM_W, 2.93)
    canvas.box(NSDM, xc - 0.125, 0.275, xc + XCM_W + 0.125, 3.055)
    canvas.box(POLY, xc - 0.13, 0.665, xc + XCM_W + 0.13, 2.665)
    canvas.box(POLY, xc - 0.45, 0.665, xc, 1.04)
    canvas.square(LICON, xc - 0.285, 0.875, 0.085)
    canvas.square(NPC, xc - 0.285, 0.875, 0.185)
    canvas.box(LI, xc - 0.37, 0.71, xc - 0.2, 1.04)
    canvas.mcon(xc - 0.285, 0.875)
    for y in (0.525, 2.805):
        contacts_along(canvas, LICON, xc, xc + XCM_W, y, margin=0.155)
    canvas.box(LI, xc + 0.05, 0.17, xc + XCM_W + 0.2, 0.61)
    canvas.box(LI, xc + 0.05, 2.72, xc + XCM_W + 0.2, 2.89)
    canvas.box(LI, xc + XCM_W + 0.03, 0.17, xc + XCM_W + 0.2, 2.89)

    # master-line precharge, from VPRE
    canvas.box(NWELL, 0.52, 3.07, 1.60, NWELL_BOTTOM)
    canvas.box(DIFF, 0.7, 3.25, 1.42, PMOS_Y[1])
    canvas.box(PSDM, 0.575, 3.125, 1.545, PMOS_Y[0])
    canvas.box(POLY, 0.985, 2.76, 1.135, PMOS_Y[1] + 0.13)
    canvas.poly_contact(1.06, 2.925, pad_x=0.05, pad_y=0.08)
    canvas.box(LI, 0.245, 2.84, 1.225, 3.01)
    canvas.box(LI, 0.245, 2.84, 0.415, 3.535)
    canvas.mcon(PRE_N_X, 3.45)
    canvas.via1(PRE_N_X, 3.45, pad_x=0.16, pad_y=0.14)
    for contact, via in ((0.845, VPRE_X), (1.275, MML_STUB_X)):
        canvas.square(LICON, contact, 3.57, 0.085)
        canvas.box(LI, contact - 0.085, 3.405, contact + 0.085, 3.735)
        canvas.mcon(contact, 3.57)
        canvas.box(MET1, min(contact - 0.115, via - 0.16), 3.425, max(contact + 0.115, via + 0.16), 3.715)
        canvas.square(VIA, via, 3.57, 0.075)
    canvas.box(MET2, MML_STUB_X - 0.13, 0.715, MML_STUB_X + 0.13, 3.73)
    canvas.square(VIA, MML_STUB_X, 0.875, 0.075)

    # vertical columns
    for column in (PRE_N_X, VPRE_X, SMLRST_X, VDD_X):
        canvas.box(MET2, column - 0.13, 0, column + 0.13, CELL_H)
    canvas.box(MET1, 0.75, 1.92, SPINE_W - 0.75, 2.21)
    canvas.square(VIA, SMLRST_X, 2.065, 0.075)
    canvas.square(VIA, VDD_X, CELL_H, 0.075)
    canvas.box(MET2, VDD_X - 0.13, CELL_H - 0.16, VDD_X + 0.13, CELL_H + 0.16)

    # through tracks
    canvas.box(MET1, 0, MML_Y[0], SPINE_W, MML_Y[1])
    canvas.box(MET1, 0, WL_Y[0], SPINE_W, WL_Y[1])
    canvas.box(MET3, XPD_X + 0.395, 1.115, SPINE_W, 1.445)
    canvas.box(BOUNDARY, 0, 0, SPINE_W, CELL_H)
    return canvas.cell


# ARRAY
def row_transform(row, x, mirror_x, width):
    """Rows alternate about their shared rails; segment 1 is mirrored about the spine."""
    flip_y = row % 2 == 1
    y = (row + 1) * CELL_H if flip_y else row * CELL_H
    if mirror_x and flip_y:
        return db.DTrans(db.DTrans.R180, db.DVector(x + width, y))
    if mirror_x:
        return db.DTrans(db.DTrans.M90, db.DVector(x + width, y))
    if flip_y:
        return db.DTrans(db.DTrans.M0, db.DVector(x, y))
    return db.DTrans(db.DVector(x, y))


def row_y(row, y):
    """Absolute height of a point drawn at y in a row's own cells."""
    return (row + 1) * CELL_H - y if row % 2 else row * CELL_H + y


def draw_array(layout):
    cell, dummy, spine = draw_cell(layout), draw_cell(layout, "ht_dummy", dummy=True), draw_spine(layout)
    top = layout.create_cell("ht_array")
    spine_x = CELL_W * (HALF + 1)
    right_x = spine_x + SPINE_W
    width = right_x + CELL_W * (HALF + 1)

    columns = {}
    for row in range(ROWS):
        place = [(dummy, 0.0, False)] + [(cell, CELL_W * (1 + b), False) for b in range(HALF)]
        place += [(spine, spine_x, False)]
        place += [(cell, right_x + CELL_W * b, True) for b in range(HALF)] + [(dummy, right_x + CELL_W * HALF, True)]
        for child, x, mirror in place:
            width_child = SPINE_W if child is spine else CELL_W
            top.insert(db.DCellInstArray(child.cell_index(), row_transform(row, x, mirror, width_child)))
    for bit in range(BITS):
        x = CELL_W * (1 + bit) if bit < HALF else right_x + CELL_W * (bit - HALF)
        hand = -1 if bit < HALF else 1
        centre = x + CELL_W / 2
        columns[bit] = {"BL": centre + hand * BL_X, "BLB": centre - hand * BL_X,
                        "SL": centre + hand * SL_X, "SLB": centre - hand * SL_X}

    # FML out over segment 1 and the right dummy
    for row in range(ROWS):
        y0, y1 = sorted((row_y(row, 1.115), row_y(row, 1.445)))
        top.shapes(layout.layer(*MET3)).insert(db.DBox(right_x, y0, width, y1))

    # PORT LABELS
    def label(layer, text, x, y):
        top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    for bit, names in columns.items():
        for kind, x in names.items():
            label(MET2, f"{kind}{bit}", x, 0.5)
    for row in range(ROWS):
        label(MET1, f"WL{row}", 0.2, row_y(row, sum(WL_Y) / 2))
        label(MET3, f"FML{row}", width - 0.2, row_y(row, FML_Y))
    label(MET2, "PRE_N", spine_x + PRE_N_X, 0.5)
    label(MET2, "VPRE", spine_x + VPRE_X, 0.5)
    label(MET2, "SMLRST", spine_x + SMLRST_X, 0.5)
    label(MET1, "VPWR", 1.0, CELL_H)
    label(MET1, "VGND", 1.0, 0.0)
    return top, width, ROWS * CELL_H


def picture(gds, png, pixels=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top, width, height = draw_array(layout)
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ht_array.gds"
    layout.write(out)
    if len(sys.argv) > 2:
        picture(out, sys.argv[2])
    print(f"ht_array {width:.2f} x {height:.2f} um, {width * height:.0f} um2, "
          f"{width * height / (WORDS * BITS):.1f} um2 per stored bit")


if __name__ == "__main__":
    main()
