#!/usr/bin/env python3
"""Draws the pseudo-resistor core pr_core for SKY130 and writes build/gds/pr_core.gds."""
import argparse
import os
from contextlib import contextmanager

GRID = 0.005
CELL = "pr_core"

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
PIN_LAYERS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
LABEL_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# devices
PFET_W, PFET_L = 0.42, 1.5
NFET_W, NFET_L = 0.5, 20.0
CASCODE_L = 0.5
GROUP_UNITS = 3
REF_UNITS = 6
DUMMY_L = 0.15

# diffusion lengths along a strip
# The butted tap is 0.35 long so that its contact clears the stub's by 0.17, and the stub is 0.30
# because Magic wants a butted tap 0.3 from the nearest gate.
TAP_LEN = 0.35
STUB_LEN = 0.30
CONTACT_LEN = 0.28
END_CONTACT_LEN = 0.30
GAP_LEN = 0.21
FAR_TAP_LEN = 0.30

# rules used by the drawing
ENDCAP = 0.13
POLY_TO_DIFF = 0.075
BAR_GAP = 0.16  # puts the comb's contacts 0.235 from the p-diffusion
BAR_H = 0.33
BAR_POLY_W = 0.17
LICON = 0.17
MCON = 0.17
VIA = 0.15
VIA2 = 0.20
NWELL_ENCLOSURE = 0.18
NWELL_MIN = 0.84
NWELL_SPACE = 1.27
IMPLANT_ENCLOSURE = 0.125
STRIP_SPACE = 0.47  # two strips in one well: their gate endcaps end 0.21 apart
LI_SPACE = 0.17

# p-well holes in the deep n-well
# The 20 um nfet gets a p-tap at each end, because every n-diffusion must lie within 15 um of
# one, and a tap rail along each side.
DNW_HOLE_ENCLOSURE = 1.03
DNW_NWELL_OVERLAP = 0.40
DNW_TO_NWELL = 4.5
PTAP_TO_NWELL = 0.13
TAP_TO_DIFF = 0.27
BAR_OVERLAP = 0.25
POLY_TO_TAP = 0.055
RAIL_W = 0.15
PAD_TO_RAIL = 0.35  # a poly contact keeps 0.235 from p+ diffusion
# Magic grows each hole's taps by 0.13 and closes gaps of up to 0.84 when it paints the p-well,
# so two holes 0.84 apart end to end would merge across the n-well strip between them.
DNW_HOLE_SPACE = 0.86
# a follower's gate contact sits beside its diffusion, 0.19 from it
GATE_PAD_U = NFET_W / 2 + 0.19 + LICON / 2
# NC2's drain and NC1's drain leave their holes sideways, on li, to this offset
DRAIN_EXIT_U = 0.6
RAIL_U = NFET_W / 2 + POLY_TO_DIFF + BAR_POLY_W + POLY_TO_TAP
HOLE_W = 2 * (RAIL_U + RAIL_W + PTAP_TO_NWELL)
# poly shields at g just outside ND2's hole; the contact keeps 0.235 from the far tap
SHIELD_U = HOLE_W / 2 + 0.08
SHIELD_W = 0.28

# wires
M_LINE_W = 0.17
G_LINE_W = 0.23
BODY_LINE_W = 0.30
SUPPLY3_W = 0.40
SUPPLY3_PITCH = 1.0
BUS_W = 0.40
BUS_PITCH = 0.9

CHAINS = ("p", "n")
SEGMENTS = 9


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def chain_nodes(chain):
    return [f"{chain}a"] + [f"{chain}n{i}" for i in range(1, SEGMENTS)] + [f"{chain}b"]


def group_nets(chain, segment, group):
    ends = chain_nodes(chain)
    outer = ends[segment - 1] if group == "A" else ends[segment]
    return outer, f"{chain}m{segment}", f"{chain}g{segment}"


class Drawing:
    """Rectangles, labels and wells, drawn through a stack of frames (shift, axis swap, mirror)."""

    def __init__(self):
        self.shapes = []
        self.labels = []
        self.wells = []
        self.frames = [(1, 0, 0, 1, 0.0, 0.0)]

    @contextmanager
    def frame(self, x=0.0, y=0.0, swap=False, mirror=False):
        """Local x runs along the parent's y when swap is set; mirror flips the parent's x."""
        a, b, c, dd = (0, 1, 1, 0) if swap else (1, 0, 0, 1)
        if mirror:
            a, b = -a, -b
        pa, pb, pc, pd, px, py = self.frames[-1]
        self.frames.append((pa * a + pb * c, pa * b + pb * dd, pc * a + pd * c, pc * b + pd * dd,
                            pa * x + pb * y + px, pc * x + pd * y + py))
        try:
            yield
        finally:
            self.frames.pop()

    def map(self, x, y):
        a, b, c, dd, ox, oy = self.frames[-1]
        return snap(a * x + b * y + ox), snap(c * x + dd * y + oy)

    def box(self, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.map(x0, y0), self.map(x1, y1)
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    def rect(self, layer, x0, y0, x1, y1):
        box = self.box(x0, y0, x1, y1)
        self.shapes.append((layer, *box))
        return box

    def square(self, layer, x, y, size):
        return self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, net, x, y, size=0.2):
        self.shapes.append(("pin:" + layer, *self.box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)))
        self.labels.append((net, layer, *self.map(x, y)))

    def well(self, name, kind, node, box):
        self.wells.append((name, kind, node, box))

    # contacts
    def licon(self, x, y):
        self.square("licon", x, y, LICON)

    def poly_contact(self, x, y):
        self.square("licon", x, y, LICON)
        self.square("npc", x, y, LICON + 0.2)

    def mcon(self, x, y, pad=True):
        self.square("mcon", x, y, MCON)
        if pad:
            self.rect("met1", x - 0.185, y - 0.115, x + 0.185, y + 0.115)

    def via(self, x, y):
        self.square("met1", x, y, 0.32)
        self.square("via", x, y, VIA)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("met2", x, y, 0.37)
        self.square("via2", x, y, VIA2)
        self.square("met3", x, y, SUPPLY3_W)

    def stack(self, x, y):
        """li to metal 3 at one spot."""
        self.mcon(x, y, pad=False)
        self.via(x, y)
        self.via2(x, y)


def hstrip(d, y, x_left, x_right):
    """li strip over a row of contacts at height y."""
    d.rect("li", x_left - 0.08, y - LICON / 2, x_right + 0.08, y + LICON / 2)


def hline(d, layer, y, x0, x1, width):
    d.rect(layer, x0, y - width / 2, x1, y + width / 2)


def vline(d, layer, x, y0, y1, width):
    d.rect(layer, x - width / 2, y0, x + width / 2, y1)


# chain strip: tap | stub | dummy | contact | gates | contact, then a dummy poly past the end
# The middle end has no dummy transistor: its stub would add p+ junction at m, which leaks
# across the group when hot. The poly alone gives the last unit its neighbour.
def chain_strip_x(xs):
    x = xs + TAP_LEN
    layout = {"tap": (xs, x)}
    layout["stub_left"] = (x, x + STUB_LEN)
    x += STUB_LEN
    layout["dummy_left"] = (x, x + DUMMY_L)
    x += DUMMY_L
    layout["contact_left"] = (x, x + CONTACT_LEN)
    x += CONTACT_LEN
    gates = []
    for k in range(GROUP_UNITS):
        gates.append((x, x + PFET_L))
        x += PFET_L + (GAP_LEN if k < GROUP_UNITS - 1 else 0)
    layout["gates"] = gates
    layout["contact_right"] = (x, x + END_CONTACT_LEN)
    x += END_CONTACT_LEN
    layout["end"] = x
    layout["dummy_right"] = (x + POLY_TO_DIFF, x + POLY_TO_DIFF + DUMMY_L)
    return layout


CHAIN_STRIP_LEN = chain_strip_x(0)["end"]
REF_STRIP_LEN = 2 * (TAP_LEN + STUB_LEN + DUMMY_L) + (REF_UNITS + 1) * CONTACT_LEN + REF_UNITS * PFET_L
DUMMY_STRIP_LEN = 2 * (TAP_LEN + END_CONTACT_LEN) + (GROUP_UNITS - 1) * CONTACT_LEN + GROUP_UNITS * PFET_L
DOUBLE_ROW_H = 2 * PFET_W + STRIP_SPACE + 2 * NWELL_ENCLOSURE


def gate_poly(d, gates, yd, bar):
    """Gate fingers with the comb bar above (bar=+1) or below (bar=-1) the diffusion."""
    if bar > 0:
        low = yd + PFET_W + BAR_GAP
        bottom, top = yd - ENDCAP, low
    else:
        low = yd - BAR_GAP - BAR_H
        bottom, top = low + BAR_H, yd + PFET_W + ENDCAP
    for x0, x1 in gates:
        d.rect("poly", x0, bottom, x1, top)
    x0, x1 = gates[0][0], gates[-1][1]
    d.rect("poly", x0, low, x1, low + BAR_H)
    return low + BAR_H / 2


def dummy_gate(d, span, yd, bar, bar_y):
    """Dummy finger tied to the diffusion beside it; over diffusion it is a shorted device, which LVS drops."""
    x0, x1 = span
    xc = (x0 + x1) / 2
    if bar > 0:
        d.rect("poly", x0, yd - ENDCAP, x1, bar_y)
    else:
        d.rect("poly", x0, bar_y, x1, yd + PFET_W + ENDCAP)
    d.rect("poly", xc - LICON / 2 - 0.05, bar_y - BAR_H / 2, xc + LICON / 2 + 0.05, bar_y + BAR_H / 2)
    d.poly_contact(xc, bar_y)
    yc = yd + PFET_W / 2
    low, high = sorted((yc, bar_y + bar * (LICON / 2 + 0.08)))
    d.rect("li", xc - LICON / 2, low, xc + LICON / 2, high)


def chain_strip(d, xs, yd, bar, chain, segment, group):
    outer, middle, gate = group_nets(chain, segment, group)
    strip = chain_strip_x(xs)
    yc = yd + PFET_W / 2
    d.rect("diff", strip["stub_left"][0], yd, strip["end"], yd + PFET_W)
    bar_y = gate_poly(d, strip["gates"], yd, bar)
    dummy_gate(d, strip["dummy_left"], yd, bar, bar_y)

    # the middle end's dummy finger joins the comb, so that g and not m lies beside m's contact
    x0, x1 = strip["dummy_right"]
    if bar > 0:
        d.rect("poly", x0, yd - ENDCAP, x1, bar_y + BAR_H / 2)
    else:
        d.rect("poly", x0, bar_y - BAR_H / 2, x1, yd + PFET_W + ENDCAP)
    d.rect("poly", strip["gates"][-1][1], bar_y - BAR_H / 2, x1, bar_y + BAR_H / 2)

    # outer terminal, tied to the butted tap
    x_stub = strip["stub_left"][0] + 0.06 + LICON / 2
    x_contact = sum(strip["contact_left"]) / 2
    d.licon(x_stub, yc)
    d.licon(x_contact, yc)
    hstrip(d, yc, xs + 0.06, x_contact + LICON / 2)

    # middle terminal on li, over the dummy finger to the band's m line
    x_contact = strip["contact_right"][0] + 0.055 + LICON / 2
    x_middle = sum(strip["dummy_right"]) / 2
    d.licon(x_contact, yc)
    hstrip(d, yc, x_contact - LICON / 2, x_middle + LICON / 2)

    # gate comb, contacted over the last unit
    x_gate = sum(strip["gates"][-1]) / 2
    d.poly_contact(x_gate, bar_y)
    hstrip(d, bar_y, x_gate - LICON / 2, x_gate + LICON / 2)
    d.mcon(x_gate, bar_y)
    return outer, {"yc": yc, "bar_y": bar_y, "x_gate": x_gate, "x_middle": x_middle}


# rows of a column from the top: the chain's boundary nodes in order, between two dummy rows
def column_rows():
    nodes = ["a"] + [f"n{i}" for i in range(1, SEGMENTS)] + ["b"]
    rows = [("dummy", "top")]
    for k, node in enumerate(nodes):
        groups = []
        if k > 0:
            groups.append((k, "B"))
        if k < SEGMENTS:
            groups.append((k + 1, "A"))
        rows.append(("chain", node, groups))
    return rows + [("dummy", "bottom")]


ROWS = column_rows()


def row_height(row):
    if row[0] == "chain" and len(row[2]) == 2:
        return DOUBLE_ROW_H
    return NWELL_MIN


def row_bottoms():
    """Bottom of every row, the array centred on y = 0."""
    total = sum(row_height(r) for r in ROWS) + (len(ROWS) - 1) * NWELL_SPACE
    y = total / 2
    bottoms = []
    for row in ROWS:
        y -= row_height(row)
        bottoms.append(snap(y))
        y -= NWELL_SPACE
    return bottoms


def chain_row(d, xs, yb, chain, node, groups):
    """One boundary node's well: group B of the segment above (upper strip, comb above) and group A
    of the segment below (lower strip, comb below); an end row holds one of them."""
    if len(groups) == 2:
        height = DOUBLE_ROW_H
        lower = yb + NWELL_ENCLOSURE
        diffs = [lower + PFET_W + STRIP_SPACE, lower]
        bars = [1, -1]
    else:
        height = NWELL_MIN
        if groups[0][1] == "B":
            diffs, bars = [yb + height - NWELL_ENCLOSURE - PFET_W], [1]
        else:
            diffs, bars = [yb + NWELL_ENCLOSURE], [-1]
    strips = {}
    for (segment, group), yd, bar in zip(groups, diffs, bars):
        outer, info = chain_strip(d, xs, yd, bar, chain, segment, group)
        assert outer == f"{chain}{node}"
        strips[(segment, group)] = info

    # a butted tap on each strip, implants merged across the pair
    low, high = min(diffs), max(diffs) + PFET_W
    x_tap = xs + 0.06 + LICON / 2
    for yd in diffs:
        d.rect("tap", xs, yd, xs + TAP_LEN, yd + PFET_W)
        d.licon(x_tap, yd + PFET_W / 2)
    e = IMPLANT_ENCLOSURE
    d.rect("nsdm", xs - e, low - e, xs + TAP_LEN, high + e)
    d.rect("psdm", xs + TAP_LEN, low - e, xs + CHAIN_STRIP_LEN + e, high + e)
    d.rect("li", x_tap - LICON / 2, low + PFET_W / 2 - LICON / 2, x_tap + LICON / 2, high - PFET_W / 2 + LICON / 2)
    y_pin = diffs[0] + PFET_W / 2
    d.mcon(x_tap, y_pin)
    d.pin("met1", f"{chain}{node}", x_tap, y_pin)

    box = d.rect("nwell", xs - NWELL_ENCLOSURE, yb, xs + CHAIN_STRIP_LEN + NWELL_ENCLOSURE, yb + height)
    d.well(f"{chain}{node}", "nwell", f"{chain}{node}", box)
    return strips


def ref_row(d, yb):
    """P_REF: its units in one strip at x = 0, drains shared at vss, sources and well at vref.

    Both ends are sources when the count is even. With an odd count the right end is a drain,
    which ends the diffusion with a bare dummy poly, since a butted tap there would short it to vref."""
    height = NWELL_MIN
    yd = yb + (height - PFET_W) / 2
    yc = yd + PFET_W / 2
    odd = REF_UNITS % 2 == 1
    length = REF_STRIP_LEN - (TAP_LEN + STUB_LEN + DUMMY_L - POLY_TO_DIFF - DUMMY_L) * odd
    xs = -length / 2
    x = xs
    d.rect("tap", x, yd, x + TAP_LEN, yd + PFET_W)
    x += TAP_LEN
    diff_left = x
    x += STUB_LEN
    fingers = [(x, x + DUMMY_L)]
    x += DUMMY_L
    contacts = []
    for k in range(REF_UNITS + 1):
        contacts.append((x, x + CONTACT_LEN))
        x += CONTACT_LEN
        if k < REF_UNITS:
            fingers.append((x, x + PFET_L))
            x += PFET_L
    if odd:
        diff_right = x
        fingers.append((x + POLY_TO_DIFF, x + POLY_TO_DIFF + DUMMY_L))
        x_end = x + POLY_TO_DIFF + DUMMY_L
        well_right = diff_right + NWELL_ENCLOSURE
    else:
        fingers.append((x, x + DUMMY_L))
        x += DUMMY_L + STUB_LEN
        diff_right = x
        d.rect("tap", x, yd, x + TAP_LEN, yd + PFET_W)
        x_end = x + TAP_LEN
        well_right = x_end + NWELL_ENCLOSURE

    d.rect("diff", diff_left, yd, diff_right, yd + PFET_W)
    d.rect("psdm", diff_left, yd - IMPLANT_ENCLOSURE, diff_right + IMPLANT_ENCLOSURE * odd, yd + PFET_W + IMPLANT_ENCLOSURE)
    d.rect("nsdm", xs - IMPLANT_ENCLOSURE, yd - IMPLANT_ENCLOSURE, diff_left, yd + PFET_W + IMPLANT_ENCLOSURE)
    if not odd:
        d.rect("nsdm", diff_right, yd - IMPLANT_ENCLOSURE, x_end + IMPLANT_ENCLOSURE, yd + PFET_W + IMPLANT_ENCLOSURE)
    bar_y = gate_poly(d, fingers[1:-1], yd, 1)
    for span in (fingers[0], fingers[-1]):
        dummy_gate(d, span, yd, 1, bar_y)

    # butted tap and stub at the left end are vref, so the end dummy is shorted
    x_tap_left = xs + 0.06 + LICON / 2
    x_stub_left = diff_left + 0.06 + LICON / 2
    first, last = sum(contacts[0]) / 2, sum(contacts[-1]) / 2
    for x in (x_tap_left, x_stub_left):
        d.licon(x, yc)
    hstrip(d, yc, x_tap_left - LICON / 2, first + LICON / 2)
    if odd:
        hstrip(d, yc, last - LICON / 2, sum(fingers[-1]) / 2 + LICON / 2)
    else:
        x_tap_right, x_stub_right = x_end - 0.06 - LICON / 2, diff_right - 0.06 - LICON / 2
        d.licon(x_tap_right, yc)
        d.licon(x_stub_right, yc)
        hstrip(d, yc, last - LICON / 2, x_tap_right + LICON / 2)

    # sources down to the vref line, drains up over the comb to the vss line
    y_vref = yd - 0.30
    y_vss = bar_y + 0.335
    sources, drains = [], []
    for k, (x0, x1) in enumerate(contacts):
        x = (x0 + x1) / 2
        d.licon(x, yc)
        if k % 2 == 0:
            top = yc + LICON / 2 + (0.08 if 0 < k < REF_UNITS else 0)
            d.rect("li", x - LICON / 2, y_vref - 0.115, x + LICON / 2, top)
            d.mcon(x, y_vref, pad=False)
            sources.append(x)
        else:
            d.rect("li", x - LICON / 2, yc - LICON / 2 - 0.08, x + LICON / 2, y_vss + 0.115)
            if k < REF_UNITS:
                d.poly_contact(x, bar_y)
            d.mcon(x, y_vss, pad=False)
            drains.append(x)
    hline(d, "met1", y_vref, sources[0] - 0.145, sources[-1] + 0.145, 0.23)
    hline(d, "met1", y_vss, drains[0] - 0.145, drains[-1] + 0.145, 0.23)

    box = d.rect("nwell", xs - NWELL_ENCLOSURE, yb, well_right, yb + height)
    d.well("ref", "nwell", "vref", box)
    return {"vref": (sources[0], y_vref), "vss": (drains[-1], y_vss), "top": y_vss + 0.115}


def dummy_strip(d, xs, yb, side):
    """A strip of shorted dummies at vdd, every diffusion contacted; its well is drawn by the caller."""
    height = NWELL_MIN
    yd = yb + (height - PFET_W) / 2
    yc = yd + PFET_W / 2
    bar = 1 if side == "top" else -1
    x = xs + TAP_LEN
    contacts = [(x, x + END_CONTACT_LEN)]
    x += END_CONTACT_LEN
    fingers = []
    for k in range(GROUP_UNITS):
        fingers.append((x, x + PFET_L))
        x += PFET_L
        length = CONTACT_LEN if k < GROUP_UNITS - 1 else END_CONTACT_LEN
        contacts.append((x, x + length))
        x += length
    x_end = x + TAP_LEN
    d.rect("diff", xs + TAP_LEN, yd, x, yd + PFET_W)
    d.rect("psdm", xs + TAP_LEN, yd - IMPLANT_ENCLOSURE, x, yd + PFET_W + IMPLANT_ENCLOSURE)
    for x0, x1 in ((xs, xs + TAP_LEN), (x, x_end)):
        d.rect("tap", x0, yd, x1, yd + PFET_W)
    d.rect("nsdm", xs - IMPLANT_ENCLOSURE, yd - IMPLANT_ENCLOSURE, xs + TAP_LEN, yd + PFET_W + IMPLANT_ENCLOSURE)
    d.rect("nsdm", x, yd - IMPLANT_ENCLOSURE, x_end + IMPLANT_ENCLOSURE, yd + PFET_W + IMPLANT_ENCLOSURE)
    bar_y = gate_poly(d, fingers, yd, bar)

    y_line = bar_y + bar * 0.335
    centres = [contacts[0][0] + 0.06 + LICON / 2] + [sum(c) / 2 for c in contacts[1:-1]] + \
              [contacts[-1][1] - 0.06 - LICON / 2]
    x_taps = (xs + 0.06 + LICON / 2, x_end - 0.06 - LICON / 2)
    for x in x_taps:
        d.licon(x, yc)
    hstrip(d, yc, x_taps[0] - LICON / 2, centres[0] + LICON / 2)
    hstrip(d, yc, centres[-1] - LICON / 2, x_taps[1] + LICON / 2)
    for k, x in enumerate(centres):
        d.licon(x, yc)
        low, high = sorted((yc - bar * (LICON / 2 + 0.08), y_line + bar * 0.115))
        d.rect("li", x - LICON / 2, low, x + LICON / 2, high)
        if 0 < k < len(centres) - 1:
            d.poly_contact(x, bar_y)
        d.mcon(x, y_line, pad=False)
    hline(d, "met1", y_line, centres[0] - 0.145, centres[-1] + 0.145, 0.23)
    return {"y_line": y_line, "x_ends": (centres[0], centres[-1]), "right": x_end}


# followers: per segment one row of two p-well holes in the chain's deep n-well at vdd, lying
# along x. A hole is drawn in its own frame: u across (local x), v along the device from the
# end nearest the array (local y).
def hole_stack(role):
    if role == "nd2":
        # ND2's source and tap (g) at the near end, its gate (m) next
        return [("tap", TAP_LEN), ("source", END_CONTACT_LEN), ("gate", NFET_L), ("inner", GAP_LEN),
                ("cascode", CASCODE_L), ("drain", END_CONTACT_LEN), ("gap", TAP_TO_DIFF), ("tap_far", FAR_TAP_LEN)]
    # NC1's drain (g) at the near end
    return [("tap_far", FAR_TAP_LEN), ("gap", TAP_TO_DIFF), ("drain", END_CONTACT_LEN), ("cascode", CASCODE_L),
            ("inner", GAP_LEN), ("gate", NFET_L), ("source", END_CONTACT_LEN), ("tap", TAP_LEN)]


HOLE_LEN = 2 * PTAP_TO_NWELL + sum(length for _, length in hole_stack("nd2"))


def follower_hole(d, role, pad_from_gate_end):
    """One nfet and its cascode on a strip in an isolated p-well, tapped at both ends and along both sides.

    Both gates are joined by a poly bar at -u; the gate contact sits at +u, pad_from_gate_end from the
    long gate's end nearest the array (nd2) or farthest from it (nd1)."""
    half = NFET_W / 2
    spans = {}
    v = PTAP_TO_NWELL
    for name, length in hole_stack(role):
        spans[name] = (v, v + length)
        v += length
    tap_first = role == "nd2"

    d.rect("diff", -half, min(spans["source"][0], spans["drain"][0]), half, max(spans["source"][1], spans["drain"][1]))
    for name in ("tap", "tap_far"):
        d.rect("tap", -half, spans[name][0], half, spans[name][1])

    # tap rails from the far tap along both sides, the one at +u stopping short of the gate contact
    # Magic then paints p-well across the whole hole, so the fringe of the long gate (m) ends on
    # the hole's own body and not on the deep n-well at vdd.
    if tap_first:
        v_pad = spans["gate"][0] + pad_from_gate_end
        minus, plus = (PTAP_TO_NWELL, spans["tap_far"][1]), (v_pad + PAD_TO_RAIL, spans["tap_far"][1])
    else:
        v_pad = spans["gate"][1] - pad_from_gate_end
        minus, plus = (spans["tap_far"][0], v), (spans["tap_far"][0], v_pad - PAD_TO_RAIL)
    outer = RAIL_U + RAIL_W
    d.rect("tap", -outer, spans["tap_far"][0], outer, spans["tap_far"][1])
    d.rect("tap", -outer, minus[0], -RAIL_U, minus[1])
    d.rect("tap", RAIL_U, plus[0], outer, plus[1])
    e = IMPLANT_ENCLOSURE
    d.rect("psdm", -outer - e, minus[0] - e, -RAIL_U + e, minus[1] + e)
    d.rect("psdm", RAIL_U - e, plus[0] - e, outer + e, plus[1] + e)

    # implants split halfway across the gap between drain and far tap
    split = sum(spans["gap"]) / 2
    if tap_first:
        d.rect("psdm", -outer - e, spans["tap"][0] - e, outer + e, spans["tap"][1])
        d.rect("nsdm", -half - e, spans["tap"][1], half + e, split)
        d.rect("psdm", -outer - e, split, outer + e, spans["tap_far"][1] + e)
    else:
        d.rect("psdm", -outer - e, spans["tap_far"][0] - e, outer + e, split)
        d.rect("nsdm", -half - e, split, half + e, spans["tap"][0])
        d.rect("psdm", -outer - e, spans["tap"][0], outer + e, spans["tap"][1] + e)

    # both gates, the bar and the contact arm
    # The bar spans only the inner diffusion. Magic paints a hole's p-well just around the
    # diffusion and takes the field beyond it as the deep n-well, so a bar along the whole gate
    # would give m about 1.4 fF to vdd in the extracted core.
    bar_inner = -(half + POLY_TO_DIFF)
    bar_outer = bar_inner - BAR_POLY_W
    for name in ("gate", "cascode"):
        d.rect("poly", -half - ENDCAP, spans[name][0], half + ENDCAP, spans[name][1])
    d.rect("poly", bar_outer, spans["inner"][0] - BAR_OVERLAP, bar_inner, spans["inner"][1] + BAR_OVERLAP)
    pad_outer = GATE_PAD_U + LICON / 2 + 0.05
    d.rect("poly", half + ENDCAP, v_pad - 0.165, pad_outer, v_pad + 0.165)
    d.poly_contact(GATE_PAD_U, v_pad)
    hstrip(d, v_pad, GATE_PAD_U - LICON / 2, GATE_PAD_U + LICON / 2)
    d.mcon(GATE_PAD_U, v_pad)

    def centre(name):
        return sum(spans[name]) / 2
    v_far = centre("tap_far")
    if tap_first:
        v_tap = spans["tap"][0] + 0.06 + LICON / 2
        v_source = spans["source"][0] + 0.06 + LICON / 2
        v_drain = spans["drain"][0] + 0.055 + LICON / 2
    else:
        v_tap = spans["tap"][1] - 0.06 - LICON / 2
        v_source = spans["source"][1] - 0.06 - LICON / 2
        v_drain = spans["drain"][1] - 0.055 - LICON / 2
    for vv in (v_tap, v_far, v_source, v_drain):
        d.licon(0, vv)

    # body on metal 1 from the butted tap to the far tap
    low, high = sorted((v_tap, v_source))
    d.rect("li", -LICON / 2, low - LICON / 2 - 0.08, LICON / 2, high + LICON / 2 + 0.08)
    d.rect("li", -LICON / 2 - 0.08, v_far - LICON / 2, LICON / 2 + 0.08, v_far + LICON / 2)
    d.mcon(0, v_tap)
    d.mcon(0, v_far)
    low, high = sorted((v_tap, v_far))
    d.rect("met1", -BODY_LINE_W / 2, low - 0.115, BODY_LINE_W / 2, high + 0.115)
    top = v + PTAP_TO_NWELL
    return {"spans": spans, "v_pad": v_pad, "v_tap": v_tap, "v_far": v_far, "v_drain": v_drain,
            "box": d.box(-HOLE_W / 2, 0, HOLE_W / 2, top)}


class Column:
    """x positions of one chain, drawn for chain n at x > 0; chain p is its mirror image."""

    def __init__(self):
        self.xs = REF_STRIP_LEN / 2 + 2 * NWELL_ENCLOSURE + NWELL_SPACE
        strip = chain_strip_x(self.xs)
        self.x_gate = sum(strip["gates"][-1]) / 2
        self.x_middle = sum(strip["dummy_right"]) / 2
        well_right = max(self.xs + CHAIN_STRIP_LEN, self.xs + DUMMY_STRIP_LEN) + NWELL_ENCLOSURE
        self.well_right = well_right
        self.x_dnw = well_right + DNW_TO_NWELL
        self.x_hole_a = self.x_dnw + DNW_HOLE_ENCLOSURE
        self.x_hole_b = self.x_hole_a + HOLE_LEN + DNW_HOLE_SPACE
        self.x_dnw_right = self.x_hole_b + HOLE_LEN + DNW_HOLE_ENCLOSURE
        self.x_vdd = self.x_dnw_right - 0.35
        self.x_vss = self.x_dnw_right + 0.9
        self.x_vref = self.x_vss + SUPPLY3_PITCH
        self.right = self.x_vref + SUPPLY3_W / 2


COLUMN = Column()


def draw_band(d, chain, segment, above, below):
    """Segment k's band: group A above and group B below face each other across the n-well gap,
    with both combs (g) and both middle ends (m) in it. m runs from there straight to ND2's gate,
    between g lines on metal 1, under a g plate on metal 2 and over a g plate on li."""
    col = COLUMN
    middle, gate = f"{chain}m{segment}", f"{chain}g{segment}"
    y_upper_g, y_lower_g = above["bar_y"], below["bar_y"]
    x_m = col.x_middle

    # the follower row: hole centre on the lower g line, so that ND2's body line continues it
    y_hole = y_lower_g
    y_m = y_hole + GATE_PAD_U
    pad_from_gate_end = 0.22
    x_pad = col.x_hole_a + PTAP_TO_NWELL + TAP_LEN + END_CONTACT_LEN + pad_from_gate_end

    # g poly joining both combs under m's li, which would otherwise lie over the substrate at vss
    d.rect("poly", col.x_gate, y_lower_g + BAR_H / 2, x_m + DUMMY_L / 2, y_upper_g - BAR_H / 2)

    # m: li across the gap joining both middle ends, then metal 1 out to the pad
    d.rect("li", x_m - LICON / 2, below["yc"] - LICON / 2, x_m + LICON / 2, above["yc"] + LICON / 2)
    d.mcon(x_m, y_m)
    hline(d, "met1", y_m, x_m, x_pad, M_LINE_W)
    d.pin("met1", middle, (x_m + col.x_dnw) / 2, y_m, size=0.14)

    # g lines on both sides; the lower one runs on as ND2's body line
    x_g0 = col.x_gate - 0.185
    x_upper_end = x_pad + 0.6
    hline(d, "met1", y_upper_g, x_g0, x_upper_end, G_LINE_W)
    hline(d, "met1", y_lower_g, x_g0, col.x_hole_a + 0.5, BODY_LINE_W)
    d.pin("met1", gate, (x_m + col.x_dnw) / 2, y_lower_g)

    # g plate on metal 2 over m's li and metal 1, tied to both g lines at both ends
    plate_low = below["yc"] - 0.3
    plate_high = above["yc"] + 0.3
    d.rect("met2", col.x_gate - 0.3, plate_low, x_upper_end, plate_high)
    for x in (col.x_gate + 0.5, x_upper_end - 0.16):
        d.via(x, y_upper_g)
        d.via(x, y_lower_g)

    # g plate on li under m's metal 1, from beside m's li to ND2's tap
    li_left = x_m + LICON / 2 + LI_SPACE
    d.rect("li", li_left, y_lower_g - 0.11, col.x_hole_a + PTAP_TO_NWELL + TAP_LEN, y_m + 0.265)
    d.mcon(li_left + 0.3, y_lower_g)
    return y_hole


def draw_follower_row(d, chain, segment, y_hole):
    col = COLUMN
    middle, gate = f"{chain}m{segment}", f"{chain}g{segment}"
    tag = f"{chain.upper()}{segment}"
    b_offset = col.x_hole_b - col.x_hole_a
    pad_from_gate_end = 0.22

    with d.frame(col.x_hole_a, y_hole, swap=True):
        a = follower_hole(d, "nd2", pad_from_gate_end)
        d.well(f"{tag}ND2", "pwell", gate, a["box"])

        # g over ND2's gate, as wide as the hole allows once clear of the gate contact
        gate_span = a["spans"]["gate"]
        d.rect("met1", -0.5, a["v_pad"] + 0.3, 0.5, gate_span[1])

        # NC2's drain leaves sideways on li for vdd, which runs on metal 2 to the far side
        v = a["v_drain"]
        d.rect("li", -DRAIN_EXIT_U - LICON / 2 - 0.08, v - LICON / 2, LICON / 2 + 0.08, v + LICON / 2)
        d.mcon(-DRAIN_EXIT_U, v)
        d.via(-DRAIN_EXIT_U, v)
        d.rect("met2", -DRAIN_EXIT_U - 0.15, v - 0.16, -DRAIN_EXIT_U + 0.15, col.x_vdd - col.x_hole_a)

        # g from the far tap on to NC1's drain at the near end of the next hole
        v_far = a["v_far"]
        v_next = b_offset + hole_stack_drain_v()
        d.rect("met1", -BODY_LINE_W / 2, v_far - 0.15, DRAIN_EXIT_U + 0.15, v_far + 0.15)
        d.rect("met1", DRAIN_EXIT_U - 0.15, v_far - 0.15, DRAIN_EXIT_U + 0.15, v_next + 0.115)

        # poly shields along both sides of the hole, tied to g at the far tap
        # Magic couples the long gate's edges to whatever lies within 8 um, here the n-well
        # bands at vdd and the next segment's gate; the shields take that coupling to g.
        u_contact = SHIELD_U + SHIELD_W / 2
        for side in (-1, 1):
            d.rect("poly", side * SHIELD_U, 0, side * (SHIELD_U + SHIELD_W), v_far + 0.2)
            d.poly_contact(side * u_contact, v_far)
            hstrip(d, v_far, side * u_contact - LICON / 2, side * u_contact + LICON / 2)
            d.mcon(side * u_contact, v_far)
        d.rect("met1", -u_contact - 0.185, v_far - 0.15, u_contact + 0.185, v_far + 0.15)

    with d.frame(col.x_hole_b, y_hole, swap=True):
        b = follower_hole(d, "nd1", pad_from_gate_end)
        d.well(f"{tag}ND1", "pwell", "vss", b["box"])

        # NC1's drain sideways on li to the g line
        v = b["v_drain"]
        d.rect("li", -LICON / 2 - 0.08, v - LICON / 2, DRAIN_EXIT_U + LICON / 2 + 0.08, v + LICON / 2)
        d.mcon(DRAIN_EXIT_U, v)

        # vss body line and vref out to the vertical lines at the far side
        v_vss = col.x_vss - col.x_hole_b
        v_vref = col.x_vref - col.x_hole_b
        d.rect("met1", -BODY_LINE_W / 2, b["v_tap"], BODY_LINE_W / 2, v_vss)
        d.via(0, v_vss)
        d.via2(0, v_vss)
        d.rect("met1", GATE_PAD_U - G_LINE_W / 2, b["v_pad"], GATE_PAD_U + G_LINE_W / 2, v_vref)
        d.via(GATE_PAD_U, v_vref)
        d.via2(GATE_PAD_U, v_vref)

        # ring tap at vdd under the vdd line, where the metal 2 line from NC2 ends
        v_vdd = col.x_vdd - col.x_hole_b
        u = -DRAIN_EXIT_U
        d.rect("tap", u - 0.21, v_vdd - 0.21, u + 0.21, v_vdd + 0.21)
        d.rect("nsdm", u - 0.335, v_vdd - 0.335, u + 0.335, v_vdd + 0.335)
        d.licon(u, v_vdd)
        d.rect("li", u - LICON / 2 - 0.08, v_vdd - LICON / 2, u + LICON / 2 + 0.08, v_vdd + LICON / 2)
        d.stack(u, v_vdd)
    return {"vdd": y_hole - DRAIN_EXIT_U, "vss": y_hole, "vref": y_hole + GATE_PAD_U}


def hole_stack_drain_v():
    """NC1's drain contact from the near edge of its hole."""
    v = PTAP_TO_NWELL + FAR_TAP_LEN + TAP_TO_DIFF + END_CONTACT_LEN
    return v - 0.055 - LICON / 2


def draw_followers_well(d, y_holes):
    """The chain's deep n-well: a ring of n-well, bands between the hole rows and a strip between
    the two holes of a row."""
    col = COLUMN
    e, o = DNW_HOLE_ENCLOSURE, DNW_NWELL_OVERLAP
    half = HOLE_W / 2
    tops = sorted(y + half for y in y_holes)
    bottoms = sorted(y - half for y in y_holes)
    y0, y1 = bottoms[0] - e, tops[-1] + e
    x0, x1 = col.x_dnw, col.x_dnw_right
    box = d.rect("dnwell", x0, y0, x1, y1)
    d.rect("nwell", x0 - o, y0 - o, col.x_hole_a, y1 + o)
    d.rect("nwell", col.x_hole_a + HOLE_LEN, y0 - o, col.x_hole_b, y1 + o)
    d.rect("nwell", col.x_hole_b + HOLE_LEN, y0 - o, x1 + o, y1 + o)
    edges = [y0 - o] + [v for pair in zip(bottoms, tops) for v in pair] + [y1 + o]
    for low, high in zip(edges[::2], edges[1::2]):
        d.rect("nwell", x0 - o, low, x1 + o, high)
    return box


def draw_chain(d, chain, bottoms):
    """One column, its bands and its followers, in the frame of chain n."""
    col = COLUMN
    strips = {}
    for row, yb in zip(ROWS, bottoms):
        if row[0] == "chain":
            strips.update(chain_row(d, col.xs, yb, chain, row[1], row[2]))
        else:
            dummy = dummy_strip(d, col.xs, yb, row[1])
            for x in dummy["x_ends"]:
                d.via(x, dummy["y_line"])
    y_holes = []
    for segment in range(1, SEGMENTS + 1):
        y_hole = draw_band(d, chain, segment, strips[(segment, "A")], strips[(segment, "B")])
        draw_follower_row(d, chain, segment, y_hole)
        y_holes.append(y_hole)
    dnw = draw_followers_well(d, y_holes)
    d.well(f"followers_{chain}", "dnwell", "vdd", dnw)
    return min(y_holes), max(y_holes)


def draw(d=None):
    d = d or Drawing()
    col = COLUMN
    bottoms = row_bottoms()
    holes = {}
    for chain in CHAINS:
        with d.frame(mirror=chain == "p"):
            holes[chain] = draw_chain(d, chain, bottoms)

    # dummy wells span both columns
    well_x = col.xs + DUMMY_STRIP_LEN + NWELL_ENCLOSURE
    for side, yb in (("top", bottoms[0]), ("bottom", bottoms[-1])):
        box = d.rect("nwell", -well_x, yb, well_x, yb + NWELL_MIN)
        d.well(f"dummy_{side}", "nwell", "vdd", box)

    # P_REF at the centre, halfway down, between both chains' middle segments
    middle_row = len(ROWS) // 2
    y_ref = (bottoms[middle_row] + bottoms[middle_row - 1] + row_height(ROWS[middle_row])) / 2
    ref = ref_row(d, y_ref - NWELL_MIN / 2)

    # supply buses above and below the array on metal 2
    top_line = dummy_line_y(bottoms[0], "top")
    bottom_line = dummy_line_y(bottoms[-1], "bottom")
    y_bus = {"vdd": top_line, "vss": top_line + BUS_PITCH, "vref": top_line + 2 * BUS_PITCH}
    x_end = col.right
    for net, y in y_bus.items():
        hline(d, "met2", y, -x_end, x_end, BUS_W)
        d.pin("met2", net, 0, y)
    hline(d, "met2", bottom_line, -x_end, x_end, BUS_W)

    # vertical lines at each far side
    for chain in CHAINS:
        sign = -1 if chain == "p" else 1
        low, _ = holes[chain]
        for net, x, y0 in (("vdd", col.x_vdd, bottom_line), ("vss", col.x_vss, low - 0.3),
                           ("vref", col.x_vref, low + GATE_PAD_U - 0.3)):
            vline(d, "met3", sign * x, y0 - SUPPLY3_W / 2, y_bus[net] + SUPPLY3_W / 2, SUPPLY3_W)
            d.via2(sign * x, y_bus[net])
        d.via2(sign * col.x_vdd, bottom_line)

    # vss and vref down the centre to P_REF, with a substrate tie at vss above it
    x_vss, y_vss = ref["vss"]
    x_vref, y_vref = ref["vref"]
    y_sub = ref["top"] + 1.0
    for net, x, y in (("vss", x_vss, y_vss), ("vref", x_vref, y_vref)):
        vline(d, "met3", x, y - SUPPLY3_W / 2, y_bus[net] + SUPPLY3_W / 2, SUPPLY3_W)
        d.via(x, y)
        d.via2(x, y)
        d.via2(x, y_bus[net])
    d.rect("tap", x_vss - 0.21, y_sub - 0.21, x_vss + 0.21, y_sub + 0.21)
    d.rect("psdm", x_vss - 0.335, y_sub - 0.335, x_vss + 0.335, y_sub + 0.335)
    d.licon(x_vss, y_sub)
    hstrip(d, y_sub, x_vss - LICON / 2, x_vss + LICON / 2)
    d.stack(x_vss, y_sub)
    return d


def dummy_line_y(yb, side):
    yd = yb + (NWELL_MIN - PFET_W) / 2
    if side == "top":
        return yd + PFET_W + BAR_GAP + BAR_H / 2 + 0.335
    return yd - BAR_GAP - BAR_H / 2 - 0.335


def well_geometry():
    """Every drawn well with its node, area (um^2) and perimeter (um), in drawing order."""
    d = draw()
    result = []
    for name, kind, node, (x0, y0, x1, y1) in d.wells:
        width, height = x1 - x0, y1 - y0
        result.append({"name": name, "kind": kind, "node": node,
                       "area": round(width * height, 3), "perimeter": round(2 * (width + height), 3)})
    return result


def write_gds(d, path):
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(CELL)
    for layer, x0, y0, x1, y1 in d.shapes:
        if layer.startswith("pin:"):
            number, datatype = PIN_LAYERS[layer[4:]]
        else:
            number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for net, layer, x, y in d.labels:
        number, texttype = LABEL_LAYERS[layer]
        cell.add(gdstk.Label(net, (x, y), layer=number, texttype=texttype))
        number, texttype = PIN_LAYERS[layer]
        cell.add(gdstk.Label(net, (x, y), layer=number, texttype=texttype))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    lib.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    parser.add_argument("--out", default=os.path.join(root, "build", "gds", f"{CELL}.gds"))
    args = parser.parse_args()
    d = draw()
    write_gds(d, args.out)
    print(f"{'well':13s} {'kind':7s} {'node':5s} {'area_um2':>9s} {'perimeter_um':>13s}")
    for well in well_geometry():
        print(f"{well['name']:13s} {well['kind']:7s} {well['node']:5s} {well['area']:9.2f} {well['perimeter']:13.2f}")


if __name__ == "__main__":
    main()
