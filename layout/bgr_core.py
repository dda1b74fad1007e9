#!/usr/bin/env python3
import math
import os
import sys
from collections import namedtuple

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
NPC = (95, 20)
RPM = (86, 20)
BOUNDARY = (235, 4)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

PNP_GDS = "libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"
PNP_LAYERS = [NWELL, DIFF, TAP, LICON, LI, MCON, MET1, NSDM, PSDM, (82, 44)]

# DEVICE SIZES
R4_SEGMENTS = (16, 8, 4, 2, 1, 46)   # trim segments from vdda, then the fixed units
R4_UNIT_L = 111.68     # 77 units make 8599.4 um a copy
R4_HEAD = 0.69         # contact rows and 0.1 um of poly between the end and the marker
R4_W = 1.0
R1_W = 2.0
R1_L = 36.7
M_W = 120.0            # M1 to M3
M_L = 2.0
M_FINGERS = 8
M6_W = 1.0             # two in series
M6_L = 20.0
M6SW_W = 4.0
M6CLAMP_W = 1.0
SWITCH_L = 0.5
PAIR_W = 60.0          # each side, in two halves of two fingers
PAIR_L = 20.0
CHOP_W = 1.0
CHOP_L = 0.5
TRIM_W = 10.0          # two fingers a switch, W = 20
TRIM_L = 0.5
LADDER_W = 0.69
LADDER_L = 1.0
LADDER_UNITS = 32      # a row of the two
TREE_W = 1.0
TREE_L = 0.5
TREE_LEVELS = 6

# RULES AND PITCHES
GRID = 0.005
TAP_W = 0.29
SD_W = 0.29            # contacted source or drain between gates
IMPLANT = 0.125
HVI_ENCLOSURE = 0.18   # thick-oxide marker around diff and tap (hvdifftap.22)
R4_SPACE = 0.21
R1_SPACE = 0.48
TRACK = 0.32
TRACK_PITCH = 0.62
M3_TRACK = 0.4
M3_PITCH = 0.8
HIGH_HEAD = 2.08       # the kit's res_high_po head, slot contacts 2 um long
LADDER_SPACE = 0.48
TREE_ROW = 2.5         # row pitch of the switch tree
TREE_TRACK_PITCH = 0.7


def snap(value):
    return int(round(value / GRID)) * 5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("bgr_core")

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, layer, x, y, text):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    # CUTS
    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Cuts of one size, as many as fit in the box, centred."""
        pitch = size + space
        nx = max(1, int(math.floor((x2 - x1 - size) / pitch + 1e-6)) + 1)
        ny = max(1, int(math.floor((y2 - y1 - size) / pitch + 1e-6)) + 1)
        sx = x1 + (x2 - x1 - size - (nx - 1) * pitch) / 2
        sy = y1 + (y2 - y1 - size - (ny - 1) * pitch) / 2
        sx = snap(sx) / 1000.0
        sy = snap(sy) / 1000.0
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def licons(self, x1, y1, x2, y2):
        self.cuts(LICON, x1, y1, x2, y2, 0.17, 0.17)

    def mcons(self, x1, y1, x2, y2):
        self.cuts(MCON, x1, y1, x2, y2, 0.17, 0.19)

    def via1(self, x, y):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def mcon_pad(self, x, y):
        """li to met1 at one point."""
        self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(LI, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(MET1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    # WIRES
    def hwire(self, layer, x1, x2, y, width):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def m1(self, points, width=0.32):
        self.path(MET1, points, width)

    def m2(self, points, width=0.32):
        self.path(MET2, points, width)

    def m3(self, points, width=M3_TRACK):
        self.path(MET3, points, width)

    def path(self, layer, points, width):
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if abs(ya - yb) < 1e-9:
                self.hwire(layer, xa, xb, ya, width)
            elif abs(xa - xb) < 1e-9:
                self.vwire(layer, xa, ya, yb, width)
            else:
                raise ValueError(f"wire not Manhattan: {points}")

    # TAP RING
    def tap_ring(self, x1, y1, x2, y2, ntype, metal_sides=""):
        """Ring of tap around the box (x1, y1, x2, y2) with li, and met1 on the sides named in metal_sides (l, r, b, t)."""
        implant = NSDM if ntype else PSDM
        w = TAP_W
        sides = {
            "l": (x1 - w, y1 - w, x1, y2 + w),
            "r": (x2, y1 - w, x2 + w, y2 + w),
            "b": (x1 - w, y1 - w, x2 + w, y1),
            "t": (x1 - w, y2, x2 + w, y2 + w),
        }
        for side, (a, b, c, e) in sides.items():
            self.box(TAP, a, b, c, e)
            self.box(implant, a - IMPLANT, b - IMPLANT, c + IMPLANT, e + IMPLANT)
            inset = 0.06
            self.box(LI, a + inset, b + inset, c - inset, e - inset)
            if side in "lr":
                self.licons(a + inset, b + 0.4, c - inset, e - 0.4)
            else:
                self.licons(a + 0.4, b + inset, c - 0.4, e - inset)
            if side in metal_sides:
                if side in "lr":
                    self.mcons(a + inset, b + 0.4, c - inset, e - 0.4)
                    self.box(MET1, a, b + 0.25, c, e - 0.25)
                else:
                    self.mcons(a + 0.4, b + inset, c - 0.4, e - inset)
                    self.box(MET1, a + 0.25, b, c - 0.25, e)
        return (x1 - w, y1 - w, x2 + w, y2 + w)


# RESISTOR ARRAYS
Group = namedtuple("Group", "name start_top reverse chained", defaults=(False, False, True))


def high_po_head(d, x, width, end, body, sign, metal=True):
    """The head of the kit's res_high_po: poly under li, slot contacts 2 um long up to the marker."""
    d.box(LI, x, end, x + width, body + sign * 0.08)
    slot_count = int(math.floor((width + 0.1 - 0.19) / 0.71 + 1e-6)) + 1
    span = 0.19 + (slot_count - 1) * 0.71
    sx = x + (width - span) / 2
    for k in range(slot_count):
        d.box(LICON, sx + k * 0.71, end + sign * 0.08, sx + k * 0.71 + 0.19, body)
    if metal:
        d.box(MET1, x + 0.05, end + sign * 0.03, x + width - 0.05, body + sign * 0.055)
        d.mcons(x + 0.06, min(end, body) + 0.12, x + width - 0.06, max(end, body) - 0.12)


def strip_array(d, x0, y0, high, width, length, space, slots, groups):
    """Straight poly strips side by side, each chained group in order, dummies (None) tied to the ring.

    Links alternate between the two ends, each group on its own track outside the ring. A group that is
    not chained gets its two tracks only, for the caller to connect.
    """
    pitch = width + space
    head = HIGH_HEAD if high else R4_HEAD
    count = len(slots)
    x_right = x0 + (count - 1) * pitch + width
    y_body = y0 + head
    y_body_top = y_body + length
    y_top = y_body_top + head
    xs = [x0 + i * pitch for i in range(count)]

    for x in xs:
        d.box(POLY, x, y0, x + width, y_top)
        d.box(POLYRES, x, y_body, x + width, y_body_top)
        for end, body, sign in ((y0, y_body, 1), (y_top, y_body_top, -1)):
            if high:
                high_po_head(d, x, width, end, body, sign)
            else:
                # two rows of contacts, the inner one 0.1 um short of the marker, where the NPC ends
                for near, far in ((0.08, 0.25), (0.42, 0.59)):
                    lo, hi = sorted((end + sign * near, end + sign * far))
                    d.licons(x + 0.08, lo, x + width - 0.08, hi)
                lo, hi = sorted((end + sign * 0.08, end + sign * 0.59))
                d.box(NPC, x + 0.145, lo - 0.1, x + width - 0.145, hi + 0.1)
                d.box(LI, x, lo, x + width, hi)
                d.box(MET1, x + 0.05, end + sign * 0.02, x + width - 0.05, body - sign * 0.025)
                d.mcons(x + 0.08, min(end, body) + 0.1, x + width - 0.08, max(end, body) - 0.1)

    if high:
        d.box(RPM, x0 - 0.2, y0 - 0.2, x_right + 0.2, y_top + 0.2)
        d.box(NPC, x0 - 0.095, y0 - 0.095, x_right + 0.095, y_top + 0.095)
        d.box(PSDM, x0 - 0.4, y0 - 0.4, x_right + 0.4, y_top + 0.4)

    gap = 0.5
    ring = d.tap_ring(x0 - gap, y0 - gap, x_right + gap, y_top + gap, False, "lr")

    # DUMMIES
    for end, sign in ((y0, 1), (y_top, -1)):
        for run in dummy_runs(slots):
            first, last = run[0], run[-1]
            left = ring[0] + 0.06 if first == 0 else xs[first]
            right = ring[2] - 0.06 if last == count - 1 else xs[last] + width
            lo, hi = sorted((end + sign * 0.08, end + sign * 0.45))
            d.box(LI, left, lo, right, hi)

    # CHAINS
    bottom_tracks = {group.name: ring[1] - 0.5 - i * TRACK_PITCH for i, group in enumerate(groups)}
    top_tracks = {group.name: ring[3] + 0.5 + i * TRACK_PITCH for i, group in enumerate(groups)}
    y_out_bottom = min(bottom_tracks.values()) - TRACK_PITCH
    y_out_top = max(top_tracks.values()) + TRACK_PITCH
    pins = {}
    links = {}
    for group in groups:
        if not group.chained:
            continue
        units = [i for i, slot in enumerate(slots) if slot == group.name]
        if group.reverse:
            units.reverse()
        centres = [xs[i] + width / 2 for i in units]
        for k in range(len(units) - 1):
            top = (k % 2 == 1) == group.start_top
            y_track = top_tracks[group.name] if top else bottom_tracks[group.name]
            y_head = y_top - 0.3 if top else y0 + 0.3
            for x in (centres[k], centres[k + 1]):
                d.m1([(x, y_head), (x, y_track)])
                d.via1(x, y_track)
            d.m2([(centres[k], y_track), (centres[k + 1], y_track)], TRACK)
            links[(group.name, k + 1)] = (centres[k], centres[k + 1], y_track)
        end_top = ((len(units) - 1) % 2 == 1) == group.start_top
        exits = (("start", centres[0], group.start_top), ("end", centres[-1], end_top))
        for name, x, top in exits:
            pins[(group.name, name)] = (x, y_top - 0.3 if top else y0 + 0.3)
    geometry = {
        "centres": [x + width / 2 for x in xs],
        "head_bottom": y0 + 0.3,
        "head_top": y_top - 0.3,
        "bottom_tracks": bottom_tracks,
        "top_tracks": top_tracks,
        "out_bottom": y_out_bottom,
        "out_top": y_out_top,
    }
    bbox = (ring[0], y_out_bottom - 0.2, ring[2], y_out_top + 0.2)
    return pins, links, bbox, ring, geometry


def exit_to(d, pin, y):
    """met1 from a head to height y, and a via there."""
    x, y_head = pin
    d.m1([(x, y_head), (x, y)])
    d.via1(x, y)
    return (x, y)


def dummy_runs(slots):
    runs, run = [], []
    for i, slot in enumerate(slots):
        if slot is None:
            run.append(i)
        elif run:
            runs.append(run)
            run = []
    if run:
        runs.append(run)
    return runs


def r4_slots():
    """Each segment in common-centroid blocks of two units a copy, and the 1-unit segment as a plain A B C."""
    order = ""
    for units in R4_SEGMENTS:
        order += "ABCCBA" * (units // 2) + "ABC" * (units % 2)
    return [None, None] + list(order) + [None, None]


def r1_slots():
    """R1 at the centre and a quarter in from each end, R2 and R3 alternating, mirrored.

    R1 and R2's third of a unit (three units in parallel) are odd in number, so the centre holds one of
    each and the halves mirror the rest. The ladder unit takes the place of an R2 unit in the right half.
    """
    half = []
    for p in range(16):
        if p == 8:
            half.append("R1")
        elif p == 15:
            half.append("R2t")
        else:
            rank = p if p < 8 else p - 1
            half.append("R2" if rank % 2 == 0 else "R3")
    order = half + ["R1", "R2t"] + half[::-1]
    order[len(order) - 1 - 13] = "R2l"
    return [None, None] + order + [None, None]


# TRANSISTORS
class Row:
    """Gates of one length on one diffusion, contacted source and drain columns between them."""

    def __init__(self, d, x0, y0, width, length, count, pmos, gate_sides):
        self.d, self.x0, self.y0 = d, x0, y0
        self.x1 = x0 + SD_W + count * (length + SD_W)
        self.y1 = y0 + width
        self.columns = [x0 + SD_W / 2 + j * (length + SD_W) for j in range(count + 1)]
        self.gates = [(x0 + SD_W + i * (length + SD_W), x0 + SD_W + i * (length + SD_W) + length)
                      for i in range(count)]
        d.box(DIFF, x0, y0, self.x1, self.y1)
        d.box(PSDM if pmos else NSDM, x0 - IMPLANT, y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)
        for x in self.columns:
            d.box(LI, x - 0.085, y0, x + 0.085, self.y1)
            d.licons(x - 0.085, y0 + 0.08, x + 0.085, self.y1 - 0.08)
            d.mcons(x - 0.085, y0 + 0.06, x + 0.085, self.y1 - 0.06)
            d.box(MET1, x - 0.115, y0, x + 0.115, self.y1)
        for (ga, gb), side in zip(self.gates, gate_sides):
            top = side == "t"
            d.box(POLY, ga, y0 - (0.13 if top else 0.485), gb, self.y1 + (0.485 if top else 0.13))
            lo, hi = self.contact_row(top)
            d.licons(ga + 0.165, lo, gb - 0.165, hi)
            d.box(LI, ga, lo, gb, hi)
            d.box(NPC, ga + 0.065, lo - 0.1, gb - 0.065, hi + 0.1)

    def contact_row(self, top):
        if top:
            return self.y1 + 0.235, self.y1 + 0.405
        return self.y0 - 0.405, self.y0 - 0.235

    def gate_strap(self, first, last, top, x_from=None, x_to=None):
        """li along the contact row from gate first to gate last, optionally beyond."""
        lo, hi = self.contact_row(top)
        a = self.gates[first][0] if x_from is None else x_from
        b = self.gates[last][1] if x_to is None else x_to
        self.d.box(LI, a, lo, b, hi)
        return (lo + hi) / 2

    def column(self, j, y):
        """met1 from column j to height y."""
        x = self.columns[j]
        self.d.box(MET1, x - 0.115, min(y, self.y0), x + 0.115, max(y, self.y1))
        return x


def well_box(d, box, margin=0.33):
    x1, y1, x2, y2 = box
    d.box(NWELL, x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    return (x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def mirror_source(d, x0, y0):
    """One of M1 to M3 in its own n-well on its source, dummies at both ends.

    The source bus and well tap face R4 above, the drains and gates the channel below.
    """
    count = M_FINGERS + 2
    finger = M_W / M_FINGERS
    bottom = y0 - finger
    sides = ["t"] + ["b"] * M_FINGERS + ["t"]
    row = Row(d, x0, bottom, finger, M_L, count, True, sides)
    top_y = row.y1

    # source bus over the top, with the dummy gates tied to it
    bus = (top_y + 0.85, top_y + 1.3)
    for j in range(count + 1):
        if j == 0 or j == count or j % 2 == 1:
            row.column(j, bus[1])
    for i in (0, count - 1):
        ga, gb = row.gates[i]
        centre = (ga + gb) / 2
        lo, hi = row.contact_row(True)
        d.mcon_pad(centre, (lo + hi) / 2)
        d.box(MET1, centre - 0.145, (lo + hi) / 2, centre + 0.145, bus[1])
    ring = d.tap_ring(x0 - 0.38, bottom - 1.6, row.x1 + 0.38, bus[0] + 0.1, True, "t")
    d.box(MET1, ring[0], bus[0], ring[2], bus[1])
    well = well_box(d, ring)

    # drains and gates below
    drain_y = bottom - 1.0
    for j in range(2, count - 1, 2):
        row.column(j, drain_y - 0.2)
    d.box(MET1, row.columns[2] - 0.115, drain_y - 0.2, row.columns[count - 2] + 0.115, drain_y + 0.2)
    gate_y = row.gate_strap(1, M_FINGERS, False)
    gate_x = (row.gates[1][0] + row.gates[1][1]) / 2
    d.mcon_pad(gate_x, gate_y)
    d.via1(gate_x, gate_y)
    drain_x = row.columns[count - 2]
    d.via1(drain_x, drain_y)
    source_x = row.columns[3]
    d.via1(source_x, (bus[0] + bus[1]) / 2)
    return {
        "source": (source_x, (bus[0] + bus[1]) / 2),
        "drain": (drain_x, drain_y),
        "gate": (gate_x, gate_y),
        "well": well,
    }


def correction_span():
    """Width of the diffusions of M6, its switch and clamp, with the gaps between."""
    return 7 * SD_W + 2 * SWITCH_L + 2 * M6_L + 2 * 1.2


def correction(d, x0, y0):
    """M6 (two gates in series) with its switch and clamp in one n-well on vdda."""
    switch = Row(d, x0, y0, M6SW_W, SWITCH_L, 1, True, ["t"])
    m6 = Row(d, switch.x1 + 1.2, y0, M6_W, M6_L, 2, True, ["t", "t"])
    clamp = Row(d, m6.x1 + 1.2, y0, M6CLAMP_W, SWITCH_L, 1, True, ["t"])
    top = y0 + max(M6SW_W, M6_W, M6CLAMP_W)
    ring = d.tap_ring(x0 - 1.0, y0 - 1.2, clamp.x1 + 1.0, top + 1.4, True, "t")
    well = well_box(d, ring)

    # m6s below; the stack's middle column is m6n and stays local
    for row, j in ((switch, 1), (m6, 2), (clamp, 1)):
        row.column(j, y0 - 0.8)
    d.box(MET1, switch.columns[1] - 0.115, y0 - 0.8, clamp.columns[1] + 0.115, y0 - 0.4)

    # vdda to the ring, vptat and s3 up on met2
    switch.column(0, ring[3])
    via_y = top + 0.9
    m6.column(0, via_y)
    d.via1(m6.columns[0], via_y)
    clamp.column(0, y0 + 2.0)
    d.via1(clamp.columns[0], y0 + 2.0)
    gate_y = m6.gate_strap(0, 1, True)
    gate_x = m6.gates[0][1] - 0.5
    d.mcon_pad(gate_x, gate_y)
    d.via1(gate_x, gate_y)
    d.m2([(gate_x, gate_y), (clamp.columns[0], gate_y), (clamp.columns[0], y0 + 2.0)])

    # switch gates out to the sides
    off_y = switch.gate_strap(0, 0, True, x_from=x0 - 0.75)
    d.mcon_pad(x0 - 0.5, off_y)
    d.via1(x0 - 0.5, off_y)
    offb_y = clamp.gate_strap(0, 0, True, x_to=clamp.x1 + 0.75)
    d.mcon_pad(clamp.x1 + 0.5, offb_y)
    d.via1(clamp.x1 + 0.5, offb_y)
    return {
        "vptat": (m6.columns[0], via_y),
        "s3": (clamp.columns[0], y0 + 2.0),
        "m6off": (x0 - 0.5, off_y),
        "m6offb": (clamp.x1 + 0.5, offb_y),
        "vdda": (switch.columns[0], (ring[3] + ring[3] - TAP_W) / 2),
        "well": well,
        "ring": ring,
    }


TRIM_NODES = (16, 24, 28, 30, 31)
TRIM_GATES = ("trim4b", "trim3", "trim2", "trim1", "trim0")


def trim_switches(d, x0, y0):
    """The fifteen segment switches on one diffusion in one n-well on vdda.

    Each copy is folded about its r4X31 column: vdda, r4X16 .. r4X31 .. r4X16, vdda, so both
    fingers of a switch sit side by side, and the copies share their vdda columns.
    """
    columns, gates = [], []
    for copy in "abc":
        nodes = [f"r4{copy}{node}" for node in TRIM_NODES]
        columns += ["vdda"] + nodes + nodes[-2::-1]
        gates += list(TRIM_GATES) + list(TRIM_GATES[::-1])
    columns.append("vdda")
    row = Row(d, x0, y0, TRIM_W, TRIM_L, len(gates), True, ["b"] * len(gates))
    ring = d.tap_ring(x0 - 1.0, y0 - 1.4, row.x1 + 1.0, row.y1 + 1.0, True, "l")
    well = well_box(d, ring)
    d.box(HVI, well[0] - 0.5, well[1] - 0.5, well[2] + 0.5, well[3] + 0.5)

    # gates up on met2 to the trim tracks over the diffusion
    lo, hi = row.contact_row(False)
    tracks = {net: y0 + 1.2 + i * M3_PITCH for i, net in enumerate(TRIM_GATES)}
    for (ga, gb), net in zip(row.gates, gates):
        x = (ga + gb) / 2
        d.mcon_pad(x, (lo + hi) / 2)
        d.via1(x, (lo + hi) / 2)
        d.m2([(x, (lo + hi) / 2), (x, tracks[net])])
        d.via2(x, tracks[net])
    for net, y in tracks.items():
        d.m3([(row.gates[0][0] + TRIM_L / 2, y), (row.gates[-1][0] + TRIM_L / 2, y)])
    return {
        "columns": list(zip(columns, row.columns)),
        "row": row,
        "tracks": tracks,
        "vdda": (ring[0] + TAP_W / 2, (ring[1] + ring[3]) / 2),
        "ring": ring,
    }


def input_pair(d, x0, y0):
    """The pair as a cross-coupled quad, two fingers a half, in one n-well on tail.

    Upper row A B B A, lower row B A A B; the four buses run between the rows.
    """
    finger = PAIR_W / 4
    lower = Row(d, x0, y0, finger, PAIR_L, 4, True, ["b"] * 4)
    pitch = 0.7
    buses = {"dn_low": lower.y1 + 0.5, "dp": lower.y1 + 0.5 + pitch,
             "tail": lower.y1 + 0.5 + 2 * pitch, "dn": lower.y1 + 0.5 + 3 * pitch}
    upper = Row(d, x0, buses["dn"] + 0.5, finger, PAIR_L, 4, True, ["t"] * 4)

    # n-tap between the rows, for latch-up
    strip = (lower.y1 + 0.4, lower.y1 + 0.4 + TAP_W)
    d.box(TAP, x0 - 1.2, strip[0], upper.x1 + 0.5, strip[1])
    d.box(NSDM, x0 - 1.2, strip[0] - IMPLANT, upper.x1 + 0.5, strip[1] + IMPLANT)
    d.box(LI, x0 - 1.2 - TAP_W + 0.06, strip[0] + 0.06, upper.x1 + 0.5 + TAP_W - 0.06, strip[1] - 0.06)
    d.licons(x0 - 1.0, strip[0] + 0.06, upper.x1 + 0.3, strip[1] - 0.06)

    for row, nets in ((upper, ["dp", "tail", "dn", "tail", "dp"]), (lower, ["dn_low", "tail", "dp", "tail", "dn_low"])):
        for j, net in enumerate(nets):
            y = buses[net]
            x = row.column(j, y + (-0.16 if row is upper else 0.16))
            if not (net == "tail" and row is lower):
                d.via1(x, y)
    jumper = x0 - 0.6
    for net in ("dn_low", "dn"):
        d.via1(jumper, buses[net])
    d.m1([(jumper, buses["dn_low"]), (jumper, buses["dn"])])

    # outer gate pair on met1, inner pair on li and met2
    ga_x = upper.x1 + 1.0
    gb_x = upper.x1 + 1.8
    a_up = upper.y1 + 1.0
    b_up = upper.y1 + 1.6
    b_low = lower.y0 - 1.0
    a_low = lower.y0 - 1.6
    for row, top, outer_y, outer_x, inner_y, inner_x in (
            (upper, True, a_up, ga_x, b_up, gb_x), (lower, False, b_low, gb_x, a_low, ga_x)):
        lo, hi = row.contact_row(top)
        centre_y = (lo + hi) / 2
        for i in (0, 3):
            x = (row.gates[i][0] + row.gates[i][1]) / 2
            d.mcon_pad(x, centre_y)
            d.m1([(x, centre_y), (x, outer_y)])
        x_first = (row.gates[0][0] + row.gates[0][1]) / 2
        d.m1([(x_first, outer_y), (outer_x, outer_y)])
        d.via1(outer_x, outer_y)
        row.gate_strap(1, 2, top)
        x_mid = row.columns[2]
        d.mcon_pad(x_mid, centre_y)
        d.via1(x_mid, centre_y)
        d.m2([(x_mid, centre_y), (x_mid, inner_y), (inner_x, inner_y)])
    d.m2([(ga_x, a_up), (ga_x, a_low)])
    d.m2([(gb_x, b_up), (gb_x, b_low)])

    ring = d.tap_ring(x0 - 1.2, a_low - 0.5, upper.x1 + 0.5, b_up + 0.5, True, "l")
    well = well_box(d, ring)
    d.via1(ring[0] + TAP_W / 2, buses["tail"])
    port_x = ring[0] - 1.0
    for net in ("dn", "tail", "dp"):
        d.m2([(port_x, buses[net]), (jumper if net == "dn" else x0 + 0.2, buses[net])])
    d.m2([(jumper, buses["dn_low"]), (upper.x1 - 0.2, buses["dn_low"])])
    for net in ("dp",):
        d.m2([(x0 + 0.2, buses[net]), (upper.x1 - 0.2, buses[net])])
    d.m2([(x0 + 0.2, buses["tail"]), (upper.x1 - 0.2, buses["tail"])])
    d.m2([(jumper, buses["dn"]), (upper.x1 - 0.2, buses["dn"])])
    return {
        "ports": {net: (port_x, buses[net]) for net in ("dn", "tail", "dp")},
        "ga": (ga_x, a_low),
        "gb": (gb_x, b_low),
        "well": well,
        "ring": ring,
    }


def chopper(d, x0, y0, ga, gb):
    """The four input switches share one diffusion, with columns rb, ga, qe1, gb and rb."""
    row = Row(d, x0, y0, CHOP_W, CHOP_L, 4, False, ["b", "t", "b", "t"])
    ring = d.tap_ring(x0 - 1.2, y0 - 2.6, row.x1 + 1.0, row.y1 + 1.4, False, "r")

    # rb and qe1 up
    up_y = row.y1 + 0.9
    for j in (0, 2, 4):
        row.column(j, up_y)
        d.via1(row.columns[j], up_y)

    # ga and gb down and left to the quad's gate lines on met1
    ga_y = y0 - 1.2
    gb_y = y0 - 1.9
    row.column(1, ga_y)
    d.m1([(row.columns[1], ga_y), (ga[0], ga_y)])
    d.via1(ga[0], ga_y)
    row.column(3, gb_y)
    d.m1([(row.columns[3], gb_y), (gb[0], gb_y)])
    d.via1(gb[0], gb_y)

    # gates
    chop_y = row.gate_strap(1, 3, True, x_to=row.x1 + 0.75)
    d.mcon_pad(row.x1 + 0.5, chop_y)
    d.via1(row.x1 + 0.5, chop_y)
    chopb_y = row.gate_strap(0, 2, False, x_from=x0 - 0.75)
    d.mcon_pad(x0 - 0.5, chopb_y)
    d.via1(x0 - 0.5, chopb_y)
    return {
        "rb": [(row.columns[0], up_y), (row.columns[4], up_y)],
        "qe1": (row.columns[2], up_y),
        "chop": (row.x1 + 0.5, chop_y),
        "chopb": (x0 - 0.5, chopb_y),
        "ring": ring,
    }


# BIPOLARS
PNP_PITCH = 6.44


def pnp_array(d, x0, y0, roles):
    """The kit's fixed pnp, copied in a 5 x 5 grid whose collector rings merge."""
    kit = db.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], "sky130A", PNP_GDS))
    source = kit.top_cell()
    centres = {}
    for r, line in enumerate(roles):
        for c, role in enumerate(line):
            ox = x0 + c * PNP_PITCH
            oy = y0 + r * PNP_PITCH
            shift = db.Trans(snap(ox), snap(oy))
            for layer in PNP_LAYERS:
                shapes = source.shapes(kit.layer(*layer))
                target = d.top.shapes(d.layout.layer(*layer))
                for shape in shapes.each():
                    if not shape.is_text():
                        target.insert(shape.polygon.transformed(shift))
            # base and collector rings on met1
            for a, b, c_, e in ((0.0, 0.0, 6.7, 1.275), (0.0, 5.425, 6.7, 6.7),
                                (0.0, 0.0, 1.275, 6.7), (5.425, 0.0, 6.7, 6.7)):
                d.box(MET1, ox + a, oy + b, ox + c_, oy + e)
            for lo, hi in ((1.04, 1.21), (0.29, 0.46)):
                far_lo, far_hi = 6.7 - hi, 6.7 - lo
                d.mcons(ox + lo, oy + 1.4, ox + hi, oy + 5.3)
                d.mcons(ox + far_lo, oy + 1.4, ox + far_hi, oy + 5.3)
                d.mcons(ox + 1.4, oy + lo, ox + 5.3, oy + hi)
                d.mcons(ox + 1.4, oy + far_lo, ox + 5.3, oy + far_hi)
            centre = (ox + 3.35, oy + 3.35)
            if role is None:
                d.box(MET1, ox + 1.2, oy + 3.2, ox + 1.9, oy + 3.5)
            else:
                d.via1(*centre)
            centres[(r, c)] = centre
    return centres


# SLOPE TRIM
TREE_STRIP = 3 * SD_W + 2 * TREE_L


def ladder_gap(x0, g):
    """Centre of the gap between ladder strips g and g + 1."""
    return x0 + g * (LADDER_W + LADDER_SPACE) + LADDER_W + LADDER_SPACE / 2


def ladder(d, x0, y0, ring):
    """The 64 tap elements in two rows of 32 with two dummies at each end.

    Row A runs from sl0 at its top left to sl32 at its top right, row B above it from sl32 back to top at
    its bottom left. Each row's even taps link on the side that faces the other row and cross their own
    row on met2, the odd ones link on the far side, so each row's taps leave on one side only.
    """
    pitch = LADDER_W + LADDER_SPACE
    count = LADDER_UNITS + 4
    length = 2 * HIGH_HEAD + LADDER_L
    xs = [x0 + i * pitch for i in range(count)]
    rows = (y0, y0 + length + 0.5)
    for y in rows:
        for i, x in enumerate(xs):
            dummy = i < 2 or i >= count - 2
            d.box(POLY, x, y, x + LADDER_W, y + length)
            d.box(POLYRES, x, y + HIGH_HEAD, x + LADDER_W, y + HIGH_HEAD + LADDER_L)
            high_po_head(d, x, LADDER_W, y, y + HIGH_HEAD, 1, not dummy)
            high_po_head(d, x, LADDER_W, y + length, y + HIGH_HEAD + LADDER_L, -1, not dummy)
        for end, sign in ((y, 1), (y + length, -1)):
            lo, hi = sorted((end + sign * 0.08, end + sign * 0.45))
            d.box(LI, ring[0] + 0.06, lo, xs[1] + LADDER_W, hi)
            d.box(LI, xs[-2], lo, ring[2] - 0.06, hi)
    x_right = xs[-1] + LADDER_W
    y_top = rows[1] + length
    d.box(RPM, x0 - 0.2, y0 - 0.2, x_right + 0.2, y_top + 0.2)
    d.box(NPC, x0 - 0.095, y0 - 0.095, x_right + 0.095, y_top + 0.095)
    d.box(PSDM, x0 - 0.4, y0 - 0.4, x_right + 0.4, y_top + 0.4)

    def link(i, end, sign):
        lo, hi = sorted((end + sign * 0.03, end + sign * (HIGH_HEAD + 0.055)))
        d.box(MET1, xs[i] + 0.05, lo, xs[i + 1] + LADDER_W - 0.05, hi)

    def stub(i, g, y):
        """A tap on strip i alone, brought to the gap g beside it."""
        d.box(MET1, min(xs[i] + 0.05, ladder_gap(x0, g) - 0.16), y - 0.16,
              max(xs[i] + LADDER_W - 0.05, ladder_gap(x0, g) + 0.16), y + 0.16)
        return (ladder_gap(x0, g), y)

    a_bottom, a_top = rows[0], rows[0] + length
    b_bottom, b_top = rows[1], y_top
    taps = {}
    # row A: element k on strip k + 1
    taps[0] = stub(2, 1, a_top - 1.0)
    for k in range(1, LADDER_UNITS):
        strip = k + 1
        if k % 2:
            link(strip, a_bottom, 1)
            taps[k] = (ladder_gap(x0, strip), a_bottom + 1.0)
        else:
            link(strip, a_top, -1)
            taps[k] = (ladder_gap(x0, strip), a_top - 1.0)
    # sl32 between the rows, on the last strip of both
    last = count - 3
    d.box(MET1, xs[last] + 0.05, a_top - 0.5, xs[last] + LADDER_W - 0.05, b_bottom + 0.5)
    taps[LADDER_UNITS] = stub(last, last, b_bottom + 1.0)
    # row B: element 32 + m on strip 34 - m
    for m in range(1, LADDER_UNITS):
        strip = count - 3 - m
        if m % 2:
            link(strip, b_top, -1)
            taps[LADDER_UNITS + m] = (ladder_gap(x0, strip), b_top - 1.0)
        else:
            link(strip, b_bottom, 1)
            taps[LADDER_UNITS + m] = (ladder_gap(x0, strip), b_bottom + 1.0)
    top = stub(2, 1, b_bottom + 1.0)
    for point in list(taps.values()) + [top]:
        d.via1(*point)
    return taps, top


def tree_strip(d, x, y):
    """A pair of switches on one diffusion W = 1 um, under the row's two gate lines; returns the heights of
    its bottom, middle and top source-drain rows."""
    d.box(DIFF, x, y, x + TREE_W, y + TREE_STRIP)
    rows = [y + SD_W / 2 + k * (SD_W + TREE_L) for k in range(3)]
    for yc in rows:
        d.box(LI, x, yc - 0.085, x + TREE_W, yc + 0.085)
        d.licons(x + 0.08, yc - 0.085, x + TREE_W - 0.08, yc + 0.085)
        d.mcons(x + 0.06, yc - 0.085, x + TREE_W - 0.06, yc + 0.085)
        d.box(MET1, x, yc - 0.115, x + TREE_W, yc + 0.115)
    return rows


def tree_row(d, strips, y, x_contact):
    """Implant and the two gate lines across a row of strips, contacted at x_contact; returns the contact
    heights of the lower and upper line."""
    d.box(NSDM, min(strips) - IMPLANT, y - IMPLANT, max(strips) + TREE_W + IMPLANT, y + TREE_STRIP + IMPLANT)
    heights = []
    for k in range(2):
        lo = y + SD_W + k * (TREE_L + SD_W)
        yc = lo + TREE_L / 2
        d.box(POLY, min(strips) - 0.3, lo, x_contact + 0.3, lo + TREE_L)
        d.box(LICON, x_contact - 0.085, yc - 0.085, x_contact + 0.085, yc + 0.085)
        d.box(NPC, x_contact - 0.185, yc - 0.185, x_contact + 0.185, yc + 0.185)
        d.box(LI, x_contact - 0.25, yc - 0.085, x_contact + 0.25, yc + 0.085)
        d.mcon_pad(x_contact, yc)
        heights.append(yc)
    return heights


def switch_tree(d, pairs, y1, upward, x_contact):
    """Levels 1 to 5 of one half of the tree, a row a level, from y1 away from the ladder.

    pairs holds the level-1 inputs as (even point, odd point). Each strip sits on its even input, so that
    input and the strip's output share one met2 line; the odd input comes down a met2 line beside the
    strip to the far source-drain row. Returns the output of the last level and the gate contacts.
    """
    contacts = []
    for level in range(1, TREE_LEVELS):
        y = y1 + (level - 1) * TREE_ROW * (1 if upward else -1)
        outputs, strips = [], []
        for (x_even, y_even), (x_odd, y_odd) in pairs:
            x = x_even - 0.33 if x_odd > x_even else x_even - TREE_W + 0.33
            bottom, middle, top = tree_strip(d, x, y)
            near, far = (bottom, top) if upward else (top, bottom)
            d.m2([(x_even, y_even), (x_even, near)])
            d.via1(x_even, near)
            d.via1(x_even, middle)
            d.m2([(x_odd, y_odd), (x_odd, far)])
            d.via1(x_odd, far)
            d.box(MET1, min(x_odd, x + 0.5), far - 0.115, max(x_odd, x + 0.5), far + 0.115)
            outputs.append((x_even, middle))
            strips.append(x)
        lower, upper = tree_row(d, strips, y, x_contact)
        bit = level - 1
        if upward:
            contacts += [(f"tap{bit}b", lower), (f"tap{bit}", upper)]
        else:
            contacts += [(f"tap{bit}", lower), (f"tap{bit}b", upper)]
        pairs = [(outputs[2 * i], outputs[2 * i + 1]) for i in range(len(outputs) // 2)]
    return outputs[0], contacts


def slope_trim(d, x_left, y_floor):
    """The tap ladder with the two halves of the switch tree below and above it, the root at the top, in
    one p-tap ring; the gate lines leave on the right to met2 tracks that end at the cell's bottom edge."""
    x0 = x_left + TAP_W + 0.5
    pitch = LADDER_W + LADDER_SPACE
    ladder_right = x0 + (LADDER_UNITS + 3) * pitch + LADDER_W
    x_contact = ladder_right + 0.76
    ring_right = x_contact + 0.8
    nets = [f"tap{bit}{suffix}" for bit in range(TREE_LEVELS) for suffix in ("b", "")] + ["st5_0"]
    tracks = {net: ring_right + TAP_W + 0.7 + i * TREE_TRACK_PITCH for i, net in enumerate(nets)}

    # HEIGHTS
    ring_bottom = y_floor + 0.35 + TAP_W
    st5_y = ring_bottom + 0.6
    a_level5 = st5_y + 0.8
    a_level1 = a_level5 + (TREE_LEVELS - 2) * TREE_ROW
    tap_a = a_level1 + TREE_STRIP + 0.9
    ladder_y = tap_a + TAP_W + 0.5
    ladder_top = ladder_y + 2 * (2 * HIGH_HEAD + LADDER_L) + 0.5
    tap_b = ladder_top + 0.5
    b_level1 = tap_b + TAP_W + 0.9
    root_y = b_level1 + (TREE_LEVELS - 1) * TREE_ROW
    ring_top = root_y + TREE_STRIP + 0.6

    # RING
    ring = d.tap_ring(x_left + TAP_W, ring_bottom, ring_right, ring_top, False, "t")
    for y in (tap_a, tap_b):
        d.box(TAP, ring[0], y, ring[2], y + TAP_W)
        d.box(PSDM, ring[0], y - IMPLANT, ring[2], y + TAP_W + IMPLANT)
        d.box(LI, ring[0] + 0.06, y + 0.06, ring[2] - 0.06, y + TAP_W - 0.06)
        d.licons(ring[0] + 0.4, y + 0.06, ring[2] - 0.4, y + TAP_W - 0.06)
    # one thick-oxide marker over the whole ring, since a ring partly under it reads as two kinds of tap;
    # it encloses the ring's outer edge by the kit's 0.18 um for diff and tap under the marker
    d.box(HVI, ring[0] - HVI_ENCLOSURE, ring[1] - HVI_ENCLOSURE, ring[2] + HVI_ENCLOSURE, ring[3] + HVI_ENCLOSURE)

    # LADDER
    taps, top = ladder(d, x0, ladder_y, ring)

    # TREE
    half = LADDER_UNITS // 2
    below = [(taps[2 * j], taps[2 * j + 1]) for j in range(half)]
    above = [(taps[LADDER_UNITS + 2 * j], taps[LADDER_UNITS + 2 * j + 1]) for j in range(half)]
    st5_0, contacts = switch_tree(d, below, a_level1, False, x_contact)
    st5_1, more = switch_tree(d, above, b_level1, True, x_contact)
    contacts += more

    # ROOT
    # st5_1 comes up from below and st5_0 in from its track on met1, so the gates swap
    x_root = st5_1[0] - 0.33
    bottom, middle, top_row = tree_strip(d, x_root, root_y)
    d.m2([st5_1, (st5_1[0], bottom)])
    d.via1(st5_1[0], bottom)
    d.via1(st5_1[0], middle)
    lower, upper = tree_row(d, [x_root], root_y, x_contact)
    contacts += [("tap5", lower), ("tap5b", upper)]
    d.m2([st5_0, (st5_0[0], st5_y)])
    d.via1(st5_0[0], st5_y)
    d.m1([(st5_0[0], st5_y), (tracks["st5_0"], st5_y)])
    d.via1(tracks["st5_0"], st5_y)
    # on the upper edge of the top row, clear of the upper gate's vias on the tracks
    y_in = top_row + 0.1
    d.m2([(tracks["st5_0"], st5_y), (tracks["st5_0"], y_in)])
    d.via1(tracks["st5_0"], y_in)
    d.m1([(x_root + 0.5, y_in), (tracks["st5_0"], y_in)], 0.2)

    # GATE TRACKS
    highest = {}
    for net, y in contacts:
        d.m1([(x_contact, y), (tracks[net], y)], 0.23)
        d.via1(tracks[net], y)
        highest[net] = max(highest.get(net, y), y)
    for net, y in highest.items():
        d.m2([(tracks[net], y_floor), (tracks[net], y)], TRACK)
        d.label(MET2, tracks[net], y_floor + 0.2, net)

    return {
        "sl0": taps[0],
        "top": top,
        "vref": (st5_1[0], middle),
        "vss": (ring[0] + 1.5, ring[3] - TAP_W / 2),
    }


# CHANNEL
class Channel:
    """met3 tracks between the middle and bottom rows, reached by met2 drops."""

    def __init__(self, d, y0, nets):
        self.d = d
        self.tracks = {net: y0 + 0.4 + i * M3_PITCH for i, net in enumerate(nets)}
        self.top = y0 + 0.4 + (len(nets) - 1) * M3_PITCH + 0.4
        self.spans = {}
        self.drops = []

    def drop(self, net, x, y):
        """met2 from the pin (x, y) to the net's track."""
        track = self.tracks[net]
        self.d.m2([(x, y), (x, track)])
        self.d.via2(x, track)
        self.drops.append((net, x, min(y, track), max(y, track)))
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def cross(self, net, x, y1, y2):
        """A met2 wire of a net with no track, which passes the channel."""
        self.drops.append((net, x, min(y1, y2), max(y1, y2)))

    def finish(self):
        for net, (low, high) in self.spans.items():
            if high - low < 1.0:
                # a track with one drop, long enough for the minimum metal area
                low, high = low - 0.5, high + 0.5
            self.d.m3([(low, self.tracks[net]), (high, self.tracks[net])])
        for i, (net, x, low, high) in enumerate(self.drops):
            for other, x2, low2, high2 in self.drops[i + 1:]:
                if net != other and abs(x - x2) < 0.64 and low < high2 + 0.5 and low2 < high + 0.5:
                    raise ValueError(f"drops of {net} and {other} collide at x {x:.2f}")


def main():
    if len(sys.argv) != 2:
        print("usage: bgr_core.py OUT.gds", file=sys.stderr)
        return 2
    d = Drawing()

    # BOTTOM ROW
    pair = input_pair(d, 3.0, 3.3)
    chop = chopper(d, pair["gb"][0] + 2.5, 19.0, pair["ga"], pair["gb"])
    d.box(HVI, pair["well"][0] - 0.5, pair["well"][1] - 0.5, chop["ring"][2] + 0.6, pair["well"][3] + 0.5)

    roles = [[None] * 5 for _ in range(5)]
    for r in (1, 2, 3):
        for c in (1, 2, 3):
            roles[r][c] = "Q2"
    roles[2][2] = "Q1"
    roles[4][2] = "Q3"
    pnp_x0 = chop["ring"][2] + 2.0
    pnp = pnp_array(d, pnp_x0, 10.0, roles)
    for a, b in (((1, 1), (1, 3)), ((3, 1), (3, 3)), ((1, 1), (3, 1)), ((1, 3), (3, 3))):
        d.m2([pnp[a], pnp[b]])

    # R1 TO R3
    # R2's third of a unit joins r2n1 on its bottom track and sl0 on its top track, which the ladder
    # unit and the start of R2 reach on met1
    r_x0 = pnp_x0 + 4 * PNP_PITCH + 6.7 + 2.0 + TAP_W + 0.5
    r_groups = [Group("R1", True, True), Group("R2"), Group("R3", True), Group("R2t", chained=False)]
    r_pins, _, r_box, r_ring, r_geometry = strip_array(d, r_x0, 4.0, True, R1_W, R1_L, R1_SPACE, r1_slots(),
                                                       r_groups)
    r_out = {}
    for group, name in (("R1", "start"), ("R2", "end"), ("R3", "start"), ("R3", "end")):
        r_out[(group, name)] = exit_to(d, r_pins[(group, name)], r_geometry["out_top"])
    r_out[("R1", "end")] = exit_to(d, r_pins[("R1", "end")], r_geometry["out_bottom"])
    centres = r_geometry["centres"]
    parallel = [centres[i] for i, slot in enumerate(r1_slots()) if slot == "R2t"]
    ladder_unit = centres[r1_slots().index("R2l")]
    sl0_y = r_geometry["top_tracks"]["R2t"]
    r2n1_y = r_geometry["bottom_tracks"]["R2t"]
    for x in parallel:
        exit_to(d, (x, r_geometry["head_top"]), sl0_y)
        exit_to(d, (x, r_geometry["head_bottom"]), r2n1_y)
    exit_to(d, (ladder_unit, r_geometry["head_top"]), sl0_y)
    exit_to(d, r_pins[("R2", "start")], r2n1_y)
    d.m2([(r_pins[("R2", "start")][0], r2n1_y), (max(parallel), r2n1_y)], TRACK)
    top_start = exit_to(d, (ladder_unit, r_geometry["head_bottom"]), r_geometry["out_bottom"])

    # CHANNEL
    channel_y = max(r_box[3], pair["well"][3]) + 0.5
    channel = Channel(d, channel_y, ["vss", "vbe", "vptat", "vref", "rb", "qe1", "vg"])

    # MIDDLE ROW
    r4_x0 = 2.0
    r4_right = r4_x0 + (len(r4_slots()) - 1) * (R4_W + R4_SPACE) + R4_W
    mid_y = channel.top + M_W / M_FINGERS + 3.0
    diffusion = SD_W + (M_FINGERS + 2) * (M_L + SD_W)
    sources = []
    for name in ("M1", "M2", "M3"):
        x0 = r4_right - diffusion - len(sources) * (diffusion + 4.0)
        sources.append(mirror_source(d, x0, mid_y))
    m1, m2, m3 = sources
    corr_x0 = m3["well"][0] - 2.0 - 1.62 - correction_span()
    corr = correction(d, corr_x0, mid_y - 7.0)
    d.box(HVI, corr["well"][0] - 0.5, min(s["well"][1] for s in sources) - 0.5,
          m1["well"][2] + 0.5, max(s["well"][3] for s in sources) + 0.5)

    # SLOPE TRIM
    # top comes down from M3's drain past the end of R1 to R3; the ladder and the tree sit between it
    # and the right edge, and sl0 crosses it on met3
    x_top = m3["drain"][0]
    if x_top - r_ring[2] < 1.6:
        raise ValueError(f"M3's drain at x {x_top:.2f} leaves no room beside R1 to R3")
    slope = slope_trim(d, x_top + 0.5, r_box[1])
    d.m2([top_start, (x_top, top_start[1]), m3["drain"]])
    d.m2([slope["top"], (x_top, slope["top"][1])])
    channel.cross("top", x_top, top_start[1], m3["drain"][1])
    x_sl0 = (r_ring[2] + x_top) / 2
    jumper_y = slope["sl0"][1] + 0.55
    d.m2([(min(parallel), sl0_y), (x_sl0, sl0_y), (x_sl0, jumper_y)], TRACK)
    d.via2(x_sl0, jumper_y)
    d.m3([(x_sl0, jumper_y), (slope["sl0"][0], jumper_y)])
    d.via2(slope["sl0"][0], jumper_y)
    d.m2([slope["sl0"], (slope["sl0"][0], jumper_y)])
    d.via1(*slope["vss"])
    channel.drop("vss", *slope["vss"])
    channel.drop("vref", *slope["vref"])

    # R4
    # r4X31 to r4X16 and vdda run on met2 tracks between R4 and the switches
    nodes = [f"r4{copy}{node}" for node in TRIM_NODES[::-1] for copy in "abc"] + ["vdda"]
    exit_depth = 1.0 + TAP_W + 3 * TRACK_PITCH
    switch_depth = (len(nodes) + 1) * TRACK_PITCH + 2 * TAP_W + 2.4 + TRIM_W
    r4_y0 = max(mid_y + 8.0, channel.top + 0.3 + switch_depth + exit_depth)
    r4_groups = [Group(name) for name in "ABC"]
    r4_pins, r4_links, r4_box, r4_ring, r4_geometry = strip_array(d, r4_x0, r4_y0, False, R4_W, R4_UNIT_L,
                                                                  R4_SPACE, r4_slots(), r4_groups)
    for group in "ABC":
        r4_pins[(group, "start")] = exit_to(d, r4_pins[(group, "start")], r4_geometry["out_bottom"])
        r4_pins[(group, "end")] = exit_to(d, r4_pins[(group, "end")], r4_geometry["out_top"])
    starts = [r4_pins[(group, "start")] for group in "ABC"]
    node_y = {net: starts[0][1] - (i + 1) * TRACK_PITCH for i, net in enumerate(nodes)}

    # TRIM SWITCHES
    vdda_x = starts[-1][0]
    switch_y0 = node_y["vdda"] - TRACK_PITCH - TAP_W - 1.0 - TRIM_W
    trim = trim_switches(d, vdda_x + TAP_W / 2 + 1.0, switch_y0)
    spans = {"vdda": (vdda_x, vdda_x)}

    def reach(net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    for j, (net, x) in enumerate(trim["columns"]):
        trim["row"].column(j, node_y[net])
        d.via1(x, node_y[net])
        reach(net, x)

    # TRIM TAPS
    # one drop a link, between two strips so it clears their met1
    taken = []

    def drop_x(left, right):
        pitch = R4_W + R4_SPACE
        for m in range(int(round((right - left) / pitch))):
            x = left + (m + 0.5) * pitch
            if all(abs(x - other) > pitch / 2 for other in taken):
                taken.append(x)
                return x
        raise ValueError(f"no room for a trim tap between {left:.2f} and {right:.2f}")

    for node in TRIM_NODES:
        for group in "ABC":
            net = f"r4{group.lower()}{node}"
            left, right, y_link = r4_links[(group, node)]
            x = drop_x(left, right)
            if y_link > r4_y0:
                # odd nodes link at the top, so the drop crosses R4 on met3
                d.via2(x, y_link)
                d.m3([(x, y_link), (x, node_y[net])])
                d.via2(x, node_y[net])
            else:
                d.via1(x, y_link)
                d.m1([(x, y_link), (x, node_y[net])])
                d.via1(x, node_y[net])
            reach(net, x)
    for net, (low, high) in spans.items():
        d.m2([(low, node_y[net]), (high, node_y[net])], TRACK)

    # R4 TO THE SOURCES
    # the chains end at the top, so s1 to s3 come down over the last strips on met3
    jogs = {"A": mid_y + 2.4, "B": mid_y + 3.1, "C": mid_y + 3.8}
    for group, device in (("A", m1), ("B", m2), ("C", m3)):
        x, y = r4_pins[(group, "end")]
        xs, ys = device["source"]
        d.via2(x, y)
        d.m3([(x, y), (x, jogs[group])])
        d.via2(x, jogs[group])
        d.m2([(x, jogs[group]), (xs, jogs[group]), (xs, ys)])
    xs, ys = corr["s3"]
    d.m2([(m3["source"][0], jogs["C"]), (xs, jogs["C"]), (xs, ys)])

    # VDDA
    d.m2([starts[0], starts[-1]])
    d.via2(*starts[-1])
    d.m3([starts[-1], trim["vdda"]])
    d.via2(*trim["vdda"])
    d.via1(*trim["vdda"])
    d.via2(vdda_x, node_y["vdda"])
    vdda_y = node_y[nodes[2]] - M3_PITCH
    xv, yv = corr["vdda"]
    d.m3([(vdda_x, vdda_y), (xv, vdda_y)])
    d.via2(xv, vdda_y)
    d.m2([(xv, vdda_y), (xv, yv)])
    d.via1(xv, yv)
    d.label(MET3, vdda_x + 2.0, vdda_y, "vdda")

    # CHANNEL DROPS
    for device, net in ((m1, "qe1"), (m2, "rb")):
        channel.drop(net, *device["drain"])
    for device in sources:
        channel.drop("vg", *device["gate"])
    channel.drop("vptat", *corr["vptat"])
    channel.drop("rb", *r_out[("R1", "start")])
    channel.drop("vptat", *r_out[("R2", "end")])
    channel.drop("vptat", *r_out[("R3", "start")])
    channel.drop("vbe", *r_out[("R3", "end")])
    for pin in chop["rb"]:
        channel.drop("rb", *pin)
    channel.drop("qe1", *chop["qe1"])
    q3 = pnp[(4, 2)]
    channel.drop("vbe", *q3)
    q1 = pnp[(2, 2)]
    pnp_top = 10.0 + 4 * PNP_PITCH + 6.7
    d.via2(*q1)
    d.m3([q1, (q1[0], pnp_top + 1.0), (q1[0] + 1.5, pnp_top + 1.0)])
    d.via2(q1[0] + 1.5, pnp_top + 1.0)
    channel.drop("qe1", q1[0] + 1.5, pnp_top + 1.0)

    # QE2 ALONG THE BOTTOM
    xq, yq = r_out[("R1", "end")]
    q2 = pnp[(1, 1)]
    d.m2([q2, (q2[0], yq), (xq, yq)])

    # VSS
    left = (r_ring[0] + TAP_W / 2, r_ring[3] - 1.0)
    d.via1(*left)
    channel.drop("vss", *left)
    right = (chop["ring"][2] - TAP_W / 2, chop["ring"][3] - 1.0)
    d.via1(*right)
    channel.drop("vss", *right)
    corner = (pnp_x0 + 0.7, pnp_top - 0.6)
    d.via1(*corner)
    channel.drop("vss", *corner)
    r4_left = (r4_ring[0] + TAP_W / 2, r4_ring[1] + 1.0)
    d.via1(*r4_left)
    channel.drop("vss", *r4_left)

    # PORTS
    for net in ("vss", "vbe", "vptat", "vref", "vg"):
        low, high = channel.spans[net]
        d.label(MET3, low, channel.tracks[net], net)
    for net, (x, y) in pair["ports"].items():
        d.label(MET2, x, y, net)
    for net in ("chop", "chopb"):
        d.label(MET2, *chop[net], net)
    for net in ("m6off", "m6offb"):
        d.label(MET2, *corr[net], net)
    for net, y in trim["tracks"].items():
        d.label(MET3, trim["row"].columns[1], y, net)

    channel.finish()
    drawn = d.top.bbox()
    d.top.transform(db.Trans(-drawn.left, -drawn.bottom))
    drawn = d.top.dbbox()
    d.box(BOUNDARY, drawn.left, drawn.bottom, drawn.right, drawn.top)
    print(f"bgr_core: {drawn.width():.2f} x {drawn.height():.2f} um, {drawn.width() * drawn.height():.0f} um2")
    d.layout.write(sys.argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
