# ==============================================================================
# tcc_latch.py : layout of the TCC latch stage
# ==============================================================================

import os
import sys

from sky130 import (Canvas, M1_VIA_ENC, M1_VIA_ENC_SIDE, M2_VIA2_ENC_SIDE,
                    M3_VIA2_ENC_SIDE, VIA, VIA2)

# Every device row is a band of fingers. Source and drain nets run on met2 tracks
# over and below the diffusion, gate nets on met2 tracks above the poly contacts,
# and nets shared between bands on met3 columns. The matched pairs are drawn ABBA
# about the centre line, and their columns sit mirrored about it.

# ---- Geometry, um --------------------------------------------------------------

SD = 0.40              # source/drain region between gates
ISLAND_GAP = 0.27      # diffusion to diffusion
TRACK = round(VIA2 + 2 * M2_VIA2_ENC_SIDE, 3)   # met2 track
TRACK_PITCH = 0.53
STUB = round(VIA + 2 * M1_VIA_ENC_SIDE, 3)           # met1 stub
STUB_END = round(VIA / 2 + M1_VIA_ENC, 3)            # stub end past a via centre
PAD = 0.33             # poly and li pad around a licon
GATE_LICON = 0.27      # gate licon above the diffusion edge (licon.14, li.3)
COLUMN = round(VIA2 + 2 * M3_VIA2_ENC_SIDE, 3)       # met3 column
COLUMN_PITCH = 0.70
BAND_GAP = 0.30
IMPLANT = 0.125
NWELL_ENC = 0.18
TAP_HEIGHT = 0.41

# Column order west to east: the stage faces the west edge.
COLUMNS = ["RUN", "CMP", "setx", "X", "topx", "outx", "VSSA",
           "VDDA", "outy", "topy", "Y", "sety", "CMPB"]


def r(value):
    return round(value, 3)


class Latch:
    def __init__(self):
        self.canvas = Canvas("tcc_latch")
        self.column_x = {net: r(COLUMN / 2 + i * COLUMN_PITCH) for i, net in enumerate(COLUMNS)}
        self.centre = r((self.column_x["VSSA"] + self.column_x["VDDA"]) / 2)
        self.landings = {net: [] for net in COLUMNS}
        self.y = 0.0
        self.pdiff = []

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, r(x1), r(y1), r(x2), r(y2))

    # ---- Met2 track with its via2 onto a column ---------------------------------
    def track(self, net, yc, xs):
        xs = list(xs)
        if net in self.column_x:
            cx = self.column_x[net]
            xs.append(cx)
            self.canvas.cuts("via2", r(cx - 0.1), r(yc - 0.1), r(cx + 0.1), r(yc + 0.1))
            self.landings[net].append(yc)
        self.box("met2", min(xs) - 0.2, yc - TRACK / 2, max(xs) + 0.2, yc + TRACK / 2)

    def via(self, x, yc):
        self.canvas.cuts("via", r(x - 0.075), r(yc - 0.075), r(x + 0.075), r(yc + 0.075))

    # ---- Band of fingers -----------------------------------------------------
    def band(self, kind, width, length, islands, sd_order, gate_order):
        """Draws the islands centred on the centre line.

        islands: (sd_nets, gate_nets) per island, one more sd net than gates.
        sd_order / gate_order: met2 tracks, top down and bottom up.
        """
        pitch = SD + length
        sizes = [len(gates) * pitch + SD for _, gates in islands]
        total = sum(sizes) + ISLAND_GAP * (len(islands) - 1)
        x = r(self.centre - total / 2)
        x = round(x / 0.005) * 0.005

        # Tracks: source and drain ones from the diffusion top down
        sd_track_y = {net: width - TRACK / 2 - i * TRACK_PITCH for i, net in enumerate(sd_order)}
        sd_bottom = min([0.0] + [y - TRACK / 2 for y in sd_track_y.values()])
        gate_track_y = {net: width + GATE_LICON - 0.06 + STUB_END + i * TRACK_PITCH
                        for i, net in enumerate(gate_order)}
        band_bottom = min(sd_bottom, -0.13 - IMPLANT)
        y0 = r(self.y - band_bottom)
        sd_vias = {net: [] for net in sd_order}
        gate_vias = {net: [] for net in gate_order}
        implant = "nsdm" if kind == "n" else "psdm"

        for (sd_nets, gate_nets), size in zip(islands, sizes):
            self.box("diff", x, y0, x + size, y0 + width)
            if kind == "p":
                self.pdiff.append((x, y0, x + size, y0 + width))

            # Source and drain contacts
            for i, net in enumerate(sd_nets):
                xc = x + SD / 2 + i * pitch
                lx1, lx2 = r(xc - 0.085), r(xc + 0.085)
                self.canvas.cuts("licon", lx1, r(y0 + 0.06), lx2, r(y0 + width - 0.06))
                self.canvas.cuts("mcon", lx1, r(y0 + 0.06), lx2, r(y0 + width - 0.06))
                self.box("li", xc - PAD / 2, y0 - 0.02, xc + PAD / 2, y0 + width + 0.02)
                if net in sd_track_y:
                    low = min(0.0, sd_track_y[net] - STUB_END)
                    self.box("met1", xc - STUB / 2, y0 + low, xc + STUB / 2, y0 + width + 0.02)
                    self.via(xc, y0 + sd_track_y[net])
                    sd_vias[net].append(xc)
                else:
                    self.box("met1", xc - STUB / 2, y0, xc + STUB / 2, y0 + width)

            # Gates and their contacts
            for i, net in enumerate(gate_nets):
                gx1 = x + SD + i * pitch
                gc = gx1 + length / 2
                ly = y0 + width + GATE_LICON
                pad = max(PAD, length)
                self.box("poly", gx1, y0 - 0.13, gx1 + length, ly + 0.17 + 0.08)
                self.box("poly", gc - pad / 2, ly - 0.08, gc + pad / 2, ly + 0.25)
                self.canvas.cuts("licon", r(gc - 0.085), r(ly), r(gc + 0.085), r(ly + 0.17))
                self.canvas.cuts("mcon", r(gc - 0.085), r(ly), r(gc + 0.085), r(ly + 0.17))
                self.box("li", gc - PAD / 2, ly - 0.08, gc + PAD / 2, ly + 0.25)
                top = y0 + gate_track_y[net] + STUB_END
                self.box("met1", gc - STUB / 2, ly - 0.06, gc + STUB / 2, max(top, ly + 0.27))
                self.via(gc, y0 + gate_track_y[net])
                gate_vias[net].append(gc)
            x = r(x + size + ISLAND_GAP)

        ly = y0 + width + GATE_LICON
        x1 = r(self.centre - total / 2)
        self.box("npc", x1, ly - 0.1, x1 + total, ly + 0.27)
        self.box(implant, x1 - IMPLANT, y0 - IMPLANT, x1 + total + IMPLANT, y0 + width + IMPLANT)

        for net, xs in sd_vias.items():
            self.track(net, y0 + sd_track_y[net], xs)
        for net, xs in gate_vias.items():
            self.track(net, y0 + gate_track_y[net], xs)

        top = max([width + GATE_LICON + 0.25] + [y + TRACK / 2 for y in gate_track_y.values()])
        self.y = r(y0 + top + BAND_GAP)

    # ---- Substrate and well ties ---------------------------------------------
    def tap(self, kind, net):
        x1 = self.column_x[COLUMNS[0]] - COLUMN / 2
        x2 = self.column_x[COLUMNS[-1]] + COLUMN / 2
        y0 = r(self.y + IMPLANT)
        self.box("tap", x1, y0, x2, y0 + TAP_HEIGHT)
        self.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y0 - IMPLANT,
                 x2 + IMPLANT, y0 + TAP_HEIGHT + IMPLANT)
        cy1, cy2 = r(y0 + 0.12), r(y0 + 0.29)
        self.canvas.cuts("licon", r(x1 + 0.12), cy1, r(x2 - 0.12), cy2)
        self.canvas.cuts("mcon", r(x1 + 0.12), cy1, r(x2 - 0.12), cy2)
        self.box("li", x1 + 0.04, cy1 - 0.08, x2 - 0.04, cy2 + 0.08)
        yc = y0 + TAP_HEIGHT / 2
        self.box("met1", x1, yc - TRACK / 2, x2, yc + TRACK / 2)
        cx = self.column_x[net]
        self.via(cx, yc)
        self.track(net, yc, [cx])
        self.y = r(y0 + TAP_HEIGHT + IMPLANT + BAND_GAP)
        return (x1, y0, x2, y0 + TAP_HEIGHT)

    # ---- Met3 columns, X/Y escapes and labels ---------------------------------
    def columns(self):
        spans = {}
        for net, ys in self.landings.items():
            if not ys:
                raise RuntimeError(f"column {net} has no landing")
            cx = self.column_x[net]
            spans[net] = (min(ys) - 0.2, max(ys) + 0.2)
            self.box("met3", cx - COLUMN / 2, spans[net][0], cx + COLUMN / 2, spans[net][1])
        return spans

    def escape(self, net, yc, x_end):
        """Met4 from the west edge to x_end, dropped onto the net's column."""
        cx = self.column_x[net]
        self.canvas.cuts("via3", r(cx - 0.1), r(yc - 0.1), r(cx + 0.1), r(yc + 0.1))
        self.box("met4", 0.0, yc - 0.17, x_end + 0.2, yc + 0.17)
        self.canvas.label("met4", net, 0.1, r(yc))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tcc_latch.gds"
    latch = Latch()

    # ---- NMOS: hold, buffers, stop, cross pair, reset -------------------------
    ptap_low = latch.tap("p", "VSSA")
    latch.band("n", 0.84, 0.15,
               [(["CMP", "stack1", "VSSA", "stack2", "CMPB"], ["setx", "CMPB", "CMP", "sety"])],
               ["CMP", "VSSA", "CMPB"], ["setx", "CMP", "CMPB", "sety"])
    latch.band("n", 0.42, 0.15,
               [(["setx", "VSSA", "sety"], ["outx", "outy"])],
               ["setx", "VSSA", "sety"], ["outx", "outy"])
    latch.band("n", 0.84, 0.15,
               [(["RUN", "VSSA", "RUN"], ["outx", "outy"])],
               ["RUN", "VSSA"], ["outx", "outy"])
    latch.band("n", 0.5, 0.15,
               [(["VSSA", "outx", "VSSA", "outy", "VSSA", "outy", "VSSA", "outx", "VSSA"],
                 ["outy", "outy", "outx", "outx", "outx", "outx", "outy", "outy"])],
               ["outx", "VSSA", "outy"], ["outy", "outx"])
    latch.band("n", 1.0, 0.15,
               [(["VSSA", "outx", "VSSA", "outy", "VSSA", "outy", "VSSA", "outx", "VSSA"],
                 ["X", "X", "Y", "Y", "Y", "Y", "X", "X"])],
               ["outx", "VSSA", "outy"], ["X", "Y"])
    ptap_high = latch.tap("p", "VSSA")

    # ---- PMOS: input, cross pair, stop, buffers, hold -------------------------
    latch.y = r(latch.y + 0.34)
    nwell_y1 = latch.y
    latch.y = r(latch.y + NWELL_ENC - 0.125)
    ntap_low = latch.tap("n", "VDDA")
    latch.band("p", 0.5, 0.5,
               [(["VDDA", "topx", "VDDA", "topy", "VDDA", "topy", "VDDA", "topx", "VDDA"],
                 ["X", "X", "Y", "Y", "Y", "Y", "X", "X"])],
               ["topx", "VDDA", "topy"], ["X", "Y"])
    latch.band("p", 1.0, 0.15,
               [(["topx", "outx", "topx"], ["outy", "outy"]),
                (["topy", "outy", "topy"], ["outx", "outx"]),
                (["topy", "outy", "topy"], ["outx", "outx"]),
                (["topx", "outx", "topx"], ["outy", "outy"])],
               ["outx", "topx", "topy", "outy"], ["outy", "outx"])
    latch.band("p", 0.42, 0.15,
               [(["VDDA", "stacka", "RUN", "stackb", "VDDA"], ["outx", "outy", "outx", "outy"])],
               ["RUN", "VDDA"], ["outx", "outy"])
    latch.band("p", 0.84, 0.15,
               [(["setx", "VDDA", "sety"], ["outx", "outy"])],
               ["setx", "VDDA", "sety"], ["outx", "outy"])
    latch.band("p", 0.84, 0.15,
               [(["VDDA", "CMP", "VDDA", "CMPB", "VDDA"], ["setx", "CMPB", "CMP", "sety"])],
               ["CMP", "VDDA", "CMPB"], ["setx", "CMP", "CMPB", "sety"])
    ntap_high = latch.tap("n", "VDDA")

    # ---- N-well over every PMOS band and its ties -----------------------------
    nwell_y2 = ntap_high[3] + NWELL_ENC
    xs = [b[0] for b in latch.pdiff + [ntap_low]] + [b[2] for b in latch.pdiff + [ntap_low]]
    latch.box("nwell", min(xs) - NWELL_ENC, nwell_y1, max(xs) + NWELL_ENC, nwell_y2)

    spans = latch.columns()

    # X and Y leave on met4 of equal length between the reset and input bands
    x_end = latch.column_x["Y"]
    latch.escape("X", r(ptap_high[1] - 0.3), x_end)
    latch.escape("Y", r(ptap_high[1] + 0.4), x_end)

    for net in ["RUN", "VSSA", "VDDA", "CMP", "CMPB"]:
        cx = latch.column_x[net]
        latch.canvas.label("met3", net, cx, r(sum(spans[net]) / 2))

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    latch.canvas.write(out)


if __name__ == "__main__":
    main()
