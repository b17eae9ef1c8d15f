# =============================================================================
# drawing.py  kit, layers and drawing helpers shared by the layout scripts
# =============================================================================

import os
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Kit
# -----------------------------------------------------------------------------

pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2"

# Under plain Python the kit's PCell library must be imported by hand.
if "SG13_dev" not in db.Library.library_names():
    klayout_tech = pdk + "/libs.tech/klayout/python"
    sys.path[:0] = [klayout_tech, klayout_tech + "/pycell4klayout-api/source/python"]
    import sg13g2_pycell_lib  # noqa: F401

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
layer  = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, cut space, enclosure by either metal
CUT = {name: (0.19, 0.29, 0.10) for name in VIAS[:4]}
CUT["TopVia1"] = (0.42, 0.42, 0.42)
CUT["Cont"] = (0.16, 0.18, 0.07)

PITCH_X = 6.7     # npn13G2 cells abut in x
PITCH_Y = 7.56    # and in y with the upper row mirrored


class Pen:
    """Draws into one cell through a transformation."""

    def __init__(self, cell, trans=db.DTrans()):
        self.cell, self.trans = cell, trans

    def moved(self, trans):
        return Pen(self.cell, self.trans * trans)

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer[name]).insert(self.trans * db.DBox(x1, y1, x2, y2))

    def cuts(self, name, x1, y1, x2, y2):
        size, space, enclosure = (round(v * 1000) for v in CUT[name])
        left, bottom = round(x1 * 1000) + enclosure, round(y1 * 1000) + enclosure
        width = round(x2 * 1000) - enclosure - left
        height = round(y2 * 1000) - enclosure - bottom
        columns = max(1, (width + space) // (size + space))
        rows = max(1, (height + space) // (size + space))
        x0 = left + (width - columns * size - (columns - 1) * space) // 2 // 5 * 5
        y0 = bottom + (height - rows * size - (rows - 1) * space) // 2 // 5 * 5
        trans = self.trans.to_itype(layout.dbu)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.cell.shapes(layer[name]).insert(trans * db.Box(x, y, x + size, y + size))

    def stack(self, x1, y1, x2, y2, low, high):
        lo, hi = METALS.index(low), METALS.index(high)
        for level in range(lo, hi + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        for level in range(lo, hi):
            self.cuts(VIAS[level], x1, y1, x2, y2)

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = self.trans * db.DTrans(rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def port(self, name, metal, x, y):
        """A port: a small square of its metal and the label on that metal's text layer."""
        self.rect(metal, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        text = layout.layer(LAYERS[metal][0], 25)
        self.cell.shapes(text).insert(self.trans * db.DText(name, x, y))


# The fixed npn13G2 cell is copied with its child from the kit's library GDS.
library = db.Layout()
library.read(pdk + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.create_cell("npn13G2")
npn.copy_tree(library.cell("npn13G2"))


# PCells are made one at a time and frozen under plain names, so that no
# library proxy or "$" name reaches the GDS; a size asked for again gets the
# same cell. Other parameters, such as ng for a MOS device's gates, are
# given as numbers.
made = {}


def pcell(kind, w=None, l=None, **more):
    key = (kind, w, l, tuple(sorted(more.items())))
    if key not in made:
        made[key] = make_pcell(kind, w, l, more)
    return made[key]


def make_pcell(kind, w, l, more):
    params = {} if w is None else {"w": f"{w:g}u", "l": f"{l:g}u"}
    params.update({key: f"{value:g}" for key, value in more.items()})
    variant = layout.create_cell(kind, "SG13_dev", params)
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    name = kind if w is None else f"{kind}_{w:g}x{l:g}"
    name += "".join(f"_{key}{value:g}" for key, value in more.items())
    static.name = name.replace(".", "p")
    layout.delete_cell(variant.cell_index())
    return static


def write(top, default):
    """Writes the top cell and its children to the path given on the command line."""
    output = sys.argv[1] if len(sys.argv) > 1 else default
    os.makedirs(os.path.dirname(output), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(output, options)
    box = top.dbbox()
    print(f"wrote {output}: {box.width():.2f} x {box.height():.2f} um")
