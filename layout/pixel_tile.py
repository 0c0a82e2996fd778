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
PDX_TRACK = 8.0
SHIELD_TRACK = 8.41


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
            self.pad(metal, x, y, along, side, 0.145)

    def pad(self, metal, x, y, along, side, end):
        if along == "y":
            self.around(metal, x, y, side, end)
        elif along == "x":
            self.around(metal, x, y, end, side)

    def stack(self, x, y, top, bottom=1, along="y", ends=None):
        """Vias from metal index bottom up to metal index top, with pads long enough for the area rules in between."""
        ends = ends or {}
        for level in range(bottom, top):
            self.via(level, x, y, None, None)
        for index in range(bottom, top + 1):
            metal = METAL_NAMES[index - 1]
            direction = ends.get(metal, along)
            if index in (bottom, top):
                end = 0.215 if metal == "m1" else 0.145
            else:
                end = 0.36
            self.pad(metal, x, y, direction, 0.105 if metal == "m1" else 0.1, end)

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

    def __init__(self, name, width, items, pmos=False, thick=True, narrow=False):
        self.name, self.width, self.items, self.pmos, self.thick = name, width, items, pmos, thick
        self.narrow = narrow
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
                _, length, net, side, *shift = item
                short = length < 0.3 or self.narrow
                reach = 0.30 if length < 0.3 else 0.22
                low, high = bottom - 0.18, top + 0.18
                gc = u + length / 2 + (shift[0] if shift else 0.0)
                if side == "+":
                    cv = top + reach
                    high = cv + 0.15
                    if short:
                        box("poly", gc - 0.15, top + 0.07, gc + 0.15, high)
                        high = top + 0.18 if self.narrow else high
                elif side == "-":
                    cv = bottom - reach
                    low = cv - 0.15
                    if short:
                        box("poly", gc - 0.15, low, gc + 0.15, bottom - 0.07)
                        low = bottom - 0.18 if self.narrow else low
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
    gate = (x0 + 8.7, y0 + 3 * pitch + 0.3 + 0.22)
    contact(drawing, *gate, along="x")
    drawing.terminals.setdefault("vdd", []).append(("xfoot", "g", gate))
    return strips


# full-height Metal3 and Metal5 lines and full-width Metal4 lines of the nets that every pixel shares
COLUMNS = {"cmp_en": 0.30, "cmp_en_n": 0.71, "vrail": 1.12, "srst_n": 9.06, "vddh": 9.47, "sh_n": 11.645,
           "grst_n": 13.285, "vdd": 13.70, "crst_n": 14.115, "arm_n": 14.53, "col": 15.35}
COLUMNS_M5 = {"clr": 0.30, "wr": 0.71, "eval": 1.12}
ROWS = {"rs": 0.9, "clr": 8.82, "wr": 9.23, "eval": 10.60, "srst_n": 11.01, "sh_n": 11.42, "grst_n": 11.83,
        "crst_n": 12.24, "vddh": 12.65, "vdd": 13.06, "cmp_en": 13.47, "arm_n": 13.88, "cmp_en_n": 14.78, "vrail": 15.19}
LABELS = {"pd": ("m3", 8.16, 10.0), "col": ("m3", 15.35, 5.0), "rs": ("m4", 3.0, 0.9), "vss": ("m1", 0.27, 8.0),
          **{net: ("m3", x, 2.0) for net, x in COLUMNS.items() if net != "col"},
          **{net: ("m5", x, 2.0) for net, x in COLUMNS_M5.items()}}


def wiring(d):
    wire = d.wire

    # vss: substrate tie rails on the outer edges, the photodiode's anode and the device sources
    d.box("m1", 0.0, 0.0, 0.55, PITCH)
    d.box("m1", 0.0, 0.0, PITCH, 0.55)
    for k in range(15):
        d.around("cont", 0.9 + k, 0.4, 0.08, 0.08)
        if k < 14:
            d.around("cont", 0.4, 0.9 + k, 0.08, 0.08)
    d.box("m1", 1.37, 1.3, 1.53, 7.63)
    d.box("m1", 1.3, 1.37, 7.63, 1.53)
    for k in range(13):
        d.around("cont", 1.45, 1.45 + 0.5 * k, 0.08, 0.08)
        if k:
            d.around("cont", 1.45 + 0.5 * k, 1.45, 0.08, 0.08)
    for k in range(3):
        wire("m1", [(0.3, 2.5 + 2 * k), (1.45, 2.5 + 2 * k)], 0.3)
        wire("m1", [(2.5 + 2 * k, 0.3), (2.5 + 2 * k, 1.45)], 0.3)
    d.terminals["vss"].append(("rail", "d", (0.27, 8.0)))
    d.terminals["vss"].append(("anode", "d", (1.45, 4.0)))
    wire("m1", [(0.3, 13.45), (1.35, 13.45)])
    wire("m1", [(3.01, 13.45), (3.01, 13.2)])
    d.via(1, 3.01, 13.2, "x", "x")
    d.via(1, 0.4, 13.2, "x", "x")
    wire("m2", [(3.01, 13.2), (0.4, 13.2)])
    wire("m1", [(5.15, 11.96), (5.15, 9.5), (0.3, 9.5)])
    wire("m1", [(9.45, 3.8), (9.0, 3.8), (9.0, 0.3)])
    wire("m1", [(9.45, 3.8), (9.45, 5.6)])
    wire("m1", [(9.45, 3.5), (9.45, 3.15), (10.83, 3.15), (10.83, 3.5)])
    wire("m1", [(11.83, 5.6), (11.83, 7.05), (11.78, 7.05)])
    wire("m1", [(11.83, 6.0), (12.465, 6.0)])
    d.stack(12.465, 6.0, 5)
    wire("m1", [(13.76, 3.45), (13.76, 2.7), (15.6, 2.7), (15.6, 0.3)])
    d.stack(15.76, 2.7, 5)
    wire("m1", [(14.86, 6.2), (14.94, 6.2)])
    d.stack(14.94, 6.2, 5)
    for x, y in ((12.465, 6.0), (14.94, 6.2), (15.76, 2.7)):
        wire("m5", [(x, y), (x, 7.2)])
    wire("m1", [(11.775, 9.09), (11.0, 9.09), (11.0, 10.15), (10.95, 10.15)])
    wire("m1", [(10.45, 9.58), (11.0, 9.58)])
    d.stack(10.95, 10.15, 5, ends={"m4": "x"})

    # supplies
    wire("m1", [(7.29, 15.15), (7.86, 15.15)])
    d.stack(7.29, 15.15, 3)
    wire("m3", [(7.29, 15.15), (7.29, ROWS["vddh"])])
    d.via(3, 7.29, ROWS["vddh"], "y", "x")
    d.stack(9.47, 1.88, 3)
    for y in (15.15, 13.98, 5.34):
        d.stack(13.70, y, 3)
    wire("m1", [(13.70, 5.34), (15.23, 5.34)])
    d.via(1, 13.775, 9.09, "x", "x")
    d.via(2, 13.70, 9.09, "x", "y")
    d.box("m1", 13.67, 8.875, 13.88, 9.305)
    d.box("m2", 13.49, 8.95, 13.95, 9.27)
    d.via(1, 13.6, 7.46, "x", "x")
    d.via(2, 13.70, 7.46, "x", "y")
    d.box("m1", 13.385, 7.355, 13.815, 7.565)
    d.box("m2", 13.45, 7.28, 13.86, 7.64)

    # shared lines and their crossings
    for net, x in COLUMNS.items():
        d.box("m3", x - 0.1, 0.0, x + 0.1, PITCH)
    for net, x in COLUMNS_M5.items():
        d.box("m5", x - 0.1, 0.0, x + 0.1, PITCH)
    for net, y in ROWS.items():
        d.box("m4", 0.0, y - 0.1, PITCH, y + 0.1)
        if net in COLUMNS and net != "rs":
            d.via(3, COLUMNS[net], y, "y", "x")
        if net in COLUMNS_M5:
            d.via(4, COLUMNS_M5[net], y, "x", "y")

    # row gates of the top strips
    wire("m1", [(8.55, 14.78), (9.80, 14.78)])
    for x in (9.06, 11.645, 13.285, 14.115):
        d.stack(x, 14.78, 3)
    d.stack(6.305, 14.78, 4, ends={"m4": "x"})
    d.stack(6.72, ROWS["vrail"], 4, ends={"m4": "x"})
    d.stack(1.765, 13.82, 2)
    wire("m2", [(1.765, 13.82), (COLUMNS["cmp_en_n"], 13.82)])
    d.via(2, COLUMNS["cmp_en_n"], 13.82, "x", "y")

    # arm, clear, write and evaluate
    wire("m1", [(14.2, 7.205), (14.53, 7.205)], 0.26)
    d.stack(14.53, 7.205, 3)
    d.stack(14.175, 3.82, 2)
    wire("m2", [(14.175, 3.82), (15.76, 3.82)])
    d.via(2, 15.76, 3.82, "y", "y")
    wire("m3", [(15.76, 3.82), (15.76, ROWS["clr"])])
    d.via(3, 15.76, ROWS["clr"], "y", "x")
    d.stack(9.88, 8.305, 3, ends={"m1": "x"})
    wire("m1", [(10.0, 8.305), (9.88, 8.305)])
    wire("m3", [(9.88, 8.305), (9.88, ROWS["clr"])])
    d.via(3, 9.88, ROWS["clr"], "y", "x")
    d.stack(12.055, 3.82, 3, ends={"m1": "x"})
    wire("m3", [(12.055, 3.82), (12.055, ROWS["wr"])])
    d.via(3, 12.055, ROWS["wr"], "y", "x")
    wire("m1", [(10.0, 9.325), (9.88, 9.325), (9.88, ROWS["eval"])])
    d.stack(9.88, ROWS["eval"], 4, ends={"m2": "x", "m4": "x"})

    # select and column
    wire("m1", [(10.83, 1.35), (11.75, 1.35)])
    d.stack(11.38, 1.765, 2, ends={"m1": "x"})
    wire("m2", [(11.38, 1.765), (11.38, ROWS["rs"]), (11.0, ROWS["rs"])])
    d.stack(11.0, ROWS["rs"], 4, bottom=2, ends={"m2": "x", "m4": "x"})
    d.stack(15.2, 2.18, 3)

    # flag write node
    wire("m1", [(12.93, 3.45), (12.93, 4.35), (14.59, 4.35), (14.59, 3.45)])

    # storage node: follower gate, flag write and the reset strip, on Metal3
    x = 10.40
    wire("m1", [(10.14, 2.78), (x, 2.78)])
    d.stack(x, 2.78, 3, ends={"m1": "x"})
    wire("m3", [(x, 2.78), (x, 15.15)])
    d.via(2, x, 3.45, "y", "y")
    wire("m2", [(x, 2.78), (x, 3.45), (11.55, 3.45)])
    d.stack(11.55, 3.45, 2)
    wire("m1", [(10.49, 15.15), (x, 15.15)])
    d.stack(x, 15.15, 3)

    # vss shield between cs and the sh_n line, on the latch's vss stack
    wire("m3", [(10.95, 8.6), (10.95, 15.4)])

    # photodiode node
    # pd only crosses the rows and reaches the reset strip over its far side on Metal1, because a Metal4
    # run beside arm_n and cmp_en_n put 2 fF of switching lines on it
    d.stack(8.16, 7.59, 3)
    wire("m3", [(8.16, 7.59), (8.16, 15.7)])
    d.box("m3", 8.51, 7.4, 8.71, PITCH)
    d.via(3, 8.61, SHIELD_TRACK, "y", "x")
    d.stack(8.16, 15.7, 3, ends={"m1": "x", "m2": "x"})
    wire("m1", [(8.16, 15.7), (15.23, 15.7), (15.23, 15.15)])
    wire("m1", [(12.87, 15.15), (12.87, 15.7)])
    d.via(2, 8.16, 12.04, "x", "y")
    wire("m2", [(8.16, 12.04), (2.67, 12.04)])
    d.stack(2.67, 12.04, 2)

    # comparator rail
    wire("m1", [(1.67, 10.83), (2.18, 10.83), (2.18, 14.3), (5.19, 14.3), (5.19, 15.15)])

    # comparator output pdx
    # pdx runs one track below the shared rows with a vss line between, because the clr row beside it
    # coupled 2.7 fF into a node that only a 0.1 uA footer pulls down
    y = PDX_TRACK
    wire("m1", [(5.15, 13.61), (4.0, 13.61), (4.0, 11.22), (3.16, 11.22)])
    d.stack(4.0, 11.22, 2)
    wire("m2", [(4.0, 11.22), (4.0, y)])
    d.stack(4.0, y, 4, bottom=2, ends={"m4": "x"})
    wire("m4", [(4.0, y), (14.94, y)])
    wire("m1", [(11.365, 7.42), (11.235, 7.75)])
    d.stack(11.235, 7.75, 3)
    d.box("m3", 11.135, 7.43, 11.335, y + 0.15)
    d.via(3, 11.235, y, "y", "x")
    wire("m1", [(14.86, 10.005), (14.86, y), (14.94, y)])
    d.stack(14.94, y, 4, ends={"m4": "x"})

    # vss shield between pdx and the rows, tied to the plate
    wire("m4", [(3.64, SHIELD_TRACK), (15.3, SHIELD_TRACK)])
    for x in (7.6, 10.0, 12.6):
        d.via(4, x, SHIELD_TRACK, "x", "y")

    # footer chain
    for x, (y0, y1) in ((15.53, (13.61, 13.06)), (5.15, (13.06, 12.51)), (15.53, (12.51, 11.96))):
        wire("m1", [(x, y0), (x, y1)])

    # sense output out1
    wire("m1", [(15.23, 10.42), (15.23, 11.1), (9.40, 11.1), (9.40, 6.7), (10.95, 6.7), (10.95, 7.05)])
    wire("m1", [(10.0, 8.815), (9.40, 8.815)])
    wire("m1", [(10.64, 6.32), (10.64, 6.7)])

    # clear stack node clrm, on Metal2 around the latch's own node
    for y in (8.05, 9.07):
        d.via(1, 10.45, y, "y", "y")
    d.box("m1", 10.345, 7.76, 10.555, 8.195)
    d.box("m1", 10.32, 8.965, 10.72, 9.175)
    wire("m2", [(10.45, 9.07), (10.45, 4.52), (10.14, 4.52)])
    d.stack(10.14, 4.52, 2, along="x")

    # vss Metal2 between clrm and the cs run to the flag write, on the capacitor's own vss contacts
    for x in (9.45, 10.83):
        d.via(1, x, 3.97, "y", "y")
    wire("m2", [(9.45, 3.97), (11.1, 3.97)])

    # latch
    wire("m1", [(10.45, 8.56), (11.405, 8.56)])
    for x, y in ((11.405, 8.62), (14.145, 8.62), (14.145, 9.81), (11.775, 10.53), (13.775, 10.53)):
        d.via(1, x, y, "x", "x")
    d.via(1, 11.405, 9.81, "y", "x")
    for x, y in ((12.77, 8.64), (12.77, 10.53), (12.4, 9.81)):
        d.via(1, x, y, "y", "x")
    for y in (8.62, 9.81):
        d.box("m1", 14.065, y - 0.105, 14.465, y + 0.105)
    d.box("m1", 11.325, 9.6, 11.535, 10.03)
    for x in (11.775, 13.775):
        d.box("m1", x - 0.105, 10.315, x + 0.105, 10.745)
    wire("m2", [(11.405, 8.64), (14.145, 8.64)])
    wire("m2", [(11.405, 9.81), (14.815, 9.81), (14.815, 14.78)])
    d.via(1, 14.815, 14.78, "y", "y")
    d.box("m1", 14.71, 14.565, 14.92, 14.995)
    wire("m2", [(11.775, 10.53), (13.775, 10.53)])
    wire("m1", [(12.77, 8.64), (12.77, 10.53)])
    wire("m1", [(11.775, 8.15), (13.775, 8.15)])
    wire("m1", [(12.4, 8.15), (12.4, 9.81)])

    # q to the arm device and the flag gate
    d.stack(13.345, 3.82, 2, ends={"m2": "x"})
    wire("m2", [(13.345, 3.82), (13.1, 3.82), (13.1, 8.64)])
    wire("m1", [(13.6, 6.95), (13.1, 6.95)])
    d.via(1, 13.1, 6.95, "x", "y")

    # qb to the rail strip and the rail pull-down
    # qb rises midway between sh_n and grst_n and crosses on Metal2 under the vdd row, because the wr row
    # beside its old Metal4 run kicked this thin-oxide node past its supply
    y = ROWS["vdd"]
    d.via(2, 12.465, 9.81, "x", "y")
    wire("m3", [(12.465, 9.81), (12.465, y)])
    for x in (12.055, 12.875):
        wire("m3", [(x, 9.7), (x, y)])
        d.via(3, x, y, "y", "x")
    d.via(2, 12.465, y, "x", "y")

    # qb passes under pd's riser on Metal1 inside vss, because Metal2 there coupled 0.2 fF into pd
    wire("m2", [(12.465, y), (9.4, y)])
    for x in (9.4, 6.6):
        d.via(1, x, y, "x", "x")
    wire("m1", [(9.4, y), (6.6, y)])
    wire("m2", [(6.6, y), (5.605, y)])
    wire("m2", [(2.4, 12.55), (8.61, 12.55)])
    wire("m3", [(2.4, 12.55), (6.85, 12.55)])
    d.box("m2", 6.96, 12.45, 9.04, 13.5)
    wire("m1", [(6.96, 13.45), (9.04, 13.45)])
    d.via(1, 8.0, 13.45, "x", "x")
    for x in (3.0, 6.6):
        d.via(2, x, 12.55, "x", "x")
    d.via(2, 8.61, 12.55, "x", "y")

    # qb on to the rail gates
    d.via(2, 5.605, y, "x", "y")
    wire("m3", [(2.595, y), (5.605, y)])
    for x, top in ((2.595, 13.82), (5.605, 14.78)):
        wire("m3", [(x, y), (x, top)])
        d.stack(x, top, 3, ends={"m2": "x"} if x < 3 else {})


def storage(d):
    # Cs as the kit's cap_cmim draws it: Vmim array 0.36 inside the MIM, TopMetal1 0.045 beyond it
    low, size = 7.665, 7.47
    d.box("mim", low, low, low + size, low + size)
    d.box("tm1", low - 0.045, low - 0.045, low + size + 0.045, low + size + 0.045)
    for i in range(6):
        for j in range(6):
            x, y = low + 0.375 + 1.26 * i, low + 0.375 + 1.26 * j
            d.box("vmim", x, y, x + 0.42, y + 0.42)

    # vss bottom plate, run to the shared edges
    d.box("m5", low - 0.6, low - 0.6, PITCH, PITCH)
    d.terminals["vss"].append(("plate", "m5", (15.5, 15.5)))

    # cs: TopMetal1 tab down to a Metal5 island below the plate
    x, y = 10.40, 6.4
    d.stack(x, y, 5, bottom=3)
    d.around("m5", x, y, 0.31, 0.31)
    d.around("topvia1", x, y, 0.21, 0.21)
    d.box("tm1", x - 0.82, y - 0.63, x + 0.82, low)
    d.terminals["cs"].append(("plate", "tm1", (x, 9.0)))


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
                         ("g", 2.0, "sh_n", "-", -0.035), ("d", "pd"), ("g", 0.45, "grst_n", "-"), ("d", "vdd"),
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
    Strip("sense", 0.3, [("d", "vdd"), ("g", 4.0, "vss", "-", -1.33), ("u",), ("g", 0.45, "pdx", "-"), ("d", "out1")],
          pmos=True).draw(d, 15.08, 5.19, vertical=True)
    Strip("latchp", 0.15, [("d", "qb"), ("g", 0.5, "q", "+"), ("d", "vdd"), ("g", 1.0, "qb", "+"), ("d", "q")],
          pmos=True, thick=False).draw(d, 13.7, 8.0, vertical=True)
    Strip("arm", 0.6, [("d", "q"), ("g", 0.13, "arm_n", "+"), ("d", "vdd")], pmos=True, thick=False).draw(d, 13.3, 6.8, vertical=True)
    tie(d, 13.7, 5.34, "vdd")

    # latch nmos and clear stack
    Strip("latchn", 0.15, [("d", "qb"), ("g", 0.5, "q", "-"), ("d", "vss"), ("g", 1.0, "qb", "-"), ("d", "q")],
          thick=False).draw(d, 11.7, 8.0, vertical=True)
    Strip("clear", 0.3, [("d", "clrm"), ("g", 0.13, "clr", "-"), ("d", "q"), ("g", 0.13, "out1", "-"), ("d", "clrm"),
                         ("g", 0.13, "eval", "-"), ("d", "vss")], thick=False).draw(d, 10.3, 7.9, vertical=True)

    # thick nmos of the sense and storage
    d.box("tgo", 8.9, 0.9, 12.6, 7.6)
    d.box("tgo", 8.9, 0.9, PITCH, 4.1)
    Strip("sensen", 0.3, [("d", "out1"), ("g", 0.45, "pdx", "+"), ("d", "vss")]).draw(d, 10.8, 6.9)
    Strip("out1c", 1.0, [("d", "vss"), ("g", 2.0, "out1", "+"), ("d", "vss")]).draw(d, 9.3, 5.1)
    # the follower and clrmc gates carry only a contact-wide head beyond their end caps, because their
    # full-width poly ends faced each other 0.19 um apart and put cs onto clrm
    Strip("clrmc", 1.0, [("d", "vss"), ("g", 1.0, "clrm", "+"), ("d", "vss")], narrow=True).draw(d, 9.3, 3.3)
    Strip("flag", 0.3, [("d", "cs"), ("g", 1.0, "wr", "+", -0.185), ("d", "fw"), ("g", 0.45, "q", "+"), ("d", "vss"),
                        ("g", 0.45, "clr", "+"), ("d", "fw")]).draw(d, 11.4, 3.3)
    Strip("follower", 1.36, [("d", "vddh"), ("g", 1.0, "cs", "+"), ("d", "sf")], narrow=True).draw(d, 9.3, 1.2)
    Strip("select", 3.71, [("d", "sf"), ("g", 0.45, "rs", "-"), ("d", "col")]).draw(d, 11.6, 1.2, vertical=True)

    # substrate ties along the outer edges
    d.box("activ", 0.25, 0.25, 15.75, 0.55)
    d.box("activ", 0.25, 0.25, 0.55, 15.0)
    d.box("psd", 0.22, 0.22, 15.78, 0.58)
    d.box("psd", 0.22, 0.22, 0.58, 15.03)

    wiring(d)
    storage(d)
    for port, (metal, x, y) in LABELS.items():
        d.label(metal, port, x, y)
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
