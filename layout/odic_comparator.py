#!/usr/bin/env python3
"""Layout of odic_comparator (both preamplifiers, path switches and latch) for sky130A, drawn with klayout.db."""

import math
import sys
from collections import namedtuple
from contextlib import contextmanager
from functools import partial

import klayout.db as db

CELL = "odic_comparator"
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)
frames = [db.DCplxTrans()]


def snap(value):
    return round(value / GRID) * GRID


@contextmanager
def frame(x, y, flip=False, mirror=False, turn=0):
    """Draw in local coordinates. flip takes y to -y, mirror takes x to -x, and turn then rotates (degrees)."""
    move = db.DCplxTrans(1, (180 if mirror else 0) + turn, flip != mirror, snap(x), snap(y))
    frames.append(frames[-1] * move)
    yield
    frames.pop()


def here(x, y):
    point = frames[-1] * db.DPoint(x, y)
    return snap(point.x), snap(point.y)


def outer(x, y):
    """A point of this frame in the coordinates of the frame around it."""
    point = (frames[-2].inverted() * frames[-1]) * db.DPoint(x, y)
    return snap(point.x), snap(point.y)


def rect(layer, x0, y0, x1, y1):
    box = frames[-1] * db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(metal, text, x, y):
    point = frames[-1] * db.DPoint(x, y)
    top.shapes(layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans(point.x, point.y)))


def cuts(layer, x0, y0, x1, y1, size, space):
    """As many square cuts as fit in the box, centred in it."""
    pitch = size + space
    across = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    along = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - size - (across - 1) * pitch) / 2
    bottom = (y0 + y1 - size - (along - 1) * pitch) / 2
    for i in range(across):
        for j in range(along):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            rect(layer, x, y, x + size, y + size)


def licons(x0, y0, x1, y1):
    cuts("licon", x0, y0, x1, y1, 0.17, 0.17)


def mcons(x0, y0, x1, y1):
    cuts("mcon", x0, y0, x1, y1, 0.17, 0.19)


# Vias, each centred on (x, y) with its landing pads

def via(level, x, y):
    """A via from met<level> to the metal above, with the half widths of its cut and pads."""
    cut, low, high = {1: (0.075, 0.16, 0.16), 2: (0.1, 0.185, 0.17), 3: (0.1, 0.19, 0.17)}[level]
    for layer, half in ((f"via{level}", cut), (f"met{level}", low), (f"met{level + 1}", high)):
        rect(layer, x - half, y - half, x + half, y + half)


via1, via2, via3 = (partial(via, level) for level in (1, 2, 3))


# Devices, drawn with their pins toward -y

PIN_Y = -0.5  # the pin side ends here, at the gate contacts' far edge


def contact_of(polarity):
    """Contact column to gate edge. N pins rise on met3, which needs the wider pitch."""
    return 0.4 if polarity == "p" else 0.6


def finger_width(l, gates, polarity):
    contact = contact_of(polarity)
    return 2 * (contact + 0.145) + gates * l + (gates - 1) * 2 * contact


def fingers(w, l, gates, polarity, lvt=False, strapped=True):
    """Gates sharing one diffusion from x = 0, each contacted below it. Returns strip and gate x. Strips
    not strapped keep met1 only at their far end."""
    contact = contact_of(polarity)
    edge = contact + 0.145
    pitch = l + 2 * contact
    width = finger_width(l, gates, polarity)
    rect("diff", 0, 0, width, w)
    rect("psdm" if polarity == "p" else "nsdm", -0.125, -0.125, width + 0.125, w + 0.125)
    if lvt:
        rect("lvtn", edge - 0.18, -0.18, width - edge + 0.18, w + 0.18)
    gate_x = [edge + i * pitch + l / 2 for i in range(gates)]
    strip_x = [0.145] + [edge + i * pitch + l + contact for i in range(gates - 1)] + [width - 0.145]
    half = max(l / 2, 0.135)
    for x in gate_x:
        rect("poly", x - l / 2, -0.17, x + l / 2, w + 0.13)
        rect("poly", x - half, -0.5, x + half, -0.17)
        rect("licon", x - 0.085, -0.42, x + 0.085, -0.25)
        rect("npc", x - 0.185, -0.52, x + 0.185, -0.15)
        rect("li", x - 0.085, -0.5, x + 0.085, -0.15)
        rect("mcon", x - 0.085, -0.42, x + 0.085, -0.25)
        rect("met1", x - 0.145, PIN_Y, x + 0.145, -0.19)
    for x in strip_x:
        licons(x - 0.085, 0.06, x + 0.085, w - 0.06)
        rect("li", x - 0.085, -0.1, x + 0.085, w + 0.1)
        mcons(x - 0.085, 0.06 if strapped else w - 0.6, x + 0.085, w - 0.06)
        rect("met1", x - 0.145, PIN_Y if strapped else w - 0.7, x + 0.145, w)
    return strip_x, gate_x


def tap(x0, y0, x1, y1, polarity, mcon=True, trim=0.0):
    """A contacted tap, p+ on substrate or n+ in a well, with li (and mcons) on it. trim keeps cuts off the ends."""
    rect("tap", x0, y0, x1, y1)
    rect("psdm" if polarity == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    along_x = x1 - x0 > y1 - y0
    cx0, cy0, cx1, cy1 = (x0 + trim, y0, x1 - trim, y1) if along_x else (x0, y0 + trim, x1, y1 - trim)
    licons(cx0 + 0.06, cy0 + 0.06, cx1 - 0.06, cy1 - 0.06)
    rect("li", x0, y0, x1, y1)
    if mcon:
        mcons(cx0 + 0.06, cy0 + 0.04, cx1 - 0.06, cy1 - 0.04)


def strip_tap(x0, x1, y0, polarity):
    """A tap strip 0.41 tall from y0 under a supply rail."""
    tap(x0, y0, x1, y0 + 0.41, polarity)


def guard_ring(x0, y0, x1, y1, polarity, mcon=True):
    """A tap ring 0.41 wide whose inner edge is the box given."""
    tap(x0 - 0.41, y1, x1 + 0.41, y1 + 0.41, polarity, mcon)
    tap(x0 - 0.41, y0 - 0.41, x1 + 0.41, y0, polarity, mcon)
    tap(x0 - 0.41, y0, x0, y1, polarity, mcon, trim=0.25)
    tap(x1, y0, x1 + 0.41, y1, polarity, mcon, trim=0.25)


def mim(x, y, w, l):
    """A MIM capacitor with its corner at (x, y): met3 bottom plate 0.2 around, met4 top plate."""
    rect("capm", x, y, x + w, y + l)
    rect("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.6)
    rect("met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)


RESISTOR_HEAD = 2.08  # from the end of the poly to the start of the body


def poly_resistor(x, y, l):
    """A 0.35 um res_high_po from (x, y) upwards; contact pads on met1 at both ends. Returns the pad centres."""
    top_end = 2 * RESISTOR_HEAD + l
    rect("poly", x, y, x + 0.35, y + top_end)
    rect("npc", x - 0.095, y - 0.095, x + 0.445, y + top_end + 0.095)
    rect("polyres", x, y + RESISTOR_HEAD, x + 0.35, y + RESISTOR_HEAD + l)
    pads = []
    for bottom in (y + 0.08, y + top_end - 2.08):
        rect("licon", x + 0.08, bottom, x + 0.27, bottom + 2.0)
        rect("li", x, bottom - 0.08, x + 0.35, bottom + 2.08)
        mcons(x + 0.09, bottom, x + 0.26, bottom + 2.0)
        rect("met1", x + 0.03, bottom - 0.08, x + 0.32, bottom + 2.08)
        pads.append((x + 0.175, bottom + 1.0))
    return pads


def resistor_implants(x0, y0, x1, y1):
    """rpm and psdm over a group of resistors whose poly spans the box."""
    rect("rpm", x0 - 0.46, y0 - 0.2, x1 + 0.46, y1 + 0.2)
    rect("psdm", x0 - 0.775, y0 - 0.775, x1 + 0.775, y1 + 0.775)


def stack(x, y, metals):
    """Vias at one point between the metals named, for example (1, 4)."""
    for level in range(*metals):
        via(level, x, y)


def supply_tie(x, y, low):
    """Two via stacks abreast from met<low> up to a met4 supply, with bars on the metals between."""
    for dx in (-0.35, 0.35):
        stack(x + dx, y, (low, 4))
    for metal in range(max(low, 2), 4):
        rect(f"met{metal}", x - 0.55, y - 0.19, x + 0.55, y + 0.19)


# Latch devices: polarity, w, l, LVT, then the strips and gates from the left as drawn unmirrored

DEVICES = {
    "mr_p": ("p", 1, 2, False, "VDDA", "vbp", "vbn_reset"),
    "sdc_p": ("p", 3, 0.35, True, "src1", "a_late_n", "src2"),
    "con_p": ("p", 0.42, 0.35, True, "vbn_casc", "cal_n", "casc"),
    "mr_n": ("n", 1, 1, True, "VSSA", "vbn_reset", "vbn_reset"),
    "sdf_n": ("n", 0.42, 0.15, True, "src1", "f_late", "src2"),
    "con_n": ("n", 0.42, 0.15, True, "vbn_casc", "cal", "casc"),
    "coff": ("n", 0.42, 0.15, False, "casc", "cal_n", "VSSA"),
}
SFB_DRAINS = {"sfb1": "hg1", "sfb2": "hg2"}  # each side's S_FB drains its own side's HG


def half(one):
    """One side of the latch. Three entries hold two devices on a shared strip: m7 is M5 and M7 on
    HG, sr is S_R and M5's off switch, ssd is the S_SC dummy and M7's off switch."""
    hg, src, other, fb, x = "hg" + one, "src" + one, "src" + str(3 - int(one)), "fb" + one, "x" + one
    g3, g5, g7, g11 = ("g" + str(int(one) + offset) for offset in (2, 4, 6, 10))
    o1, o2, o3, out = (name + ("n" if one == "1" else "p") for name in ("o1", "o2", "o3", "out"))
    return {
        "m" + g3[1:] + "a": ("p", 1, 2, False, "VDDA", g3, src),
        "m" + g3[1:] + "b": ("p", 1, 2, False, "VDDA", g3, src),
        "sdf_p" + one: ("p", 0.5, 0.35, True, other, "f_late_n", src),
        "sdc_n" + one: ("n", 0.5, 0.15, True, other, "a_late", src),
        "saux" + one: ("n", 0.42, 0.15, False, "aux_m", "saux", g5),
        "sb" + one: ("n", 0.42, 0.5, False, "vbp", "a_late", g3),
        "off" + g11[1:]: ("n", 0.42, 0.5, False, "VSSA", "cal_n", g11),
        "m" + g11[1:]: ("n", 1, 1, False, "VSSA", g11, x),
        "m" + str(int(one) + 8): ("n", 2, 0.5, False, x, "casc", hg),
        "sr" + one: ("n", 0.42, 0.15, False, "VSSA", "cal", g5, "srst", "vbn_reset"),
        "m" + g7[1:]: ("n", 1, 1, True, "VSSA", g5, hg, g7, "VSSA"),
        "ssd" + one: ("n", 0.42, 0.15, False, "VSSA", "cal", g7, "srst_n", g7),
        "ssc" + one: ("n", 0.84, 0.15, False, g7, "srst", hg),
        "scs" + one: ("n", 0.42, 0.35, True, hg, "a_d", g11),
        "sfb" + one: ("n", 0.42, 0.5, True, SFB_DRAINS["sfb" + one], "sfb", fb),
        o1 + "_p": ("p", 1, 1.5, False, "VDDA", "vbp", o1),
        o1 + "_n": ("n", 0.42, 2, False, o1, hg, "VSSA"),
        o1 + "_c": ("n", 0.42, 0.15, False, o1, "cal", "VSSA"),
        o2 + "_p": ("p", 0.84, 0.15, False, "VDDA", o1, o2),
        o2 + "_n": ("n", 0.42, 0.15, False, "VSSA", o1, o2),
        o3 + "_pa": ("p", 0.84, 0.15, False, "VDDA", o2, out),
        o3 + "_na": ("n", 0.84, 0.15, False, o3, o2, out),
        o3 + "_pb": ("p", 0.84, 0.15, False, out, "en", "VDDA"),
        o3 + "_nb": ("n", 0.84, 0.15, False, "VSSA", "en", o3),
    }


DEVICES |= half("1") | half("2")
TWINS = dict(zip(half("1"), half("2")))  # each device of the left half and its mirror image

# Inverters of the control logic: name, input, output, p size, n size
INVERTERS = [
    ("ia1", "cal_a", "a_n", (0.84, 0.15), (0.42, 0.15)), ("ia2", "a_n", "a_d", (0.84, 0.15), (0.42, 0.15)),
    ("ia3", "a_d", "a_s", (0.42, 4), (0.42, 4)), ("ia4", "a_s", "a_late", (0.42, 4), (0.42, 4)),
    ("ial", "a_late", "a_late_n", (0.84, 0.15), (0.42, 0.15)),
    ("if1", "cal_fb", "fb_n", (0.84, 0.15), (0.42, 0.15)), ("if2", "fb_n", "fb_d", (0.84, 0.15), (0.42, 0.15)),
    ("if2b", "fb_n", "sfb", (0.84, 0.15), (0.42, 0.15)), ("if3", "fb_d", "cal_n", (0.42, 4), (0.42, 4)),
    ("if4", "cal_n", "cal", (0.42, 4), (0.42, 4)), ("if5", "cal", "en_a", (0.42, 4), (0.42, 4)),
    ("if6", "en_a", "en_b", (0.42, 4), (0.42, 4)), ("if7", "en_b", "en", (0.42, 4), (0.42, 4)),
    ("ir1", "fire", "f_n", (0.84, 0.15), (0.42, 0.15)), ("ir2", "f_n", "f_d", (0.84, 0.15), (0.42, 0.15)),
    ("ir3", "f_d", "saux", (0.42, 1), (0.42, 1)), ("ir4", "saux", "f_late", (0.42, 1), (0.42, 1)),
    ("ifl", "f_late", "f_late_n", (0.84, 0.15), (0.42, 0.15)),
    ("isr", "srst", "srst_n", (0.84, 0.15), (0.42, 0.15)),
]
for name, source, drain, (pw, pl), (nw, nl) in INVERTERS:
    DEVICES[name + "_p"] = ("p", pw, pl, False, "VDDA", source, drain)
    DEVICES[name + "_n"] = ("n", nw, nl, False, "VSSA", source, drain)
DEVICES.update({
    "nr_pa": ("p", 0.84, 0.15, False, "VDDA", "f_d", "nr_m"),
    "nr_pb": ("p", 0.84, 0.15, False, "nr_m", "cal", "srst"),
    "nr_na": ("n", 0.42, 0.15, False, "VSSA", "f_d", "srst"),
    "nr_nb": ("n", 0.42, 0.15, False, "VSSA", "cal", "srst"),
})


def width_of(name):
    polarity, w, l, lvt, *nets = DEVICES[name]
    return finger_width(l, len(nets) // 2, polarity)


# Rows: devices with aligned pin edges, a tap strip and supply rail on the far side

ROW_GAP = 0.6
VIA_Y = -0.85  # the via stack of an N pin, below its gate contact


def row(entries, y, pins_up, polarity, wells=None, taps=True):
    """Draw (name, x, mirrored) devices; return the channel pins as (net, x, y, metal)."""
    rail = "VDDA" if polarity == "p" else "VSSA"
    tallest = max(DEVICES[name][1] for name, *_ in entries if name in DEVICES)
    pins = []

    def pin(net, x):
        if polarity == "n":
            rect("met1", x - 0.145, VIA_Y - 0.16, x + 0.145, PIN_Y)
            stack(x, VIA_Y, (1, 3))
            pins.append((net, *here(x, VIA_Y), "met3"))
        else:
            pins.append((net, *here(x, PIN_Y), "met1"))

    for name, x, mirrored in entries:
        _, w, l, lvt, *nets = DEVICES[name]
        width = width_of(name)
        with frame(x + width if mirrored else x, y, flip=pins_up, mirror=mirrored):
            strips, gates = fingers(w, l, len(nets) // 2, polarity, lvt)
            for net, strip in zip(nets[0::2], strips):
                if net == rail:
                    rect("met1", strip - 0.145, w, strip + 0.145, tallest + 0.6)
                else:
                    pin(net, strip)
            for net, gate in zip(nets[1::2], gates):
                pin(net, gate)
    left_edge = min(x for _, x, _ in entries)
    right_edge = max(x + width_of(name) for name, x, _ in entries)
    with frame(0, y, flip=pins_up):
        rect("psdm" if polarity == "p" else "nsdm", left_edge - 0.125, -0.125, right_edge + 0.125, tallest + 0.125)
        rect("met1", left_edge - 0.3, tallest + 0.5, right_edge + 0.3, tallest + 1.1)
        for x0, x1 in wells or [(left_edge, right_edge)]:
            if taps:
                strip_tap(x0, x1, tallest + 0.6, "n" if polarity == "p" else "p")
            if polarity == "p":
                rect("nwell", x0 - 0.18, -0.18, x1 + 0.18, tallest + 1.19)
    return pins


def rail_y(y, tallest, pins_up):
    """The centre of a row's supply rail."""
    return y - tallest - 0.8 if pins_up else y + tallest + 0.8


def packed(items, start, leftward=False, width=width_of, gap=ROW_GAP):
    """Entries placed one after another from start, rightward or leftward."""
    entries, x = [], start
    for item in items:
        x -= width(item) if leftward else 0
        entries.append((item, x, False))
        x += -gap if leftward else width(item) + gap
    return entries


def mirrored(entries):
    return [(TWINS[name], 2 * AXIS - x - width_of(TWINS[name]), True) for name, x, _ in entries]


# Channels: one met2 track a net (or a few nets that do not overlap), met1 and met3 straps to them

TRACK_PITCH = 0.55


def track_ys(tracks, first_y):
    """The y of every net's track; an empty entry leaves a track free."""
    return {net: first_y - TRACK_PITCH * index for index, nets in enumerate(tracks) for net in nets.split()}


def channel(tracks, first_y, pins, landings=(), symmetric=(), matched=()):
    """tracks: nets from first_y down. landings: (net, x, metal) met3/met4 drops onto a track. A net
    in symmetric also spans its mirror image, so both halves of the latch see it alike, and the nets
    of a matched pair both span the two together."""
    track_y, spans = track_ys(tracks, first_y), {}
    for net, x, y, metal in pins:
        ty = track_y[net]
        if metal == "met1":
            rect("met1", x - 0.145, min(y, ty - 0.16), x + 0.145, max(y, ty + 0.16))
            via1(x, ty)
        else:
            rect("met3", x - 0.17, min(y, ty), x + 0.17, max(y, ty))
            via2(x, ty)
        spans.setdefault(net, []).append(x)
    for net, x, metal in landings:
        stack(x, track_y[net], (2, 3 if metal == "met3" else 4))
        rect("met3", x - 0.19, track_y[net] - 0.32, x + 0.19, track_y[net] + 0.32)
        spans.setdefault(net, []).append(x)
    for pair in matched:
        both = [x for net in pair for x in spans[net]]
        for net in pair:
            spans[net] = list(both)
    for net, xs in spans.items():
        xs += [2 * AXIS - x for x in xs] if net in symmetric else []
        rect("met2", min(xs) - 0.2, track_y[net] - 0.185, max(xs) + 0.2, track_y[net] + 0.185)
    return track_y


def drop(net, x, y0, y1, metal="met4"):
    """A vertical strap of a net from y0 to y1."""
    half = 0.2 if metal == "met4" else 0.17
    rect(metal, x - half, min(y0, y1), x + half, max(y0, y1))


# Floorplan

AXIS = 58.5  # the latch mirrors about x = AXIS
Y_PB = 4.0  # pin edges of the rows
CH2_TRACKS = [
    "o1n o1p", "en", "o2n o2p", "vbp", "o3n o3p cal_a en_a", "cal", "outn outp a_s en_b", "fire a_n",
    "cal_fb f_late_n", "f_n", "fb_n", "a_d f_d", "fb_d", "saux", "a_late_n", "a_late f_late", "sfb", "cal_n",
]
# Channel 1 from the p row down. Most latch pins are on the n row, so the held and moving nodes take
# the tracks next to it, kept apart by free tracks, and the control lines the tracks above them. A
# track named shield_* is a narrow VSSA line from spine to spine: the one between the sources and the
# held cascode gates keeps g11 and g12 from following src1 and src2 as the calibration settles. Both
# latch inputs come in from the switches at the left, so lat_p and lat_n take a track each, matched in
# length, with a free track either side of each.
CH1_TRACKS = [
    "f_late_n", "a_late_n", "vbp", "", "lat_p nr_m", "", "lat_n", "", "g3 g4", "a_late", "cal_n", "cal", "casc",
    "a_d", "sfb", "aux_m vbn_casc", "vbn_reset", "", "src1", "src2", "shield_a", "g11 g12 f_d", "x1 x2", "",
    "g5 g6", "", "hg1 hg2", "", "srst_n", "srst", "", "g7 g8", "fb1 fb2",
]
DOWNWARD = ["saux", "f_late"]
SYMMETRIC = ["srst", "srst_n", "f_late_n", "a_late", "a_late_n", "a_d", "sfb", "cal", "cal_n"]
MATCHED = [("lat_p", "lat_n")]
Y_NB = Y_PB + 2.4 + (len(CH2_TRACKS) - 1) * TRACK_PITCH
Y_NA = Y_NB + 0.84 + 2 + 1.61  # the two n rows share one tap strip
Y_PA = Y_NA + 2.5 + (len(CH1_TRACKS) - 1) * TRACK_PITCH
LEFT_LANES = ["cal", "a_d", "sfb", "a_late"]
RIGHT_LANES = ["cal_n", "a_late_n", "f_late_n", "vbp", "f_d"]
LANE_PITCH = 0.7

# Left half of the core n row from the axis out, and the logic columns either side of the output stages
CORE_N = ["sdc_n1", "saux1", "ssc1", "ssd1", "scs1", "sfb1", "m7", "sr1", "m9", "m11", "off11", "sb1"]
OUTPUTS = [(None, "o1n_c"), ("o1n_p", "o1n_n"), ("o2n_p", "o2n_n"), ("o3n_pa", "o3n_na"), ("o3n_pb", "o3n_nb")]
LOGIC_LEFT = ["ia1", "ia2", "ia3", "ia4", "ial", "if1", "if2", "if2b", "if3", "ir1"]
LOGIC_RIGHT = ["if4", "if5", "if6", "if7", "ir2", "ir3", "ir4", "ifl"]
LOGIC_GAP = 0.5
P_ENDS = 37.5  # the core p row's bias and logic devices start this far out


def input_device(x, mirrored, src, hg, gate):
    """M1 or M2: four 2/0.35 fingers in a well of their own, tied to the source by li."""
    width = finger_width(0.35, 4, "p")
    tallest = 3
    pins = []
    with frame(x + width if mirrored else x, Y_PA, mirror=mirrored):
        strips, gates = fingers(2, 0.35, 4, "p")
        rect("poly", gates[0], -0.5, gates[-1], -0.17)
        for strip in strips[::2]:
            rect("li", strip - 0.085, 2, strip + 0.085, tallest + 0.7)
        # The strips of each net meet on met2 over the fingers, so one strap a net goes down.
        for net, first, bar_y in ((src, 0, 0.6), (hg, 1, 1.4)):
            for strip in strips[first::2]:
                via1(strip, bar_y)
            rect("met2", strips[first] - 0.16, bar_y - 0.16, strips[-1 - first] + 0.16, bar_y + 0.16)
            pins.append((net, *here(strips[-1 - first], PIN_Y), "met1"))
            BARS[net] = here(strips[-1 - first], bar_y)
        pins.append((gate, *here(gates[-1], PIN_Y), "met1"))
        # The row's VDDA rail runs over this tap, so the tap stays on li with no mcon.
        tap(0, tallest + 0.6, width, tallest + 1.01, "n", mcon=False)
        rect("nwell", -0.18, -0.18, width + 0.18, tallest + 1.19)
    return pins


def latch():
    """The latch rows. Returns the pins of channel 1, those of channel 2 and the rows' extent."""
    # core n row: S_DIFFMD on the axis, the matched switches next to it, loads and cascode further out
    centre = AXIS - width_of("sdf_n") / 2
    left = packed(CORE_N, centre - ROW_GAP, leftward=True)
    n_core = [("sdf_n", centre, False)] + left + mirrored(left) + packed(["mr_n"], left[-1][1] - ROW_GAP, True)
    n_core += packed(["con_n", "coff", "nr_na", "nr_nb", "isr_n"], 2 * AXIS - left[-1][1] + ROW_GAP)
    pins_na = row(n_core, Y_NA, True, "n", taps=False)

    # Each output stage's first gate sits right under the HG drain of S_SC, so HG drops to it
    # through both n rows instead of running out to the logic.
    hg = next(x + width_of(name) - 0.145 for name, x, _ in left if name == "ssc1")
    first = snap(hg - 0.745 - DEVICES["o1n_n"][2] / 2)
    logic = {name: (name + "_p", name + "_n") for name, *_ in INVERTERS}

    def column(pair):
        return max(width_of(name) for name in pair if name)

    start = first + column(OUTPUTS[0]) + column(OUTPUTS[1]) + LOGIC_GAP
    columns = packed(OUTPUTS + [logic[name] for name in LOGIC_LEFT], start, True, column, LOGIC_GAP)
    cluster = columns[:len(OUTPUTS)]
    start = 2 * AXIS - cluster[-1][1] + LOGIC_GAP
    columns += packed([logic[name] for name in LOGIC_RIGHT], start, False, column, LOGIC_GAP)
    p_row = [(p, x, False) for (p, _), x, _ in columns if p] + mirrored([(p, x, 0) for (p, _), x, _ in cluster if p])
    n_row = [(n, x, False) for (_, n), x, _ in columns] + mirrored([(n, x, 0) for (_, n), x, _ in cluster])
    pins_nb = row(n_row, Y_NB, False, "n", taps=False)
    pins_logic = [pin for pin in row(p_row, Y_PB, True, "p") + pins_nb if not pin[0].startswith("hg")]
    for net, x, y, _ in pins_nb:
        if net.startswith("hg"):
            assert any(other == net and abs(px - x) < 0.01 for other, px, *_ in pins_na), "HG misses its drop"
            drop(net, x, y, Y_NA - VIA_Y, "met3")

    # S_AUX and the narrow S_DIFFMD take their gates straight down, off channel 1
    for pin in [pin for pin in pins_na if pin[0] in DOWNWARD]:
        assert all(abs(px - pin[1]) >= 0.64 for _, px, _, _ in pins_nb), f"{pin[0]} meets the n logic row"
        pins_na.remove(pin)
        pins_logic.append(pin)
    span = [min(x for _, x, _ in n_row + n_core), max(x + width_of(name) for name, x, _ in n_row + n_core)]
    strip_tap(*span, Y_NB + 0.84 + 0.6, "p")

    # Core p row: S_DIFFMD on the axis, then M1 and M2, then the current sources. The bias and logic
    # devices stand beyond the ends of the g3/g4 tracks, which their straps would cross on one side only.
    centre = AXIS - width_of("sdc_p") / 2
    inner = packed(["sdf_p1"], centre - ROW_GAP, leftward=True)
    m1_width = finger_width(0.35, 4, "p")
    m1_x = inner[0][1] - 2.0 - m1_width
    sources = packed(["m3b", "m3a"], m1_x - 2.0, leftward=True) + packed(["mr_p"], AXIS - P_ENDS, True)
    p_right = mirrored(sources[:2] + inner) + packed(["con_p", "nr_pa", "nr_pb", "isr_p"], AXIS + P_ENDS)
    wells = [(sources[-1][1], sources[0][1] + width_of("m3b")), (inner[0][1], 2 * AXIS - inner[0][1]),
             (2 * AXIS - sources[0][1] - width_of("m3b"), max(x + width_of(name) for name, x, _ in p_right))]
    pins_pa = row(sources + inner + [("sdc_p", centre, False)] + p_right, Y_PA, False, "p", wells)
    pins_m1 = input_device(m1_x, False, "src1", "hg1", "lat_p")
    pins_m2 = input_device(2 * AXIS - m1_x - m1_width, True, "src2", "hg2", "lat_n")
    return pins_pa + pins_m1 + pins_m2 + pins_na, pins_logic, (span[0] - 0.5, span[1] + 0.5)


SPINES = {"VDDA": (1.1, 114.8), "VSSA": (3.1, 116.8)}  # x of the met4 supply spines, left and right


def spine_tap(net, y, metal=1, half=0.3):
    """A supply line at y between the spines of its net, tied to both; half is half its width."""
    left, right = SPINES[net]
    rect(f"met{metal}", left - 0.55, y - half, right + 0.55, y + half)
    for x in (left, right):
        supply_tie(x, y, metal)


def latch_wiring(pins_core, pins_logic, extent, landings):
    """Both channels, the lanes between them at the sides, and the rails to the spines."""
    lanes = {net: extent[0] - 0.8 - index * LANE_PITCH for index, net in enumerate(LEFT_LANES)}
    lanes |= {net: extent[1] + 0.8 + index * LANE_PITCH for index, net in enumerate(RIGHT_LANES)}
    lane_landings = [(net, x, "met3") for net, x in lanes.items()]
    low = channel(CH2_TRACKS, Y_NB - 1.5, pins_logic, lane_landings)
    high = channel(CH1_TRACKS, Y_PA - 1.0, pins_core, lane_landings + landings, SYMMETRIC, MATCHED)
    assert min(low.values()) > Y_PB + 0.85 and min(high.values()) > Y_NA + 1.45, "a channel is too short"
    for net, x in lanes.items():
        drop(net, x, low[net], high[net], "met3")
    for net, y in high.items():
        if net.startswith("shield"):
            spine_tap("VSSA", y, 2, half=0.08)  # narrow: clear of the vias beside it
    spine_tap("VDDA", rail_y(Y_PB, 1, True))
    spine_tap("VSSA", rail_y(Y_NB, 0.84, False))
    spine_tap("VDDA", rail_y(Y_PA, 3, False))
    return low, high


# Capacitors of the latch: pairs side by side on the axis, each plate a met4 drop to channel 1

Y_MIM = Y_PA + 7.5
VSSA_LINE = Y_PA + 4.45  # met2 under the capacitor column, for the grounded plates and the shields
SHIELD = 15.7  # VSSA drops outside C_FB, from the axis
SIDE_SHIFT = 2.415  # C_R's bottom plate tabs, from the axis
DROP_PITCH = 1.4  # the drops run side by side for tens of um
BARS = {}  # where the strips of M1 and M2 meet, by net


def mim_pair(y, w, gap, shared):
    """Two w x w capacitors either side of the axis. Returns the capm boxes, left first."""
    boxes = []
    for x in (AXIS - gap / 2 - w, AXIS + gap / 2):
        mim(x, y, w, w)
        boxes.append((x, y, x + w, y + w))
    if shared:
        rect("met3", AXIS - gap / 2 - 0.2, y - 0.2, AXIS + gap / 2 + 0.2, y + w + 0.2)
    return boxes


def bottom_lane(box, x, net):
    """A tab of the bottom plate below the capacitor, with a via up to a drop at x."""
    rect("met3", x - 0.3, box[1] - 0.9, x + 0.3, box[1])
    via3(x, box[1] - 0.55)
    return (net, x, box[1] - 0.55)


def crossing(box, net, y):
    """A bottom plate's tab carried across the axis on met3 at y, down to the net's bar over M1 or M2."""
    x, bar_y = BARS[net]
    tab = bottom_lane(box, AXIS + math.copysign(SIDE_SHIFT, AXIS - x), net)
    drop(net, tab[1], y, tab[2])
    for end in (tab[1], x):
        via3(end, y)
    rect("met3", min(tab[1], x) - 0.19, y - 0.19, max(tab[1], x) + 0.19, y + 0.19)
    drop(net, x, bar_y, y)
    stack(x, bar_y, (2, 4))
    rect("met3", x - 0.19, bar_y - 0.32, x + 0.19, bar_y + 0.32)


def clear(pins, net, x):
    """Checks that a drop of net onto channel 1 at x misses the N straps rising past its track."""
    track_y = track_ys(CH1_TRACKS, Y_PA - 1.0)
    assert all(abs(px - x) >= 0.66 for other, px, py, metal in pins
               if metal == "met3" and other != net and track_y[other] > track_y[net] - 0.8), f"{net} meets a strap"


def capacitors(pins):
    """The latch's capacitor pairs, each just wide enough to cover its drops, which land from the axis
    out where no other N strap rises past their tracks. Returns the drops as (net, x, top y)."""
    track_y = track_ys(CH1_TRACKS, Y_PA - 1.0)

    def free(net, x):
        # own straps are met exactly or 0.45 off, so that the vias neither overlap nor crowd
        return all(abs(px - x) >= 0.66 if other != net else abs(px - x) < 1e-6 or abs(px - x) >= 0.45
                   for other, px, py, metal in pins if metal == "met3" and track_y[other] > track_y[net] - 0.8)

    sides = (("g5", "hg1", "g7", "g11", "g3", "fb1"), ("g6", "hg2", "g8", "g12", "g4", "fb2"))
    offsets, floor, caps = {"hg1": AXIS - BARS["hg1"][0]}, 1.0, []
    for width, nets, y in ((3, ["g5"], Y_MIM), (4, ["g7"], Y_MIM + 6), (10, ["g11"], Y_MIM + 13),
                           (14, ["g3", "fb1"], Y_MIM + 26)):
        for net in nets:
            other = sides[1][sides[0].index(net)]
            while not (free(net, AXIS - floor) and free(other, AXIS + floor)
                       and all(abs(floor - taken) >= DROP_PITCH for taken in offsets.values())):
                floor = snap(floor + GRID)
            offsets[net] = floor
        inner = max(1.0, floor + 0.3 - width)
        assert inner + width < SHIELD - 0.5, "a capacitor meets the shields"
        caps.append(mim_pair(y, width, 2 * inner, width in (4, 10)))
        floor = max(floor + DROP_PITCH, inner + width + 0.5)
    cr, ch7, ch11, cfb = caps
    drops = []
    for (g5, hg, g7, g11, g3, fb), side, sign, jog in zip(sides, (0, 1), (-1, 1), (Y_PA + 5.2, Y_PA + 5.9)):
        crossing(cr[1 - side], hg, jog)
        at = dict(zip(sides[side], (AXIS + sign * offsets[net] for net in sides[0])))
        drops += [(g5, at[g5], cr[side][1] + 0.5), (g7, at[g7], ch7[side][1] + 0.5),
                  (g11, at[g11], ch11[side][1] + 0.5), (g3, at[g3], cfb[side][1] + 0.5),
                  bottom_lane(cfb[side], at[fb], fb)]

    # grounded plates: one drop down the axis to the line under the column
    for y0 in (ch7[0][1], ch11[0][1]):
        rect("met3", AXIS - 0.3, y0 - 0.9, AXIS + 0.3, y0)
        via3(AXIS, y0 - 0.55)
    drop("VSSA", AXIS, VSSA_LINE, ch11[0][1] - 0.55)

    # shields between C_FB and the preamplifier's outputs, which swing with the input
    for x in (AXIS, AXIS - SHIELD, AXIS + SHIELD):
        stack(x, VSSA_LINE, (2, 4))
        rect("met3", x - 0.32, VSSA_LINE - 0.19, x + 0.32, VSSA_LINE + 0.19)
        if x != AXIS:
            drop("VSSA", x, VSSA_LINE, cfb[0][3])
    return drops


# Preamplifiers, each drawn with its fingers upright and then turned

PAIR_L = 0.65
Pair = namedtuple("Pair", "w units tail_l tail_shift one two outputs bulk")

# Rows of gates, A B B A over B A A B with a dummy at each end, each with the strips between them.
# outputs holds the lanes where the output lines cross the tracks.
PAIR10 = Pair(16, 6, 2, 0.6,
              (["tail", "inp", "inn", "inn", "inp", "tail"], ["tail", "outn", "tail", "outp", "tail", "outn", "tail"]),
              (["tail", "inn", "inp", "inp", "inn", "tail"], ["tail", "outp", "tail", "outn", "tail", "outp", "tail"]),
              {"outp": 11.39, "outn": 12.59}, "tail")
PAIR8 = Pair(8, 3, 2.1, 0,
             (["tail", "inp", "inn", "inn", "inp", "tail"], ["tail", "outn", "tail", "outp", "tail", "outn", "tail"]),
             (["tail", "inn", "inp", "inp", "inn", "tail"], ["tail", "outp", "tail", "outn", "tail", "outp", "tail"]),
             {"outp": 13.07, "outn": 14.27}, "VDDA")
GATE_TRACKS = {("one", "inp"): 2.7, ("one", "inn"): 2.15, ("two", "inn"): 1.55, ("two", "inp"): 1.0}
PAIR_LANES = {"inp": -2.0, "inn": -2.7, "tail": -3.6}


def pair_tracks(w):
    """The tracks above the first row and below the second; the tail runs between the outputs."""
    top = {"outp": w + 5.3, "tail": w + 5.85, "outn": w + 6.4, "vbp": w + 6.95}
    bottom = {"outn": -w - 1.3, "tail": -w - 1.85, "outp": -w - 2.4}
    return top, bottom


def pair_row(w, gates, strips, flip):
    """One row of an input pair at y = 3.7 (upright) or y = 0 (flipped). Returns gate and strip pins."""
    y = 0 if flip else 3.7
    gate_pins, strip_pins = [], []
    with frame(0, y, flip=flip):
        # The strips are li alone: met1 along them added about 2 fF to each output of the 8-bit
        # pair, most of it to the tail strips beside them.
        strip_x, gate_x = fingers(w, PAIR_L, len(gates), "p", lvt=True, strapped=False)
        for end in ((0, 0), (-1, -1)):
            strip, gate = strip_x[end[0]], gate_x[end[1]]
            rect("li", min(strip, gate) - 0.085, -0.5, max(strip, gate) + 0.085, -0.1)
        for net, x in zip(gates, gate_x):
            if net != "tail":
                gate_pins.append((net, *outer(x, PIN_Y)))
        for net, x in zip(strips, strip_x):
            strip_pins.append((net, *outer(x, w)))
    return gate_pins, strip_pins


def pair_block(pair):
    """Input pair, its tail devices and their tracks, in upright coordinates. Returns the tail rail and
    the landing of the tail's gate, in place."""
    width = finger_width(PAIR_L, len(pair.two[0]), "p")
    top_tracks, bottom_tracks = pair_tracks(pair.w)
    lanes = PAIR_LANES | pair.outputs
    spans = {}

    def strap(net, x, y, ty):
        rect("met1", x - 0.145, min(y, ty - 0.16), x + 0.145, max(y, ty + 0.16))
        via1(x, ty)
        spans.setdefault((net, ty), []).append(x)

    for name, (gates, strips), flip in (("one", pair.one, False), ("two", pair.two, True)):
        gate_pins, strip_pins = pair_row(pair.w, gates, strips, flip)
        for net, x, y in gate_pins:
            strap(net, x, y, GATE_TRACKS[name, net])
        for net, x, y in strip_pins:
            strap(net, x, y, (bottom_tracks if flip else top_tracks)[net])

    # the pair's own well and guard ring, on the tail or up to the tail devices' VDDA rail
    guard_ring(-0.6, -pair.w - 0.6, width + 0.6, pair.w + 4.3, "n", mcon=False)
    rect("nwell", -1.19, -pair.w - 1.19, width + 1.19, pair.w + 4.89)
    tail_y = pair.w + 7.9
    # The 10-bit tail is shifted so that its drains clear the ring's tie. The 8-bit tail's gates
    # are 2.1 um, so that its drain pitch is twice the pair's and its drains land on the pair's
    # own tail straps; at 2 um one of them fell 0.45 um from a strap.
    tail_width = finger_width(pair.tail_l, pair.units, "p")
    tail_x = snap(width / 2 - tail_width / 2 + pair.tail_shift)
    x = width + 0.8
    if pair.bulk == "VDDA":
        y_tap, rail = pair.w + 4.5, tail_y + 1.8
        mcons(x - 0.15, y_tap - 0.15, x + 0.15, y_tap + 0.15)
        rect("met1", x - 0.16, y_tap - 0.2, x + 0.16, rail + 0.3)
        rect("met1", tail_x, rail - 0.3, x + 0.16, rail + 0.3)
    else:
        for y_tap, y_track in ((pair.w + 4.5, top_tracks["tail"]), (-pair.w - 0.8, bottom_tracks["tail"])):
            mcons(x - 0.15, y_tap - 0.15, x + 0.15, y_tap + 0.15)
            rect("met1", x - 0.16, min(y_tap, y_track) - 0.2, x + 0.16, max(y_tap, y_track) + 0.2)
            via1(x, y_track)
            spans.setdefault(("tail", y_track), []).append(x)

    # tail: vbp units sharing a diffusion, sources out, drains to the tail
    straps = []
    with frame(tail_x, tail_y):
        strip_x, gate_x = fingers(1, pair.tail_l, pair.units, "p")
        rect("poly", gate_x[0], -0.5, gate_x[-1], -0.17)
        for index, x in enumerate(strip_x):
            if index % 2:
                straps.append(("tail", *outer(x, PIN_Y)))
            else:
                rect("met1", x - 0.145, 1, x + 0.145, 1.6)
        straps.append(("vbp", *outer(gate_x[pair.units // 2 - 1], PIN_Y)))
        strip_tap(-0.3, tail_width + 0.3, 1.6, "n")
        rect("met1", -0.3, 1.5, tail_width + 0.3, 2.1)
        rect("nwell", -0.48, -0.18, tail_width + 0.48, 2.19)
    for net, x, y in straps:
        strap(net, x, y, top_tracks[net])
    vbp_end = (-2.7, top_tracks["vbp"])
    spans[("vbp", vbp_end[1])].append(vbp_end[0])
    stack(*vbp_end, (2, 4))
    rect("met3", vbp_end[0] - 0.32, vbp_end[1] - 0.19, vbp_end[0] + 0.32, vbp_end[1] + 0.19)

    # lanes joining the tracks of one net
    for (net, y), xs in spans.items():
        if net in lanes:
            xs.append(lanes[net])
            via2(lanes[net], y)
        rect("met2", min(xs) - 0.2, y - 0.185, max(xs) + 0.2, y + 0.185)
    for net in ("inp", "inn", "tail"):
        ys = [y for (name, y) in spans if name == net]
        drop(net, lanes[net], min(ys), max(ys), "met3")
    return here(tail_x + tail_width / 2, tail_y + 1.8), here(*vbp_end)


# Loads: A and B interleaved in pairs (A B B A A B ...), a dummy at each end, serpentine links on met2

LOAD_PITCH = 1.2
LOAD_L = 30
LOAD_NETS = {"A": "outp", "B": "outn"}
LOADS10 = ["dummy"] + ["A", "B", "B", "A"] * 2 + ["dummy"]
LOADS8 = ["dummy"] + ["A", "B", "B", "A"] * 3 + ["dummy"]


def loads(sides):
    """The load segments, upright. Each side's segments are in series from its first, whose top pad is
    the exit, to its last, whose top pad goes to VSSA; the links alternate between the bottom and the
    top pads, A's 0.5 um below the pads at the bottom and above them at the top and B's the other way,
    so that they pass each other. Returns the exits as {net: (x, y)}."""
    length = 2 * RESISTOR_HEAD + LOAD_L
    pads = [poly_resistor(i * LOAD_PITCH, 0, LOAD_L) for i in range(len(sides))]
    right = (len(sides) - 1) * LOAD_PITCH + 0.35
    resistor_implants(0, 0, right, length)
    guard_ring(-0.6, -0.6, right + 0.6, length + 0.6, "p")
    for box in ((-1.01, -1.01, right + 1.01, -0.6), (-1.01, length + 0.6, right + 1.01, length + 1.01),
                (-1.01, -1.01, -0.6, length + 1.01), (right + 0.6, -1.01, right + 1.01, length + 1.01)):
        rect("met1", *box)
    exits = {}
    for side, sign in (("A", -1), ("B", 1)):
        chain = [position for position, name in enumerate(sides) if name == side]
        assert len(chain) % 2 == 0, "a side must end on its top pad"
        for index, (a, b) in enumerate(zip(chain, chain[1:])):
            end = index % 2
            offset = 0.5 * sign * (-1 if end else 1)
            (xa, ya), (xb, _) = pads[a][end], pads[b][end]
            for x in (xa, xb):
                via1(x, ya + offset)
            rect("met2", xa - 0.16, ya + offset - 0.15, xb + 0.16, ya + offset + 0.15)
        x, y = pads[chain[-1]][1]
        rect("met1", x - 0.145, y, x + 0.145, length + 0.8)
        x, y = pads[chain[0]][1]
        via1(x, y)
        rect("met2", x - 0.16, y, x + 0.16, length + 1.8)
        exits[LOAD_NETS[side]] = here(x, length + 1.8)
    for position in (0, len(sides) - 1):
        (x0, y0), (x1, y1) = pads[position]
        rect("met1", x0 - 0.145, -0.8, x0 + 0.145, y0)
        rect("met1", x1 - 0.145, y1, x1 + 0.145, length + 0.8)
    return exits


# The 10-bit preamplifier: pair along the top, loads upright under C_L at the right

PAIR_X, PAIR_Y = 59.6, 103.7  # origin of the upright pair drawing, turned clockwise
LOADS_X, LOADS_Y = 95.5, 54.2
CL_X, CL_Y = 88.0, 94.2
CL_SIZE = 5.0


def preamp(drops):
    """drops: the x of the pre_p and pre_n drops to their switches. Returns the drops' tops, the input
    lanes, the landing of the tail's gate and the tail rail, all in place."""
    with frame(PAIR_X, PAIR_Y, turn=-90):
        rail, gate = pair_block(PAIR10)
        inputs = {"inp": here(PAIR_LANES["inp"], GATE_TRACKS["two", "inp"]),
                  "inn": here(PAIR_LANES["inn"], GATE_TRACKS["two", "inn"])}
        for net in ("inp", "inn"):
            label("met3", net, PAIR_LANES[net], 1.8)
    with frame(LOADS_X, LOADS_Y):
        exits = loads(LOADS10)
        ring = here((len(LOADS10) - 1) * LOAD_PITCH + 1.15, 5)
    rect("met1", ring[0] - 0.2, ring[1] - 0.3, SPINES["VSSA"][1] + 0.55, ring[1] + 0.3)
    supply_tie(SPINES["VSSA"][1], ring[1], 1)

    # C_L side by side on a shared grounded plate
    caps = [(CL_X, CL_Y), (CL_X + 8, CL_Y)]
    for x, y in caps:
        mim(x, y, CL_SIZE, CL_SIZE)
    rect("met3", CL_X + CL_SIZE - 0.2, CL_Y - 0.2, CL_X + 8.2, CL_Y + CL_SIZE + 0.2)
    rect("met3", CL_X + 8 + CL_SIZE, CL_Y + 2.7, SPINES["VSSA"][1] + 0.55, CL_Y + 3.3)
    supply_tie(SPINES["VSSA"][1], CL_Y + 3.0, 3)

    # the output lines: from the drops to the switches, along the pair, to the C_L plates and the loads' exits
    tops = {}
    for net, cap, pre in (("outp", caps[0], "pre_p"), ("outn", caps[1], "pre_n")):
        y = PAIR_Y - PAIR10.outputs[net]
        x, top = exits[net]
        rect("met2", x - 0.16, top, x + 0.16, y)
        via2(x, y)
        stub = cap[0] + 2.0
        rect("met3", drops[pre] - 0.2, y - 0.17, max(x, stub) + 0.2, y + 0.17)
        rect("met4", stub - 0.2, y, stub + 0.2, CL_Y + 1)
        via3(stub, y)
        via3(drops[pre], y)
        tops[pre] = y
    return tops, inputs, gate, rail


# The 8-bit preamplifier, left of the latch's capacitors: the pair turned with its tail toward the
# VDDA spine, the output lines over the loads' first segments, C_L on the drops to the switches

PAIR8_X, PAIR8_Y = 23.2, 56.1  # origin of the upright pair drawing, turned anticlockwise
LOADS8_X = 4.0
CL8_Y = 63.0
CL8_SIZE = 2.0


def preamp8(drops):
    """drops: the x of the pre8_p and pre8_n drops to their switches. Returns the drops' tops, the input
    lanes and the landing of the tail's gate, all in place."""
    with frame(PAIR8_X, PAIR8_Y, turn=90):
        rail, gate = pair_block(PAIR8)
        inputs = {"inp": here(PAIR_LANES["inp"], 1.2), "inn": here(PAIR_LANES["inn"], 2.0)}
        ends = {net: here(0, pair_tracks(PAIR8.w)[0][net])[0] for net in ("outp", "outn")}
    lines = {net: PAIR8_Y + PAIR8.outputs[net] for net in ("outp", "outn")}
    base = lines["outp"] - LOAD_PITCH - 0.175  # the first segment's pads on the outp line
    with frame(LOADS8_X, base, flip=True, turn=90):
        exits = loads(LOADS8)
        ring = here(5, -0.8)
    assert all(abs(exits[net][1] - lines[net]) < 0.01 for net in lines), "an exit misses its line"
    rect("met1", SPINES["VSSA"][0] - 0.55, ring[1] - 0.3, ring[0] + 0.2, ring[1] + 0.3)
    supply_tie(SPINES["VSSA"][0], ring[1], 1)
    rect("met1", SPINES["VDDA"][0] - 0.55, rail[1] - 0.3, rail[0] + 0.2, rail[1] + 0.3)
    supply_tie(SPINES["VDDA"][0], rail[1], 1)

    # output lines over the loads' first segments, from the far end of the pair to the exits
    tops = {}
    for net, pre in (("outp", "pre8_p"), ("outn", "pre8_n")):
        x, y = exits[net]
        rect("met3", ends[net] - 0.2, y - 0.17, x + 0.2, y + 0.17)
        via2(x, y)
        via3(drops[pre], y)
        tops[pre] = y

    # C_L side by side either side of the drops, on a shared plate tied up to the loads' ring
    left, right = drops["pre8_p"] - 0.145 - CL8_SIZE, drops["pre8_n"] + 0.145
    for x, drop_x in ((left, drops["pre8_p"]), (right, drops["pre8_n"])):
        mim(x, CL8_Y, CL8_SIZE, CL8_SIZE)
        rect("met4", min(x + 0.5, drop_x), CL8_Y + 0.1, max(x + CL8_SIZE - 0.5, drop_x), CL8_Y + CL8_SIZE - 0.1)
    rect("met3", left - 0.2, CL8_Y - 0.2, right + CL8_SIZE + 0.2, CL8_Y + CL8_SIZE + 0.2)
    middle = (drops["pre8_p"] + drops["pre8_n"]) / 2
    rect("met3", middle - 0.17, CL8_Y + CL8_SIZE, middle + 0.17, base - 0.8)
    stack(middle, base - 0.8, (1, 3))
    return tops, inputs, gate


# Mode select: the inverter's and the tail gates' nfets and the path switches in an n row on the VSSA
# line, their pfets in a p row above, a channel between

DEVICES.update({
    "sw_p": ("n", 1, 0.15, False, "pre_p", "mode10", "lat_p", "mode8", "pre8_p"),
    "sw_n": ("n", 1, 0.15, False, "pre_n", "mode10", "lat_n", "mode8", "pre8_n"),
    "im_n": ("n", 0.42, 0.15, False, "VSSA", "mode8", "mode10"),
    "tg10_n": ("n", 0.42, 0.15, False, "vbt10", "mode10", "vbp"),
    "tg8_n": ("n", 0.42, 0.15, False, "vbt8", "mode8", "vbp"),
    "im_p": ("p", 0.84, 0.15, False, "VDDA", "mode8", "mode10"),
    "tg10_p": ("p", 0.42, 0.15, False, "vbp", "mode8", "vbt10", "mode10", "VDDA"),
    "tg8_p": ("p", 0.42, 0.15, False, "vbp", "mode10", "vbt8", "mode8", "VDDA"),
})
MODE_TRACKS = ["vbt10", "vbt8", "vbp", "mode10", "mode8"]
MODE_X = 10.5
SWITCH_X = 34.3  # each path's two switches share their latch-side drain, and the two sides mirror
DROPPED = ["pre_p", "pre_n", "pre8_p", "pre8_n", "lat_p", "lat_n"]  # switch pins that take drops, not tracks
VBP_X = 18.5  # vbp rises here from channel 1
VBT10_X = 4.3  # vbt10 rises here beside the loads' ring and runs along the top to the 10-bit tail


def mode_rows():
    """Returns the pins of both rows for the channel, the switch pins that take drops, and the y of the
    top track."""
    y_n = VSSA_LINE + 2.1
    y_p = y_n + 1.5 + 0.55 * (len(MODE_TRACKS) - 1) + 1.0
    n_row = packed(["im_n", "tg10_n", "tg8_n"], MODE_X)
    n_row += [("sw_p", SWITCH_X, False), ("sw_n", SWITCH_X + width_of("sw_p") + ROW_GAP, True)]
    pins = row(n_row, y_n, True, "n") + row(packed(["im_p", "tg10_p", "tg8_p"], MODE_X), y_p, False, "p")
    for x in range(12, 42, 6):
        via1(x, VSSA_LINE + 0.1)  # the n row's rail lies on the VSSA line
    rail = rail_y(y_p, 0.84, False)
    rect("met1", SPINES["VDDA"][0] - 0.55, rail - 0.3, MODE_X, rail + 0.3)
    supply_tie(SPINES["VDDA"][0], rail, 1)
    switched = {net: (x, y) for net, x, y, _ in pins if net in DROPPED}
    for x, y in switched.values():
        rect("met3", x - 0.17, y - 0.4, x + 0.17, y + 0.4)
        via3(x, y)
    return [pin for pin in pins if pin[0] not in DROPPED], switched, y_p - 1.0


# Assembly

TOP_Y = 108.8
VBT10_Y = TOP_Y - 0.6


def comparator():
    core, logic, extent = latch()
    mim_drops = capacitors(core)
    mode_pins, switched, mode_y = mode_rows()
    pre_tops, inputs, gate10, rail = preamp({net: switched[net][0] for net in ("pre_p", "pre_n")})
    pre8_tops, inputs8, gate8 = preamp8({net: switched[net][0] for net in ("pre8_p", "pre8_n")})
    mode_tracks = channel(MODE_TRACKS, mode_y, mode_pins,
                          [("vbt10", VBT10_X, "met4"), ("vbp", VBP_X, "met4"), ("vbt8", gate8[0], "met4")])
    lats = [(net, *switched[net]) for net in ("lat_p", "lat_n")]
    drops = mim_drops + lats + [("vbp", VBP_X, mode_tracks["vbp"])]
    for net, x, y in lats:
        clear(core, net, x)
    clear(core, "vbp", VBP_X)
    low, high = latch_wiring(core, logic, extent, [(net, x, "met4") for net, x, _ in drops])
    for net, x, y in drops:
        drop(net, x, high[net], y)

    # both paths' outputs down to their switches
    for net, y in (pre_tops | pre8_tops).items():
        x, pin_y = switched[net]
        drop(net, x, pin_y, y)

    # tail gates
    drop("vbt8", gate8[0], mode_tracks["vbt8"], gate8[1])
    drop("vbt10", VBT10_X, mode_tracks["vbt10"], VBT10_Y)
    rect("met4", VBT10_X - 0.2, VBT10_Y - 0.2, gate10[0] + 0.2, VBT10_Y + 0.2)
    drop("vbt10", gate10[0], gate10[1], VBT10_Y)

    # inputs from the 10-bit pair's lanes over to the 8-bit pair's
    for net in ("inp", "inn"):
        (x0, y0), (x1, y1) = inputs[net], inputs8[net]
        via3(x0, y0)
        via3(x1, y1)
        rect("met4", x1 - 0.2, y0 - 0.2, x0 + 0.2, y0 + 0.2)
        drop(net, x1, y1, y0)

    # supplies: met4 spines at both sides
    for net, xs in SPINES.items():
        for x in xs:
            rect("met4", x - 0.5, 0.5, x + 0.5, TOP_Y)
        label("met4", net, xs[0], TOP_Y - 1)
    spine_tap("VSSA", VSSA_LINE, 2)
    rail_top = TOP_Y - 1.4
    stack(rail[0], rail_top, (1, 4))
    rect("met3", rail[0] - 0.5, rail_top - 0.19, rail[0] + 0.5, rail_top + 0.19)
    rect("met4", rail[0] - 0.2, rail_top - 0.2, SPINES["VDDA"][1] + 0.5, rail_top + 0.2)

    # ports on the channel tracks
    for net in ("outp", "outn", "cal_a", "cal_fb", "fire"):
        label("met2", net, min(x for name, x, *_ in logic if name == net), low[net])
    label("met2", "mode8", min(x for name, x, *_ in mode_pins if name == "mode8"), mode_tracks["mode8"])
    for net in ("vbp", "vbn_casc"):
        label("met2", net, min(x for name, x, *_ in core if name == net), high[net])


def main():
    comparator()
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/odic_comparator.gds"
    top.write(path)


if __name__ == "__main__":
    main()
