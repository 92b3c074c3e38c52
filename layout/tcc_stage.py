#!/usr/bin/env python3
# ==============================================================================
# tcc_stage.py : layout of the TCC integrating stage
# ==============================================================================
"""Draw the tcc_stage cell.

$PYTHON_EXE layout/tcc_stage.py build/gds/tcc_stage.gds

Every device sits in a row of diffusion strips. Each terminal rises on its own
li strap into the channel above its row, where every net of the row has one
met1 track; met2 lanes beside the rows join the tracks of a net.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "analog"))

from sky130 import (Canvas, snap, DIFF_LICON_ENC, IMPLANT_DIFF_ENC, LICON, LI_LICON_ENC,
                    NPC_LICON_ENC, NWELL_PDIFF_ENC, POLY_ENDCAP, POLY_LICON_DIFF_SPACE,
                    POLY_LICON_ENC, CAPM_M3_ENC, CAPM_VIA3_ENC, BOTTOM_PLATE_SPACE)
from tcc_stage_gen import CROSS_L, CROSS_W, LIMIT_L, LIMIT_W, NODE_CAP_SIDE  # sizes drawn as the netlist has them

CELL = "tcc_stage"

# ---- Drawing pitches, um --------------------------------------------------------

TRACK_W     = 0.32     # met1 track slot, the size of a via pad
TRACK_PITCH = 0.46
WIRE_W      = 0.14     # met1 track and met2 lane between pads, for low wiring capacitance
MCON_PAD    = 0.29
VIA_PAD     = 0.32
LANE_PITCH  = 0.46
STRAP_W     = 0.17     # li strap, one licon or mcon wide
PAD_HALF    = 0.165    # half of a 0.33 um poly or li pad over one licon
STRIP_SPACE = 0.27     # diffusion to diffusion
TAP_SPACE   = 0.5      # device diffusion to tap, implants meet half way
ROW_GAP     = 0.3      # last track to the next row's diffusion
CHANNEL_GAP = 0.2      # highest pad to the first track

UNIT_W, UNIT_L = 1.0, 1.68
NODE_CAP = NODE_CAP_SIDE


# ---- Strips ------------------------------------------------------------------------

def strip(kind, w, l, nets):
    """A diffusion strip: nets alternate column, gate, column, ... (odd count)."""
    assert len(nets) % 2 == 1
    return {"kind": kind, "w": w, "l": l, "nets": nets}


def tap(kind, net, w=0.5, width=None):
    item = {"kind": kind, "w": w, "l": 0, "nets": [net], "tap": True}
    if width:
        item["width"] = width
    return item


def unit(gate, drain):
    return strip("n", UNIT_W, UNIT_L, ["tail", gate, drain])


def dummy():
    return strip("n", UNIT_W, UNIT_L, ["VSSA", "VSSA", "VSSA"])


def strip_width(item):
    if item.get("tap"):
        return item.get("width", 2 * DIFF_LICON_ENC + LICON)
    gap = sd_gap(item["l"])
    gates = len(item["nets"]) // 2
    columns = gates + 1
    return snap(2 * DIFF_LICON_ENC + columns * LICON + gates * (item["l"] + 2 * gap))


def item_space(item, previous):
    if previous is None:
        return 0.0
    wide = item.get("width") or previous.get("width")
    if bool(item.get("tap")) != bool(previous.get("tap")) and not wide:
        return TAP_SPACE
    return STRIP_SPACE


def row_width(items):
    return snap(sum(strip_width(item) + item_space(item, previous)
                    for item, previous in zip(items, [None] + items[:-1])))


def sd_gap(l):
    """Gate edge to column licon: keeps the column li 0.17 um off the gate pad li."""
    return snap(max(0.055, PAD_HALF - l / 2 + 0.17))


class Layout:
    def __init__(self):
        self.canvas = Canvas(CELL)
        self.terminals = []          # (row, net, x, y_from)
        self.rows = []
        self.gates = []              # (net, drain, x, y) of every unit finger gate
        self.nwells = []
        self.lane_pads = {}          # (net, x) -> [(y1, y2, half width)] of met2 pads

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, snap(x1), snap(y1), snap(x2), snap(y2))

    # ---- one strip at (x, y0) ------------------------------------------------
    def draw_strip(self, row, item, x, y0):
        w = item["w"]
        width = strip_width(item)
        diff = "tap" if item.get("tap") else "diff"
        self.box(diff, x, y0, x + width, y0 + w)
        top = y0 + w
        if item.get("tap"):
            lx = snap(x + (width - LICON) / 2)
            self.canvas.cuts("licon", lx, y0 + DIFF_LICON_ENC, lx + LICON, y0 + w - DIFF_LICON_ENC)
            self.terminals.append((row, item["nets"][0], lx + LICON / 2, y0 - 0.02))
            return width, top
        l = item["l"]
        gap = sd_gap(l)
        cx = x + DIFF_LICON_ENC
        for index, net in enumerate(item["nets"]):
            if index % 2 == 0:
                self.canvas.cuts("licon", snap(cx), y0 + DIFF_LICON_ENC, snap(cx + LICON),
                                 snap(y0 + w - DIFF_LICON_ENC))
                self.terminals.append((row, net, snap(cx + LICON / 2), snap(y0 - 0.02)))
                cx += LICON + gap
            else:
                g1, g2 = cx, cx + l
                centre = snap(cx + l / 2)
                half = max(l / 2, PAD_HALF)
                # Magic asks 0.235 um from a poly contact to p+ diffusion
                licon_y = y0 + w + (POLY_LICON_DIFF_SPACE if item["kind"] == "n" else 0.235)
                pad_top = licon_y + LICON + POLY_LICON_ENC
                self.box("poly", g1, y0 - POLY_ENDCAP, g2, pad_top)
                self.box("poly", centre - half, licon_y - POLY_LICON_ENC, centre + half, pad_top)
                self.box("licon", centre - LICON / 2, licon_y, centre + LICON / 2, licon_y + LICON)
                self.box("npc", centre - LICON / 2 - NPC_LICON_ENC, licon_y - NPC_LICON_ENC,
                         centre + LICON / 2 + NPC_LICON_ENC, licon_y + LICON + NPC_LICON_ENC)
                self.box("li", centre - PAD_HALF, licon_y - LI_LICON_ENC,
                         centre + PAD_HALF, licon_y + LICON + LI_LICON_ENC)
                self.terminals.append((row, net, centre, snap(licon_y - LI_LICON_ENC)))
                top = max(top, pad_top)
                if item["l"] == UNIT_L and net != "VSSA":
                    self.gates.append((net, item["nets"][index + 1], centre, y0 + w / 2))
                cx += l + gap
        return width, snap(top)

    # ---- one row ---------------------------------------------------------------
    def draw_row(self, name, kind, items, x0, y0, order, slots_min=0, right=None):
        row = len(self.rows)
        if right is not None:
            x0 = snap(right - row_width(items))
        x = x0
        top = y0
        device_x = []
        tap_x = []
        pitch_x = []
        previous = None
        for item in items:
            is_tap = bool(item.get("tap"))
            x += item_space(item, previous)
            width, item_top = self.draw_strip(row, item, x, y0)
            (tap_x if is_tap else device_x).append((x, x + width, item["w"]))
            pitch_x.append(x)
            top = max(top, item_top)
            x += width
            previous = item

        # implants, split half way between device and tap diffusion
        max_w = max(w for _, _, w in device_x + tap_x)
        y1, y2 = y0 - IMPLANT_DIFF_ENC, y0 + max_w + IMPLANT_DIFF_ENC
        spans = sorted([(a, b, False) for a, b, _ in device_x] + [(a, b, True) for a, b, _ in tap_x])
        for k, (a, b, is_tap) in enumerate(spans):
            low = (a + spans[k - 1][1]) / 2 if k else a - IMPLANT_DIFF_ENC
            high = (b + spans[k + 1][0]) / 2 if k + 1 < len(spans) else b + IMPLANT_DIFF_ENC
            implant = "psdm" if (kind == "n") == is_tap else "nsdm"
            self.box(implant, low, y1, high, y2)
        if kind == "p":
            self.nwells.append((x0 - NWELL_PDIFF_ENC - 0.2, y0 - NWELL_PDIFF_ENC - 0.2,
                                x + NWELL_PDIFF_ENC + 0.2, y0 + max_w + NWELL_PDIFF_ENC + 0.2))

        # channel
        nets = {net for r, net, _, _ in self.terminals if r == row}
        slots = []
        for net in order:
            if net == SPACER:
                if slots and slots[-1] != SPACER:
                    slots.append(net)
            elif net in nets:
                slots.append(net)
        while slots and slots[-1] == SPACER:
            slots.pop()
        slots += [SPACER] * max(0, slots_min - len(slots))
        missing = nets - set(order)
        assert not missing, f"row {name}: no track order for {missing}"
        base = snap(top + CHANNEL_GAP)
        tracks = {net: snap(base + k * TRACK_PITCH) for k, net in enumerate(slots)
                  if net != SPACER}
        channel_top = base + len(slots) * TRACK_PITCH - (TRACK_PITCH - TRACK_W)
        self.rows.append({"name": name, "y0": y0, "tracks": tracks, "x": pitch_x,
                          "x1": x0, "x2": x, "top": snap(channel_top)})
        return snap(channel_top + ROW_GAP)

    # ---- straps, tracks, lanes --------------------------------------------------
    def wire(self, lanes, pins):
        spans = {}
        for row, net, x, y_from in self.terminals:
            track = self.rows[row]["tracks"][net]
            mid = snap(track + TRACK_W / 2)
            self.box("li", x - STRAP_W / 2, y_from, x + STRAP_W / 2, mid + 0.085)
            self.box("mcon", x - 0.085, mid - 0.085, x + 0.085, mid + 0.085)
            self.box("met1", x - MCON_PAD / 2, mid - MCON_PAD / 2, x + MCON_PAD / 2, mid + MCON_PAD / 2)
            low, high = spans.get((row, net), (x, x))
            spans[(row, net)] = (min(low, x), max(high, x))
        lane_tracks = {}
        for (row, net), (low, high) in spans.items():
            track = self.rows[row]["tracks"][net]
            xs = [lx for lane_net, lx in lanes if lane_net == net]
            x1 = min([low - 0.145] + [lx - 0.16 for lx in xs])
            x2 = max([high + 0.145] + [lx + 0.16 for lx in xs])
            mid = snap(track + TRACK_W / 2)
            self.box("met1", x1, mid - WIRE_W / 2, x2, mid + WIRE_W / 2)
            for lx in xs:
                self.box("via", lx - 0.075, mid - 0.075, lx + 0.075, mid + 0.075)
                for metal in ("met1", "met2"):
                    self.box(metal, lx - VIA_PAD / 2, mid - VIA_PAD / 2, lx + VIA_PAD / 2, mid + VIA_PAD / 2)
                lane_tracks.setdefault((net, lx), []).append(mid)
                self.lane_pads.setdefault((net, lx), []).append(
                    (mid - VIA_PAD / 2, mid + VIA_PAD / 2, VIA_PAD / 2))
        # pads closer than a spacing apart are joined at full width, leaving no notch
        for (net, lx), pads in self.lane_pads.items():
            pads.sort()
            for (a1, a2, ha), (b1, b2, hb) in zip(pads, pads[1:]):
                if a2 < b1 < a2 + 0.3:
                    half = min(ha, hb)
                    self.box("met2", lx - half, a2 - 0.05, lx + half, b1 + 0.05)
        self.lane_spans = {}
        for (net, lx), mids in lane_tracks.items():
            y1, y2 = min(mids) - 0.16, max(mids) + 0.16
            if (net, lx) in pins:
                y1, y2 = min(y1, pins[(net, lx)][0]), max(y2, pins[(net, lx)][1])
            self.box("met2", lx - WIRE_W / 2, y1, lx + WIRE_W / 2, y2)
            self.lane_spans[(net, lx)] = (snap(y1), snap(y2))


# ---- Unit finger array ---------------------------------------------------------------

# Slots on a 17 x 5 grid, columns -8..8 and rows -2..2. The input pair fills
# rows +-2 alone, alternating X and Y, so X and Y wires run in two rows only.
# Pair 2 fills rows +-1 in point-symmetric pairs. Each 5-finger group puts three
# fingers in row 0 and one in each of rows +-1 with a zero x sum; the 1l and 0l
# groups are the 1h and 0h groups mirrored in x. Column 0 is a tap as wide as a
# finger, so the column pitch stays even.
ODD_1H = {0: [1, 4, -6], 1: [3], -1: [-2]}
ODD_0H = {0: [2, -5, 3], 1: [1], -1: [-1]}
INPUT_X = ("TOPP", "X")
INPUT_Y = ("TOPN", "Y")
BRANCH_H = ("VRH", "drain2h")
BRANCH_L = ("VRL", "drain2l")


def array_map():
    slots = {}

    def put(group, points):
        for point in points:
            assert point not in slots, f"slot {point} taken twice"
            slots[point] = group

    for (gate, drain), rows, sign in ((("VRH", "drain1h"), ODD_1H, 1),
                                      (("VRL", "drain1l"), ODD_1H, -1),
                                      (("VRH", "drain0h"), ODD_0H, 1),
                                      (("VRL", "drain0l"), ODD_0H, -1)):
        put((gate, drain), [(sign * x, y) for y, xs in rows.items() for x in xs])
    for x in range(1, 9):
        first, second = (INPUT_X, INPUT_Y) if x % 2 else (INPUT_Y, INPUT_X)
        put(first, [(x, 2), (-x, -2)])
        put(second, [(-x, 2), (x, -2)])
    for x in range(4, 9):
        first, second = (BRANCH_H, BRANCH_L) if x % 2 == 0 else (BRANCH_L, BRANCH_H)
        put(first, [(x, 1), (-x, -1)])
        put(second, [(-x, 1), (x, -1)])
    return slots


# Track and lane orders. A branch drain is switched onto X or onto Y by its
# THR bit, so two drain wires side by side become X-Y coupling in some codes.
# Only 1h and 0h (and 1l and 0l) share a side in both THR 000 and THR 100, so
# they alone are neighbours. Every other drain wire has a quiet net beside it.
SPACER = "_"
INPUT_ORDER = ["tail", "TOPP", "TOPN", SPACER, "X", SPACER, "VSSA", SPACER, "Y"]
BRANCH_ORDER = ["drain2h", "VSSA", "drain2l", "VRH", "drain0h", "drain1h", "tail", "drain1l",
                "drain0l", "VRL"]
ARRAY_SLOTS = 10     # channel of the fullest unit row; every unit row gets it

# X and Y take the lowest periphery tracks, so their straps stay short and
# pass beside no other net's strap for long.
ORDER = ["X", "VSSA", "VDDA", "Y", "drain1h", "thr1b", "drain1l", "thr1t", "drain0h", "thr0b",
         "drain0l", "thr0t", "drain2h", "thr2b", "drain2l", "thr2t", "THR2", "THR1", "THR0",
         "runb", "RUN", "CKC", "cross", "tail", "limit", "stop"]

# The h and l lanes of a pair sit either side of a VSSA lane, so their array
# tracks differ in length by two lane pitches. The short select lanes leave
# gaps between the pairs over the array.
RIGHT_LANES = ["tail", SPACER, "drain1h", "VSSA", "drain1l", "thr1b", "thr1t", "drain0h", "VSSA",
               "drain0l", "thr0b", "thr0t", "drain2h", "VSSA", "drain2l", "thr2b", "thr2t",
               SPACER, "X", "VSSA", "Y", SPACER, "runb", "CKC", "VDDA", "THR2", "THR1", "THR0",
               "RUN", "VSSA"]
LEFT_LANES = ["TOPP", "TOPN", "VRH", "VRL"]


def periphery():
    switches = []
    for bit, w in ((2, 3.0), (1, 1.5), (0, 1.5)):
        b, t = f"thr{bit}b", f"thr{bit}t"
        # Two strips, each with X at one end and Y at the other, so X and Y carry
        # equal drain diffusion. One strip ending in X at both ends gave X twice
        # Y's diffusion on these switches.
        switches.append(strip("n", w, 0.15, ["X", b, f"drain{bit}h", t, "Y"]))
        switches.append(strip("n", w, 0.15, ["Y", b, f"drain{bit}l", t, "X"]))
    inverters_n = [strip("n", 0.42, 0.15, [f"thr{bit}b", f"THR{bit}", "VSSA", f"thr{bit}b",
                                           f"thr{bit}t"]) for bit in (2, 1, 0)]
    inverters_p = [strip("p", 0.84, 0.15, [f"thr{bit}b", f"THR{bit}", "VDDA", f"thr{bit}b",
                                           f"thr{bit}t"]) for bit in (2, 1, 0)]
    tail_row = [tap("n", "VSSA"),
                strip("n", 1.0, 0.15, ["tail", "CKC", "limit", "CKC", "tail", "CKC", "limit",
                                       "CKC", "tail"]),
                strip("n", LIMIT_W / 4, LIMIT_L, ["limit", "VDDA", "stop", "VDDA", "limit", "VDDA", "stop",
                                      "VDDA", "limit"]),
                strip("n", 1.0, 0.3, ["stop", "RUN", "VSSA", "RUN", "stop", "RUN", "VSSA",
                                      "RUN", "stop"]),
                tap("n", "VSSA")]
    n_row = ([tap("n", "VSSA"), strip("n", 0.42, 0.15, ["runb", "RUN", "VSSA"])]
             + inverters_n + switches + [tap("n", "VSSA")])
    p_row = ([tap("p", "VDDA"), strip("p", 0.84, 0.15, ["runb", "RUN", "VDDA"])] + inverters_p
             + [strip("p", 1.0, 0.15, ["VDDA", "runb", "cross", "runb", "VDDA"]),
                strip("p", CROSS_W / 2, CROSS_L, ["X", "Y", "cross", "X", "Y"]),
                strip("p", CROSS_W / 2, CROSS_L, ["Y", "X", "cross", "Y", "X"]),
                strip("p", 0.5, 0.15, ["X", "CKC", "Y"]),
                strip("p", 1.0, 0.15, ["X", "CKC", "VDDA", "CKC", "Y"]),
                tap("p", "VDDA")])
    return tail_row, n_row, p_row


# ---- Centroids ----------------------------------------------------------------------

def check_centroids(gates, centre):
    groups = {}
    for net, drain, x, y in gates:
        groups.setdefault(drain, []).append((x, y))
    expected = {"X": 16, "Y": 16, "drain2h": 10, "drain2l": 10, "drain1h": 5,
                "drain1l": 5, "drain0h": 5, "drain0l": 5}
    for drain, count in expected.items():
        points = groups.get(drain, [])
        assert len(points) == count, f"{drain}: {len(points)} fingers, not {count}"
        mx = sum(x for x, _ in points) / count
        my = sum(y for _, y in points) / count
        assert abs(mx - centre[0]) < 1e-6 and abs(my - centre[1]) < 1e-6, \
            f"{drain}: centroid ({mx:.4f}, {my:.4f}) off the centre {centre}"
    return groups


# ---- Build -------------------------------------------------------------------------------

def build(path):
    lay = Layout()
    c = lay.canvas
    slots = array_map()
    assert len(slots) == 72

    # array rows: dummy row, five unit rows, dummy row
    x0 = 0.0
    y = 0.0
    unit_rows = []

    def array_items(fill):
        items = [tap("n", "VSSA"), dummy()]
        for i in range(-8, 9):
            items.append(tap("n", "VSSA", UNIT_W, strip_width(dummy())) if i == 0 else fill(i))
        return items + [dummy(), tap("n", "VSSA")]

    edge = array_items(lambda i: dummy())
    y = lay.draw_row("dummy_bottom", "n", edge, x0, y, ["VSSA"])
    for j in range(-2, 3):
        def fill(i, j=j):
            group = slots.get((i, j))
            return unit(*group) if group else dummy()
        unit_rows.append(len(lay.rows))
        order = INPUT_ORDER if abs(j) == 2 else BRANCH_ORDER
        y = lay.draw_row(f"array{j:+d}", "n", array_items(fill), x0, y, order, ARRAY_SLOTS)
    y = lay.draw_row("dummy_top", "n", edge, x0, y, ["VSSA"])

    # equal row pitch in the array, so the index centroid is the drawn one
    bases = [lay.rows[r]["y0"] for r in unit_rows]
    steps = {snap(b - a) for a, b in zip(bases, bases[1:])}
    assert len(steps) == 1, f"unequal array row pitch {steps}"
    centre_row = lay.rows[unit_rows[2]]
    centre = (snap((centre_row["x1"] + centre_row["x2"]) / 2),
              snap(centre_row["y0"] + UNIT_W / 2))
    groups = check_centroids(lay.gates, centre)

    tail_row, n_row, p_row = periphery()
    array_right = lay.rows[unit_rows[0]]["x2"]
    y = lay.draw_row("tail", "n", tail_row, x0, y + 0.5, ORDER, right=array_right)
    y = lay.draw_row("select", "n", n_row, x0, y + 0.5, ORDER, right=array_right)
    y = lay.draw_row("load", "p", p_row, x0, y + 1.0, ORDER, right=array_right)
    for x1, y1, x2, y2 in lay.nwells:
        lay.box("nwell", x1, y1, x2, y2)

    # lanes
    right = max(lay.rows[0]["x"][-1], max(r["x"][-1] for r in lay.rows)) + 2.0
    lanes = []
    for k, net in enumerate(RIGHT_LANES):
        if net != SPACER:
            lanes.append((net, snap(right + k * LANE_PITCH)))
    for k, net in enumerate(LEFT_LANES):
        lanes.append((net, snap(x0 - 1.0 - (len(LEFT_LANES) - 1 - k) * LANE_PITCH)))
    lane_x = {}
    for net, lx in lanes:
        lane_x.setdefault(net, []).append(lx)

    # node capacitors right of the lanes, XCX above XCY
    cap_lane = lane_x["VSSA"][-1]
    stack_mid = snap((lay.rows[unit_rows[0]]["y0"] + lay.rows[-1]["top"]) / 2)
    cap_x = snap(cap_lane + 0.16 + 1.0)
    plates = {}
    for net, sign in (("X", 1), ("Y", -1)):
        capm_y1 = snap(stack_mid + BOTTOM_PLATE_SPACE / 2 + CAPM_M3_ENC) if sign > 0 else \
            snap(stack_mid - BOTTOM_PLATE_SPACE / 2 - CAPM_M3_ENC - NODE_CAP)
        capm = (cap_x, capm_y1, snap(cap_x + NODE_CAP), snap(capm_y1 + NODE_CAP))
        plates[net] = capm
        lay.box("capm", *capm)
        lay.box("met3", cap_lane - 0.3, capm[1] - CAPM_M3_ENC, capm[2] + CAPM_M3_ENC,
                capm[3] + CAPM_M3_ENC)
        c.cuts("via3", capm[0] + CAPM_VIA3_ENC, capm[1] + CAPM_VIA3_ENC,
               capm[2] - CAPM_VIA3_ENC, capm[3] - CAPM_VIA3_ENC)
        lay.box("met4", capm[0] + 0.075, capm[1] + 0.075, capm[2] - 0.075, capm[3] - 0.075)
        # bottom plate onto the VSSA lane
        c.cuts("via2", cap_lane - 0.1, capm[1] + 0.3, cap_lane + 0.1, capm[3] - 0.3)
        lay.box("met2", cap_lane - 0.14, capm[1] + 0.215, cap_lane + 0.14, capm[3] - 0.215)
        lay.lane_pads.setdefault(("VSSA", cap_lane), []).append(
            (capm[1] + 0.215, capm[3] - 0.215, 0.14))
    pins = {("VSSA", cap_lane): (plates["Y"][1], plates["X"][3])}

    # X and Y reach their top plates on met4 at the height of each plate's centre
    for net in ("X", "Y"):
        capm = plates[net]
        lx = lane_x[net][0]
        sy = snap((capm[1] + capm[3]) / 2)
        lay.box("via2", lx - 0.1, sy - 0.1, lx + 0.1, sy + 0.1)
        lay.box("met2", lx - 0.14, sy - 0.185, lx + 0.14, sy + 0.185)
        lay.lane_pads.setdefault((net, lx), []).append((sy - 0.185, sy + 0.185, 0.14))
        lay.box("met3", lx - 0.25, sy - 0.25, lx + 0.25, sy + 0.25)
        lay.box("via3", lx - 0.1, sy - 0.1, lx + 0.1, sy + 0.1)
        lay.box("met4", lx - 0.25, sy - 0.25, capm[0] + 1.0, sy + 0.25)
        pins[(net, lx)] = (sy - 0.25, sy + 0.25)

    # RUN leaves on met3 at the right edge above XCX
    run_x = lane_x["RUN"][0]
    run_y = snap(plates["X"][3] + CAPM_M3_ENC + BOTTOM_PLATE_SPACE + 0.5)
    edge_x = snap(plates["X"][2] + CAPM_M3_ENC)
    lay.box("via2", run_x - 0.1, run_y - 0.1, run_x + 0.1, run_y + 0.1)
    lay.box("met2", run_x - 0.14, run_y - 0.185, run_x + 0.14, run_y + 0.185)
    lay.lane_pads.setdefault(("RUN", run_x), []).append((run_y - 0.185, run_y + 0.185, 0.14))
    lay.box("met3", run_x - 0.25, run_y - 0.25, edge_x, run_y + 0.25)
    pins[("RUN", run_x)] = (run_y - 0.25, run_y + 0.25)

    lay.wire(lanes, pins)

    # port labels
    for net in ("TOPP", "TOPN", "VRH", "VRL", "THR2", "THR1", "THR0", "CKC", "VDDA", "VSSA"):
        lx = lane_x[net][0]
        y1, y2 = lay.lane_spans[(net, lx)]
        c.label("met2", net, lx, snap((y1 + y2) / 2))
    for net in ("X", "Y"):
        capm = plates[net]
        c.label("met4", net, snap(capm[2] - 1.0), snap((capm[1] + capm[3]) / 2))
    c.label("met3", "RUN", snap(edge_x - 0.3), run_y)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    c.write(path)
    return groups


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tcc_stage.gds"
    build(out)
    print(f"wrote {out}")
