#!/usr/bin/env python3
"""Layout of odic_comparator (preamplifier and latch) for sky130A, drawn with klayout.db."""

import sys
from contextlib import contextmanager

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

def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("met3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def via3(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect("met4", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


# Devices, drawn with their pins toward -y

PIN_Y = -0.5  # the pin side ends here, at the gate contacts' far edge


def contact_of(polarity):
    """Contact column to gate edge. N pins rise on met3, which needs the wider pitch."""
    return 0.4 if polarity == "p" else 0.6


def finger_width(l, gates, polarity):
    contact = contact_of(polarity)
    return 2 * (contact + 0.145) + gates * l + (gates - 1) * 2 * contact


def fingers(w, l, gates, polarity, lvt=False):
    """Gates sharing one diffusion from x = 0, each contacted below it. Returns strip and gate x."""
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
        mcons(x - 0.085, 0.06, x + 0.085, w - 0.06)
        rect("met1", x - 0.145, PIN_Y, x + 0.145, w)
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
    low, high = metals
    for via in (via1, via2, via3)[low - 1:high - 1]:
        via(x, y)


def supply_tie(x, y, low):
    """Two via stacks abreast from met<low> up to a met4 supply, with bars on the metals between."""
    for dx in (-0.35, 0.35):
        stack(x + dx, y, (low, 4))
    for metal in range(max(low, 2), 4):
        rect(f"met{metal}", x - 0.55, y - 0.19, x + 0.55, y + 0.19)


# Latch devices: polarity, w, l, LVT, left pin, gate, right pin (as drawn unmirrored)

DEVICES = {
    "mr_p": ("p", 1, 2, False, "VDDA", "vbp", "vbn_reset"),
    "sdf_p": ("p", 1, 0.35, True, "src1", "f_late_n", "src2"),
    "m3a": ("p", 1, 2, False, "VDDA", "g3", "src1"),
    "m3b": ("p", 1, 2, False, "VDDA", "g3", "src1"),
    "m4a": ("p", 1, 2, False, "VDDA", "g4", "src2"),
    "m4b": ("p", 1, 2, False, "VDDA", "g4", "src2"),
    "sdc_p": ("p", 3, 0.35, True, "src1", "a_late_n", "src2"),
    "con_p": ("p", 0.42, 0.35, True, "vbn_casc", "cal_n", "casc"),
    "mr_n": ("n", 1, 1, True, "VSSA", "vbn_reset", "vbn_reset"),
    "sdc_n": ("n", 1, 0.15, True, "src1", "a_late", "src2"),
    "sdf_n": ("n", 0.42, 0.15, True, "src2", "f_late", "src1"),
    "con_n": ("n", 0.42, 0.15, True, "vbn_casc", "cal", "casc"),
    "coff": ("n", 0.42, 0.15, False, "casc", "cal_n", "VSSA"),
    "saux": ("n", 0.42, 0.15, False, "g5", "saux", "g6"),
}

# S_FB: each side's feedback switch drains its own side's high-gain node
SFB_DRAINS = {
    "sfb1": "hg1",
    "sfb2": "hg2",
}

for one, five, seven, nine, eleven in (("1", "5", "7", "9", "11"), ("2", "6", "8", "10", "12")):
    hg, g3, g5, g7, g11 = "hg" + one, "g" + str(int(one) + 2), "g" + five, "g" + seven, "g" + eleven
    x, fb = "x" + one, "fb" + one
    DEVICES.update({
        "sb" + one: ("n", 0.42, 0.5, False, "vbp", "a_late", g3),
        "off" + eleven: ("n", 0.42, 0.5, False, "VSSA", "cal_n", g11),
        "m" + eleven: ("n", 1, 1, False, "VSSA", g11, x),
        "m" + nine: ("n", 2, 0.5, False, x, "casc", hg),
        "off" + five: ("n", 0.42, 0.15, False, "VSSA", "cal", g5),
        "sr" + one: ("n", 0.42, 0.15, False, "vbn_reset", "srst", g5),
        "m" + five: ("n", 1, 1, True, "VSSA", g5, hg),
        "m" + seven: ("n", 1, 1, True, hg, g7, "VSSA"),
        "off" + seven: ("n", 0.42, 0.15, False, "VSSA", "cal", g7),
        "ssd" + one: ("n", 0.42, 0.15, False, g7, "srst_n", g7),
        "ssc" + one: ("n", 0.84, 0.15, False, g7, "srst", hg),
        "scs" + one: ("n", 0.42, 0.35, True, g11, "a_d", hg),
        "sfb" + one: ("n", 0.42, 0.5, True, fb, "sfb", SFB_DRAINS["sfb" + one]),
    })
for end, hg in (("n", "hg1"), ("p", "hg2")):
    o1, o2, o3, out = "o1" + end, "o2" + end, "o3" + end, "out" + end
    DEVICES.update({
        o1 + "_p": ("p", 1, 2, False, "VDDA", "vbp", o1),
        o1 + "_n": ("n", 0.42, 4, False, "VSSA", hg, o1),
        o1 + "_c": ("n", 0.42, 0.15, False, o1, "cal", "VSSA"),
        o2 + "_p": ("p", 0.84, 0.15, False, "VDDA", o1, o2),
        o2 + "_n": ("n", 0.42, 0.15, False, "VSSA", o1, o2),
        o3 + "_pa": ("p", 0.84, 0.15, False, "VDDA", o2, out),
        o3 + "_na": ("n", 0.84, 0.15, False, o3, o2, out),
        o3 + "_pb": ("p", 0.84, 0.15, False, out, "en", "VDDA"),
        o3 + "_nb": ("n", 0.84, 0.15, False, "VSSA", "en", o3),
    })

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
    polarity, w, l, *_ = DEVICES[name]
    return finger_width(l, 1, polarity)


def twin(name):
    """The other side's device of a mirrored pair."""
    swaps = {"m3a": "m4a", "m3b": "m4b", "sb1": "sb2", "off11": "off12", "m11": "m12", "m9": "m10", "off5": "off6",
             "sr1": "sr2", "m5": "m6", "m7": "m8", "off7": "off8", "ssd1": "ssd2", "ssc1": "ssc2", "scs1": "scs2",
             "sfb1": "sfb2", "m1": "m2"}
    if name in swaps:
        return swaps[name]
    return name.replace("o1n", "o1p").replace("o2n", "o2p").replace("o3n", "o3p")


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
        _, w, l, lvt, left, gate, right = DEVICES[name]
        width = width_of(name)
        with frame(x + width if mirrored else x, y, flip=pins_up, mirror=mirrored):
            strips, gates = fingers(w, l, 1, polarity, lvt)
            for net, strip in zip((left, right), strips):
                if net == rail:
                    rect("met1", strip - 0.145, w, strip + 0.145, tallest + 0.6)
                else:
                    pin(net, strip)
            pin(gate, gates[0])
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


def packed(names, start, leftward=False):
    """Entries placed one after another from start, rightward or leftward."""
    entries, x = [], start
    for name in names:
        width = width_of(name)
        if leftward:
            x -= width
            entries.append((name, x, False))
            x -= ROW_GAP
        else:
            entries.append((name, x, False))
            x += width + ROW_GAP
    return entries


def mirrored(entries, axis):
    return [(twin(name), 2 * axis - x - width_of(twin(name)), True) for name, x, _ in entries]


# Channels: one met2 track a net (or a few nets that do not overlap), met1 and met3 straps to them

TRACK_PITCH = 0.55


def channel(tracks, first_y, step, pins, landings=()):
    """tracks: lists of nets from first_y onwards. landings: (net, x, metal) met3/met4 drops onto a track."""
    track_y = {net: first_y + step * index for index, nets in enumerate(tracks) for net in nets.split()}
    spans = {}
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
    for net, xs in spans.items():
        ty = track_y[net]
        rect("met2", min(xs) - 0.2, ty - 0.185, max(xs) + 0.2, ty + 0.185)
    return track_y


def drop(net, x, y0, y1, metal="met4"):
    """A vertical strap of a net from y0 to y1."""
    half = 0.2 if metal == "met4" else 0.17
    rect(metal, x - half, min(y0, y1), x + half, max(y0, y1))


# Floorplan

AXIS = 58.5  # the latch mirrors about x = AXIS
Y_PB = 4.0  # pin edges of the rows
CH2_TRACKS = [
    "hg1 hg2", "o1n o1p", "o2n o2p", "o3n o3p", "outn outp", "en", "vbp", "cal", "cal_a", "a_n", "a_d", "a_s",
    "a_late", "a_late_n", "cal_fb", "fb_n", "fb_d", "sfb", "cal_n", "en_a", "en_b", "fire", "f_n", "f_d", "saux",
    "f_late", "f_late_n",
]
CH1_TRACKS = [
    "pre_p pre_n", "g3 g4", "fb1 fb2", "g11 g12", "g7 g8", "g5 g6", "x1 x2", "shield", "hg1", "src1", "src2", "hg2",
    "shield", "vbn_reset", "casc", "cal", "cal_n", "srst", "srst_n", "a_late", "a_late_n", "f_late_n", "f_late", "a_d", "sfb",
    "saux", "vbp", "vbn_casc", "f_d", "nr_m",
]
Y_NB = Y_PB + 2.4 + (len(CH2_TRACKS) - 1) * TRACK_PITCH
Y_NA = Y_NB + 0.84 + 2 + 1.61  # the two n rows share one tap strip
Y_PA = Y_NA + 2.5 + (len(CH1_TRACKS) - 1) * TRACK_PITCH
LEFT_LANES = ["hg1", "cal", "a_d", "sfb", "saux", "a_late"]
RIGHT_LANES = ["hg2", "cal_n", "a_late_n", "f_late", "f_late_n", "vbp", "f_d"]
LANE_PITCH = 0.7


def input_device(x, mirrored, src, hg, gate):
    """M1 or M2: four 2/0.35 fingers in a well of their own, tied to the source by li."""
    width = finger_width(0.35, 4, "p")
    tallest = 3
    pins = []
    with frame(x + width if mirrored else x, Y_PA, mirror=mirrored):
        strips, gates = fingers(2, 0.35, 4, "p")
        rect("poly", gates[0], -0.5, gates[-1], -0.17)
        for index, strip in enumerate(strips):
            pins.append((hg if index % 2 else src, *here(strip, PIN_Y), "met1"))
            if index % 2 == 0:
                rect("li", strip - 0.085, 2, strip + 0.085, tallest + 0.7)
        pins.append((gate, *here(gates[-1], PIN_Y), "met1"))
        # The row's VDDA rail runs over this tap, so the tap stays on li with no mcon.
        tap(0, tallest + 0.6, width, tallest + 1.01, "n", mcon=False)
        rect("nwell", -0.18, -0.18, width + 0.18, tallest + 1.19)
    return pins


def latch():
    """The latch rows. Returns the pins of channel 1, those of channel 2 and the rows' extent."""
    # control logic and output stages, as columns of a p and an n device
    outputs = [("o1n_p", "o1n_n"), (None, "o1n_c"), ("o2n_p", "o2n_n"), ("o3n_pa", "o3n_na"), ("o3n_pb", "o3n_nb")]
    logic = [(name + "_p", name + "_n") for name, *_ in INVERTERS if name != "isr"]  # isr sits by the NOR gate

    def pitch(pair):
        return max(width_of(name) for name in pair if name) + ROW_GAP

    columns, x = [], snap(AXIS - (2 * sum(map(pitch, outputs)) + sum(map(pitch, logic)) - ROW_GAP) / 2)
    for pair in outputs + logic:
        columns.append((pair, x))
        x += max(width_of(name) for name in pair if name) + ROW_GAP
    p_row = [(p, x, False) for (p, _), x in columns if p]
    n_row = [(n, x, False) for (_, n), x in columns]
    out_count = len(outputs)
    p_row += mirrored([(p, x, False) for (p, _), x in columns[:out_count] if p], AXIS)
    n_row += mirrored([(n, x, False) for (_, n), x in columns[:out_count]], AXIS)
    inner = columns[out_count - 1]
    assert x <= 2 * AXIS - inner[1] - max(width_of(name) for name in inner[0] if name), "logic meets the output stage"
    pins_pb = row(p_row, Y_PB, True, "p")
    pins_nb = row(n_row, Y_NB, False, "n", taps=False)

    # core: switches nested about the axis, M1 and M2 beside the S_DIFFMD pfet
    saux_x = AXIS - width_of("saux") / 2
    left = packed(["sfb1", "scs1", "ssc1", "ssd1", "off7", "m7", "m5", "sr1", "off5", "m9", "m11", "off11", "sb1"],
                  saux_x - ROW_GAP, leftward=True)
    ends = packed(["sdc_n", "mr_n"], left[-1][1] - ROW_GAP, leftward=True)
    right_end = 2 * AXIS - left[-1][1] + ROW_GAP
    n_core = [("saux", saux_x, False)] + left + mirrored(left, AXIS) + ends
    n_core += packed(["sdf_n", "con_n", "coff", "nr_na", "nr_nb", "isr_n"], right_end)
    pins_na = row(n_core, Y_NA, True, "n", taps=False)
    span = [min(x for _, x, _ in n_row + n_core), max(x + width_of(name) for name, x, _ in n_row + n_core)]
    strip_tap(*span, Y_NB + 0.84 + 0.6, "p")

    sdc_x = AXIS - width_of("sdc_p") / 2
    m1_width = finger_width(0.35, 4, "p")
    m1_x = sdc_x - 2.0 - m1_width
    sources = packed(["m3b", "m3a"], m1_x - 2.0, leftward=True)
    p_left = packed(["sdf_p", "mr_p"], sources[-1][1] - ROW_GAP, leftward=True) + sources
    p_right = mirrored(sources, AXIS)
    p_right += packed(["con_p", "nr_pa", "nr_pb", "isr_p"], max(x + width_of(name) for name, x, _ in p_right) + ROW_GAP)
    wells = [(min(x for _, x, _ in p_left), sources[0][1] + width_of("m3b")),
             (sdc_x, sdc_x + width_of("sdc_p")),
             (2 * AXIS - sources[0][1] - width_of("m3b"), max(x + width_of(name) for name, x, _ in p_right))]
    pins_pa = row(p_left + [("sdc_p", sdc_x, False)] + p_right, Y_PA, False, "p", wells)
    pins_m1 = input_device(m1_x, False, "src1", "hg1", "pre_p")
    pins_m2 = input_device(2 * AXIS - m1_x - m1_width, True, "src2", "hg2", "pre_n")

    extent = (min(x for _, x, _ in n_row + n_core) - 0.5, max(x + width_of(n) for n, x, _ in n_row + n_core) + 0.5)
    return pins_pa + pins_m1 + pins_m2 + pins_na, pins_pb + pins_nb, extent


SPINES = {"VDDA": (1.1, 114.8), "VSSA": (3.1, 116.8)}  # x of the met4 supply spines, left and right


def spine_tap(net, y):
    """A met1 supply line at y between the spines of its net, tied to both."""
    left, right = SPINES[net]
    rect("met1", left - 0.55, y - 0.3, right + 0.55, y + 0.3)
    for x in (left, right):
        supply_tie(x, y, 1)


def latch_wiring(pins_core, pins_logic, extent, landings):
    """Both channels, the lanes between them at the sides, and the rails to the spines."""
    lanes = {net: extent[0] - 0.8 - index * LANE_PITCH for index, net in enumerate(LEFT_LANES)}
    lanes |= {net: extent[1] + 0.8 + index * LANE_PITCH for index, net in enumerate(RIGHT_LANES)}
    lane_landings = [(net, x, "met3") for net, x in lanes.items()]
    low = channel(CH2_TRACKS, Y_NB - 1.5, -TRACK_PITCH, pins_logic, lane_landings)
    high = channel(CH1_TRACKS, Y_PA - 1.0, -TRACK_PITCH, pins_core, lane_landings + landings)
    assert min(low.values()) > Y_PB + 0.85 and min(high.values()) > Y_NA + 1.45, "a channel is too short"
    for net, x in lanes.items():
        drop(net, x, low[net], high[net], "met3")

    # VSSA shields either side of the high-gain and source tracks, tied down to the shared rail at both ends
    ground = rail_y(Y_NB, 0.84, False)
    shields = [Y_PA - 1.0 - TRACK_PITCH * index for index, nets in enumerate(CH1_TRACKS) if nets == "shield"]
    ends = (extent[0] - 0.8 - 7 * LANE_PITCH, extent[1] + 0.8 + 7 * LANE_PITCH)
    for x in ends:
        drop("VSSA", x, ground, max(shields), "met3")
        if min(abs(x - spine) for spine in SPINES["VSSA"]) > 1:
            stack(x, ground, (1, 3))  # else the lane lands on the spine's own tie
        for y in shields:
            via2(x, y)
    for y in shields:
        rect("met2", ends[0] - 0.2, y - 0.185, ends[1] + 0.2, y + 0.185)
    spine_tap("VDDA", rail_y(Y_PB, 1, True))
    spine_tap("VSSA", rail_y(Y_NB, 0.84, False))
    spine_tap("VDDA", rail_y(Y_PA, 3, False))
    return low, high


# Capacitors of the latch: pairs side by side on the axis, each lane a met4 drop to channel 1

Y_MIM = Y_PA + 6.5
VSSA_LINE = Y_PA + 4.8  # met2 under the capacitor column, for the grounded plates


def mim_pair(y, w, gap, shared):
    """Two w x w capacitors either side of the axis. Returns the capm boxes, left first."""
    boxes = []
    for x in (AXIS - gap / 2 - w, AXIS + gap / 2):
        mim(x, y, w, w)
        boxes.append((x, y, x + w, y + w))
    if shared:
        rect("met3", AXIS - gap / 2 - 0.2, y - 0.2, AXIS + gap / 2 + 0.2, y + w + 0.2)
    return boxes


def top_lane(box, x, net):
    """From a top plate out to a drop at x, sideways when the plate does not reach x."""
    x0, y0, x1, y1 = box
    middle = (y0 + y1) / 2
    if not x0 < x < x1:
        rect("met4", min(x - 0.2, x0 + 0.5), middle - 0.4, max(x + 0.2, x1 - 0.5), middle + 0.4)
        return (net, x, middle)
    return (net, x, y0 + 0.5)


def bottom_lane(box, x, net):
    """A tab of the bottom plate below the capacitor, with a via up to a drop at x."""
    x0, y0, x1, y1 = box
    rect("met3", x - 0.3, y0 - 0.9, x + 0.3, y0)
    via3(x, y0 - 0.55)
    return (net, x, y0 - 0.55)


def capacitors():
    """The latch's capacitor pairs. Returns the drops as (net, x, top y), left side first.

    Each drop lands on its channel 1 track between the met3 straps that rise there from the
    switches, so the x of every drop is picked by hand against the row below.
    """
    drops = []
    cr = mim_pair(Y_MIM, 3, 2.0, False)
    ch7 = mim_pair(Y_MIM + 6, 4, 2.0, True)
    ch11 = mim_pair(Y_MIM + 13, 5, 2.0, True)
    cfb = mim_pair(Y_MIM + 21, 14, 2.0, False)
    for side, sign in ((0, -1), (1, 1)):
        g5, hg, g7, g11, g3, fb = (("g5", "hg2", "g7", "g11", "g3", "fb1"), ("g6", "hg1", "g8", "g12", "g4", "fb2"))[side]
        drops += [
            top_lane(cr[side], AXIS + sign * 1.6, g5),
            bottom_lane(cr[side], AXIS + sign * 2.415, hg),
            top_lane(ch7[side], AXIS + sign * 6.4, g7),
            top_lane(ch11[side], AXIS + sign * 7.2, g11),
            top_lane(cfb[side], AXIS + sign * 10.0, g3),
            bottom_lane(cfb[side], AXIS + sign * 12.0, fb),
        ]
    # grounded plates: one drop down the axis to the line under the column
    for y0 in (ch7[0][1], ch11[0][1]):
        rect("met3", AXIS - 0.3, y0 - 0.9, AXIS + 0.3, y0)
        via3(AXIS, y0 - 0.55)
    drop("VSSA", AXIS, VSSA_LINE, ch11[0][1] - 0.55)
    stack(AXIS, VSSA_LINE, (2, 4))
    rect("met3", AXIS - 0.32, VSSA_LINE - 0.19, AXIS + 0.32, VSSA_LINE + 0.19)
    return drops


# Preamplifier, drawn with its fingers upright and then turned to lie along the top

PAIR_W, PAIR_L = 16, 0.65

# gates: A B B A over B A A B with a dummy at each end, and the strips between them
ROW_ONE = ["tail", "inp", "inn", "inn", "inp", "tail"]
ROW_TWO = ["tail", "inn", "inp", "inp", "inn", "tail"]
STRIPS_ONE = ["tail", "outn", "tail", "outp", "tail", "outn", "tail"]
STRIPS_TWO = ["tail", "outp", "tail", "outn", "tail", "outp", "tail"]
GATE_TRACKS = {("one", "inp"): 2.7, ("one", "inn"): 2.15, ("two", "inn"): 1.55, ("two", "inp"): 1.0}
TOP_TRACKS = {"outp": 21.3, "tail": 21.85, "outn": 22.4, "vbp": 22.95}  # the tail between the outputs
BOTTOM_TRACKS = {"outn": -17.3, "tail": -17.85, "outp": -18.4}
PAIR_LANES = {"inp": -2.0, "inn": -2.7, "tail": -3.6, "outp": 11.39, "outn": 12.59}
TAIL_Y = 23.9


def pair_row(gates, strips, flip):
    """One row of the input pair at y = 3.7 (upright) or y = 0 (flipped). Returns gate and strip pins."""
    y = 0 if flip else 3.7
    gate_pins, strip_pins = [], []
    with frame(0, y, flip=flip):
        strip_x, gate_x = fingers(PAIR_W, PAIR_L, len(gates), "p", lvt=True)
        for end in ((0, 0), (-1, -1)):
            strip, gate = strip_x[end[0]], gate_x[end[1]]
            rect("li", min(strip, gate) - 0.085, -0.5, max(strip, gate) + 0.085, -0.1)
        for net, x in zip(gates, gate_x):
            if net != "tail":
                gate_pins.append((net, *outer(x, PIN_Y)))
        for net, x in zip(strips, strip_x):
            strip_pins.append((net, *outer(x, PAIR_W)))
    return gate_pins, strip_pins


def pair_block():
    """Input pair, its tail devices and their tracks, in upright coordinates."""
    width = finger_width(PAIR_L, len(ROW_TWO), "p")
    spans = {}

    def track(net, y, x):
        spans.setdefault((net, y), []).append(x)

    for name, (gates, strips, flip) in {"one": (ROW_ONE, STRIPS_ONE, False), "two": (ROW_TWO, STRIPS_TWO, True)}.items():
        gate_pins, strip_pins = pair_row(gates, strips, flip)
        for net, x, y in gate_pins:
            ty = GATE_TRACKS[name, net]
            rect("met1", x - 0.145, min(y, ty - 0.16), x + 0.145, max(y, ty + 0.16))
            via1(x, ty)
            track(net, ty, x)
        for net, x, y in strip_pins:
            ty = (BOTTOM_TRACKS if flip else TOP_TRACKS)[net]
            rect("met1", x - 0.145, min(y, ty - 0.16), x + 0.145, max(y, ty + 0.16))
            via1(x, ty)
            track(net, ty, x)

    # the pair's own well, tied to the tail through a guard ring
    guard_ring(-0.6, -16.6, width + 0.6, PAIR_W + 4.3, "n", mcon=False)
    rect("nwell", -1.19, -17.19, width + 1.19, PAIR_W + 4.89)
    for y_tap, y_track in ((PAIR_W + 4.5, TOP_TRACKS["tail"]), (-16.8, BOTTOM_TRACKS["tail"])):
        x = width + 0.8
        mcons(x - 0.15, y_tap - 0.15, x + 0.15, y_tap + 0.15)
        rect("met1", x - 0.16, min(y_tap, y_track) - 0.2, x + 0.16, max(y_tap, y_track) + 0.2)
        via1(x, y_track)
        track("tail", y_track, x)

    # tail: six vbp units sharing a diffusion, sources out, drains to the tail
    tail_width = finger_width(2, 6, "p")
    tail_x = snap(width / 2 - tail_width / 2 + 0.6)  # its tail drains clear of the ring's tie
    straps = []
    with frame(tail_x, TAIL_Y):
        strip_x, gate_x = fingers(1, 2, 6, "p")
        rect("poly", gate_x[0], -0.5, gate_x[-1], -0.17)
        for index, x in enumerate(strip_x):
            if index % 2:
                straps.append(("tail", *outer(x, PIN_Y)))
            else:
                rect("met1", x - 0.145, 1, x + 0.145, 1.6)
        straps.append(("vbp", *outer(gate_x[2], PIN_Y)))
        strip_tap(-0.3, tail_width + 0.3, 1.6, "n")
        rect("met1", -0.3, 1.5, tail_width + 0.3, 2.1)
        rect("nwell", -0.48, -0.18, tail_width + 0.48, 2.19)
    for net, x, y in straps:
        ty = TOP_TRACKS[net]
        rect("met1", x - 0.145, ty - 0.16, x + 0.145, y)
        via1(x, ty)
        track(net, ty, x)
    vbp_end = (-2.7, TOP_TRACKS["vbp"])
    track("vbp", TOP_TRACKS["vbp"], vbp_end[0])
    stack(*vbp_end, (2, 4))
    rect("met3", vbp_end[0] - 0.32, vbp_end[1] - 0.19, vbp_end[0] + 0.32, vbp_end[1] + 0.19)

    # lanes joining the tracks of one net
    for (net, y), xs in spans.items():
        if net in PAIR_LANES:
            xs.append(PAIR_LANES[net])
            via2(PAIR_LANES[net], y)
        rect("met2", min(xs) - 0.2, y - 0.185, max(xs) + 0.2, y + 0.185)
    for net in ("inp", "inn", "tail"):
        ys = [y for (name, y) in spans if name == net]
        drop(net, PAIR_LANES[net], min(ys), max(ys), "met3")
    return here(tail_x + tail_width / 2, TAIL_Y + 1.8)


# Loads: A and B interleaved as A B B A A B B A, a dummy at each end, serpentine links on met2

LOAD_PITCH = 1.2
LOAD_L = 30
LOAD_SIDES = ["dummy", "A", "B", "B", "A", "A", "B", "B", "A", "dummy"]
BOTTOM_LINKS = [(1, 4, -0.5), (5, 8, -0.5), (2, 3, 0.5), (6, 7, 0.5)]  # positions and the link's offset
TOP_LINKS = [(4, 5, 0.5), (3, 6, -0.5)]
LOAD_EXITS = {1: "outp", 2: "outn"}
LOAD_GROUNDS = [0, 7, 8, 9]


def loads():
    """The eight load segments and two dummies, upright. Returns the exits as {net: (x, y)}."""
    length = 2 * RESISTOR_HEAD + LOAD_L
    pads = [poly_resistor(i * LOAD_PITCH, 0, LOAD_L) for i in range(len(LOAD_SIDES))]
    right = (len(LOAD_SIDES) - 1) * LOAD_PITCH + 0.35
    resistor_implants(0, 0, right, length)
    guard_ring(-0.6, -0.6, right + 0.6, length + 0.6, "p")
    for box in ((-1.01, -1.01, right + 1.01, -0.6), (-1.01, length + 0.6, right + 1.01, length + 1.01),
                (-1.01, -1.01, -0.6, length + 1.01), (right + 0.6, -1.01, right + 1.01, length + 1.01)):
        rect("met1", *box)
    for links, end in ((BOTTOM_LINKS, 0), (TOP_LINKS, 1)):
        for a, b, offset in links:
            (xa, ya), (xb, _) = pads[a][end], pads[b][end]
            for x in (xa, xb):
                via1(x, ya + offset)
            rect("met2", xa - 0.16, ya + offset - 0.15, xb + 0.16, ya + offset + 0.15)
    for position in LOAD_GROUNDS:
        for end, (x, y) in enumerate(pads[position]):
            if end or LOAD_SIDES[position] == "dummy":
                rect("met1", x - 0.145, -0.8 if end == 0 else y, x + 0.145, y if end == 0 else length + 0.8)
    exits = {}
    for position, net in LOAD_EXITS.items():
        x, y = pads[position][1]
        via1(x, y)
        rect("met2", x - 0.16, y, x + 0.16, length + 1.8)
        exits[net] = here(x, length + 1.8)
    return exits


# Preamplifier placement: loads, pair and C_L in a line above the capacitor column

PAIR_X, PAIR_Y = 59.6, 102.5  # origin of the upright pair drawing, turned clockwise
LOADS_X = 4.0
PRE_DROPS = {"pre_p": AXIS - 17, "pre_n": AXIS + 17}
CL_X, CL_Y = 88.0, 93.0


def preamp():
    """Returns the drops of pre_p and pre_n, the vbp landing and the tail rail, all in place."""
    with frame(PAIR_X, PAIR_Y, turn=-90):
        rail = pair_block()
        vbp = here(-2.7, TOP_TRACKS["vbp"])
        for net in ("inp", "inn"):
            label("met3", net, PAIR_LANES[net], 1.8)
    with frame(LOADS_X, PAIR_Y - PAIR_LANES["outp"] + 0.175 + LOAD_PITCH, turn=-90):
        exits = loads()
        ring = here(5, -0.8)
    rect("met1", SPINES["VSSA"][0] - 0.55, ring[1] - 0.3, ring[0] + 0.2, ring[1] + 0.3)
    supply_tie(SPINES["VSSA"][0], ring[1], 1)

    # C_L side by side on a shared grounded plate
    caps = [(CL_X, CL_Y), (CL_X + 8, CL_Y)]
    for x, y in caps:
        mim(x, y, 6, 6)
    rect("met3", CL_X + 5.8, CL_Y - 0.2, CL_X + 8.2, CL_Y + 6.2)
    rect("met3", CL_X + 14, CL_Y + 2.7, SPINES["VSSA"][1] + 0.55, CL_Y + 3.3)
    supply_tie(SPINES["VSSA"][1], CL_Y + 3.0, 3)

    # the output lines: from the loads' exits, past both drops, to the C_L plates
    drops = {}
    for net, (x, y), cap in (("outp", exits["outp"], caps[0]), ("outn", exits["outn"], caps[1])):
        stub = cap[0] + 2.0
        rect("met3", x - 0.2, y - 0.17, stub + 0.2, y + 0.17)
        via2(x, y)
        rect("met4", stub - 0.2, y, stub + 0.2, CL_Y + 1)
        via3(stub, y)
        pre = "pre_p" if net == "outp" else "pre_n"
        via3(PRE_DROPS[pre], y)
        drops[pre] = (PRE_DROPS[pre], y)
    return drops, vbp, rail


# Assembly

TOP_Y = 107.6


def comparator():
    core, logic, extent = latch()
    mim_drops = capacitors()
    pre_drops, vbp, rail = preamp()
    drops = mim_drops + [(net, x, y) for net, (x, y) in pre_drops.items()]
    low, high = latch_wiring(core, logic, extent, [(net, x, "met4") for net, x, _ in drops])
    for net, x, y in drops:
        drop(net, x, high[net], y)

    # vbp up the right side to the tail devices
    lane = extent[1] + 0.8 + RIGHT_LANES.index("vbp") * LANE_PITCH
    via3(lane, high["vbp"])
    drop("vbp", lane, high["vbp"], vbp[1])
    rect("met4", vbp[0] - 0.2, vbp[1] - 0.2, lane + 0.2, vbp[1] + 0.2)

    # supplies: met4 spines at both sides
    for net, xs in SPINES.items():
        for x in xs:
            rect("met4", x - 0.5, 0.5, x + 0.5, TOP_Y)
        label("met4", net, xs[0], TOP_Y - 1)
    rect("met2", AXIS - 0.3, VSSA_LINE - 0.2, SPINES["VSSA"][1] + 0.55, VSSA_LINE + 0.2)
    supply_tie(SPINES["VSSA"][1], VSSA_LINE, 2)
    rail_top = TOP_Y - 1.4
    stack(rail[0], rail_top, (1, 4))
    rect("met3", rail[0] - 0.5, rail_top - 0.19, rail[0] + 0.5, rail_top + 0.19)
    rect("met4", rail[0] - 0.2, rail_top - 0.2, SPINES["VDDA"][1] + 0.5, rail_top + 0.2)

    # ports on the channel tracks
    for net in ("outp", "outn", "cal_a", "cal_fb", "fire"):
        label("met2", net, min(x for name, x, *_ in logic if name == net), low[net])
    for net in ("vbp", "vbn_casc"):
        label("met2", net, min(x for name, x, *_ in core if name == net), high[net])


def main():
    comparator()
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/odic_comparator.gds"
    top.write(path)


if __name__ == "__main__":
    main()
