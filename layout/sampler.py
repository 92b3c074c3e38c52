# ==============================================================================
# sampler.py : layout of the bootstrapped sampler pair
# ==============================================================================
"""Writes build/gds/sampler.gds, or the path given, from analog/sampler.sp.

Sources, drains and taps rise on li to met1 tracks over their row, gates drop
to tracks under it, and nets that leave a band run on vertical met2 trunks.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, ROOT)
import sky130 as k  # noqa: E402
from sugtar.measure.netlist import logical_lines  # noqa: E402

CELL = "sampler"

# ---- Drawing values, um ----------------------------------------------------------

END = 0.285            # diff end: licon enclosure, licon and licon-to-gate
GAP = 0.28             # diff between two gates
PAD_DROP = 0.2         # gate pad top under the diff
PAD = 0.33             # gate pad height
TAP_W = 0.41           # tap diff width
TAP_ENC = 0.12         # tap diff around its licons
DEV_SPACE = 0.27       # diff to diff
TAP_SPACE = 0.4        # diff to tap, implants meet halfway
NDIFF_NWELL = 0.34     # n diffusion to an n-well edge
RING_BELOW = 0.6       # ring inner edge under the row baseline, clears the gate pads
NWELL_DNWELL = 4.5     # n-well to a deep n-well of another net
TRACK_W = 0.26         # met1 track and met2 trunk width
TRACK_PITCH = 0.42
TRUNK_PITCH = 0.48
SD_FIRST = 0.45        # first source/drain track centre over the tallest diff
GATE_FIRST = 0.75      # first gate track centre under the baseline
ROW_GAP = 0.42         # between the last track of one band and the first of the next
CAP_GAP = 1.0          # between MIM top plates on one bottom plate
LAND_UP = 1.45         # landing pad over the MIM top edge, clears capm.11 and capm.2b_a
PLATE_GAP = 1.6        # between two bottom plates, room for the input trunk

EPS = 1e-6


snap = k.snap


# ---- Schematic ---------------------------------------------------------------------

def read_devices():
    """Instances of the sampler subcircuit: name -> (nets, model, params)."""
    devices, inside = {}, False
    for line in logical_lines(os.path.join(ROOT, "analog", CELL + ".sp")):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == CELL
            continue
        if words[0].lower() == ".ends":
            inside = False
        if not inside or not words[0].startswith("X"):
            continue
        params = {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", line)}
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (nets[:-1], nets[-1], params)
    return devices


DEVICES = read_devices()


def mirror_net(net):
    swaps = {"TOPP": "TOPN", "TOPN": "TOPP", "VINP": "VINN", "VINN": "VINP"}
    if net in swaps:
        return swaps[net]
    if net.endswith("_p"):
        return net[:-2] + "_n"
    if net.endswith("_n"):
        return net[:-2] + "_p"
    return net


# ---- Items ------------------------------------------------------------------------

class Mos:
    """A transistor drawn as `fingers` gates on one diffusion."""

    def __init__(self, name, fingers=1, swap=False, share=1):
        nets, model, params = DEVICES[name]
        drain, gate, source, bulk = nets
        if swap:
            drain, source = source, drain
        self.name = name
        self.kind = "p" if "pfet" in model else "n"
        self.lvt = model.endswith("_lvt")
        self.fingers = fingers
        self.w = snap(params["w"] / fingers / share)
        self.l = params["l"]
        self.gate = gate
        self.bulk = bulk
        self.columns = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
        self.width = snap(2 * END + fingers * self.l + (fingers - 1) * GAP)
        self.height = self.w
        self.x = 0.0

    def mirrored(self):
        twin = Mos.__new__(Mos)
        twin.__dict__.update(self.__dict__)
        twin.gate = mirror_net(self.gate)
        twin.bulk = mirror_net(self.bulk)
        twin.columns = [mirror_net(net) for net in reversed(self.columns)]
        twin.x = snap(-self.x - self.width)
        if not self.name.startswith("XJOIN"):
            twin.check_twin()
        return twin

    def check_twin(self):
        """The mirrored copy must be the negative side's own instance."""
        name = re.sub(r"P(\d*)$", r"N\1", self.name)
        drain, gate, source, bulk = DEVICES[name][0]
        assert (self.gate, self.bulk) == (gate, bulk), name
        assert set(self.columns) <= {drain, source}, name

    def gate_edges(self):
        return [snap(self.x + END + i * (self.l + GAP)) for i in range(self.fingers)]

    def column_licons(self):
        """(x1, x2, net) of every source/drain licon column."""
        edges = self.gate_edges()
        spots = [snap(self.x + k.DIFF_LICON_ENC)]
        spots += [snap(edge + self.l + k.LICON_GATE_SPACE) for edge in edges]
        return [(x, snap(x + k.LICON), net) for x, net in zip(spots, self.columns)]

    def gate_x(self):
        edges = self.gate_edges()
        return snap((edges[0] + edges[-1] + self.l) / 2)


class Tap:
    """A substrate, p-well or n-well tie."""

    def __init__(self, net, kind):
        self.net = net
        self.kind = kind          # "p" for a ptap, "n" for an ntap
        self.width = TAP_W
        self.height = TAP_W
        self.x = 0.0

    def mirrored(self):
        twin = Tap(mirror_net(self.net), self.kind)
        twin.height = self.height
        twin.x = snap(-self.x - self.width)
        return twin


class Group:
    """Items side by side in one well: sub, nwell, iso (p-well in deep n-well) or boot."""

    def __init__(self, well, items, over=False):
        self.well = well
        self.items = items
        self.over = over        # taller than its row's track band, crossed by the tracks

    def pack(self, x):
        for index, item in enumerate(self.items):
            if index:
                before = self.items[index - 1]
                same = isinstance(item, Mos) and isinstance(before, Mos)
                x += DEV_SPACE if same else TAP_SPACE
            item.x = snap(x)
            x += item.width
        return snap(x)

    @property
    def x1(self):
        return self.items[0].x

    @property
    def x2(self):
        return snap(self.items[-1].x + self.items[-1].width)

    @property
    def height(self):
        return max(item.height for item in self.items if isinstance(item, Mos))

    def mirrored(self):
        return Group(self.well, [item.mirrored() for item in reversed(self.items)], self.over)


def width_of(group):
    return group.pack(0.0)


# ---- Placement -------------------------------------------------------------------

def side_groups():
    """Deep n-well groups of the positive side, outer end first."""
    casc = Group("iso", [Tap("casc_p", "p"), Mos("XGDP3", 3)])
    clamp = Group("iso", [Tap("clamp_p", "p"), Mos("XGDP1"), Mos("XGDP4")])
    # The n-well tap sits mid-strip: at an end its nsdm came within 0.38 um of
    # the neighbouring p-well's nsdm across the strip edge.
    boot = Group("boot", [Mos("XCHP"), Mos("XNWP1"), Mos("XNWP2"), Tap("nwell_p", "n"),
                          Mos("XNWP3", 2), Mos("XNWP4"), Mos("XGUP")])
    well = Group("iso", [Mos("XDRP1"), Mos("XWFP"), Mos("XBOTP"), Mos("XSWP", 4),
                         Tap("well_p", "p")])
    return [casc, "strip", clamp, boot, well]


def place():
    """Rows of groups, each with its deep n-well boxes; x only."""
    rows = [[], [], []]
    dnwells = []

    # join on the axis
    # Join fingers of 7 um or more stay in the model bin of the schematic's single
    # wide devices; 3 um fingers raised the join to 682 ohm at ss.
    left_p = Mos("XJOINP", 2, share=2)
    centre_tap = Tap("VDDA", "n")
    centre_tap.x = snap(-TAP_W / 2)
    left_p.x = snap(centre_tap.x - TAP_SPACE - left_p.width)
    join_p = Group("nwell", [left_p, centre_tap, left_p.mirrored()])
    nwell_left = snap(left_p.x - k.NWELL_PDIFF_ENC)
    dnwell_right = snap(nwell_left - NWELL_DNWELL)

    join_n = Group("sub", [Tap("VSSA", "p"), Mos("XJOINN", 1, swap=True, share=2)])
    join_n.pack(snap(dnwell_right + k.NWELL_DNWELL_OUT + NDIFF_NWELL))
    assert join_n.x2 + NDIFF_NWELL <= nwell_left + EPS
    join_n.over = join_p.over = True
    rows[0] += [join_n, join_p, join_n.mirrored()]

    # deep n-well section, packed from the axis outwards
    parts = side_groups()

    def lay(x):
        strips = []
        for part in parts:
            if part == "strip":
                strips.append((snap(x), snap(x + k.NWELL_WIDTH)))
                x += k.NWELL_WIDTH
            elif part.well == "boot":
                end = part.pack(snap(x + k.NWELL_PDIFF_ENC))
                strips.append((snap(x), snap(end + k.NWELL_PDIFF_ENC)))
                x = end + k.NWELL_PDIFF_ENC
            else:
                x = part.pack(snap(x + NDIFF_NWELL)) + NDIFF_NWELL
        return snap(x), strips

    span = lay(0.0)[0] + 2 * k.NWELL_DNWELL_IN
    dnwell_left = snap(dnwell_right - span)
    x, strips = lay(snap(dnwell_left + k.NWELL_DNWELL_IN))
    assert abs(x + k.NWELL_DNWELL_IN - dnwell_right) < 1e-3, (x, dnwell_right)
    side = [part for part in parts if part != "strip"]
    rows[0] = side + rows[0] + [part.mirrored() for part in reversed(side)]
    dnwells.append((dnwell_left, dnwell_right, strips, side))

    # logic rows
    nmos = Group("sub", [Tap("VSSA", "p")] + [Mos(name) for name in (
        "XTRKN", "XPDN", "XCALN", "XPDIN", "XTRN1", "XTRN2", "XHON", "XDLN", "XHLN1",
        "XHLN2", "XBHN", "XJNN1", "XJNN2", "XJBN")] + [Tap("VSSA", "p")])
    pmos = Group("nwell", [Tap("VDDA", "n")] + [Mos(name) for name in (
        "XTRKP", "XPDP", "XCALP", "XPDIP", "XTRP1", "XTRP2", "XTRK", "XHOP", "XDLP",
        "XHLP1", "XHLP2", "XHLK", "XBHP", "XJNP1", "XJNP2", "XJNK", "XJBP")] + [Tap("VDDA", "n")])
    side_n = Group("sub", [Tap("VSSA", "p"), Mos("XWDP"), Mos("XBDP1", 2), Mos("XBDP2", 2),
                           Mos("XDRP2"), Mos("XGDP2"),
                           Mos("XGDP5")])
    side_p = Group("nwell", [Tap("VDDA", "n"), Mos("XBUP"), Mos("XDRP3"), Mos("XGCP")])
    for row, centre, group in ((1, nmos, side_n), (2, pmos, side_p)):
        half = width_of(centre) / 2
        centre.pack(snap(-half))
        group.pack(snap(-half - 1.5 - width_of(group)))
        rows[row] = [group, centre, group.mirrored()]
    return rows, dnwells


# ---- Terminals, trunks and tracks ---------------------------------------------------

def terminals(rows):
    """(net, x centre, level): level 2r is row r's upper band, 2r+1 its lower band."""
    found = []
    for index, row in enumerate(rows):
        for group in row:
            for item in group.items:
                if isinstance(item, Tap):
                    found.append((item.net, snap(item.x + item.width / 2), 2 * index))
                    continue
                for x1, x2, net in item.column_licons():
                    found.append((net, snap((x1 + x2) / 2), 2 * index))
                found.append((item.gate, item.gate_x(), 2 * index + 1))
    return found


CAP_LEVEL, BOTTOM_LEVEL, TOP_LEVEL, BOOT_LEVEL = 6, 7, -1, 1.5
EDGE_PORTS = {"VINP": BOTTOM_LEVEL, "VINN": BOTTOM_LEVEL, "TRK": BOTTOM_LEVEL,
              "PD": BOTTOM_LEVEL, "CALS": BOTTOM_LEVEL, "TOPP": TOP_LEVEL, "TOPN": TOP_LEVEL}


def plan_trunks(found, fixed, keepout):
    levels = {}
    xs = {}
    for net, x, level in found:
        levels.setdefault(net, set()).add(level)
        xs.setdefault(net, []).append(x)
    for net, (x, level) in fixed.items():
        levels.setdefault(net, set()).add(level)
    for net, level in EDGE_PORTS.items():
        levels[net].add(level)
    needed = [net for net in levels if len(levels[net]) > 1]
    trunks = {}

    def free(x, span, net):
        if abs(x) < TRUNK_PITCH / 2 and mirror_net(net) != net:
            return False
        for x1, x2, low, high, owner in keepout:
            if x1 < x < x2 and span[0] <= high and low <= span[1] and net != owner:
                return False
        for other, (ox, ospan) in trunks.items():
            if abs(ox - x) < TRUNK_PITCH - EPS and ospan[0] <= span[1] and span[0] <= ospan[1]:
                return False
        return True

    for net, (x, level) in fixed.items():
        trunks[net] = (x, (min(levels[net]), max(levels[net])))
    order = sorted(needed, key=lambda net: (net.endswith("_n") or net in ("TOPN", "VINN"), net))
    for net in order:
        if net in trunks:
            continue
        span = (min(levels[net]), max(levels[net]))
        start = round((min(xs[net]) + max(xs[net])) / 2 / TRUNK_PITCH)
        twin = mirror_net(net)
        for step in range(400):
            slot = start + (step + 1) // 2 * (1 if step % 2 else -1)
            x = snap(slot * TRUNK_PITCH)
            if not free(x, span, net):
                continue
            if twin != net and twin in needed:
                if not free(-x, span, twin):
                    continue
                trunks[net] = (x, span)
                trunks[twin] = (snap(-x), span)
            else:
                trunks[net] = (x, span)
            break
        else:
            raise RuntimeError(f"no trunk slot for {net}")
    return trunks


# Net pairs kept off neighbouring tracks. Side by side, trk_b and hold coupled
# about 5 fF and 4 fF into cal_b and kicked it up to 80 mV above VDDA, and hold
# kicked track_late 50 mV below VSSA.
APART = {frozenset(pair) for pair in (("trk_b", "cal_b"), ("hold", "cal_b"),
                                      ("hold", "track_late"), ("track", "hold"),
                                      ("trk_b", "casc_p"), ("trk_b", "casc_n"))}


def plan_tracks(found, trunks):
    """Track index of every (level, net), mirrored nets on equal indices where they fit."""
    spans = {}
    for net, x, level in found:
        spans.setdefault((level, net), []).append(x)
    for (level, net), values in spans.items():
        if net in trunks:
            values.append(trunks[net][0])
    tracks = {}
    for level in sorted({level for level, _ in spans}):
        nets = sorted((net for lv, net in spans if lv == level),
                      key=lambda net: (-(max(spans[(level, net)]) - min(spans[(level, net)])), net))
        taken = []          # (index, x1, x2, net)
        done = set()

        def clear(index, x1, x2, net):
            for i, a, b, owner in taken:
                if not (a < x2 + k.M1_SPACE and x1 < b + k.M1_SPACE):
                    continue
                if i == index or (abs(i - index) == 1 and frozenset((net, owner)) in APART):
                    return False
            return True

        def extent(net):
            return min(spans[(level, net)]) - 0.16, max(spans[(level, net)]) + 0.16

        for net in nets:
            if net in done:
                continue
            twin = mirror_net(net)
            group = [net]
            if twin != net and (level, twin) in spans and twin not in done:
                group.append(twin)
            # A pair that does not overlap shares one index, so both sides see the
            # same neighbours.
            if len(group) == 2 and not (extent(twin)[0] < extent(net)[1] + k.M1_SPACE and
                                        extent(net)[0] < extent(twin)[1] + k.M1_SPACE):
                index = 0
                while not all(clear(index, *extent(n), n) for n in group):
                    index += 1
                for n in group:
                    taken.append((index, *extent(n), n))
            else:
                for n in group:
                    index = 0
                    while not clear(index, *extent(n), n):
                        index += 1
                    taken.append((index, *extent(n), n))
            for n, (index, x1, x2, _) in zip(group, taken[-len(group):]):
                tracks[(level, n)] = (index, snap(x1), snap(x2))
                done.add(n)
    return tracks


# ---- Capacitors -----------------------------------------------------------------------

# XJNC sits on the axis, so the join trunk rising to row 1 passes both
# switch gates alike.
EDGE_CAPS = ["XTRKC", "XCALC", "XPDC", "XPDIC", "XJNC", "XTRC", "XDLC", "XBHC"]


def place_caps():
    """MIM boxes (name, x1, x2, size, top net, bottom net); all top edges at y = 0."""
    sizes = {name: DEVICES[name][2]["w"] for name in EDGE_CAPS}
    total = sum(sizes.values()) + CAP_GAP * (len(EDGE_CAPS) - 1)
    x = snap(-total / 2)
    caps = []
    for name in EDGE_CAPS:
        nets = DEVICES[name][0]
        caps.append((name, x, snap(x + sizes[name]), sizes[name], nets[0], nets[1]))
        x = snap(x + sizes[name] + CAP_GAP)
    plate_left = snap(caps[0][1] - k.CAPM_M3_ENC)
    boot = DEVICES["XCBP"][2]["w"]
    x2 = snap(plate_left - PLATE_GAP - k.CAPM_M3_ENC)
    nets = DEVICES["XCBP"][0]
    caps.append(("XCBP", snap(x2 - boot), x2, boot, nets[0], nets[1]))
    caps.append(("XCBN", snap(-x2), snap(-x2 + boot), boot, mirror_net(nets[0]),
                 mirror_net(nets[1])))
    return caps


def cap_fixed(caps):
    fixed = {}
    for name, x1, x2, size, top, bottom in caps:
        level = BOOT_LEVEL if name in ("XCBP", "XCBN") else CAP_LEVEL
        fixed[top] = (snap(round((x1 + x2) / 2 / TRUNK_PITCH) * TRUNK_PITCH), level)
        if name in ("XCBP", "XCBN"):
            side = 1 if name == "XCBP" else -1
            fixed[bottom] = (snap(fixed[top][0] + side * 3 * TRUNK_PITCH), level)
    gap = [c for c in caps if c[0] == "XPDC"][0][2]
    fixed["VSSA"] = (snap(gap + CAP_GAP / 2), CAP_LEVEL)
    boot = [c for c in caps if c[0] == "XCBP"][0][2]
    fixed["VINP"] = (snap(boot + k.CAPM_M3_ENC + PLATE_GAP / 2), BOTTOM_LEVEL)
    fixed["VINN"] = (snap(-fixed["VINP"][0]), BOTTOM_LEVEL)
    return fixed


# ---- Drawing --------------------------------------------------------------------------

def draw(path):
    canvas = k.Canvas(CELL)
    box = canvas.box
    rows, dnwells = place()
    caps = place_caps()
    fixed = cap_fixed(caps)
    found = terminals(rows)
    # Trunks keep out from under the boot capacitors, except the bottom plate's own.
    keepout = []
    for name, x1, x2, size, top_net, bottom_net in caps:
        if name in ("XCBP", "XCBN"):
            margin = k.CAPM_M3_ENC + TRACK_W / 2 + 0.1
            keepout.append((x1 - margin, x2 + margin, 2, 5, bottom_net))
    trunks = plan_trunks(found, fixed, keepout)
    tracks = plan_tracks(found, trunks)

    # row heights and bands
    def count(level):
        return 1 + max([i for (lv, _), (i, _, _) in tracks.items() if lv == level], default=-1)

    baselines = []
    top = 0.0
    for index, row in enumerate(rows):
        height = max(group.height for group in row if not group.over)
        upper = count(2 * index)
        if index == 0:
            y0 = snap(-SD_FIRST - (upper - 1) * TRACK_PITCH - height)
        else:
            lower_prev = count(2 * index - 1)
            last = baselines[-1][0] - GATE_FIRST - (lower_prev - 1) * TRACK_PITCH
            y0 = snap(last - ROW_GAP - (upper - 1) * TRACK_PITCH - SD_FIRST - height)
        baselines.append((y0, height))
    track_y = {}
    for (level, net), (index, x1, x2) in tracks.items():
        y0, height = baselines[level // 2]
        if level % 2 == 0:
            track_y[(level, net)] = snap(y0 + height + SD_FIRST + index * TRACK_PITCH)
        else:
            track_y[(level, net)] = snap(y0 - GATE_FIRST - index * TRACK_PITCH)

    # well clearance: row 3 n-well under the deep n-well
    dn_bottom = snap(baselines[0][0] - RING_BELOW - k.NWELL_DNWELL_IN)
    nwell3_top = baselines[2][0] + baselines[2][1] + 0.25
    assert dn_bottom - nwell3_top >= NWELL_DNWELL, (dn_bottom, nwell3_top)

    lowest = min(track_y[key] for key in track_y if key[0] == 5)
    cap_top = snap(lowest - 3.2)
    lowest = min(track_y[key] for key in track_y if key[0] == 1)
    boot_top = snap(lowest - 0.6 - LAND_UP - 1.0)

    # ---- devices -----------------------------------------------------------------
    for index, row in enumerate(rows):
        y0, _ = baselines[index]
        for group in row:
            height = group.height
            draw_group(canvas, group, y0, height, index, track_y)
        x1 = min(group.x1 for group in row)
        x2 = max(group.x2 for group in row)
        box("npc", x1, snap(y0 - PAD_DROP - PAD - 0.02), x2, snap(y0 - PAD_DROP + 0.02))
        if index == 2:
            box("nwell", snap(x1 - k.NWELL_PDIFF_ENC), snap(y0 - 0.25),
                snap(x2 + k.NWELL_PDIFF_ENC), snap(y0 + max(g.height for g in row) + 0.25))

    # ---- deep n-wells ------------------------------------------------------------
    y0, _ = baselines[0]
    for left, right, strips, side in dnwells:
        height = max(group.height for group in side)
        inner_bottom = snap(y0 - RING_BELOW)
        inner_top = snap(y0 + height + NDIFF_NWELL)
        for sign in (1, -1):
            l, r = (left, right) if sign == 1 else (snap(-right), snap(-left))
            d1, d2 = snap(inner_bottom - k.NWELL_DNWELL_IN), snap(inner_top + k.NWELL_DNWELL_IN)
            box("dnwell", l, d1, r, d2)
            out, inn = k.NWELL_DNWELL_OUT, k.NWELL_DNWELL_IN
            box("nwell", snap(l - out), snap(d1 - out), snap(r + out), inner_bottom)
            box("nwell", snap(l - out), inner_top, snap(r + out), snap(d2 + out))
            box("nwell", snap(l - out), inner_bottom, snap(l + inn), inner_top)
            box("nwell", snap(r - inn), inner_bottom, snap(r + out), inner_top)
            for s1, s2 in strips:
                a, b = (s1, s2) if sign == 1 else (snap(-s2), snap(-s1))
                box("nwell", a, inner_bottom, b, inner_top)

    # ---- tracks ----------------------------------------------------------------------
    for (level, net), (index, x1, x2) in tracks.items():
        y = track_y[(level, net)]
        box("met1", x1, snap(y - TRACK_W / 2), x2, snap(y + TRACK_W / 2))

    # ---- capacitors ------------------------------------------------------------------
    edge_top = cap_top
    edge = [c for c in caps if c[0] in EDGE_CAPS]
    bottom = min(snap(cap_top - c[3]) for c in edge)
    box("met3", snap(edge[0][1] - k.CAPM_M3_ENC), snap(bottom - k.CAPM_M3_ENC),
        snap(edge[-1][2] + k.CAPM_M3_ENC), snap(cap_top + k.CAPM_M3_ENC))
    ends = {}
    for name, x1, x2, size, top_net, bottom_net in caps:
        boot = name in ("XCBP", "XCBN")
        cap_top = boot_top if boot else edge_top
        land_y = snap(cap_top + LAND_UP)
        y1 = snap(cap_top - size)
        box("capm", x1, y1, x2, cap_top)
        canvas.cuts("via3", x1 + 0.14, y1 + 0.14, x2 - 0.14, cap_top - 0.14)
        box("met4", snap(x1 + 0.05), snap(y1 + 0.05), snap(x2 - 0.05), snap(cap_top - 0.05))
        tx = trunks[top_net][0]
        box("met4", snap(tx - 0.3), snap(cap_top - 0.05), snap(tx + 0.3), snap(land_y + 1.0))
        box("met3", snap(tx - 0.25), land_y, snap(tx + 0.25), snap(land_y + 1.0))
        canvas.cuts("via3", tx - 0.1, land_y + 0.65, tx + 0.1, land_y + 0.85)
        via2(canvas, tx, snap(land_y + 0.25))
        ends[top_net] = snap(land_y + 0.25)
        if boot:
            box("met3", snap(x1 - k.CAPM_M3_ENC), snap(y1 - k.CAPM_M3_ENC),
                snap(x2 + k.CAPM_M3_ENC), snap(cap_top + k.CAPM_M3_ENC))
            bx = trunks[bottom_net][0]
            box("met3", snap(bx - 0.3), snap(cap_top), snap(bx + 0.3), snap(cap_top + 0.9))
            via2(canvas, bx, snap(cap_top + 0.55))
            ends[bottom_net] = snap(cap_top + 0.55)
    vx = trunks["VSSA"][0]
    vy = snap(edge_top - 1.0)
    via2(canvas, vx, vy)
    ends["VSSA"] = vy

    # ---- trunks ------------------------------------------------------------------------
    x_min = min(c[1] for c in caps) - 0.5
    x_max = max(c[2] for c in caps) + 0.5
    for row in rows:
        x_min = min(x_min, min(g.x1 for g in row) - 2.5)
        x_max = max(x_max, max(g.x2 for g in row) + 2.5)
    y_top = snap(max(track_y.values()) + 0.6)
    y_bottom = snap(min(bottom, boot_top - DEVICES["XCBP"][2]["w"]) - 1.0)
    tallest = max(group.height for group in rows[0])
    y_top = max(y_top, snap(baselines[0][0] + tallest + 1.0),
                snap(baselines[0][0] + 3.0 + 2 * k.NWELL_DNWELL_IN))
    for net, (x, span) in trunks.items():
        ys = [track_y[(lv, n)] for (lv, n) in track_y if n == net]
        if net in ends:
            ys.append(ends[net])
        if EDGE_PORTS.get(net) == BOTTOM_LEVEL:
            ys.append(y_bottom)
        if EDGE_PORTS.get(net) == TOP_LEVEL:
            ys.append(y_top)
        box("met2", snap(x - TRACK_W / 2), snap(min(ys) - 0.16), snap(x + TRACK_W / 2),
            snap(max(ys) + 0.16))
        for (lv, n), y in track_y.items():
            if n == net:
                canvas.cuts("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        if net in EDGE_PORTS:
            y = y_bottom if EDGE_PORTS[net] == BOTTOM_LEVEL else y_top
            canvas.label("met2", net, x, y)
        elif net in ("VDDA", "VSSA"):
            canvas.label("met2", net, x, snap(min(ys)))

    box("prbndry", snap(x_min), snap(y_bottom - 0.16), snap(x_max), snap(y_top + 0.16))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    canvas.write(path)
    return canvas


def via2(canvas, x, y):
    canvas.cuts("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met2", snap(x - 0.185), snap(y - 0.185), snap(x + 0.185), snap(y + 0.185))
    canvas.box("met3", snap(x - 0.25), snap(y - 0.25), snap(x + 0.25), snap(y + 0.25))


def draw_group(canvas, group, y0, height, row, track_y):
    box = canvas.box
    items = group.items
    for index, item in enumerate(items):
        left = items[index - 1] if index else None
        right = items[index + 1] if index + 1 < len(items) else None
        x1 = snap(item.x - ((item.x - left.x - left.width) / 2 if left else k.IMPLANT_DIFF_ENC))
        x2 = item.x + item.width
        x2 = snap(x2 + ((right.x - x2) / 2 if right else k.IMPLANT_DIFF_ENC))
        if isinstance(item, Tap):
            item_height = max(height, TAP_W)
            box("tap", item.x, y0, snap(item.x + item.width), snap(y0 + item_height))
            box("nsdm" if item.kind == "n" else "psdm", x1, snap(y0 - k.IMPLANT_DIFF_ENC),
                x2, snap(y0 + item_height + k.IMPLANT_DIFF_ENC))
            cx = snap(item.x + TAP_ENC)
            canvas.cuts("licon", cx, y0 + TAP_ENC, cx + k.LICON, y0 + item_height - TAP_ENC)
            y = track_y[(2 * row, item.net)]
            rise(canvas, cx, snap(y0 + TAP_ENC - k.LI_LICON_ENC), y,
                 snap(y0 + item_height - TAP_ENC + k.LI_LICON_ENC))
            continue
        box("diff", item.x, y0, snap(item.x + item.width), snap(y0 + item.w))
        box("nsdm" if item.kind == "n" else "psdm", x1, snap(y0 - k.IMPLANT_DIFF_ENC),
            x2, snap(y0 + height + k.IMPLANT_DIFF_ENC))
        if item.lvt:
            box("lvtn", snap(item.x - 0.18), snap(y0 - 0.18), snap(item.x + item.width + 0.18),
                snap(y0 + item.w + 0.18))
        for edge in item.gate_edges():
            box("poly", edge, snap(y0 - PAD_DROP), snap(edge + item.l),
                snap(y0 + item.w + k.POLY_ENDCAP))
        edges = item.gate_edges()
        gx = item.gate_x()
        p1 = min(edges[0], snap(gx - PAD / 2))
        p2 = max(snap(edges[-1] + item.l), snap(gx + PAD / 2))
        box("poly", p1, snap(y0 - PAD_DROP - PAD), p2, snap(y0 - PAD_DROP))
        lx = snap(gx - k.LICON / 2)
        ly = snap(y0 - PAD_DROP - k.POLY_LICON_ENC)
        box("licon", lx, snap(ly - k.LICON), snap(lx + k.LICON), ly)
        y = track_y[(2 * row + 1, item.gate)]
        box("li", lx, snap(y - k.MCON / 2), snap(lx + k.LICON), snap(ly + k.LI_LICON_ENC))
        canvas.cuts("mcon", lx, y - k.MCON / 2, lx + k.LICON, y + k.MCON / 2)
        for cx1, cx2, net in item.column_licons():
            canvas.cuts("licon", cx1, y0 + k.DIFF_LICON_ENC, cx2, y0 + item.w - k.DIFF_LICON_ENC)
            rise(canvas, cx1, snap(y0 + k.DIFF_LICON_ENC - k.LI_LICON_ENC),
                 track_y[(2 * row, net)], snap(y0 + item.w - k.DIFF_LICON_ENC + k.LI_LICON_ENC))

    # wells of the logic and join groups; the deep n-well section draws its own
    if group.well == "nwell" and row != 2:
        box("nwell", snap(group.x1 - k.NWELL_PDIFF_ENC), snap(y0 - 0.25),
            snap(group.x2 + k.NWELL_PDIFF_ENC), snap(y0 + height + 0.25))


def rise(canvas, x, y1, y, y2):
    """li over a licon column (y1 to y2) and on up to the track at y, with its mcon."""
    canvas.box("li", x, y1, snap(x + k.LICON), max(y2, snap(y + k.MCON / 2)))
    canvas.cuts("mcon", x, y - k.MCON / 2, x + k.LICON, y + k.MCON / 2)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", CELL + ".gds"))
