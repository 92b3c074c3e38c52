# ==============================================================================
# tcc_latch.py : layout of the TCC latch stage
# ==============================================================================

import os
import sys

from sky130 import (Canvas, snap, M1_VIA_ENC, M1_VIA_ENC_SIDE, M2_VIA2_ENC_SIDE,
                    M2_WIDTH, M3_VIA2_ENC_SIDE, VIA, VIA2)

# Every device row is a band of diffusion islands. Source and drain nets run on
# thin met2 tracks over and below the diffusion, gate nets on met2 tracks above
# the poly contacts, and nets shared between bands on met3 columns. The bands
# and the columns are mirror symmetric about the centre line with outx/outy,
# X/Y, topx/topy, setx/sety and CMP/CMPB swapped. Wire capacitance on outx and
# outy costs the most decision time, so tracks are kept short and are not
# stretched to mirror lengths.

# ---- Geometry, um --------------------------------------------------------------

SD = 0.40                                          # source/drain region between gates
SD_PAIRED = 0.29                                   # the same where gates pair up (licon.11)
SD_END = 0.29                                      # island ends, which carry no gate pad
ISLAND_GAP = 0.27                                  # diffusion to diffusion
TRACK = round(VIA2 + 2 * M2_VIA2_ENC_SIDE, 3)      # met2 track
TRACK_PITCH = 0.53
TRACK_GAP = 0.30                                   # track ends sharing a slot
STUB = round(VIA + 2 * M1_VIA_ENC_SIDE, 3)         # met1 at a via
STUB_BODY = 0.23                                   # met1 stub elsewhere, m1.5 along it
STUB_END = round(VIA / 2 + M1_VIA_ENC, 3)          # stub end past a via centre
PAD = 0.33                                         # poly pad along a gate licon
GATE_LICON = 0.27                                  # gate licon above the diffusion (licon.14, li.3)
COLUMN = round(VIA2 + 2 * M3_VIA2_ENC_SIDE, 3)     # met3 column
COLUMN_PITCH = 0.70
BAND_GAP = 0.30
IMPLANT = 0.125
NWELL_ENC = 0.18
NWELL_NDIFF = 0.34
TAP = 0.41                                         # tap bar, licon.7 enclosure
TAP_SPACE = 0.34                                   # side tap to a track end
TAP_DIFF = 0.40                                    # side tap to diffusion, implants apart

# Column order west to east: the stage faces the west edge.
COLUMNS = ["RUN", "X", "topx", "outx", "CMP", "setx", "VSSA",
           "VDDA", "sety", "CMPB", "outy", "topy", "Y"]

PAIRS = {"setx": "sety", "CMP": "CMPB", "stacka": "stackb"}
PAIRS.update({b: a for a, b in PAIRS.items()})
SIDE = {net: ("x" if net in ("setx", "CMP", "stacka") else "y") for net in PAIRS}


def r(value):
    return round(value, 3)


def band_size(length, islands, sd=SD):
    sizes = [2 * SD_END + len(gates) * length + (len(gates) - 1) * sd for _, _, gates in islands]
    return sizes, r(sum(sizes) + ISLAND_GAP * (len(islands) - 1))


class Latch:
    def __init__(self):
        self.canvas = Canvas("tcc_latch")
        self.column_x = {net: r(COLUMN / 2 + i * COLUMN_PITCH) for i, net in enumerate(COLUMNS)}
        self.centre = r((self.column_x["VSSA"] + self.column_x["VDDA"]) / 2)
        self.landings = {net: [] for net in COLUMNS}
        self.y = 0.0
        self.ndiff_top = 0.0
        self.west = self.east = None

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, r(x1), r(y1), r(x2), r(y2))

    def via(self, x, yc):
        self.canvas.cuts("via", r(x - 0.075), r(yc - 0.075), r(x + 0.075), r(yc + 0.075))
        self.box("met1", x - STUB / 2, yc - STUB_END, x + STUB / 2, yc + STUB_END)

    # ---- Met2 track with its via2 onto a column ---------------------------------
    def track(self, net, yc, xs, x1, x2):
        """A thin met2 track from x1 to x2 with pads where vias land."""
        pads = [(x - STUB_END, x + STUB_END, STUB / 2) for x in xs]
        if net in self.column_x:
            cx = self.column_x[net]
            self.canvas.cuts("via2", r(cx - 0.1), r(yc - 0.1), r(cx + 0.1), r(yc + 0.1))
            pads.append((cx - 0.185, cx + 0.185, TRACK / 2))
            self.landings[net].append(r(yc))
        pads.sort()
        for (a1, a2, ah), (b1, b2, bh) in zip(pads, pads[1:]):
            # pads closer than a notch allows are joined
            if b1 - a2 < 0.3:
                self.box("met2", a2 - 0.01, yc - min(ah, bh), b1 + 0.01, yc + min(ah, bh))
        for p1, p2, half in pads:
            self.box("met2", p1, yc - half, p2, yc + half)
        self.box("met2", x1, yc - M2_WIDTH / 2, x2, yc + M2_WIDTH / 2)

    def span(self, net, xs):
        xs = list(xs) + ([self.column_x[net]] if net in self.column_x else [])
        return (r(min(xs) - 0.2), r(max(xs) + 0.2))

    @staticmethod
    def slots(spans, first_side):
        """Lowest free slot for each track; a mirror pair goes in together.

        A pair whose spans overlap takes slots k and k + 2, first_side ("x" or
        "y") the lower one, because neighbouring tracks of a pair couple.
        """
        groups, seen = [], set()
        for net in sorted(spans, key=lambda net: spans[net]):
            partner = PAIRS.get(net)
            if net in seen:
                continue
            if partner in spans:
                pair = sorted([net, partner], key=lambda n: SIDE[n] != first_side)
                groups.append(pair)
                seen.update(pair)
            else:
                groups.append([net])
                seen.add(net)

        used = []                       # per slot, the spans taken

        def free(k, span):
            taken = used[k] if k < len(used) else []
            return all(span[0] >= b + TRACK_GAP or span[1] + TRACK_GAP <= a for a, b in taken)

        slot = {}
        for group in groups:
            spread = len(group) == 2 and not (
                spans[group[0]][1] + TRACK_GAP <= spans[group[1]][0]
                or spans[group[1]][1] + TRACK_GAP <= spans[group[0]][0])
            k = 0
            while not all(free(k + (2 * i if spread else 0), spans[net])
                          for i, net in enumerate(group)):
                k += 1
            for i, net in enumerate(group):
                place = k + (2 * i if spread else 0)
                while len(used) <= place:
                    used.append([])
                used[place].append(spans[net])
                slot[net] = place
        return slot

    # ---- Side tap places, symmetric about the centre line ------------------------
    def sides(self, bands):
        reach = max([self.centre - self.column_x[COLUMNS[0]] + 0.2 + TAP_SPACE]
                    + [band_size(*band[1:])[1] / 2 + TAP_DIFF for band in bands])
        self.west = snap(self.centre - reach - TAP)
        self.east = snap(self.centre + reach + TAP)

    # ---- Band of islands -----------------------------------------------------
    def band(self, kind, length, islands, sd=SD):
        """islands: (width, sd_nets, gate_nets), one more sd net than gates.

        Two neighbouring gates of one net share a poly bar and one contact
        above the drain between them, which lets the regions shrink to sd.
        """
        pitch = sd + length
        sizes, total = band_size(length, islands, sd)
        x_first = snap(self.centre - total / 2)
        wide = max(width for width, _, _ in islands)
        narrow = min(width for width, _, _ in islands)

        # Places of the contacts
        sd_x, gate_x, regions, gates = {}, {}, [], []
        x = x_first
        for (width, sd_nets, gate_nets), size in zip(islands, sizes):
            for i, net in enumerate(sd_nets):
                if i == 0:
                    xc = r(x + SD_END / 2)
                elif i == len(sd_nets) - 1:
                    xc = r(x + size - SD_END / 2)
                else:
                    xc = r(x + SD_END + (i - 1) * pitch + length + sd / 2)
                sd_x.setdefault(net, []).append(xc)
                regions.append((net, xc, width))
            i = 0
            while i < len(gate_nets):
                net = gate_nets[i]
                gx1 = r(x + SD_END + i * pitch)
                count = 2 if gate_nets[i + 1:i + 2] == [net] else 1
                gx2 = r(gx1 + (count - 1) * pitch + length)
                gate_x.setdefault(net, []).append(r((gx1 + gx2) / 2))
                gates.append((net, gx1, gx2, count))
                i += count
            x = r(x + size + ISLAND_GAP)

        # Track slots: a lone region of a net used nowhere else needs none
        sd_nets = {net: xs for net, xs in sd_x.items() if net in self.column_x or len(xs) > 1}
        sd_span = {net: self.span(net, xs) for net, xs in sd_nets.items()}
        gate_span = {net: self.span(net, xs) for net, xs in gate_x.items()}
        sd_slot = self.slots(sd_span, "x")
        gate_slot = self.slots(gate_span, "y")
        sd_y = {net: r(narrow - TRACK / 2 - k * TRACK_PITCH) for net, k in sd_slot.items()}
        row = r(wide + GATE_LICON)
        gate_y = {net: r(row - 0.06 + STUB_END + k * TRACK_PITCH) for net, k in gate_slot.items()}
        bottom = min([-0.13 - IMPLANT] + [y - STUB_END for y in sd_y.values()])
        top = max([row + 0.25] + [y + STUB_END for y in gate_y.values()])
        y0 = r(self.y - bottom)

        # Diffusion and implant
        x = x_first
        implant = "nsdm" if kind == "n" else "psdm"
        for (width, _, _), size in zip(islands, sizes):
            self.box("diff", x, y0, x + size, y0 + width)
            if kind == "n":
                self.ndiff_top = max(self.ndiff_top, r(y0 + width))
            x = r(x + size + ISLAND_GAP)
        self.box(implant, x_first - IMPLANT, y0 - IMPLANT, x_first + total + IMPLANT,
                 y0 + wide + IMPLANT)
        self.box("npc", x_first, y0 + row - 0.1, x_first + total, y0 + row + 0.27)

        # Source and drain contacts: li up the region and one mcon, under the
        # track where the track crosses the diffusion, else at its foot, so that
        # a stub runs under as few other tracks as it can
        for net, xc, width in regions:
            lx1, lx2 = r(xc - 0.085), r(xc + 0.085)
            self.canvas.cuts("licon", lx1, r(y0 + 0.06), lx2, r(y0 + width - 0.06))
            self.box("li", lx1, y0 - 0.02, lx2, y0 + width + 0.02)
            if net not in sd_y:
                continue
            yt = sd_y[net]
            self.via(xc, y0 + yt)
            if 0.145 <= yt <= width - 0.145:
                self.canvas.cuts("mcon", lx1, r(y0 + yt - 0.085), lx2, r(y0 + yt + 0.085))
            else:
                self.canvas.cuts("mcon", lx1, r(y0 + 0.06), lx2, r(y0 + 0.23))
                self.box("met1", xc - STUB_BODY / 2, y0 + min(0.0, yt - STUB_END),
                         xc + STUB_BODY / 2, y0 + max(0.29, yt + STUB_END))

        # Gates and their contacts
        ly = y0 + row
        for net, gx1, gx2, count in gates:
            gc = r((gx1 + gx2) / 2)
            for k in range(count):
                self.box("poly", gx1 + k * pitch, y0 - 0.13, gx1 + k * pitch + length, ly + 0.22)
            half = max(PAD, gx2 - gx1) / 2
            self.box("poly", gc - half, ly - 0.05, gc + half, ly + 0.22)
            self.canvas.cuts("licon", r(gc - 0.085), r(ly), r(gc + 0.085), r(ly + 0.17))
            self.canvas.cuts("mcon", r(gc - 0.085), r(ly), r(gc + 0.085), r(ly + 0.17))
            self.box("li", gc - 0.085, ly - 0.08, gc + 0.085, ly + 0.25)
            self.box("met1", gc - STUB_BODY / 2, ly - 0.06, gc + STUB_BODY / 2,
                     max(y0 + gate_y[net] + STUB_END, ly + 0.27))
            self.via(gc, y0 + gate_y[net])

        for net, xs in sd_nets.items():
            self.track(net, y0 + sd_y[net], xs, *sd_span[net])
        for net, xs in gate_x.items():
            self.track(net, y0 + gate_y[net], xs, *gate_span[net])

        self.y = r(y0 + top + BAND_GAP)

    # ---- Substrate and well ties ---------------------------------------------
    def tap_bar(self, kind, x1, y1, x2, y2):
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT,
                 x2 + IMPLANT, y2 + IMPLANT)
        self.canvas.cuts("licon", r(x1 + 0.12), r(y1 + 0.12), r(x2 - 0.12), r(y2 - 0.12))
        self.canvas.cuts("mcon", r(x1 + 0.12), r(y1 + 0.12), r(x2 - 0.12), r(y2 - 0.12))
        self.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
        self.box("met1", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)

    def tap_row(self, kind, net):
        """A tap across the cell with a via2 onto the supply column."""
        y1 = r(self.y + IMPLANT)
        self.tap_bar(kind, self.west, y1, self.east, y1 + TAP)
        yc = r(y1 + TAP / 2)
        cx = self.column_x[net]
        self.via(cx, yc)
        self.track(net, yc, [cx], cx - 0.2, cx + 0.2)
        self.y = r(y1 + TAP + IMPLANT + BAND_GAP)
        return (y1, r(y1 + TAP))

    def side_taps(self, kind, y1, y2, row_below):
        """Upright taps that butt onto a tap row; li and met1 run into the row's."""
        for x1 in (self.west, self.east - TAP):
            self.tap_bar(kind, x1, y1, x1 + TAP, y2)
            join = (y1 - 0.1, y1 + 0.1) if row_below else (y2 - 0.1, y2 + 0.1)
            self.box("li", x1 + 0.04, join[0], x1 + TAP - 0.04, join[1])
            self.box("met1", x1 + 0.03, join[0], x1 + TAP - 0.03, join[1])

    # ---- Met3 columns and ports -------------------------------------------------
    def columns(self):
        spans = {}
        for net, ys in self.landings.items():
            if not ys:
                raise RuntimeError(f"column {net} has no landing")
            spans[net] = (r(min(ys) - 0.2), r(max(ys) + 0.2))
            cx = self.column_x[net]
            self.box("met3", cx - COLUMN / 2, spans[net][0], cx + COLUMN / 2, spans[net][1])
        return spans

    def escape(self, net, yc, x_end, edge):
        """Met4 from the west edge to x_end, dropped onto the net's column."""
        cx = self.column_x[net]
        self.canvas.cuts("via3", r(cx - 0.1), r(yc - 0.1), r(cx + 0.1), r(yc + 0.1))
        self.box("met4", edge, yc - 0.17, x_end + 0.2, yc + 0.17)
        self.canvas.label("met4", net, r(edge + 0.1), r(yc))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tcc_latch.gds"
    latch = Latch()

    # ---- Bands, bottom up -------------------------------------------------------
    nmos = [
        ("n", 0.15, [                                        # reset
            (1.0, ["VSSA", "outx", "VSSA", "outy", "VSSA", "outy", "VSSA", "outx", "VSSA"],
             ["X", "X", "Y", "Y", "Y", "Y", "X", "X"])], SD_PAIRED),
        ("n", 0.15, [                                        # cross pair
            (0.5, ["VSSA", "outx", "VSSA", "outy", "VSSA", "outy", "VSSA", "outx", "VSSA"],
             ["outy", "outy", "outx", "outx", "outx", "outx", "outy", "outy"])], SD_PAIRED),
        ("n", 0.15, [                                        # buffers, stop, hold
            (0.84, ["RUN", "VSSA"], ["outx"]),
            (0.42, ["VSSA", "setx"], ["outx"]),
            (0.84, ["CMP", "stack1", "VSSA", "stack2", "CMPB"], ["setx", "CMPB", "CMP", "sety"]),
            (0.42, ["sety", "VSSA"], ["outy"]),
            (0.84, ["VSSA", "RUN"], ["outy"])])]
    pmos = [
        ("p", 0.15, [                                        # buffers, stop, hold
            (0.42, ["RUN", "stacka", "VDDA"], ["outy", "outx"]),
            (0.84, ["VDDA", "setx"], ["outx"]),
            (0.84, ["VDDA", "CMP", "VDDA", "CMPB", "VDDA"], ["setx", "CMPB", "CMP", "sety"]),
            (0.84, ["sety", "VDDA"], ["outy"]),
            (0.42, ["VDDA", "stackb", "RUN"], ["outy", "outx"])]),
        ("p", 0.15, [                                        # cross pair
            (1.0, ["topx", "outx", "topx"], ["outy", "outy"]),
            (1.0, ["topy", "outy", "topy"], ["outx", "outx"]),
            (1.0, ["topy", "outy", "topy"], ["outx", "outx"]),
            (1.0, ["topx", "outx", "topx"], ["outy", "outy"])], SD_PAIRED),
        ("p", 0.5, [                                         # input
            (0.5, ["VDDA", "topx", "VDDA", "topy", "VDDA", "topy", "VDDA", "topx", "VDDA"],
             ["X", "X", "Y", "Y", "Y", "Y", "X", "X"])], SD_PAIRED)]
    latch.sides(nmos + pmos)

    ptap = latch.tap_row("p", "VSSA")
    for band in nmos:
        latch.band(*band)

    # The well edge lies in the metal between the two logic bands
    nwell_y1 = r(max(latch.y - BAND_GAP / 2, latch.ndiff_top + NWELL_NDIFF))
    latch.y = max(latch.y, r(nwell_y1 + 0.1))

    for band in pmos:
        latch.band(*band)
    ntap = latch.tap_row("n", "VDDA")

    # ---- Side ties and the n-well ---------------------------------------------
    latch.side_taps("p", ptap[1], r(nwell_y1 - NWELL_NDIFF), True)
    latch.side_taps("n", r(nwell_y1 + NWELL_ENC), ntap[0], False)
    edge = r(latch.west - NWELL_ENC)
    latch.box("nwell", edge, nwell_y1, latch.east + NWELL_ENC, ntap[1] + NWELL_ENC)

    # ---- Columns and ports ----------------------------------------------------
    spans = latch.columns()

    # X and Y leave on met4 of equal length near the top of their columns,
    # above the outx and outy columns; RUN leaves on a met3 stub
    x_end = latch.column_x["Y"]
    escape_y = r(min(spans["X"][1], spans["Y"][1]) - 0.4)
    latch.escape("X", escape_y, x_end, edge)
    latch.escape("Y", r(escape_y - 0.7), x_end, edge)
    run_y = r(sum(spans["RUN"]) / 2)
    latch.box("met3", edge, run_y - 0.165, latch.column_x["RUN"], run_y + 0.165)
    latch.canvas.label("met3", "RUN", r(edge + 0.1), run_y)
    for net in ["VSSA", "VDDA", "CMP", "CMPB"]:
        latch.canvas.label("met3", net, latch.column_x[net], r(sum(spans[net]) / 2))

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    latch.canvas.write(out)


if __name__ == "__main__":
    main()
