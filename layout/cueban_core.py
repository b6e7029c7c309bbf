import os
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut, size, space, enclosure below, enclosure above
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
}

NPN = "sky130_fd_pr__rf_npn_05v5_W1p00L1p00"
PITCH = 0.48  # gate pitch of a finger array
FINGER_W = 3.0
HEAD = 1.5  # poly beyond each end of a res_generic_po body


def nm(value):
    return round(value * 1000)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((nm(x0), nm(x1)))
        y0, y1 = sorted((nm(y0), nm(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} box at {x0 / 1000}, {y0 / 1000}")
        for value in (x0, y0, x1, y1):
            if value % 5:
                raise ValueError(f"{layer} box off the 5 nm grid at {value / 1000}")
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=kind))

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=kind))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        # as many square cuts as fit, centred
        span, step, width = nm(size), nm(size + space), [nm(x1 - x0), nm(y1 - y0)]
        counts = [(length + step - span) // step for length in width]
        if min(counts) < 1:
            raise ValueError(f"no {layer} fits in {x0}, {y0}, {x1}, {y1}")
        starts = []
        for low, length, count in zip((nm(x0), nm(y0)), width, counts):
            used = count * step - (step - span)
            starts.append(low + (length - used) // 10 * 5)
        for i in range(counts[0]):
            for j in range(counts[1]):
                x, y = starts[0] + i * step, starts[1] + j * step
                self.box(layer, x / 1000, y / 1000, (x + span) / 1000, (y + span) / 1000)

    def stack(self, x0, y0, x1, y1, low, high):
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for layer in levels:
            self.box(layer, x0, y0, x1, y1)
        for layer in levels[:-1]:
            cut, size, space, below, above = CUTS[layer]
            margin = max(below, above)
            self.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)

    def wire(self, layer, points, width):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    # DEVICES
    def island(self, x0, y0, fingers, tops, bottoms, width=FINGER_W, implant="nsdm"):
        columns = [x0 + 0.145 + i * PITCH for i in range(fingers + 1)]
        gates = [x + PITCH / 2 for x in columns[:-1]]
        right = columns[-1] + 0.145
        self.box("diff", x0, y0, right, y0 + width)
        self.box(implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
        for x, top, bottom in zip(gates, tops, bottoms):
            self.box("poly", x - 0.075, y0 - bottom, x + 0.075, y0 + width + top)
        for x in columns:
            self.cuts("licon", x - 0.085, y0 + 0.08, x + 0.085, y0 + width - 0.08, 0.17, 0.17)
            self.box("li", x - 0.085, y0, x + 0.085, y0 + width)
        return columns, gates

    def strap(self, x, y0, y1, width=0.23, mcon=(None, None)):
        self.box("met1", x - width / 2, y0, x + width / 2, y1)
        low, high = mcon
        self.cuts("mcon", x - 0.085, low if low is not None else y0 + 0.06, x + 0.085,
                  high if high is not None else y1 - 0.06, 0.17, 0.19)

    def poly_contact(self, x0, y0, x1, y1):
        self.box("poly", x0, y0, x1, y1)
        self.cuts("licon", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08, 0.17, 0.17)
        self.box("npc", x0 - 0.02, y0 - 0.02, x1 + 0.02, y1 + 0.02)
        self.box("li", x0, y0, x1, y1)

    def gate_bar(self, gates, y0, y1, li):
        self.box("poly", gates[0] - 0.165, y0, gates[-1] + 0.165, y1)
        for x in gates:
            self.cuts("licon", x - 0.085, li[0] + 0.04, x + 0.085, li[1] - 0.04, 0.17, 0.17)
        self.box("npc", gates[0] - 0.185, li[0] - 0.06, gates[-1] + 0.185, li[1] + 0.06)
        self.box("li", gates[0] - 0.165, li[0], gates[-1] + 0.165, li[1])

    def frame(self, layer, x0, y0, x1, y1, width):
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x1 - width, y0, x1, y1)

    def ring(self, x0, y0, x1, y1, kind, width=0.41, metal_sides=()):
        implant = "psdm" if kind == "ptap" else "nsdm"
        sides = {
            "bottom": (x0, y0, x1, y0 + width), "top": (x0, y1 - width, x1, y1),
            "left": (x0, y0, x0 + width, y1), "right": (x1 - width, y0, x1, y1),
        }
        for name, (a, b, c, d) in sides.items():
            self.box("tap", a, b, c, d)
            self.box("li", a, b, c, d)
            self.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        for name, (a, b, c, d) in sides.items():
            if name in ("bottom", "top"):
                self.cuts("licon", a + 0.5, b + 0.12, c - 0.5, d - 0.12, 0.17, 0.17)
            else:
                self.cuts("licon", a + 0.12, b + 0.5, c - 0.12, d - 0.5, 0.17, 0.17)
            if name in metal_sides:
                self.box("met1", a, b, c, d)
                if name in ("bottom", "top"):
                    self.cuts("mcon", a + 0.5, b + 0.06, c - 0.5, d - 0.06, 0.17, 0.19)
                else:
                    self.cuts("mcon", a + 0.06, b + 0.5, c - 0.06, d - 0.5, 0.17, 0.19)


# INPUT PAIR AND CASCODES
def input_array(d, X, y0):
    w = FINGER_W
    island = 18 * PITCH + 0.29
    replica_x = X + island + 0.27
    right_x = replica_x + 6 * PITCH + 0.29 + 0.27
    bottom, top = 0.62, 0.13
    feet = [1.21] + [0.2] * 16 + [1.21]
    left, left_gates = d.island(X, y0, 18, [top] + [0.2] * 16 + [top], feet)
    right, right_gates = d.island(right_x, y0, 18, [top] + [0.2] * 16 + [top], feet)
    replica, replica_gates = d.island(replica_x, y0, 6, [bottom] + [top] * 4 + [bottom], [top] * 6)
    end = right[-1] + 0.145
    d.box("nsdm", X - 0.125, y0 - 0.125, end + 0.125, y0 + w + 0.125)

    # dummy gates
    # M1's dummies reach below its lower gate bar and tie to the outer source column only, so their
    # contacts keep poly and npc spacing to the bar.
    for columns, gates in ((left, left_gates), (right, right_gates)):
        for index, outer in ((0, 0), (17, 18)):
            g, x = gates[index], columns[outer]
            d.poly_contact(g - 0.165, y0 - 1.21, g + 0.165, y0 - 0.88)
            d.box("li", min(x - 0.085, g - 0.165), y0 - 1.21, max(x + 0.085, g + 0.165), y0 - 0.88)
            d.box("li", x - 0.085, y0 - 1.21, x + 0.085, y0)
    for index in (0, 5):
        g = replica_gates[index]
        d.poly_contact(g - 0.165, y0 + w + 0.29, g + 0.165, y0 + w + 0.62)
        d.box("li", replica[index] - 0.085, y0 + w, replica[index + 1] + 0.085, y0 + w + 0.62)

    # M1 gate at both ends, replica gate below
    # The gate bars and their straps stay at minimum height, because every fF on G moves the input match.
    for gates in (left_gates[1:17], right_gates[1:17]):
        d.gate_bar(gates, y0 + w + 0.2, y0 + w + 0.53, (y0 + w + 0.2, y0 + w + 0.53))
        d.cuts("mcon", gates[0] - 0.1, y0 + w + 0.28, gates[-1] + 0.1, y0 + w + 0.45, 0.17, 0.19)
    d.box("met1", X - 7.6, y0 + w + 0.22, X - 0.5, y0 + w + 1.25)
    d.box("met1", X - 0.5, y0 + w + 0.22, end, y0 + w + 0.51)
    d.gate_bar(replica_gates[1:5], y0 - 0.62, y0 - 0.13, (y0 - 0.62, y0 - 0.2))

    # lower gate bar
    # The source straps cross this bar, so its li is cut into islands between them. The islands are
    # taller than the poly to enclose each licon by 0.08 um above and below.
    for gates in (left_gates[1:17], right_gates[1:17]):
        d.box("poly", gates[0] - 0.165, y0 - 0.47, gates[-1] + 0.165, y0 - 0.2)
        for x in gates:
            d.cuts("licon", x - 0.085, y0 - 0.43, x + 0.085, y0 - 0.24, 0.17, 0.17)
        d.box("npc", gates[0] - 0.185, y0 - 0.53, gates[-1] + 0.185, y0 - 0.14)
        for first, second in zip(gates[0::2], gates[1::2]):
            d.box("li", first - 0.085, y0 - 0.5, second + 0.085, y0 - 0.17)

    # The lower bar reaches met1 in pads under the drain columns, and a met2 bar joins the pads to the
    # upper strap at the left end only. A join at the right end adds capacitance on G and carries
    # almost no current, because both bars sit at nearly the same potential there.
    for columns in (left, right):
        for x in columns[2:17:2]:
            d.box("met1", x - 0.16, y0 - 0.47, x + 0.16, y0 - 0.2)
            d.cuts("mcon", x - 0.085, y0 - 0.42, x + 0.085, y0 - 0.25, 0.17, 0.19)
            d.cuts("via1", x - 0.075, y0 - 0.41, x + 0.075, y0 - 0.26, 0.15, 0.17)
    d.box("met2", X - 0.57, y0 - 0.47, right[16] + 0.16, y0 - 0.2)
    d.stack(X - 0.57, y0 - 0.47, X - 0.25, y0 + w + 0.51, "met1", "met2")

    # drains up from each column's upper part, sources down from its lower part
    for columns in (left, right):
        for i, x in enumerate(columns):
            if i % 2 == 0 and 0 < i < 18:
                d.strap(x, y0 + w - 1.4, y0 + w, width=0.26)
                d.cuts("via1", x - 0.075, y0 + w - 1.3, x + 0.075, y0 + w - 0.1, 0.15, 0.17)
                d.box("met2", x - 0.15, y0 + w - 1.4, x + 0.15, y0 + w + 1.5)
            else:
                d.strap(x, y0 - 0.9, y0 + 1.4, mcon=(y0 + 0.06, y0 + 1.34))
    d.box("met1", X - 9.0, y0 - 2.6, left[-1] + 0.115, y0 - 0.9)
    d.box("met1", right[0] - 0.115, y0 - 2.6, end, y0 - 0.9)
    d.box("met2", X, y0 - 2.6, end, y0 - 0.9)
    d.cuts("via1", X + 0.1, y0 - 2.5, left[-1], y0 - 1.0, 0.15, 0.17)
    d.cuts("via1", right[0], y0 - 2.5, end - 0.1, y0 - 1.0, 0.15, 0.17)
    d.box("met2", X, y0 + w + 1.5, end, y0 + w + 3.0)

    # replica sources, drains and gate
    for i, x in enumerate(replica):
        if i in (2, 4):
            d.strap(x, y0 - 3.4, y0 + w, mcon=(y0 + 0.06, y0 + w - 0.06))
            d.box("met1", x - 0.15, y0 - 3.4, x + 0.15, y0 - 3.0)
            d.cuts("via1", x - 0.075, y0 - 3.275, x + 0.075, y0 - 3.125, 0.15, 0.17)
        else:
            d.strap(x, y0 - 4.1, y0 + w, mcon=(y0 + 0.06, y0 + w - 0.06))
    d.box("met2", X - 5.2, y0 - 3.4, replica[4] + 0.2, y0 - 3.0)
    d.box("met1", X - 3.94, y0 - 4.1, replica[6] + 0.115, y0 - 3.7)
    tail = replica[3]
    d.box("li", tail - 0.085, y0 - 4.75, tail + 0.085, y0 - 0.2)
    d.box("li", tail - 0.2, y0 - 4.75, tail + 0.2, y0 - 4.35)
    d.cuts("mcon", tail - 0.2, y0 - 4.75, tail + 0.2, y0 - 4.35, 0.17, 0.19)
    d.box("met1", tail - 0.25, y0 - 4.8, tail + 0.25, y0 - 4.3)
    d.cuts("via1", tail - 0.165, y0 - 4.715, tail + 0.165, y0 - 4.385, 0.15, 0.17)
    d.box("met2", X - 6.2, y0 - 4.8, tail + 0.25, y0 - 4.3)
    return end


def wells(d, X, y0, end):
    top = y0 + FINGER_W
    d.ring(X - 1.2, y0 - 5.6, end + 1.2, top + 1.6, "ptap", metal_sides=("bottom",))
    d.frame("nwell", X - 3.03, y0 - 7.43, end + 3.03, top + 3.43, 1.43)
    d.box("dnwell", X - 2.63, y0 - 7.03, end + 2.63, top + 3.03)
    d.ring(X - 2.52, y0 - 6.92, end + 2.52, top + 2.92, "ntap", metal_sides=("bottom", "top"))
    d.ring(X - 3.94, y0 - 8.34, end + 3.94, top + 4.34, "ptap", metal_sides=("bottom", "top"))
    d.cuts("mcon", X - 3.94, y0 - 4.1, X - 3.53, y0 - 3.7, 0.17, 0.19)


def cascodes(d, X, y0, y2):
    w = FINGER_W
    main, gates = d.island(X + 2.96, y2, 32, [0.2] * 32, [0.13] * 32)
    rc, rc_gates = d.island(X - 1.5, y2, 4, [0.2] * 4, [0.13] * 4)
    for g in (gates, rc_gates):
        d.gate_bar(g, y2 + w + 0.2, y2 + w + 0.65, (y2 + w + 0.25, y2 + w + 0.65))
        d.cuts("mcon", g[0] - 0.1, y2 + w + 0.28, g[-1] + 0.1, y2 + w + 0.62, 0.17, 0.19)
    end = main[-1] + 0.145
    d.box("met1", X - 1.5, y2 + w + 0.25, end + 6.0, y2 + w + 1.25)

    # M2's drain and source straps must never run side by side. Their coupling is positive feedback
    # round the common-gate stage and gave the extracted core a negative output resistance.
    for i, x in enumerate(main):
        if i % 2:
            d.strap(x, y2 + w - 0.9, y2 + w, width=0.26)
            d.cuts("via1", x - 0.075, y2 + w - 0.8, x + 0.075, y2 + w - 0.1, 0.15, 0.17)
            d.box("met2", x - 0.15, y2 + w - 0.9, x + 0.15, y2 + w + 1.5)
        else:
            d.strap(x, y2 - 0.9, y2 + 0.9, width=0.26, mcon=(y2 + 0.06, y2 + 0.84))
            d.cuts("via1", x - 0.075, y2 - 0.85, x + 0.075, y2 - 0.4, 0.15, 0.17)
    d.box("met2", X + 2.5, y0 + w + 1.5, end, y2 - 0.3)
    d.box("met2", main[0] - 0.15, y2 + w + 1.5, end + 6.0, y2 + w + 3.0)

    for i, x in enumerate(rc):
        if i % 2:
            d.strap(x, y2, y2 + w, width=0.26)
            d.cuts("via1", x - 0.075, y2 + 0.1, x + 0.075, y2 + w - 0.1, 0.15, 0.17)
            d.box("met2", x - 0.15, y2, x + 0.15, y2 + w + 2.0)
        else:
            d.strap(x, y2 - 1.0, y2 + w, mcon=(y2 + 0.06, y2 + w - 0.06))
    d.box("met1", X - 5.2, y2 - 1.0, rc[-1] + 0.115, y2 - 0.6)
    d.cuts("via1", X - 5.2, y2 - 1.0, X - 4.8, y2 - 0.6, 0.15, 0.17)
    d.box("met2", X - 5.2, y0 - 3.4, X - 4.8, y2 - 0.6)
    d.box("met2", X - 6.2, y2 + w + 1.5, rc[-1] + 0.15, y2 + w + 2.0)
    d.box("met2", X - 6.2, y0 - 4.8, X - 5.8, y2 + w + 2.0)


# PASSIVES
def mim_bank(d, x, y, side, columns, rows, gap=1.5):
    step = side + gap
    d.box("met3", x - 0.2, y - 0.2, x + columns * step - gap + 0.2, y + rows * step - gap + 0.2)
    for i in range(columns):
        for j in range(rows):
            left, bottom = x + i * step, y + j * step
            d.box("capm", left, bottom, left + side, bottom + side)
            d.box("met4", left + 0.195, bottom + 0.195, left + side - 0.195, bottom + side - 0.195)
            d.cuts("via3", left + 0.3, bottom + 0.3, left + side - 0.3, bottom + side - 0.3, 0.2, 0.6)
            if i:
                d.box("met4", left - gap - 0.5, bottom + side / 2 - 1.5, left + 0.5, bottom + side / 2 + 1.5)
            if j:
                d.box("met4", left + side / 2 - 1.5, bottom - gap - 0.5, left + side / 2 + 1.5, bottom + 0.5)


def resistors(d, x, y, count, length, pitch):
    """Segments joined in li at alternate ends; returns the first free head, the joints and the last free head.

    Magic extracts l as the length of the resistor marker, so the marker is drawn at the schematic's l."""

    def put(layer, u0, v0, u1, v1):
        d.box(layer, x + u0, y + v0, x + u1, y + v1)

    last = (count - 1) * pitch
    put("rpm", -0.635, -2.28, last + 0.635, length + 2.28)
    put("psdm", -0.285, -2.19, last + 0.285, length + 2.19)
    put("npc", -0.27, -2.175, last + 0.27, length + 2.175)
    for i in range(count):
        u = i * pitch
        put("poly", u - 0.175, -2.08, u + 0.175, length + 2.08)
        put("polyres", u - 0.175, 0, u + 0.175, length)
        for low, high in ((-2.08, 0.08), (length - 0.08, length + 2.08)):
            put("licon", u - 0.095, low + 0.08, u + 0.095, high - 0.08)
            put("li", u - 0.175, low, u + 0.175, high)
    top, bottom = length + 1.04, -1.04
    points = [(x, y + bottom)]
    for i in range(count - 1):
        low, high = (length - 0.08, length + 2.08) if i % 2 == 0 else (-2.08, 0.08)
        put("li", i * pitch - 0.175, low, (i + 1) * pitch + 0.175, high)
        points.append((x + (i + 0.5) * pitch, y + (top if i % 2 == 0 else bottom)))
    points.append((x + last, y + (bottom if count % 2 == 0 else top)))
    return points


def poly_resistor(d, x, y, width, length):
    """res_generic_po with its current along y and four rows of contacts in each head; returns the heads."""
    d.box("poly", x, y - HEAD, x + width, y + length + HEAD)
    d.box("polyres", x, y, x + width, y + length)
    heads = []
    for low, high in ((y - HEAD, y - 0.12), (y + length + 0.12, y + length + HEAD)):
        d.box("npc", x - 0.1, low - 0.1, x + width + 0.1, high + 0.02)
        d.cuts("licon", x + 0.08, low + 0.08, x + width - 0.08, high - 0.08, 0.17, 0.17)
        d.box("li", x, low, x + width, high)
        d.cuts("mcon", x + 0.06, low + 0.06, x + width - 0.06, high - 0.06, 0.17, 0.19)
        d.box("met1", x, low, x + width, high)
        d.cuts("via1", x + 0.085, low + 0.085, x + width - 0.085, high - 0.085, 0.15, 0.17)
        d.box("met2", x, low, x + width, high)
        heads.append((x, low, x + width, high))
    return heads


def head_contact(d, point):
    x, y = point
    d.box("met1", x - 0.175, y - 0.9, x + 0.175, y + 0.9)
    d.cuts("mcon", x - 0.125, y - 0.85, x + 0.125, y + 0.85, 0.17, 0.19)


# CLAMPS
def fet(d, x, y, width, kind, pad):
    """One finger with a tap beside its source, joined in li."""
    diff_implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    top, bottom = (0.62, 0.13) if pad == "top" else (0.13, 0.62)
    (source, drain), (gate,) = d.island(x, y, 1, [top], [bottom], width=width, implant=diff_implant)
    d.box("tap", x - 0.68, y, x - 0.27, y + max(width, 0.42))
    d.box(tap_implant, x - 0.805, y - 0.125, x - 0.145, y + max(width, 0.42) + 0.125)
    d.cuts("licon", x - 0.68 + 0.12, y + 0.06, x - 0.27 - 0.12, y + max(width, 0.42) - 0.06, 0.17, 0.17)
    d.box("li", x - 0.68, y, source + 0.085, y + max(width, 0.42))
    d.strap(drain, y, y + width)
    low = y + width + 0.29 if pad == "top" else y - 0.62
    d.poly_contact(gate - 0.165, low, gate + 0.165, low + 0.33)
    d.box("met1", gate - 0.165, low, gate + 0.165, low + 0.33)
    d.cuts("mcon", gate - 0.165, low, gate + 0.165, low + 0.33, 0.17, 0.19)
    return {"tap": x - 0.475, "drain": drain, "gate": (gate, low + 0.165)}


def via1_at(d, x, y):
    d.box("met1", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    d.box("met2", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    d.cuts("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075, 0.15, 0.17)


def clamps(d, x0, yn):
    yp = yn + 4.5
    pins = {}
    for name, dx, width, kind, pad, y in (
        ("ng", 0, 0.42, "n", "bottom", yn), ("cg", 3, 2.0, "n", "top", yn),
        ("nw", 7, 0.42, "n", "bottom", yn), ("cw", 10, 1.0, "n", "top", yn),
        ("pg", 0, 0.42, "p", "top", yp), ("pw", 7, 0.42, "p", "top", yp),
    ):
        pins[name] = fet(d, x0 + dx, y, width, kind, pad)
    d.box("nwell", x0 - 1.2, yp - 0.8, x0 + 8.2, yp + 2.5)

    # supply rails with a stub to each tap
    d.box("met1", x0 - 1.0, yn - 1.4, x0 + 11.0, yn - 1.0)
    d.box("met1", x0 - 1.0, yp + 1.6, x0 + 8.0, yp + 2.0)
    for name in ("ng", "cg", "nw", "cw"):
        t = pins[name]["tap"]
        d.box("met1", t - 0.14, yn - 1.2, t + 0.14, yn + 0.42)
        d.cuts("mcon", t - 0.085, yn + 0.06, t + 0.085, yn + 0.36, 0.17, 0.19)
    for name in ("pg", "pw"):
        t = pins[name]["tap"]
        d.box("met1", t - 0.14, yp, t + 0.14, yp + 1.8)
        d.cuts("mcon", t - 0.085, yp + 0.06, t + 0.085, yp + 0.36, 0.17, 0.19)

    # inverter outputs to the clamp gates
    for n, clamp in (("ng", "cg"), ("nw", "cw")):
        x = pins[n]["drain"]
        d.box("met1", x - 0.15, yn, x + 0.15, yp + 0.42)
        via1_at(d, x, yn + 1.2)
        gx, gy = pins[clamp]["gate"]
        via1_at(d, gx, gy)
        d.wire("met2", [(x, yn + 1.2), (gx, yn + 1.2), (gx, gy)], 0.33)

    # BIAS_EN to the four inverter gates
    left = x0 - 1.5
    for name in ("ng", "nw", "pg", "pw"):
        via1_at(d, *pins[name]["gate"])
    low, high = pins["ng"]["gate"][1], pins["pg"]["gate"][1]
    d.wire("met2", [(pins["nw"]["gate"][0], low), (left, low), (left, high), (pins["pw"]["gate"][0], high)], 0.33)
    return {"bias_en": (left, (low + high) / 2), "vss": (x0 + 7.3, yn - 1.2), "vdd": (x0 + 5.0, yp + 1.8),
            "igb": pins["cg"]["drain"], "vwell": pins["cw"]["drain"], "yn": yn}


# WHOLE CELL
def npn_cell():
    path = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"))
    return gdstk.read_rawcells(str(path))[NPN]


def npn(d, cell, x, y):
    """The kit's cell, placed as it is, with its collector ring joined to its base ring."""
    d.cell.add(gdstk.Reference(cell, (x, y)))
    d.box("met1", x + 0.9, y + 4.0, x + 2.7, y + 4.6)
    d.cuts("via1", x + 3.9, y + 3.9, x + 4.72, y + 4.72, 0.15, 0.17)
    d.box("met2", x + 3.805, y + 3.805, x + 4.815, y + 4.815)
    return (x + 4.31, y + 4.31), (x + 4.31, y + 7.97)


def build(cell):
    d = Drawing("cueban_core")
    X, y0 = 66.0, 62.0
    w = FINGER_W
    y2 = y0 + w + 6.0
    end = input_array(d, X, y0)
    wells(d, X, y0, end)
    cascodes(d, X, y0, y2)

    # CAPACITORS
    mim_bank(d, 2.5, 2.5, 22.5, 2, 1)
    mim_bank(d, 2.5, 54.0, 19.5, 2, 2)
    mim_bank(d, X - 16.7, y0 - 1.5, 7.0, 1, 1)
    mim_bank(d, 70.0, 79.5, 14.5, 1, 1)
    mim_bank(d, 86.2, 79.5, 17.0, 1, 1)

    # Cex bottom plate to S, top plate to G
    d.box("met3", X - 9.6, y0 - 2.6, X - 8.0, y0 - 0.9)
    d.stack(X - 9.0, y0 - 2.6, X - 8.0, y0 - 0.9, "met1", "met3")
    d.stack(X - 7.6, y0 + w + 0.25, X - 6.6, y0 + w + 1.25, "met1", "met4")
    d.box("met4", X - 10.1, y0 + w + 0.25, X - 6.6, y0 + w + 1.25)

    # Cout bottom plate to D
    d.box("met3", 71.0, y2 + w + 1.5, 83.0, 79.5)
    d.cuts("via2", 71.1, y2 + w + 1.6, 82.9, y2 + w + 2.9, 0.2, 0.2)

    # OUTPUT RESISTOR
    # Its upper head sits on the end of the D bar. The lower head has its own met4 strap to the trunk,
    # apart from M2's gate feed, so that the resistor's RF current stays out of M2's gate.
    shunt_x, drain_y = 92.0, y2 + w + 2.25
    shunt = resistors(d, shunt_x, drain_y - 1.04 - 1.5, 1, 1.5, 1.0)
    for point in shunt:
        head_contact(d, point)
    via1_at(d, shunt_x, drain_y)
    d.box("met2", 90.0, drain_y - 0.25, shunt_x + 0.165, drain_y + 0.25)
    x, y = shunt[0]
    d.box("met1", x - 0.175, y - 0.225, x + 2.0, y + 0.225)
    d.stack(x + 1.0, y - 0.5, x + 2.0, y + 0.5, "met1", "met4")
    d.box("met4", x + 1.0, 50.8, x + 2.0, y + 0.5)

    # SUPPLY TRUNKS
    # VSS on met3 from Cdec's bottom plate, VDD on met4
    d.box("met3", 2.3, 49.2, 101.0, 50.2)
    d.box("met3", 49.2, 2.3, 101.0, 3.5)
    d.box("met3", 48.0, 24.0, 49.2, 50.2)
    d.box("met4", 2.3, 50.8, 101.0, 51.8)

    # DECOUPLING
    # Cdec's top plates reach VDD through the damping resistor above them.
    bottom, top = poly_resistor(d, 5.0, 31.0, 16.0, 9.94)
    for low, high, reach in ((bottom[1], bottom[3], 20.0), (top[1], top[3], 51.8)):
        d.stack(11.0, low + 0.1, 15.0, high - 0.1, "met2", "met4")
        d.box("met4", 11.0, min(low, reach), 15.0, max(high, reach))
    d.box("met3", 70.0, 50.0, 72.0, 54.07)
    d.stack(70.0, 53.66, 72.0, 54.07, "met1", "met3")
    d.stack(79.5, 50.8, 80.5, 51.8, "met2", "met4")
    d.box("met2", 79.8, 50.8, 80.2, y0 - 6.51)
    d.cuts("via1", 79.8, y0 - 6.92, 80.2, y0 - 6.51, 0.15, 0.17)

    # CASCODE GATE
    # M2's gate strap drops through a stack at its right end and rises on met4 to Ccas's top plate,
    # right of Cout. The stack stays 1.6 um below the D bar. Rcas feeds the plate from the met4 strap
    # of Rsh's lower head, which is VDD.
    d.box("met1", 87.0, y2 - 0.7, 91.2, y2 + w + 1.25)
    d.stack(87.0, y2 - 0.7, 91.2, y2 + w - 0.1, "met1", "met4")
    d.box("met4", 89.0, y2 + w - 0.1, 91.2, 80.0)
    feed = resistors(d, 96.5, 66.0, 1, 1.5, 1.0)
    for point in feed:
        head_contact(d, point)
        x, y = point
        d.stack(x - 0.5, y - 0.5, x + 0.5, y + 0.5, "met1", "met4")
    x, y = feed[0]
    d.box("met4", 93.0, y - 0.5, x + 0.5, y + 0.5)
    x, y = feed[-1]
    d.box("met4", x - 0.5, y - 0.5, x + 0.5, 80.0)

    # Ccas's bottom plate down the right edge to the end of the S bar
    d.box("met3", 101.5, 57.5, 102.5, 79.5)
    d.box("met3", 86.5, 57.5, 102.5, 59.0)
    d.box("met3", 86.5, 57.5, 87.5, y0 - 0.9)
    d.cuts("via2", 86.6, y0 - 2.5, 87.4, y0 - 1.0, 0.2, 0.2)

    # DIVIDER AND RBIG
    divider = resistors(d, 53.5, 6.0, 20, 38.9, 0.83)
    for point in (divider[0], divider[9], divider[-1]):
        head_contact(d, point)
    rbig = resistors(d, X - 9.1, y2 - 0.5, 2, 31.5, 2.0)
    for point in (rbig[0], rbig[-1]):
        head_contact(d, point)

    # BODY-BIAS REPLICAS
    emitters, collectors = zip(*(npn(d, cell, x, 5.0) for x in (74.0, 88.2)))
    for x, y in emitters:
        d.box("met2", x - 0.3, 2.3, x + 0.3, y)
        d.cuts("via2", x - 0.2, 2.4, x + 0.2, 3.4, 0.2, 0.2)
    ibb = divider[0]
    d.box("met1", ibb[0] - 0.175, ibb[1], ibb[0] + 0.175, 15.2)
    d.box("met1", ibb[0] - 0.175, 14.8, collectors[1][0] + 0.2, 15.2)
    for x, y in collectors:
        d.box("met1", x - 0.2, y - 0.29, x + 0.2, 15.2)

    # divider to VSS and VWELL
    x, y = divider[-1]
    d.box("met1", x - 0.175, 2.4, x + 0.175, y)
    d.stack(x - 0.5, 2.4, x + 0.5, 3.4, "met1", "met3")
    x, y = divider[9]
    via1_at(d, x, y)
    d.box("met2", x - 0.165, y, x + 0.165, 48.55)
    via1_at(d, x, 48.55)
    d.box("met1", x - 0.165, 48.3, 90.0, 48.8)
    via1_at(d, X - 0.5, 48.55)
    d.box("met2", X - 0.7, 48.55, X - 0.3, y0 - 5.19)
    d.cuts("via1", X - 0.7, y0 - 5.6, X - 0.3, y0 - 5.19, 0.15, 0.17)

    # CLAMPS
    clamp = clamps(d, 78.0, 30.0)
    yn = clamp["yn"]
    for x, net_y in ((clamp["igb"], 47.65), (clamp["vwell"], 48.55)):
        d.stack(x - 0.2, yn + 0.05, x + 0.2, yn + 0.75, "met1", "met3")
        d.box("met3", x - 0.2, yn + 0.05, x + 0.2, net_y + 0.25)
        d.stack(x - 0.2, net_y - 0.25, x + 0.2, net_y + 0.25, "met1", "met3")
    x, y = clamp["vss"]
    via1_at(d, x, y)
    d.box("met2", x - 0.2, 2.3, x + 0.2, y)
    d.cuts("via2", x - 0.2, 2.4, x + 0.2, 3.4, 0.2, 0.2)
    x, y = clamp["vdd"]
    via1_at(d, x, y)
    d.box("met2", x - 0.2, y, x + 0.2, 51.8)
    d.stack(x - 0.5, 50.8, x + 0.5, 51.8, "met2", "met4")

    # IGB from the replica to Rbig and the gate clamp
    d.box("met2", X - 6.2, 47.4, X - 5.8, y0 - 4.8)
    d.cuts("via1", X - 6.2, 47.45, X - 5.8, 47.85, 0.15, 0.17)
    d.box("met1", X - 6.2, 47.4, clamp["igb"] + 0.2, 47.9)
    x, y = rbig[0]
    via1_at(d, x, y + 0.5)
    d.box("met2", x, y + 0.335, X - 5.8, y + 0.665)

    # G from the strap over the input array to Rbig
    x, y = rbig[-1]
    d.box("met1", x - 0.175, y0 + w + 1.0, x + 0.175, y)

    # PORTS
    for layer, text, x, y in (
        ("met4", "VDD", 60.0, 51.3), ("met3", "VSS", 60.0, 49.7), ("met3", "RFIN", 3.0, 55.0),
        ("met4", "LGA", 12.0, 64.0), ("met1", "G", X - 5.0, y0 + w + 0.75), ("met1", "S", X - 5.0, y0 - 1.75),
        ("met2", "D", 86.0, y2 + w + 2.25), ("met4", "RFOUT", 78.5, 88.0), ("met2", "BIAS_EN", clamp["bias_en"][0], clamp["bias_en"][1]),
        ("met2", "IGB", X - 6.0, 50.0), ("met1", "IBB", 60.0, 15.0), ("met2", "VWELL", X - 0.5, 52.0),
    ):
        d.label(layer, text, x, y)
    return d


def main(target):
    cell = npn_cell()
    d = build(cell)
    library = gdstk.Library("cueban_core")
    library.add(d.cell, cell)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cueban_core.gds")
