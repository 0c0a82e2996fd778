import sys
from pathlib import Path

import gdstk

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "mim": (36, 0), "vmim": (129, 0), "topvia1": (125, 0),
    "tm1": (126, 0), "diode": (99, 31),
}
METAL_NAMES = ["m1", "m2", "m3", "m4", "m5"]
PITCH = 16.0
PORTS = "pd col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs vdd vddh vrail vss".split()
TILE_NAMES = [{"pd": "pd0", "col": "col0", "rs": "rs0"}, {"pd": "pd1", "col": "col1", "rs": "rs0"},
              {"pd": "pd2", "col": "col0", "rs": "rs1"}, {"pd": "pd3", "col": "col1", "rs": "rs1"}]
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.terminals = {}

    def box(self, layer, x0, y0, x1, y1):
        number, kind = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def around(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def wire(self, layer, points, width=None):
        width = width or (0.16 if layer == "m1" else 0.2)
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, level, x, y, lower="y", upper="y"):
        # level 1 joins m1 and m2; each pad has its end caps along the axis given
        cut = {1: "via1", 2: "via2", 3: "via3", 4: "via4"}[level]
        self.around(cut, x, y, 0.095, 0.095)
        for metal, along, side in ((METAL_NAMES[level - 1], lower, 0.105 if level == 1 else 0.1), (METAL_NAMES[level], upper, 0.1)):
            if along == "y":
                self.around(metal, x, y, side, 0.145)
            else:
                self.around(metal, x, y, 0.145, side)

    def stack(self, x, y, top, bottom=1, along="y"):
        # metal index top is reached from metal index bottom; m4 pads lie along x to sit on the m4 lines
        for level in range(bottom, top):
            self.via(level, x, y, along, "x" if level == 3 else along)

    def label(self, metal, text, x, y):
        number, _ = LAYERS[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))
        self.cell.add(gdstk.rectangle((snap(x) - 0.05, snap(y) - 0.05), (snap(x) + 0.05, snap(y) + 0.05), layer=number, datatype=2))


def contact(drawing, x, y, along="y"):
    drawing.around("cont", x, y, 0.08, 0.08)
    if along == "y":
        drawing.around("m1", x, y, 0.08, 0.13)
    else:
        drawing.around("m1", x, y, 0.13, 0.08)


class Strip:
    """A row of transistors that share diffusion, drawn along u with its width along v."""

    def __init__(self, name, width, items, pmos=False, thick=True):
        self.name, self.width, self.items, self.pmos, self.thick = name, width, items, pmos, thick
        self.dogbone = width < 0.3

    def length(self):
        return sum(self._sizes())

    def _sizes(self):
        sizes = []
        for index, item in enumerate(self.items):
            if item[0] == "g":
                sizes.append(item[1])
            elif item[0] == "u":
                sizes.append(0.25 if self.thick else 0.18)
            else:
                end = index in (0, len(self.items) - 1)
                if self.dogbone:
                    sizes.append(0.37 if end else 0.44)
                else:
                    sizes.append(0.34 if end else 0.38)
        return sizes

    def draw(self, drawing, x0, y0, vertical=False):
        """Place the strip with its lower left corner of channel at (x0, y0); vertical strips run up."""

        def at(u, v):
            return (x0 + v, y0 + u) if vertical else (x0 + u, y0 + v)

        def box(layer, u0, v0, u1, v1):
            (xa, ya), (xb, yb) = at(u0, v0), at(u1, v1)
            drawing.box(layer, xa, ya, xb, yb)

        w = self.width
        top = w / 2 + 0.15 if self.dogbone else w
        bottom = w / 2 - 0.15 if self.dogbone else 0.0
        total = self.length()
        box("activ", 0, 0, total, w)
        if self.pmos:
            grow = 0.4 if self.thick else 0.3
            box("psd", -0.18, bottom - grow, total + 0.18, top + grow)
        u = 0.0
        for index, (item, size) in enumerate(zip(self.items, self._sizes())):
            if item[0] == "d":
                end = index in (0, len(self.items) - 1)
                if index == 0:
                    centre = 0.15 if self.dogbone else 0.15
                elif index == len(self.items) - 1:
                    centre = size - 0.15
                else:
                    centre = size / 2
                cu = u + centre
                if self.dogbone:
                    box("activ", cu - 0.15, bottom, cu + 0.15, top)
                    centres = [w / 2]
                else:
                    count = max(1, int((w - 0.14 + 0.18 + 1e-6) // 0.34))
                    span = count * 0.16 + (count - 1) * 0.18
                    centres = [(w - span) / 2 + 0.08 + k * 0.34 for k in range(count)]
                for cv in centres:
                    x, y = at(cu, cv)
                    drawing.around("cont", x, y, 0.08, 0.08)
                xa, ya = at(cu - 0.08, centres[0] - 0.13)
                xb, yb = at(cu + 0.08, centres[-1] + 0.13)
                drawing.box("m1", xa, ya, xb, yb)
                drawing.terminals.setdefault(item[1], []).append((self.name, "d", at(cu, sum(centres) / len(centres))))
            elif item[0] == "g":
                _, length, net, side = item
                short = length < 0.3
                reach = 0.30 if short else 0.22
                low, high = bottom - 0.18, top + 0.18
                gc = u + length / 2
                if side == "+":
                    cv = top + reach
                    high = cv + 0.15
                    if short:
                        box("poly", gc - 0.15, top + 0.07, gc + 0.15, high)
                elif side == "-":
                    cv = bottom - reach
                    low = cv - 0.15
                    if short:
                        box("poly", gc - 0.15, low, gc + 0.15, bottom - 0.07)
                box("poly", u, low, u + length, high)
                if side:
                    x, y = at(gc, cv)
                    contact(drawing, x, y, "y" if vertical else "x")
                    drawing.terminals.setdefault(net, []).append((self.name, "g", (x, y)))
            u += size
        self.extent = (at(0, bottom), at(total, top))
        return self


def tie(drawing, x, y, net, ptap=False, along="y"):
    """A tie with one contact, centred on (x, y), long enough for Act.d."""
    long_x, long_y = (0.15, 0.21) if along == "y" else (0.21, 0.15)
    drawing.around("activ", x, y, long_x, long_y)
    if ptap:
        drawing.around("psd", x, y, long_x + 0.18, long_y + 0.18)
    drawing.around("cont", x, y, 0.08, 0.08)
    drawing.around("m1", x, y, 0.08, 0.13)
    drawing.terminals.setdefault(net, []).append(("tie", "d", (x, y)))


def footer(drawing, x0, y0):
    """Four 0.3/10 stages in parallel strips under one vdd gate, joined in series at alternate ends."""
    pitch = 0.55
    names = ["pdx", "foot1", "foot2", "foot3", "vss"]
    strips = []
    for k in range(4):
        y = y0 + (3 - k) * pitch
        left, right = (names[k], names[k + 1]) if k % 2 == 0 else (names[k + 1], names[k])
        strips.append(Strip(f"xfoot{k + 1}", 0.3, [("d", left), ("g", 10.0, "vdd", None), ("d", right)]).draw(drawing, x0, y))
    drawing.box("poly", x0 + 0.34, y0 - 0.18, x0 + 10.34, y0 + 3 * pitch + 0.3 + 0.52)
    gate = (x0 + 5.34, y0 + 3 * pitch + 0.3 + 0.22)
    contact(drawing, *gate, along="x")
    drawing.terminals.setdefault("vdd", []).append(("xfoot", "g", gate))
    return strips


def pixel():
    d = Drawing("pixel")

    # photodiode: p+ anode at vss in the n-well that is pd
    d.box("activ", 1.3, 1.3, 7.8, 7.8)
    d.box("psd", 1.12, 1.12, 7.98, 7.98)
    d.box("diode", 1.28, 1.28, 7.82, 7.82)
    d.box("nwell", 0.99, 0.99, 8.55, 8.11)
    tie(d, 8.16, 7.59, "pd")

    # top row in the vddh well
    d.box("nwell", 4.42, 14.38, PITCH, PITCH)
    d.box("tgo", 4.42, 11.47, PITCH, PITCH)
    Strip("rail", 0.3, [("d", "cmp_rail"), ("g", 0.45, "qb", "-"), ("u",), ("g", 0.45, "cmp_en_n", "-"), ("d", "vrail")],
          pmos=True).draw(d, 5.04, 15.0)
    tie(d, 7.29, 15.15, "vddh", along="x")
    Strip("reset", 0.3, [("d", "vddh"), ("g", 1.0, "srst_n", "-"), ("u",), ("g", 1.0, "srst_n", "-"), ("d", "cs"),
                         ("g", 2.0, "sh_n", "-"), ("d", "pd"), ("g", 0.45, "grst_n", "-"), ("d", "vdd"),
                         ("g", 0.45, "crst_n", "-"), ("u",), ("g", 0.45, "qb", "-"), ("d", "pd")], pmos=True).draw(d, 7.71, 15.0)

    # footer
    footer(d, 5.0, 11.81)

    # comparator input in its own cmp_rail well
    d.box("nwell", 0.9, 10.0, 3.93, 12.44)
    d.box("tgo", 0.85, 10.0, 4.6, 14.4)
    Strip("xin", 1.2, [("d", "cmp_rail"), ("g", 0.6, "pd", "+"), ("d", "pdx")], pmos=True).draw(d, 2.03, 10.62)
    tie(d, 1.67, 10.83, "cmp_rail")

    # rail pull-downs
    Strip("raildown", 0.3, [("d", "vss"), ("g", 0.45, "cmp_en_n", "+"), ("d", "cmp_rail"), ("g", 0.45, "qb", "+"), ("d", "vss")]).draw(d, 1.2, 13.3)

    # vdd well: sense pair and latch pmos
    d.box("nwell", 12.9, 4.57, PITCH, 11.19)
    d.box("tgo", 14.5, 4.1, PITCH, 11.47)
    d.box("psd", 13.0, 6.5, 14.7, 10.98)
    Strip("sense", 0.3, [("d", "vdd"), ("g", 4.0, "vss", "-"), ("u",), ("g", 0.45, "pdx", "-"), ("d", "out1")],
          pmos=True).draw(d, 15.08, 5.19, vertical=True)
    Strip("latchp", 0.15, [("d", "qb"), ("g", 0.5, "q", "+"), ("d", "vdd"), ("g", 1.0, "qb", "+"), ("d", "q")],
          pmos=True, thick=False).draw(d, 13.7, 8.0, vertical=True)
    Strip("arm", 0.6, [("d", "q"), ("g", 0.13, "arm_n", "+"), ("d", "vdd")], pmos=True, thick=False).draw(d, 13.3, 6.8, vertical=True)
    tie(d, 13.7, 5.34, "vdd")

    # latch nmos and clear stack
    Strip("latchn", 0.15, [("d", "qb"), ("g", 0.5, "q", "-"), ("d", "vss"), ("g", 1.0, "qb", "-"), ("d", "q")],
          thick=False).draw(d, 11.7, 8.0, vertical=True)
    Strip("clear", 0.3, [("d", "q"), ("g", 0.13, "out1", "-"), ("d", "clrm"), ("g", 0.13, "clr", "-"), ("d", "q")],
          thick=False).draw(d, 10.3, 8.0, vertical=True)
    Strip("eval", 0.3, [("d", "clrm"), ("g", 0.13, "eval", "-"), ("d", "vss")], thick=False).draw(d, 10.3, 9.7, vertical=True)

    # thick nmos of the sense and storage
    d.box("tgo", 8.9, 0.9, 12.6, 7.6)
    d.box("tgo", 8.9, 0.9, PITCH, 4.1)
    Strip("sensen", 0.3, [("d", "out1"), ("g", 0.45, "pdx", "+"), ("d", "vss")]).draw(d, 9.3, 6.9)
    Strip("out1c", 1.0, [("d", "vss"), ("g", 2.0, "out1", "+"), ("d", "vss")]).draw(d, 9.3, 5.1)
    Strip("clrmc", 1.0, [("d", "vss"), ("g", 1.0, "clrm", "+"), ("d", "vss")]).draw(d, 9.3, 3.3)
    Strip("flag", 0.3, [("d", "cs"), ("g", 1.0, "wr", "+"), ("d", "fw"), ("g", 0.45, "q", "+"), ("d", "vss"),
                        ("g", 0.45, "clr", "+"), ("d", "fw")]).draw(d, 11.4, 3.3)
    Strip("follower", 1.36, [("d", "vddh"), ("g", 1.0, "cs", "+"), ("d", "sf")]).draw(d, 9.3, 1.2)
    Strip("select", 3.71, [("d", "sf"), ("g", 0.45, "rs", "-"), ("d", "col")]).draw(d, 11.6, 1.2, vertical=True)

    # substrate ties along the outer edges
    d.box("activ", 0.25, 0.25, 15.75, 0.55)
    d.box("activ", 0.25, 0.25, 0.55, 15.0)
    d.box("psd", 0.22, 0.22, 15.78, 0.58)
    d.box("psd", 0.22, 0.22, 0.58, 15.03)

    # cmp_en reaches no device, so it is a bare line across the pixel
    d.box("m3", 4.1, 0.0, 4.3, PITCH)
    d.terminals["cmp_en"] = [("line", "m3", (4.2, 8.0))]

    # port labels, on the first drawn terminal of each port net until the wiring is in
    for port in PORTS:
        _, kind, (x, y) = d.terminals[port][0]
        d.label("m3" if kind == "m3" else "m1", port, x, y)
    return d


def tile(drawn):
    # neighbours are mirrored about the shared edges at x = 16 and y = 16, so wells and rails abut
    cell = gdstk.Cell("pixel_tile")
    places = [((0, 0), 0, False, lambda x, y: (x, y)),
              ((2 * PITCH, 0), 3.141592653589793, True, lambda x, y: (2 * PITCH - x, y)),
              ((0, 2 * PITCH), 0, True, lambda x, y: (x, 2 * PITCH - y)),
              ((2 * PITCH, 2 * PITCH), 3.141592653589793, False, lambda x, y: (2 * PITCH - x, 2 * PITCH - y))]
    labelled = set()
    for names, (origin, rotation, reflect, move) in zip(TILE_NAMES, places):
        cell.add(gdstk.Reference(drawn.cell, origin, rotation=rotation, x_reflection=reflect))
        for label in drawn.cell.labels:
            name = names.get(label.text, label.text)
            if name in labelled:
                continue
            labelled.add(name)
            x, y = move(*label.origin)
            cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=label.layer, texttype=label.texttype))
            cell.add(gdstk.rectangle((snap(x) - 0.05, snap(y) - 0.05), (snap(x) + 0.05, snap(y) + 0.05), layer=label.layer, datatype=2))
    return cell


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawn = pixel()
    library = gdstk.Library("molsnap", unit=1e-6, precision=1e-9)
    library.add(drawn.cell)
    library.write_gds(folder / "pixel.gds")
    library = gdstk.Library("molsnap", unit=1e-6, precision=1e-9)
    library.add(tile(drawn), drawn.cell)
    library.write_gds(folder / "pixel_tile.gds")
    return drawn


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
