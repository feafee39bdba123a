# Layout of delay_line on SKY130, drawn flat with klayout.db
import math
import os
import sys

import klayout.db as db

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}
TEXTS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# Cut size, cut space and metal enclosure between neighbouring routing layers
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "m1": ("via", 0.15, 0.17, 0.085),
    "m2": ("via2", 0.20, 0.20, 0.085),
    "m3": ("via3", 0.20, 0.20, 0.09),
    "m4": ("via4", 0.80, 0.80, 0.31),
}

# Sheet resistance (ohm/sq) and one cut's resistance (ohm), from the kit's Magic extraction tables
SHEET = {"m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
CUT_OHMS = {"m1": 4.5, "m2": 3.41, "m3": 3.41, "m4": 0.38}
VSS_LIMIT_OHMS = 0.3  # between any two tails (design review M3)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("delay_line")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def label(metal, text, x, y, half=0.1):
    pin = layout.layer(*PINS[metal])
    top.shapes(pin).insert(db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))
    top.shapes(layout.layer(*TEXTS[metal])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def cuts(layer, x1, y1, x2, y2, size, space):
    """Centred array of square cuts inside a box; returns the count."""
    pitch = size + space
    nx = int((x2 - x1 + space) / pitch + 1e-6)
    ny = int((y2 - y1 + space) / pitch + 1e-6)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for {layer} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
    x0 = snap((x1 + x2 - (nx * pitch - space)) / 2)
    y0 = snap((y1 + y2 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def stack(x1, y1, x2, y2, low, high):
    """Metal on every level from low to high over one box, with cut arrays between them."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    counts = {}
    for metal in levels:
        rect(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cut, size, space, enclosure = CUTS[metal]
        counts[metal] = cuts(cut, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure, size, space)
    return counts


# Devices

SD = 0.29  # source/drain strip with one licon column


def mos(x, y, w, l, nets, kind, top_ext=0.13, bottom_ext=0.13, strip_ext=0.25):
    """One diffusion row of fingers, nets naming the strips from left to right.

    Every strip gets licon, li, mcon and a metal 1 strip strip_ext beyond the diffusion.
    Returns the strips' centres and the gates' left edges."""
    count = len(nets)
    width = count * SD + (count - 1) * l
    rect("diff", x, y, x + width, y + w)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(implant, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    centres, gates = [], []
    for i in range(count):
        left = x + i * (SD + l)
        centre = left + SD / 2
        centres.append(centre)
        lic = cuts("licon", centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06, 0.17, 0.17)
        rows = lic
        low = y + (w - (rows * 0.34 - 0.17)) / 2
        li_low, li_high = low - 0.08, low + rows * 0.34 - 0.17 + 0.08
        li_low, li_high = min(li_low, y), max(li_high, y + w)
        rect("li", centre - 0.085, li_low, centre + 0.085, li_high)
        cuts("mcon", centre - 0.085, li_low, centre + 0.085, li_high, 0.17, 0.19)
        rect("m1", centre - 0.13, y - strip_ext, centre + 0.13, y + w + strip_ext)
        if i < count - 1:
            gate = left + SD
            gates.append(gate)
            rect("poly", gate, y - bottom_ext, gate + l, y + w + top_ext)
    return centres, gates


BAR_GAP = 0.36  # diffusion edge to gate bar, clear of the other bar's gate ends


def bar(x1, x2, y_low):
    """Poly gate bar 0.33 high with licon, li, mcon and metal 1 along it; returns metal 1's box."""
    if x2 - x1 < 0.37:
        x1, x2 = (x1 + x2) / 2 - 0.185, (x1 + x2) / 2 + 0.185
    rect("poly", x1, y_low, x2, y_low + 0.33)
    cuts("licon", x1 + 0.08, y_low + 0.08, x2 - 0.08, y_low + 0.25, 0.17, 0.17)
    rect("li", x1, y_low + 0.08, x2, y_low + 0.25)
    rect("npc", x1 - 0.02, y_low - 0.02, x2 + 0.02, y_low + 0.35)
    cuts("mcon", x1 + 0.06, y_low + 0.08, x2 - 0.06, y_low + 0.25, 0.17, 0.19)
    return rect("m1", x1, y_low + 0.05, x2, y_low + 0.28)


def gate_link(gate, l, y_from, y_to):
    rect("poly", gate, y_from, gate + l, y_to)


def fet(x, y, w, l, nets, kind, gates_top, gates_bottom, top_bar=None, dummies=(), strip_ext=0.25):
    """A finger row with bars: gates_top and gates_bottom list gate indices joined above and below.

    A dummy gate gets its own head below the row, tied in li to the outer strip beside it, so
    that it is shorted like its strips."""
    centres, gates = mos(x, y, w, l, nets, kind, strip_ext=strip_ext)
    y_head = y - BAR_GAP - 0.33
    for i in dummies:
        middle = gates[i] + l / 2
        strip = centres[i] if i == 0 else centres[i + 1]
        gate_link(gates[i], l, y_head, y)
        rect("poly", middle - 0.185, y_head, middle + 0.185, y_head + 0.33)
        rect("licon", middle - 0.085, y_head + 0.08, middle + 0.085, y_head + 0.25)
        rect("npc", middle - 0.205, y_head - 0.02, middle + 0.205, y_head + 0.35)
        rect("li", min(strip - 0.085, middle - 0.185), y_head + 0.08, max(strip + 0.085, middle + 0.185), y_head + 0.25)
        rect("li", strip - 0.085, y_head + 0.08, strip + 0.085, y + 0.1)
    bars = {}
    for side, chosen in (("top", gates_top), ("bottom", gates_bottom)):
        if not chosen:
            continue
        first, last = gates[min(chosen)], gates[max(chosen)] + l
        y_low = y - BAR_GAP - 0.33
        if side == "top":
            y_low = top_bar if top_bar is not None else y + w + BAR_GAP
        for i in chosen:
            if side == "top":
                gate_link(gates[i], l, y + w, y_low + 0.33)
            else:
                gate_link(gates[i], l, y_low, y)
        bars[side] = bar(first, last, y_low)
    # the other gates keep the plain end cap
    for i, gate in enumerate(gates):
        if i not in gates_top:
            gate_link(gate, l, y + w, y + w + 0.13)
        if i not in gates_bottom and i not in dummies:
            gate_link(gate, l, y - 0.13, y)
    return centres, gates, bars


def via1(x, y):
    """A single via 1 with its metal 1 and metal 2 pads, centred at x, y."""
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    rect("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def mim(x, y, w, l):
    """MIM capacitor with its capm corner at x, y; the top plate is metal 4 over capm."""
    rect("capm", x, y, x + w, y + l)
    rect("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    rect("m4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    cuts("via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 0.2)
    return (x, y, x + w, y + l)


def res_strip(x, y, w, l):
    """Straight res_high_po body of width w and length l along y; x is the body's centre line.

    Returns the metal 1 boxes of its bottom and top heads."""
    half = w / 2
    rpm_half = max(half + 0.2, 0.635)
    rect("poly", x - half, y - 2.08, x + half, y + l + 2.08)
    rect("polyres", x - half, y, x + half, y + l)
    rect("rpm", x - rpm_half, y - 2.28, x + rpm_half, y + l + 2.28)
    rect("psdm", x - rpm_half, y - 2.28, x + rpm_half, y + l + 2.28)
    rect("npc", x - half - 0.095, y - 2.175, x + half + 0.095, y + l + 2.175)
    heads = []
    for low in (y - 2.0, y + l):
        slots = max(1, int((w - 0.19 + 0.52) / 0.71 + 1e-6)) if w > 0.5 else 1
        span = slots * 0.71 - 0.52
        start = x - span / 2
        for i in range(slots):
            rect("licon", start + i * 0.71, low, start + i * 0.71 + 0.19, low + 2.0)
        rect("li", x - half, low - 0.08, x + half, low + 2.08)
        cuts("mcon", x - half + 0.02, low, x + half - 0.02, low + 2.0, 0.17, 0.19)
        heads.append(rect("m1", x - half + 0.05 if w < 0.5 else x - half + 0.02, low - 0.055,
                          x + half - 0.05 if w < 0.5 else x + half - 0.02, low + 2.055))
    return heads


def ring(x1, y1, x2, y2, kind, bottom=None, width=0.29):
    """Tap ring with licon and li along it; kind n sits in nwell."""
    implant = "nsdm" if kind == "n" else "psdm"
    t = width
    b = bottom or t
    for box in ((x1, y1, x2, y1 + b), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
        rect("tap", *box)
        rect("li", *box)
    for box in ((x1 + t + 0.2, y1, x2 - t - 0.2, y1 + b), (x1 + t + 0.2, y2 - t, x2 - t - 0.2, y2)):
        cuts("licon", box[0], box[1] + 0.06, box[2], box[3] - 0.06, 0.17, 0.17)
    for box in ((x1, y1 + b + 0.2, x1 + t, y2 - t - 0.2), (x2 - t, y1 + b + 0.2, x2, y2 - t - 0.2)):
        cuts("licon", box[0] + 0.06, box[1], box[2] - 0.06, box[3], 0.17, 0.17)
    rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + b + 0.125)
    rect(implant, x1 - 0.125, y2 - t - 0.125, x2 + 0.125, y2 + 0.125)
    rect(implant, x1 - 0.125, y1 - 0.125, x1 + t + 0.125, y2 + 0.125)
    rect(implant, x2 - t - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        rect("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


# Stage column

PITCH = 18.0
tails = []      # each tail's vss source strips: (x, via 1 count)
bus_cuts = {}   # cut counts of the vss bus stack
SPINE = {"gn": 12.0, "gp": 13.4, "outn": 15.6, "outp": 17.4}
SPINE_HALF = 0.2
SHIELDS = {14.7: 23.0, 16.5: 35.3}  # vss lines on metal 3 on each side of the outn spine, the second up to outp's end
BUS = (-1.5, 9.2)  # vss bus, metal 2 to 5, along the whole row
VBN_Y = 0.31       # tail gate bar
BIAS_Y = {"gbias": 24.5, "trimp": 24.92, "trimn": 25.34}
SEG_Y = {"seg1": 44.2, "seg2": 44.7, "seg3": 45.2}
BANK_VSS = (49.8, 50.3)
TAP_Y = {"outn": 28.0, "outp": 35.0}
SPINE_TOP = {"outn": 23.0, "outp": 35.3}  # outn goes on up to its bank as a strap, outp stops at its tap wire
STRAP_X = {"outp": 1.5, "outn": 15.4}  # metal 4 straps over each bank side's top plates
STRAP_WIDTH = 0.6
BANK_TOP = 71.3
LOAD_Y = {"vss": 77.15, "vdd": 79.5}  # where a tap enters the next column's coupling caps


def spine(x0, name, y1, y2):
    x = x0 + SPINE[name]
    rect("m3", x - SPINE_HALF, y1, x + SPINE_HALF, y2)


def to_spine(x0, name, y, layer):
    """Via 1 (from metal 1) and via 2 onto a spine at height y, with pads no taller than a track."""
    x = x0 + SPINE[name]
    if layer == "m1":
        rect("m1", x - SPINE_HALF, y - 0.13, x + SPINE_HALF, y + 0.13)
        rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("m2", x - SPINE_HALF, y - 0.14, x + SPINE_HALF, y + 0.14)
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def strip_via(x, y):
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def track(x1, x2, y):
    rect("m2", x1, y - 0.13, x2, y + 0.13)


def stage(x0, biasp, biasn):
    """One delay_stage in the column starting at x0 (with its coupling network)."""
    # tail, 8 fingers of 8 um, a dummy each end
    x = x0 + 1.2
    nets = ["vss"] + ["vss", "tail"] * 4 + ["vss", "vss"]
    centres, gates, bars = fet(x, 1.0, 8.0, 0.5, nets, "n", [], list(range(1, 9)), dummies=(0, 9))
    sources = []
    for centre, net in zip(centres, nets):
        if net == "vss":
            sources.append((centre, cuts("via", centre - 0.075, 1.1, centre + 0.075, 8.9, 0.15, 0.17)))
        else:
            rect("m1", centre - 0.13, 8.75, centre + 0.13, 9.8)
    tails.append(sources)
    rect("m1", centres[0] - 0.13, 9.5, centres[-1] + 0.13, 9.8)

    # pair, AABBBBAA with a dummy each end, pushed right towards the spines
    y = 11.0
    x_pair = x0 + 2.5
    nets = ["tail", "tail", "outn", "tail", "outp", "tail", "outp", "tail", "outn", "tail", "tail"]
    centres, gates, bars = fet(x_pair, y, 4.0, 0.25, nets, "n", [1, 2, 7, 8], [3, 4, 5, 6], dummies=(0, 9),
                               strip_ext=0.06)
    rows = {"tail": 11.2, "outn": 12.6, "outp": 14.0}
    for centre, net in zip(centres, nets):
        strip_via(centre, rows[net])
    track(centres[0] - 0.13, centres[-1] + 0.13, rows["tail"])
    for name in ("outn", "outp"):
        track(centres[nets.index(name)] - 0.16, x0 + SPINE[name] + SPINE_HALF, rows[name])
        to_spine(x0, name, rows[name], "m2")
    limiter_x = centres[nets.index("outp")] - 0.145
    for centre in (centres[0], centres[-1]):
        via1(centre, 9.65)
        rect("m2", centre - 0.16, 9.52, centre + 0.16, 11.33)
        via1(centre, 11.2)
    for side, name in (("top", "gp"), ("bottom", "gn")):
        box = bars[side]
        rect("m1", box[0], box[1], x0 + SPINE[name] + SPINE_HALF, box[3])
        to_spine(x0, name, (box[1] + box[3]) / 2, "m1")

    # swing limiter, its outp strip over the pair's first outp strip
    y = 16.4
    x = limiter_x
    centres, gates, bars = fet(x, y, 0.42, 4.0, ["outp", "outn"], "n", [0], [])
    # outp drops onto the pair's outp track, so that no outp track runs beside outn's
    strip_via(centres[0], 16.4)
    rect("m2", centres[0] - 0.13, 13.87, centres[0] + 0.13, 16.6)
    strip_via(centres[1], 16.86)
    track(centres[1] - 0.16, x0 + SPINE["outn"] + SPINE_HALF, 16.86)
    to_spine(x0, "outn", 16.86, "m2")
    box = bars["top"]
    rect("m1", x + 2.3 - 0.13, box[1], x + 2.3 + 0.13, 18.9)
    rect("mcon", x + 2.3 - 0.085, 18.615, x + 2.3 + 0.085, 18.785)

    # substrate ring around the nfets, tied down to the vss bus
    ring(x0 + 0.4, -1.1, x0 + 10.2, 18.19, "p", bottom=0.6)
    stack(x0 + 0.8, -1.1, x0 + 9.8, -0.5, "li", "m2")

    # loads: xm3/xm4 AABBBBAA with dummies, xm7/xm8 ABBA
    x = x0 + 1.2
    y = 19.75
    nets = ["vdd", "vdd", "outn", "vdd", "outp", "vdd", "outp", "vdd", "outn", "vdd", "vdd"]
    centres, gates, bars = fet(x, y, 0.75, 0.2, nets, "p", [1, 2, 7, 8], [3, 4, 5, 6],
                               top_bar=20.86, dummies=(0, 9), strip_ext=0.06)
    nets_x = ["outp", "vdd", "outn", "vdd", "outp"]
    centres_x, gates_x, bars_x = fet(x0 + 7.1, y, 0.625, 0.2, nets_x, "p", [0, 3], [1, 2],
                                     top_bar=20.86, strip_ext=0.06)
    # the output strips reach down or up into their own gate bar's metal 1, so that only vdd
    # needs a metal 2 track
    for centre, net in list(zip(centres, nets)) + list(zip(centres_x, nets_x)):
        if net == "vdd":
            strip_via(centre, 20.08)
        elif net == "outp":
            rect("m1", centre - 0.13, 19.2, centre + 0.13, 19.8)
        else:
            rect("m1", centre - 0.13, 20.3, centre + 0.13, 21.0)
    track(x0 + 0.4, centres_x[-1] + 0.13, 20.08)
    for side, name in (("top", "outn"), ("bottom", "outp")):
        box = bars[side]
        rect("m1", box[0], box[1], x0 + SPINE[name] + SPINE_HALF, box[3])
        to_spine(x0, name, (box[1] + box[3]) / 2, "m1")
    ring(x0 + 0.4, 18.5, x0 + 10.2, 21.8, "n", bottom=0.4, width=0.4)
    stack(x0 + 0.4, 19.4, x0 + 0.8, 21.0, "li", "m2")
    rect("m1", x0 + 0.4, 21.0, x0 + 0.8, 21.8)
    rect("m2", x0 + 0.4, 21.0, x0 + 0.8, 21.8)
    stack(x0 + 0.4, 21.4, x0 + 10.2, 21.8, "li", "m4")

    # spines
    spine(x0, "gn", 10.2, 28.5)
    spine(x0, "gp", 15.2, 35.3)
    spine(x0, "outn", 12.3, SPINE_TOP["outn"])
    spine(x0, "outp", 13.7, SPINE_TOP["outp"])
    for x, top in SHIELDS.items():
        rect("m3", x0 + x - 0.15, BUS[1] - 0.2, x0 + x + 0.15, top)

    # coupling caps, their bottom plates on gp and gn
    mim(x0 + 1.3, 23.5, 9.0, 9.0)
    mim(x0 + 1.3, 34.3, 9.0, 9.0)
    rect("m3", x0 + 10.5, 27.5, x0 + SPINE["gn"] + SPINE_HALF, 28.5)
    rect("m3", x0 + 10.5, 34.3, x0 + SPINE["gp"] + SPINE_HALF, 35.3)

    # gate bias resistors, two 11 um strips each, signal ends at the bottom
    for (a, b), signal, bias, exit_y in (((11.4, 12.4), "gn", biasn, 23.4), ((13.4, 14.4), "gp", biasp, 24.0)):
        heads_a = res_strip(x0 + a, 25.2, 0.35, 11.0)
        heads_b = res_strip(x0 + b, 25.2, 0.35, 11.0)
        rect("m1", x0 + a - 0.125, 37.0, x0 + b + 0.125, 37.5)
        via1(x0 + a, exit_y)
        track(x0 + a - 0.16, x0 + SPINE[signal] + SPINE_HALF, exit_y)
        to_spine(x0, signal, exit_y, "m2")
        via1(x0 + b, BIAS_Y[bias])

    # tap wires into the next column
    for name in ("outn", "outp"):
        xs = x0 + SPINE[name]
        y = TAP_Y[name]
        if y < SPINE_TOP[name]:
            stack(xs - SPINE_HALF, y - 0.25, xs + SPINE_HALF, y + 0.25, "m3", "m4")
        rect("m4", xs - SPINE_HALF, y - 0.25, x0 + PITCH + 1.6, y + 0.25)


def switch(x, y, w, seg):
    """Two-finger bank switch, sources up to the bank's vss line, gate bar down to its seg line."""
    centres, gates, bars = fet(x, y, w / 2, 0.15, ["vss", "b", "vss"], "n", [], [0, 1])
    for centre in (centres[0], centres[2]):
        rect("m1", centre - 0.13, y + w / 2, centre + 0.13, BANK_VSS[0] + 0.1)
    box = bars["bottom"]
    middle = (box[0] + box[2]) / 2
    via1(middle, (box[1] + box[3]) / 2)
    rect("m2", middle - 0.13, SEG_Y[seg], middle + 0.13, (box[1] + box[3]) / 2)
    via1(middle, SEG_Y[seg])
    drain = centres[1]
    strip_via(drain, y + w / 4)
    return drain, y + w / 4


def plate_drop(drain, y_from, capm_y):
    """Metal 2 from a switch drain up to a via 2 under a tongue of the MIM's bottom plate."""
    rect("m2", drain - 0.15, y_from - 0.16, drain + 0.15, capm_y - 0.5)
    rect("m3", drain - 0.3, capm_y - 1.0, drain + 0.3, capm_y)
    rect("via2", drain - 0.1, capm_y - 0.8, drain + 0.1, capm_y - 0.6)


BANK_MIMS = [  # (size, capm y, p-side capm x, n-side capm x, switch width, seg, p switch x, n switch x)
    (6.0, 51.2, 1.3, 10.5, 6.0, "seg3", 4.7, 10.4),
    (5.1, 59.7, 1.3, 11.4, 4.0, "seg2", 3.0, 12.1),
    (4.0, 67.3, 1.3, 12.5, 3.0, "seg1", 1.3, 13.8),
]


def bank(x0, sides=("p", "n"), p_top=BANK_TOP, n_top=BANK_TOP):
    """load_bank halves in the column at x0.

    The n side belongs to the column's own outn, which reaches it on a metal 4 strap. The p side
    belongs to the column on the left: its strap hangs from the top plate of the gp coupling cap
    below, which is that column's outp, so outp needs no spine past its tap wire."""
    for size, capm_y, xp, xn, width, seg, sp, sn in BANK_MIMS:
        for side, capm_x, switch_x in (("p", xp, sp), ("n", xn, sn)):
            if side in sides:
                mim(x0 + capm_x, capm_y, size, size)
                drain, y_drain = switch(x0 + switch_x, 46.3, width, seg)
                plate_drop(drain, y_drain, capm_y)
    if "p" in sides:
        rect("nsdm", x0 + 1.3 - 0.125, 46.175, x0 + 5.87 + 0.125, 49.425)
        rect("m4", x0 + STRAP_X["outp"], TAP_Y["outp"] - 0.25, x0 + STRAP_X["outp"] + STRAP_WIDTH, p_top)
    if "n" in sides:
        rect("nsdm", x0 + 10.4 - 0.125, 46.175, x0 + 14.97 + 0.125, 49.425)
        xs = x0 + SPINE["outn"]
        cuts("via3", xs - 0.1, SPINE_TOP["outn"] - 0.4, xs + 0.1, SPINE_TOP["outn"] - 0.2, 0.2, 0.2)
        rect("m4", min(xs - SPINE_HALF, x0 + STRAP_X["outn"]), SPINE_TOP["outn"] - 0.5,
             x0 + STRAP_X["outn"] + STRAP_WIDTH, n_top)
    right = 15.5 if "n" in sides else 8.0
    rect("tap", x0 + 0.5, BANK_VSS[0], x0 + right, BANK_VSS[1])
    rect("psdm", x0 + 0.375, BANK_VSS[0] - 0.125, x0 + right + 0.125, BANK_VSS[1] + 0.125)
    cuts("licon", x0 + 0.56, BANK_VSS[0] + 0.06, x0 + right - 0.06, BANK_VSS[1] - 0.06, 0.17, 0.17)
    stack(x0 + 0.5, BANK_VSS[0], x0 + right, BANK_VSS[1], "li", "m1")


def dummy_loads(x0, parts):
    """Tap-like loads on a dummy stage's outputs: 130 fF in series with a triode nfet, and a small MIM to vss.

    parts gives (side, small MIM size) for each load drawn in this column. The p load sits over
    the column's p bank half and the n load over its n bank half, each on its strap."""
    rect("tap", x0 + 1.0, LOAD_Y["vss"] - 0.15, x0 + 9.0, LOAD_Y["vss"] + 0.15)
    rect("psdm", x0 + 0.875, LOAD_Y["vss"] - 0.275, x0 + 9.125, LOAD_Y["vss"] + 0.275)
    cuts("licon", x0 + 1.06, LOAD_Y["vss"] - 0.09, x0 + 8.94, LOAD_Y["vss"] + 0.09, 0.17, 0.17)
    stack(x0 + 1.0, LOAD_Y["vss"] - 0.15, x0 + 9.0, LOAD_Y["vss"] + 0.15, "li", "m1")
    for side, small in parts:
        capm_y, nfet_x, link_y = (79.9, 4.0, 81.0) if side == "p" else (90.4, 6.0, 91.6)
        centres, gates, bars = fet(x0 + nfet_x, 77.9, 0.55, 0.5, ["vss", "d"], "n", [0], [])
        rect("m1", centres[0] - 0.13, LOAD_Y["vss"], centres[0] + 0.13, 77.9)
        box = bars["top"]
        rect("m1", box[0], box[1], box[0] + 0.3, LOAD_Y["vdd"])
        strip_via(centres[1], 78.175)
        plate_drop(centres[1], 78.175, capm_y)
        mim(x0 + 1.3, capm_y, 8.06, 8.06)
        mim(x0 + 11.0, capm_y, small, small)
        # the small MIM's bottom plate goes down to the vss line
        rect("m3", x0 + 11.0, capm_y - 1.0, x0 + 11.6, capm_y)
        rect("via2", x0 + 11.2, capm_y - 0.8, x0 + 11.4, capm_y - 0.6)
        rect("m2", x0 + 11.15, LOAD_Y["vss"] - 0.2, x0 + 11.45, capm_y - 0.5)
        reach = 11.5 if side == "p" else STRAP_X["outn"] + STRAP_WIDTH
        rect("m4", x0 + 9.0, link_y - 0.3, x0 + reach, link_y + 0.3)
    rect("via", x0 + 11.225, LOAD_Y["vss"] - 0.075, x0 + 11.375, LOAD_Y["vss"] + 0.075)
    rect("m1", x0 + 9.0, LOAD_Y["vss"] - 0.15, x0 + 11.5, LOAD_Y["vss"] + 0.15)
    rect("m1", x0 + 1.0, LOAD_Y["vdd"], x0 + 9.0, LOAD_Y["vdd"] + 0.3)


def row_lines(x1, x2):
    """Lines shared along the row: vss bus, vdd, vbn, gate bias, band segments and the banks' vss."""
    bus_cuts.update(stack(x1, BUS[0], x2, BUS[1], "m2", "m5"))
    rect("m1", x1, VBN_Y + 0.05, x2, VBN_Y + 0.28)
    for y in BIAS_Y.values():
        track(x1, x2, y)
    for y in SEG_Y.values():
        rect("m1", 0.0, y - 0.14, x2 + 8.0, y + 0.14)
    rect("m1", 0.0, BANK_VSS[0], x2 + 8.0, BANK_VSS[1])
    stack(x1, 18.4, x2, 21.8, "m4", "m5")



# Bias block left of the row: replica bias, gate bias divider and band decode.
# Every net has a metal 2 track in each channel it needs, and pins reach a channel on metal 3.
# The bus nfets use the lowest channel, the other devices and the divider the middle one, the
# upper resistors and the decoupling cap the top one. Links at the block's left end join them.

CHANNELS = (10.8, 40.6, 73.0)
TOP_NETS = ["vss", "vddr", "vref", "rgb", "vbn", "vref_foot", "rgb_foot"]
NETS = ["vss", "vdd", "vddr", "pb", "vctl", "line_en", "enb", "vref", "srcu", "nbias", "vtgt", "stail",
        "rgb", "rtail", "vbn", "gbias", "gbot", "band1", "band0", "n1", "nx", "n2", "ny", "seg1", "seg2",
        "seg3", "band1b", "vref_foot", "rgb_foot"]
BLOCK = (-103.0, -1.0)
verticals = []


def track_y(net, channel=0):
    return CHANNELS[channel] + 0.42 * NETS.index(net)


def drop(net, x, y1, y2):
    """Metal 3 from y1 to y2 with via 2 onto metal 2 at y2, registered for the overlap check."""
    low, high = min(y1, y2) - 0.17, max(y1, y2) + 0.17
    rect("m3", x - 0.17, low, x + 0.17, high)
    rect("m2", x - 0.185, y2 - 0.14, x + 0.185, y2 + 0.14)
    rect("via2", x - 0.1, y2 - 0.1, x + 0.1, y2 + 0.1)
    verticals.append((x, low, high, net))


def pin(net, x, y, layer="m1", channel=0):
    """Cuts from layer up to metal 3 at x, y, then metal 3 to the net's track in a channel."""
    if layer == "m1":
        rect("m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drop(net, x, y, track_y(net, channel))


def bus_nfet(x, w, l, nf, drain, gate):
    """nfet standing on the vss bus: sources cut down to it, drain and gate rise past it as pins."""
    nets = ["vss", drain] if nf == 1 else ["vss", drain, "vss"]
    centres, gates, bars = fet(x, 2.0, w / nf, l, nets, "n", [], list(range(nf)))
    for centre, net in zip(centres, nets):
        if net == "vss":
            cuts("via", centre - 0.075, 2.1, centre + 0.075, 2.0 + w / nf - 0.1, 0.15, 0.17)
    rect("m1", centres[1] - 0.13, 2.0, centres[1] + 0.13, 9.8)
    pin(drain, centres[1], 9.8)
    box = bars["bottom"]
    ear = centres[-1] + 0.64
    rect("m1", box[0], box[1], ear + 0.13, box[3])
    rect("m1", ear - 0.13, box[1], ear + 0.13, 9.8)
    pin(gate, ear, 9.8)
    return ear + 0.5


def block_fet(x, y, kind, w, l, nf, drain, gate, source):
    """Device with its gate bar on top and pins to the left (source) and right (drain, gate)."""
    nets = [source, drain] if nf == 1 else [source, drain, source]
    centres, gates, bars = fet(x, y, w / nf, l, nets, kind, list(range(nf)), [])
    left, right = centres[0] - 0.64, centres[-1] + 0.64
    rect("m1", left - 0.13, y - 0.69, centres[0] + 0.13, y - 0.39)
    rect("m1", centres[0] - 0.13, y - 0.69, centres[0] + 0.13, y)
    if nf == 2:
        rect("m1", centres[0] - 0.13, y - 0.69, centres[2] + 0.13, y - 0.39)
        rect("m1", centres[2] - 0.13, y - 0.69, centres[2] + 0.13, y)
        via1(centres[1], y + w / nf / 2)
        rect("m2", centres[1] - 0.13, y + w / nf / 2 - 0.13, right, y + w / nf / 2 + 0.13)
        pin(drain, right, y + w / nf / 2, "m2", 1)
    else:
        rect("m1", centres[1] - 0.13, y - 0.69, right + 0.13, y - 0.39)
        rect("m1", centres[1] - 0.13, y - 0.69, centres[1] + 0.13, y)
        pin(drain, right, y - 0.54, "m1", 1)
    pin(source, left, y - 0.54, "m1", 1)
    box = bars["top"]
    rect("m1", box[0], box[1], right + 0.77, box[3])
    pin(gate, right + 0.64, (box[1] + box[3]) / 2, "m1", 1)
    return right + 2.2


def chain(x, y, w, lengths, pitch, taps, channel):
    """Straight res_high_po segments in series, left to right. taps name the nets at the chain's
    ends and junctions, keyed by the count of segments before them."""
    turns = []
    for i, length in enumerate(lengths):
        turns.append(res_strip(x + i * pitch, y, w, length))
    last = x + (len(lengths) - 1) * pitch
    high = y + max(lengths)
    rect("npc", x - w / 2 - 0.095, y - 2.175, last + w / 2 + 0.095, high + 2.175)
    rect("rpm", x - max(w / 2 + 0.2, 0.635), y - 2.28, last + max(w / 2 + 0.2, 0.635), high + 2.28)
    rect("psdm", x - max(w / 2 + 0.2, 0.635), y - 2.28, last + max(w / 2 + 0.2, 0.635), high + 2.28)
    for i in range(len(lengths) - 1):
        side = 1 if i % 2 == 0 else 0
        a, b = turns[i][side], turns[i + 1][side]
        rect("m1", a[0], a[1], b[2], a[1] + 0.4)
    for count, net in taps.items():
        strip = max(count - 1, 0)
        side = 0 if count == 0 else (1 if (count - 1) % 2 == 0 else 0)
        head = turns[strip][side]
        centre = (head[0] + head[2]) / 2
        if count not in (0, len(lengths)):
            centre = (head[0] + turns[strip + 1][side][2]) / 2
        pin(net, centre, head[1] + 0.2, "m1", channel)
    return x + len(lengths) * pitch


def free_x(x, pitch, lengths, taps, y_pin, channel):
    """First start at or after x from which a chain's pins miss every metal 3 drop so far."""
    for step in range(200):
        start = x + 0.05 * step
        clear = True
        for count, net in taps.items():
            strip = max(count - 1, 0)
            centre = start + strip * pitch + (pitch / 2 if count not in (0, len(lengths)) else 0)
            low, high = track_y(net, channel) - 0.17, y_pin + 0.17
            for other in verticals:
                if other[3] != net and abs(other[0] - centre) < 0.66 and other[1] < high + 0.3 and low < other[2] + 0.3:
                    clear = False
        if clear:
            return start
    raise ValueError("no room for a chain's pins")


def bias_block():
    left, right = BLOCK
    for net in NETS:
        track(left, right, track_y(net, 0))
        track(left, right - 8.5, track_y(net, 1))
    for net in TOP_NETS:
        track(left, right - 8.5, track_y(net, 2))

    # channel links at the left end; vdd also meets the row's metal 4 line, vss starts at the bus
    for i, net in enumerate(NETS):
        x = left + 0.6 + 0.66 * i
        drop(net, x, track_y(net, 1), track_y(net, 0))
        rect("m2", x - 0.185, track_y(net, 1) - 0.14, x + 0.185, track_y(net, 1) + 0.14)
        rect("via2", x - 0.1, track_y(net, 1) - 0.1, x + 0.1, track_y(net, 1) + 0.1)
        if net in TOP_NETS:
            drop(net, x, track_y(net, 2), track_y(net, 1))
            rect("m2", x - 0.185, track_y(net, 2) - 0.14, x + 0.185, track_y(net, 2) + 0.14)
            rect("via2", x - 0.1, track_y(net, 2) - 0.1, x + 0.1, track_y(net, 2) + 0.1)
        if net == "vdd":
            rect("m3", x - 0.17, 18.4, x + 0.17, 21.8)
            cuts("via3", x - 0.1, 18.6, x + 0.1, 21.6, 0.2, 0.2)
        if net == "vss":
            rect("m3", x - 0.17, 8.0, x + 0.17, track_y(net, 0))

    # the replica tail stands on the vss bus like a stage tail, the other vss-sourced nfets beside it
    x = right - 12.0
    nets = ["vss", "vss", "rtail", "vss", "vss"]
    centres, gates, bars = fet(x, 1.0, 6.4, 0.5, nets, "n", [], [1, 2], dummies=(0, 3))
    sources = []
    for centre, net in zip(centres, nets):
        if net == "vss":
            sources.append((centre, cuts("via", centre - 0.075, 1.1, centre + 0.075, 7.3, 0.15, 0.17)))
    tails.append(sources)
    rect("m1", centres[2] - 0.13, 7.0, centres[2] + 0.13, 9.8)
    pin("rtail", centres[2], 9.8)
    ear = centres[-1] + 0.7
    rect("m1", ear - 0.13, VBN_Y + 0.05, ear + 0.13, 9.8)
    pin("vbn", ear, 9.8)
    x = right - 60.0
    for w, l, nf, drain, gate in ((0.42, 0.15, 1, "enb", "line_en"), (2, 1, 1, "nbias", "nbias"),
                                  (4, 1, 1, "vtgt", "nbias"), (13.4, 1, 2, "stail", "nbias"),
                                  (1, 0.15, 1, "vbn", "enb"), (4, 0.15, 1, "gbot", "line_en"),
                                  (12, 0.15, 2, "vref_foot", "line_en"), (12, 0.15, 2, "rgb_foot", "line_en"),
                                  (0.42, 0.15, 1, "nx", "band0"), (0.42, 0.15, 1, "seg3", "n1"),
                                  (0.42, 0.15, 1, "n2", "band1"), (0.42, 0.15, 1, "n2", "band0"),
                                  (0.42, 0.15, 1, "seg1", "n2"), (0.42, 0.15, 1, "band1b", "band1"),
                                  (0.42, 0.15, 1, "seg2", "band1b")):
        x = bus_nfet(x, w, l, nf, drain, gate) + 0.6
    ring(right - 60.6, -1.1, right - 0.4, 10.3, "p", bottom=0.6)
    stack(right - 60.2, -1.1, right - 0.8, -0.5, "li", "m2")

    # nfets off the bus, in their own substrate ring right of the channel links
    x = left + 22.0
    for w, l, nf, drain, gate, source in ((6.4, 0.25, 2, "vbn", "rgb", "rtail"), (6, 0.5, 2, "vtgt", "vctl", "stail"),
                                          (6, 0.5, 2, "vddr", "vref", "stail"), (0.42, 0.15, 1, "n1", "band1", "nx")):
        x = block_fet(x, 28.0, "n", w, l, nf, drain, gate, source)
    ring(left + 20.0, 26.3, x, 33.4, "p")
    stack(left + 20.0, 29.6, left + 20.29, 30.4, "li", "m1")
    pin("vss", left + 20.145, 30.0, "m1", 1)

    # replica pfets on vddr, decode pfets on vdd, each group in its own nwell
    x += 2.0
    start = x
    for w, l, drain, gate, source in ((0.84, 0.15, "enb", "line_en", "vddr"), (2, 0.15, "srcu", "enb", "vddr"),
                                      (2, 1, "nbias", "pb", "srcu"), (1.7, 0.2, "vtgt", "vtgt", "vddr"),
                                      (1.7, 0.2, "vbn", "vtgt", "vddr")):
        x = block_fet(x, 36.0, "p", w, l, 1, drain, gate, source)
    ring(start - 2.0, 34.2, x, 39.6, "n")
    stack(start - 2.0, 36.6, start - 1.71, 37.4, "li", "m1")
    pin("vddr", start - 1.855, 37.0, "m1", 1)
    x += 4.0
    start = x
    for w, drain, gate, source in ((0.42, "n1", "band1", "vdd"), (0.42, "n1", "band0", "vdd"),
                                   (0.84, "seg3", "n1", "vdd"), (0.84, "n2", "band1", "ny"),
                                   (0.84, "ny", "band0", "vdd"), (0.84, "seg1", "n2", "vdd"),
                                   (0.84, "band1b", "band1", "vdd"), (0.84, "seg2", "band1b", "vdd")):
        x = block_fet(x, 36.0, "p", w, 0.15, 1, drain, gate, source)
    ring(start - 2.0, 34.2, x, 39.6, "n")
    stack(start - 2.0, 36.6, start - 1.71, 37.4, "li", "m1")
    pin("vdd", start - 1.855, 37.0, "m1", 1)
    if x > right - 10.0:
        raise ValueError(f"bias block devices reach {x:.2f}")

    # resistor chains, each divider split alike so that it keeps its ratio
    for x, y, w, lengths, pitch, taps, channel in (
            (left + 20.0, 55.0, 2.85, [13.91] * 8 + [13.945] * 11, 3.25, {0: "vdd", 8: "gbias", 19: "gbot"}, 1),
            (left + 20.0, 88.0, 0.35, [10.0] * 20, 1.0, {0: "vddr", 10: "vref", 20: "vref_foot"}, 2),
            (left + 41.5, 88.0, 0.35, [10.25] * 8 + [10.275] * 11, 1.0, {0: "vddr", 8: "rgb", 19: "rgb_foot"}, 2)):
        start = free_x(x, pitch, lengths, taps, y + 16.0, channel)
        chain(start, y, w, lengths, pitch, taps, channel)

    # vbn decoupling: bottom plate down to the vss track, top plate across to a pin
    capm_x, capm_y = left + 64.0, 86.0
    mim(capm_x, capm_y, 20.0, 20.0)
    rect("m3", capm_x + 1.0, capm_y - 1.0, capm_x + 1.6, capm_y)
    drop("vss", capm_x + 1.3, capm_y - 0.5, track_y("vss", 2))
    rect("m4", capm_x + 19.0, capm_y + 1.0, capm_x + 22.0, capm_y + 2.0)
    cuts("via3", capm_x + 21.5, capm_y + 1.2, capm_x + 21.9, capm_y + 1.8, 0.2, 0.2)
    rect("m3", capm_x + 21.4, capm_y + 1.0, capm_x + 22.0, capm_y + 2.0)
    drop("vbn", capm_x + 21.7, capm_y + 1.5, track_y("vbn", 2))

    # row lines: gate bias, band segments, the banks' and dummy loads' supplies
    pin("gbias", right - 1.5, BIAS_Y["gbias"], "m2")
    for name, y in SEG_Y.items():
        pin(name, right - 1.5 - 0.7 * int(name[-1]), y)
    pin("vss", right - 4.6, sum(BANK_VSS) / 2)
    rect("m1", right - 7.0, LOAD_Y["vss"] - 0.15, 2 * PITCH + 1.3, LOAD_Y["vss"] + 0.15)
    rect("m1", right - 7.0, LOAD_Y["vdd"], 2 * PITCH + 1.3, LOAD_Y["vdd"] + 0.3)
    pin("vss", right - 6.6, LOAD_Y["vss"])
    pin("vdd", right - 5.9, LOAD_Y["vdd"] + 0.15)
    for net, y in SEG_Y.items():
        rect("m1", right - 5.0, y - 0.14, 0.0, y + 0.14)
    rect("m1", right - 5.0, BANK_VSS[0], 0.0, BANK_VSS[1])

def check_verticals():
    for i, a in enumerate(verticals):
        for b in verticals[i + 1:]:
            if a[3] != b[3] and abs(a[0] - b[0]) < 0.64 and a[1] < b[2] + 0.3 and b[1] < a[2] + 0.3:
                raise ValueError(f"metal 3 of {a[3]} at {a[0]:.2f} meets {b[3]} at {b[0]:.2f}")


COLUMNS = [("dummy1", "gbias", "gbias"), ("dummy2", "gbias", "gbias"), ("dummy3", "trimp", "trimn"),
           ("stage1", "gbias", "gbias"), ("stage2", "gbias", "gbias"), ("stage3", "gbias", "gbias"),
           ("stage4", "gbias", "gbias"), ("end", "gbias", "gbias")]


def build():
    # the p bank half of a column's outputs stands in the next column, so the first column has
    # none and the end stage's stands beyond the row; the dummy loads follow their bank halves
    small = {0: 3.54, 1: 2.5}
    for index, (name, biasp, biasn) in enumerate(COLUMNS + [("beyond", None, None)]):
        x0 = index * PITCH
        if index < len(COLUMNS):
            stage(x0, biasp, biasn)
        parts = []
        if index - 1 in small:
            parts.append(("p", small[index - 1]))
        if index in small:
            parts.append(("n", small[index]))
        sides = [side for side, present in (("p", index > 0), ("n", index < len(COLUMNS))) if present]
        bank(x0, sides, p_top=80.5 if index - 1 in small else BANK_TOP,
             n_top=91.9 if index in small else BANK_TOP)
        if parts:
            dummy_loads(x0, parts)
    right = len(COLUMNS) * PITCH
    row_lines(BLOCK[0], right)
    bias_block()
    check_verticals()

    # line inputs enter the first column like a tap from a column before it
    for name, net in (("outn", "inn"), ("outp", "inp")):
        y = TAP_Y[name]
        rect("m4", SPINE[name] - PITCH - SPINE_HALF, y - 0.25, 1.6, y + 0.25)
        label("m4", net, SPINE[name] - PITCH, y)

    # ports
    for index in range(2, 7):
        x0 = index * PITCH
        label("m3", f"tap{index - 2}p", x0 + SPINE["outp"], 30.0)
        label("m4", f"tap{index - 2}n", x0 + SPINE["outn"], 30.0)
    for net in ("vddr", "pb", "vctl", "line_en", "band1", "band0", "vbn"):
        label("m2", net, BLOCK[0] + 0.2, track_y(net))
    label("m2", "trimp", BLOCK[0] + 0.2, BIAS_Y["trimp"])
    label("m2", "trimn", BLOCK[0] + 0.2, BIAS_Y["trimn"])
    label("m4", "vdd", BLOCK[0] + 1.0, 20.0)
    label("m3", "vss", BLOCK[0] + 1.0, 4.0)



def ladder_resistance(length, height, sheets, cuts_per_um, cut_ohms, taps, step=0.25):
    """Resistance between every pair of taps on a bus of stacked metals.

    The bus is a ladder along x with one node a step on each metal (sheets in ohm/sq, lowest
    first), joined to the metal above by its share of that via array. Each tap is one node
    joined to the lowest metal at its points, given as (x, ohms). Returns the matrix in ohms."""
    import numpy
    if len(taps) < 2 or any(not points for points in taps):
        raise ValueError("need two taps or more, each with a point on the bus")
    if len(cuts_per_um) != len(sheets) - 1 or len(cut_ohms) != len(sheets) - 1:
        raise ValueError("need one via array between each pair of metals")
    steps = int(round(length / step))
    count = steps * len(sheets) + len(taps)
    conductance = numpy.zeros((count, count))

    def join(a, b, ohms):
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms

    for level, sheet in enumerate(sheets):
        for i in range(steps - 1):
            join(level * steps + i, level * steps + i + 1, sheet * step / height)
    for level in range(len(sheets) - 1):
        for i in range(steps):
            join(level * steps + i, (level + 1) * steps + i, cut_ohms[level] / (cuts_per_um[level] * step))
    for k, points in enumerate(taps):
        for x, ohms in points:
            if not 0 <= x <= length:
                raise ValueError(f"tap point at {x} is off the bus")
            join(steps * len(sheets) + k, min(int(x / step), steps - 1), ohms)

    # ground the first tap and solve for a unit current into each other one
    first = steps * len(sheets)
    reduced = numpy.delete(numpy.delete(conductance, first, 0), first, 1)
    rhs = numpy.zeros((count - 1, len(taps) - 1))
    for k in range(1, len(taps)):
        rhs[first + k - 1, k - 1] = 1.0
    voltages = numpy.linalg.solve(reduced, rhs)
    z = numpy.zeros((len(taps), len(taps)))
    z[1:, 1:] = voltages[first:first + len(taps) - 1, :]
    result = numpy.zeros((len(taps), len(taps)))
    for a in range(len(taps)):
        for b in range(len(taps)):
            result[a, b] = z[a, a] + z[b, b] - 2 * z[a, b]
    return result


def vss_resistance():
    """The tails' vss through the bus: metal 2 to 5 over the whole row, each tail's source strips
    as one node joined to metal 2 through their via 1 columns."""
    x1, x2 = BLOCK[0], len(COLUMNS) * PITCH
    layers = ["m2", "m3", "m4", "m5"]
    taps = [[(x - x1, CUT_OHMS["m1"] / vias) for x, vias in sources] for sources in tails]
    return ladder_resistance(x2 - x1, BUS[1] - BUS[0], [SHEET[m] for m in layers],
                             [bus_cuts[m] / (x2 - x1) for m in layers[:-1]],
                             [CUT_OHMS[m] for m in layers[:-1]], taps)


def print_vss_table(result):
    names = [name for name, _, _ in COLUMNS] + ["replica"]
    print("vss resistance between tail source connections (ohm)")
    print("         " + "".join(f"{name:>9}" for name in names))
    for a, name in enumerate(names):
        print(f"{name:>9}" + "".join(f"{result[a, b]:9.3f}" for b in range(len(names))))
    worst = max(((result[a, b], a, b) for a in range(len(names)) for b in range(a + 1, len(names))))
    print(f"worst pair: {names[worst[1]]} to {names[worst[2]]}, {worst[0]:.3f} ohm (limit {VSS_LIMIT_OHMS})")
    return worst[0]


if __name__ == "__main__":
    build()
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/delay_line.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"delay_line: {box.width():.2f} x {box.height():.2f} um ({box.width() * box.height():.0f} um2), {out}")
    worst = print_vss_table(vss_resistance())
    if worst > VSS_LIMIT_OHMS:
        sys.exit(f"vss resistance between tails exceeds {VSS_LIMIT_OHMS} ohm")
