# ==============================================================================
# sky130.py : kit layers, rule values and cut arrays
# ==============================================================================
"""Layers, rule values and cut arrays shared by the layout scripts.

The layer numbers are the kit's (sky130A.lyp in the kit's KLayout tech folder);
the rule values are the minima of the kit's KLayout deck (sky130A_mr.drc), named
by its rule. This module holds no device: each block's script draws its own.
"""

import klayout.db as db

# ---- Layers (layer, datatype) --------------------------------------------------

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
    "prbndry": (235, 4),
}

# Port labels on metal (datatype 5 of each metal is its label purpose).
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ---- Rule values, um ---------------------------------------------------------

DIFF_SPACE = 0.27          # difftap.3
POLY_WIDTH = 0.15          # poly.1a
POLY_SPACE = 0.21          # poly.2
POLY_ENDCAP = 0.13         # poly.8: poly past diff
POLY_DIFF_SPACE = 0.075    # poly.4
LICON = 0.17               # licon.1
LICON_SPACE = 0.17         # licon.2
LICON_GATE_SPACE = 0.055   # licon.11: diff licon to gate
DIFF_LICON_ENC = 0.06      # licon.5c, taken on every side
POLY_LICON_ENC = 0.08      # licon.8a, taken on every side
NPC_LICON_ENC = 0.1        # licon.15
POLY_LICON_DIFF_SPACE = 0.19  # licon.14
IMPLANT_DIFF_ENC = 0.125   # nsd.5 / psd.5
NWELL_PDIFF_ENC = 0.18     # diff/tap.8
NWELL_NDIFF_SPACE = 0.34   # diff/tap.9
NWELL_WIDTH = 0.84         # nwell.1
NWELL_SPACE = 1.27         # nwell.2a
DNWELL_SPACE = 6.3         # dnwell.2
NWELL_DNWELL_IN = 1.03     # nwell.6: nwell ring inside the deep n-well edge
NWELL_DNWELL_OUT = 0.4     # nwell.5a: nwell ring outside the deep n-well edge
LI_WIDTH = 0.17            # li.1
LI_SPACE = 0.17            # li.3
LI_LICON_ENC = 0.08        # li.5, taken on every side
MCON = 0.17                # ct.1
MCON_SPACE = 0.19          # ct.2
M1_WIDTH = 0.14            # m1.1
M1_SPACE = 0.14            # m1.2
M1_MCON_ENC = 0.06         # m1.5, taken on every side
M1_AREA = 0.083            # m1.6
VIA = 0.15                 # via.1a
VIA_SPACE = 0.17           # via.2
M1_VIA_ENC = 0.085         # via.5a, taken on every side
M1_VIA_ENC_SIDE = 0.055    # via.4a, on the two sides across a via.5a pair
M2_VIA_ENC = 0.085         # m2.5, taken on every side
M2_VIA_ENC_SIDE = 0.055    # m2.4, on the two sides across an m2.5 pair
M2_WIDTH = 0.14            # m2.1
M2_SPACE = 0.14            # m2.2
M2_AREA = 0.0676           # m2.6
VIA2 = 0.2                 # via2.1a
VIA2_SPACE = 0.2           # via2.2
M2_VIA2_ENC = 0.085        # via2.4/via2.4a, taken on every side
M2_VIA2_ENC_SIDE = 0.04    # via2.4, on the two sides across a via2.4a pair
M3_VIA2_ENC = 0.085        # via2.5, taken on every side
M3_VIA2_ENC_SIDE = 0.065   # m3.4, on the two sides across a via2.5 pair
M3_WIDTH = 0.3             # m3.1
M3_SPACE = 0.3             # m3.2
M3_AREA = 0.24             # m3.6
VIA3 = 0.2                 # via3.1
VIA3_SPACE = 0.2           # via3.2
M3_VIA3_ENC = 0.09         # via3.5, taken on every side
M4_VIA3_ENC = 0.065        # m4.3
M4_WIDTH = 0.3             # m4.1
M4_SPACE = 0.3             # m4.2
CAPM_SPACE = 0.84          # capm.2a
CAPM_M3_ENC = 0.14         # capm.3: bottom plate around the top plate
CAPM_VIA3_ENC = 0.14       # capm.4
BOTTOM_PLATE_SPACE = 1.2   # capm.2b
CAPM_M3_SPACE = 0.5        # capm.11: top plate to other met3
GRID = 0.005               # manufacturing grid: every edge lies on it

# Cut layers: (size, spacing, enclosure by the layer below, by the layer above)
CUTS = {
    "licon": (LICON, LICON_SPACE, DIFF_LICON_ENC, LI_LICON_ENC),
    "mcon": (MCON, MCON_SPACE, 0.0, M1_MCON_ENC),
    "via": (VIA, VIA_SPACE, M1_VIA_ENC, M2_VIA_ENC),
    "via2": (VIA2, VIA2_SPACE, M2_VIA2_ENC, M3_VIA2_ENC),
    "via3": (VIA3, VIA3_SPACE, M3_VIA3_ENC, M4_VIA3_ENC),
}


def snap(value):
    """The nearest grid point, in um."""
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """A top cell and its layers, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*num) for key, num in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*num) for key, num in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        """One rectangle; corners in any order, each on the grid."""
        for value in (x1, y1, x2, y2):
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise ValueError(f"{layer} edge {value} um is off the {GRID} um grid")
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2):
        """As many cuts of `layer` as fit in the rectangle, centred in it.

        The rectangle is the cut region: the caller draws the layers below and
        above with their enclosures. At least one cut is drawn; a rectangle
        smaller than one cut raises, since a missing cut is an open.
        """
        size, space, _, _ = CUTS[layer]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        nx = int((x2 - x1 + space + 1e-9) // (size + space))
        ny = int((y2 - y1 + space + 1e-9) // (size + space))
        if nx < 1 or ny < 1:
            raise ValueError(f"no {layer} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
        # Half the slack on the low side, rounded down to the grid.
        x0 = x1 + GRID * int((x2 - x1 - (nx * size + (nx - 1) * space)) / 2 / GRID + 1e-6)
        y0 = y1 + GRID * int((y2 - y1 - (ny * size + (ny - 1) * space)) / 2 / GRID + 1e-6)
        for i in range(nx):
            for j in range(ny):
                x = round(x0 + i * (size + space), 3)
                y = round(y0 + j * (size + space), 3)
                self.box(layer, x, y, round(x + size, 3), round(y + size, 3))

    def label(self, layer, net, x, y):
        """A port or net label on a metal (li, met1 to met4)."""
        self.cell.shapes(self.label_index[layer]).insert(db.DText(net, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(path)
