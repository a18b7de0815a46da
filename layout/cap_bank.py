#!/usr/bin/env python3
# Switched capacitor bank layout

import argparse
import pathlib

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "met1.label": (68, 5), "met2.label": (69, 5), "met4.label": (71, 5),
    "met1.pin": (68, 16), "met2.pin": (69, 16), "met4.pin": (71, 16),
}

# Unit order along the array: every bit's units are centred on unit 7
ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]

PITCH = 9.0
BAND = {"BI0": 2.4, "BI1": 1.8, "B0": 1.2, "B1": 0.6, "VSS": 0.0,
        "B2": -0.6, "B3": -1.2, "BI2": -1.8, "BI3": -2.4}
BAND_EDGE = 2.55
BUS = (11.6, 13.6)
FIXED_X = 141.0
FIXED_SIDE = 19.85


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2, sign=1):
        y1, y2 = sorted((sign * y1, sign * y2))
        cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, cell, layer, x1, y1, x2, y2, size, space, sign=1):
        """Fill a box with a centred array of square cuts."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = round((x1 + x2 - (nx * pitch - space)) / 2, 3)
        y0 = round((y1 + y2 - (ny * pitch - space)) / 2, 3)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(cell, layer, x, y, x + size, y + size, sign)

    def via(self, cell, x, y):
        self.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def label(self, cell, metal, name, x1, y1, x2, y2):
        self.box(cell, metal + ".pin", x1, y1, x2, y2)
        text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        cell.shapes(self.index[metal + ".label"]).insert(text)


def draw_switch(drawing, cell):
    """nfet_01v8 w=12 l=0.15 nf=4: drains (NP) strap up, sources (NN) strap down."""
    box = drawing.box
    box(cell, "diff", 5.0, -1.5, 7.05, 1.5)
    box(cell, "nsdm", 4.875, -1.625, 7.175, 1.625)

    # draw fingers and gate bars
    for x in (5.29, 5.73, 6.17, 6.61):
        box(cell, "poly", x, -1.96, x + 0.15, 1.96)
    for sign in (1, -1):
        box(cell, "poly", 5.29, 1.63, 7.55, 1.96, sign)
        box(cell, "licon", 7.3, 1.71, 7.47, 1.88, sign)
        box(cell, "npc", 7.2, 1.61, 7.57, 1.98, sign)
        box(cell, "li", 7.22, 1.67, 7.55, 1.92, sign)
        box(cell, "mcon", 7.3, 1.71, 7.47, 1.88, sign)
    box(cell, "met1", 7.225, -BAND_EDGE, 7.545, BAND_EDGE)

    # strap drains up and sources down
    for region, centre in enumerate((5.145, 5.585, 6.025, 6.465, 6.905)):
        drawing.cuts(cell, "licon", centre - 0.085, -1.36, centre + 0.085, 1.36, 0.17, 0.17)
        box(cell, "li", centre - 0.085, -1.355, centre + 0.085, 1.355)
        drawing.cuts(cell, "mcon", centre - 0.085, -1.2, centre + 0.085, 1.2, 0.17, 0.19)
        sign = 1 if region % 2 else -1
        box(cell, "met1", centre - 0.115, -1.225, centre + 0.115, 2.32, sign)
    box(cell, "met1", 3.74, 2.0, 6.58, 2.32)
    box(cell, "met1", 3.74, -2.32, 7.02, -2.0)

    # tie the body
    box(cell, "tap", 8.0, -1.5, 8.41, 1.5)
    box(cell, "psdm", 7.875, -1.625, 8.535, 1.625)
    drawing.cuts(cell, "licon", 8.12, -1.36, 8.29, 1.36, 0.17, 0.17)
    box(cell, "li", 8.12, -1.355, 8.29, 1.355)
    drawing.cuts(cell, "mcon", 8.12, -1.2, 8.29, 1.2, 0.17, 0.19)
    box(cell, "met1", 8.045, -1.3, 8.365, 1.3)
    drawing.via(cell, 8.205, 0.0)


def draw_half(drawing, cell, sign):
    """Bias resistor, MIM and top-plate strap of one side (TP for +1, TN for -1)."""
    box = drawing.box

    # draw res_high_po w=0.35 as four 11 um segments in series, joined by li at alternate ends
    bottom, body, head = 3.2, 11.0, 2.08
    top = bottom + body + 2 * head
    segments = (3.9, 2.9, 1.9, 0.9)
    for x in segments:
        box(cell, "poly", x - 0.175, bottom, x + 0.175, top, sign)
        box(cell, "polyres", x - 0.175, bottom + head, x + 0.175, top - head, sign)
        box(cell, "licon", x - 0.095, bottom + 0.08, x + 0.095, bottom + head, sign)
        box(cell, "licon", x - 0.095, top - head, x + 0.095, top - 0.08, sign)
    box(cell, "rpm", 0.265, bottom - 0.2, 4.535, top + 0.2, sign)
    box(cell, "psdm", 0.265, bottom - 0.2, 4.535, top + 0.2, sign)
    box(cell, "npc", 0.63, bottom - 0.095, 4.17, top + 0.095, sign)
    box(cell, "li", 3.725, bottom, 4.075, bottom + 2.16, sign)
    box(cell, "li", 1.725, bottom, 3.075, bottom + 2.16, sign)
    box(cell, "li", 0.725, bottom, 1.075, bottom + 2.16, sign)
    box(cell, "li", 2.725, top - 2.16, 4.075, top, sign)
    box(cell, "li", 0.725, top - 2.16, 2.075, top, sign)
    for x in (segments[0], segments[-1]):
        drawing.cuts(cell, "mcon", x - 0.085, bottom, x + 0.085, bottom + 2.16, 0.17, 0.19, sign)
    box(cell, "met1", 3.74, 2.0, 4.06, bottom + 2.16, sign)
    box(cell, "met1", 0.74, 0.0, 1.06, bottom + 2.16, sign)

    # lift the switch node to the bottom plate
    box(cell, "via", 3.825, 4.5, 3.975, 4.65, sign)
    box(cell, "met2", 3.7, 4.3, 4.1, 4.9, sign)
    box(cell, "via2", 3.8, 4.5, 4.0, 4.7, sign)

    # draw cap_mim_m3_1 w=5.8 l=5.8 and strap its top plate to the bus
    box(cell, "met3", 1.56, 4.2, 7.64, 11.14, sign)
    box(cell, "capm", 1.7, 5.2, 7.5, 11.0, sign)
    drawing.cuts(cell, "via3", 2.0, 5.5, 7.2, 10.7, 0.2, 0.2, sign)
    box(cell, "met4", 2.0, 5.5, 7.2, BUS[1], sign)


def draw_unit(drawing):
    cell = drawing.layout.create_cell("cap_bank_unit")
    draw_switch(drawing, cell)
    draw_half(drawing, cell, 1)
    draw_half(drawing, cell, -1)
    return cell


def draw_bias(drawing, cell, bit, xb):
    """Diode pull-up XIU (w=0.42 l=4) above the band, pull-down XID (w=1 l=0.15) below."""
    box = drawing.box

    # draw the pull-down, drain up to BI, source to its tap and VSS
    box(cell, "diff", xb + 0.6, -3.73, xb + 1.6, -3.0)
    box(cell, "nsdm", xb + 0.475, -3.855, xb + 1.725, -2.875)
    box(cell, "poly", xb + 0.41, -3.44, xb + 1.73, -3.29)
    box(cell, "poly", xb + 0.08, -3.53, xb + 0.41, -3.2)
    box(cell, "licon", xb + 0.16, -3.45, xb + 0.33, -3.28)
    box(cell, "npc", xb + 0.06, -3.55, xb + 0.43, -3.18)
    box(cell, "li", xb + 0.12, -3.53, xb + 0.37, -3.2)
    box(cell, "mcon", xb + 0.16, -3.45, xb + 0.33, -3.28)
    box(cell, "met1", xb + 0.085, -3.53, xb + 0.405, BAND_EDGE)
    for x in (0.8, 1.2):
        box(cell, "licon", xb + x, -3.235, xb + x + 0.17, -3.065)
        box(cell, "licon", xb + x, -3.665, xb + x + 0.17, -3.495)
    box(cell, "li", xb + 0.72, -3.235, xb + 1.45, -3.065)
    box(cell, "mcon", xb + 0.8, -3.235, xb + 0.97, -3.065)
    box(cell, "tap", xb + 1.95, -3.9, xb + 2.36, -3.3)
    box(cell, "psdm", xb + 1.825, -4.025, xb + 2.485, -3.175)
    box(cell, "licon", xb + 2.07, -3.665, xb + 2.24, -3.495)
    box(cell, "li", xb + 0.72, -3.665, xb + 2.32, -3.495)
    box(cell, "mcon", xb + 2.07, -3.665, xb + 2.24, -3.495)
    box(cell, "met1", xb + 1.995, -3.725, xb + 2.315, 3.53)

    # draw the pull-up, gate and drain on VDD, source down to BI
    box(cell, "diff", xb + 0.65, 3.0, xb + 1.07, 7.58)
    box(cell, "nsdm", xb + 0.525, 2.875, xb + 1.195, 7.705)
    box(cell, "poly", xb + 0.52, 3.29, xb + 1.2, 7.29)
    box(cell, "poly", xb + 0.05, 6.96, xb + 0.52, 7.29)
    box(cell, "licon", xb + 0.13, 7.04, xb + 0.3, 7.21)
    box(cell, "npc", xb + 0.03, 6.94, xb + 0.4, 7.31)
    box(cell, "licon", xb + 0.775, 7.345, xb + 0.945, 7.515)
    box(cell, "licon", xb + 0.775, 3.065, xb + 0.945, 3.235)
    box(cell, "li", xb + 0.05, 6.96, xb + 0.38, 7.6)
    box(cell, "li", xb + 0.05, 7.3, xb + 1.025, 7.6)
    box(cell, "li", xb + 0.695, 3.065, xb + 1.025, 3.235)
    box(cell, "mcon", xb + 0.775, 7.345, xb + 0.945, 7.515)
    box(cell, "mcon", xb + 0.775, 3.065, xb + 0.945, 3.235)
    box(cell, "met1", xb + 0.7, 7.285, xb + 1.02, 8.4)
    box(cell, "met1", xb + 0.7, -3.295, xb + 1.045, 3.295)
    box(cell, "tap", xb + 1.55, 3.0, xb + 1.96, 3.8)
    box(cell, "psdm", xb + 1.425, 2.875, xb + 2.085, 3.925)
    box(cell, "licon", xb + 1.67, 3.3, xb + 1.84, 3.47)
    box(cell, "li", xb + 1.67, 3.22, xb + 2.32, 3.55)
    box(cell, "mcon", xb + 2.07, 3.3, xb + 2.24, 3.47)

    # drop onto the band
    drawing.via(cell, xb + 0.245, BAND[f"B{bit}"])
    drawing.via(cell, xb + 0.87, BAND[f"BI{bit}"])
    drawing.via(cell, xb + 2.155, BAND["VSS"])


def draw_fixed(drawing, cell):
    """Fixed cap_mim_m3_1 w=19.85 l=19.85: top plate to TP, bottom plate to TN."""
    box = drawing.box
    x1, x2 = FIXED_X, FIXED_X + FIXED_SIDE
    half = FIXED_SIDE / 2
    box(cell, "met3", x1 - 0.14, -BUS[1], x2 + 0.14, half + 0.14)
    box(cell, "capm", x1, -half, x2, half)
    drawing.cuts(cell, "via3", x1 + 0.3, -half + 0.3, x2 - 0.3, half - 0.3, 0.2, 0.2)
    box(cell, "met4", x1 + 0.2, -half + 0.2, x2 - 0.2, BUS[1])
    drawing.cuts(cell, "via3", x1 + 0.3, -BUS[1] + 0.2, x2 - 0.3, -BUS[0] - 0.2, 0.2, 0.2)


def draw_bank():
    drawing = Drawing()
    unit = draw_unit(drawing)
    top = drawing.layout.create_cell("cap_bank")
    box = drawing.box
    left = -12.6

    # place units in common-centroid order, with their bit's gate and bias vias
    for position, bit in enumerate(ORDER):
        x = position * PITCH
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
        drawing.via(top, x + 7.385, BAND[f"B{bit}"])
        drawing.via(top, x + 0.9, BAND[f"BI{bit}"])

    # draw the control band, buses and supply strap
    right = len(ORDER) * PITCH
    for name, y in BAND.items():
        box(top, "met2", left - 0.4, y - 0.15, right, y + 0.15)
    for sign in (1, -1):
        box(top, "met4", -0.2, BUS[0], FIXED_X + FIXED_SIDE, BUS[1], sign)
    box(top, "met1", left - 0.4, 8.0, -1.5, 8.4)

    # draw bias pull-ups and pull-downs
    for bit in range(4):
        draw_bias(drawing, top, bit, left + 3.0 * bit)

    # draw the fixed capacitor
    draw_fixed(drawing, top)

    # label ports
    for name in ("B0", "B1", "B2", "B3", "VSS"):
        y = BAND[name]
        drawing.label(top, "met2", name, left - 0.4, y - 0.15, left - 0.1, y + 0.15)
    drawing.label(top, "met1", "VDD", left - 0.4, 8.0, left, 8.4)
    drawing.label(top, "met4", "TP", 0.0, BUS[0], 2.0, BUS[1])
    drawing.label(top, "met4", "TN", 0.0, -BUS[1], 2.0, -BUS[0])
    return drawing.layout, top


def save_png(gds, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 1400, 420)


def main():
    parser = argparse.ArgumentParser(description="Draw the switched capacitor bank")
    parser.add_argument("--gds", default="build/layout/cap_bank.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()

    layout, top = draw_bank()
    gds = pathlib.Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    print(f"wrote {gds} ({top.dbbox().width():.2f} x {top.dbbox().height():.2f} um)")
    if args.png:
        save_png(gds, pathlib.Path(args.png))
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
