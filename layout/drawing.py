"""Layer table and drawing primitives shared by the block layout scripts."""

import klayout.db as db

# SKY130 GDS LAYERS
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "rpm": (86, 20), "urpm": (79, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "cap2m": (97, 44), "substrate_cut": (81, 53),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2),
        "via3": (0.2, 0.2), "via4": (0.8, 0.8)}

# Wells and implants are merged before they are written, so that abutting boxes leave no notch.
MERGED = ("dnwell", "nwell", "hvi", "hvntm", "nsdm", "psdm", "npc", "rpm", "urpm")

SD = 0.29      # source/drain strip between gates: licon and 0.06 to each gate
TAP = 0.41     # tap strip: licon and 0.12 each side


def nm(value):
    """Microns to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Drawing:
    """One top cell with its layers; every coordinate is in microns."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*spec) for layer, spec in LAYERS.items()}
        self.merged = {layer: db.Region() for layer in MERGED}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        if layer in self.merged:
            self.merged[layer].insert(shape)
        else:
            self.top.shapes(self.index[layer]).insert(shape)

    def cut_out(self, layer, x1, y1, x2, y2):
        """Remove a box from a merged layer (the p-well hole in an n-well, for example)."""
        self.merged[layer] -= db.Region(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def cuts(self, layer, x1, y1, x2, y2, pitch=None):
        """As many cuts as fit in the box, centred, at the minimum spacing or a given pitch."""
        size, space = CUTS[layer]
        step = max(pitch or 0, size + space)
        spans = []
        for low, high in ((x1, x2), (y1, y2)):
            count = max(1, int((high - low - size) / step + 1e-6) + 1)
            start = (low + high) / 2 - ((count - 1) * step + size) / 2
            spans.append([start + i * step for i in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(name, nm(x), nm(y)))

    # CONTACTED STRIPS
    def strap_column(self, x, y1, y2, vias=(), width=0.26):
        """Vertical source or drain strip: licon, li, mcon and met1, with via1 in the given y spans."""
        self.cuts("licon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06)
        self.box("li", x - 0.085, y1 - 0.02, x + 0.085, y2 + 0.02)
        self.cuts("mcon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06)
        self.box("met1", x - width / 2, y1, x + width / 2, y2)
        for low, high in vias:
            self.cuts("via1", x - 0.075, low, x + 0.075, high)

    def strap_row(self, x1, x2, y, met1=(None, None), vias=()):
        """Horizontal strip centred on y (a tap or a poly bar): licon, li, mcon and met1, with via1 in x spans."""
        self.cuts("licon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085)
        self.box("li", x1, y - 0.085, x2, y + 0.085)
        self.cuts("mcon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085)
        self.box("met1", met1[0] if met1[0] is not None else x1 - 0.05, y - 0.155,
                 met1[1] if met1[1] is not None else x2 + 0.05, y + 0.155)
        for low, high in vias:
            self.cuts("via1", low, y - 0.075, high, y + 0.075)

    def tap_row(self, x1, x2, y, implant, **wiring):
        """A 0.41 um tap along y; psdm taps a p-well or the substrate, nsdm an n-well."""
        self.box("tap", x1, y - 0.205, x2, y + 0.205)
        self.box(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        self.strap_row(x1, x2, y, **wiring)

    def poly_bar(self, x1, x2, y, **wiring):
        """A contacted poly bar that joins the gates of a row of fingers."""
        self.box("poly", x1, y - 0.225, x2, y + 0.225)
        self.box("npc", x1, y - 0.185, x2, y + 0.185)
        self.strap_row(x1, x2, y, **wiring)

    # DEVICES
    def fingers(self, x0, y0, count, width, length, implant, gate_low, gate_high, vias):
        """A row of vertical fingers on one diffusion; strip k takes via1 in the spans vias[k % 2].

        Strips are at x0 + 0.145 + k * (length + 0.29); the poly runs from gate_low to gate_high.
        Returns the x of every strip.
        """
        pitch = length + SD
        right = x0 + count * pitch + SD
        self.box("diff", x0, y0, right, y0 + width)
        self.box(implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
        strips = []
        for k in range(count + 1):
            centre = x0 + SD / 2 + k * pitch
            strips.append(centre)
            self.strap_column(centre, y0, y0 + width, vias[k % 2])
            if k < count:
                self.box("poly", centre + SD / 2, gate_low, centre + SD / 2 + length, gate_high)
        return strips

    def resistor(self, x, y0, width, length):
        """Vertical res_xhigh_po bar centred on x, body from y0; each head is a 2 um licon slot under li and met1."""
        bottom, top = y0 - 2.08, y0 + length + 2.08
        self.box("poly", x - width / 2, bottom, x + width / 2, top)
        self.box("polyres", x - width / 2, y0, x + width / 2, y0 + length)
        self.box("urpm", x - max(width / 2 + 0.2, 0.635), bottom - 0.2, x + max(width / 2 + 0.2, 0.635), top + 0.2)
        self.box("npc", x - width / 2 - 0.095, bottom - 0.095, x + width / 2 + 0.095, top + 0.095)
        self.box("psdm", x - width / 2 - 0.11, bottom - 0.11, x + width / 2 + 0.11, top + 0.11)
        for low, high in ((bottom, y0 + 0.08), (y0 + length - 0.08, top)):
            self.box("licon", x - 0.095, low + 0.08, x + 0.095, high - 0.08)
            self.box("li", x - width / 2, low, x + width / 2, high)
            self.cuts("mcon", x - width / 2, low + 0.06, x + width / 2, high - 0.06)
            self.box("met1", x - width / 2, low, x + width / 2, high)

    def ring(self, x1, y1, x2, y2, implant="psdm", met1=True):
        """A tap ring 0.41 um wide, outer edges given; psdm on the substrate or a p-well, nsdm in an n-well."""
        sides = ((x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2), (x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2))
        for bx1, by1, bx2, by2 in sides:
            self.box("tap", bx1, by1, bx2, by2)
            self.box(implant, bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
            self.box("li", bx1 + 0.12, by1 + 0.12, bx2 - 0.12, by2 - 0.12)
            if met1:
                self.box("met1", bx1 + 0.06, by1 + 0.06, bx2 - 0.06, by2 - 0.06)
        # Cuts stop short of the corners, where the sides overlap.
        for bx1, by1, bx2, by2 in ((x1 + 0.2, y1 + 0.12, x2 - 0.2, y1 + 0.29), (x1 + 0.2, y2 - 0.29, x2 - 0.2, y2 - 0.12),
                                   (x1 + 0.12, y1 + 0.8, x1 + 0.29, y2 - 0.8), (x2 - 0.29, y1 + 0.8, x2 - 0.12, y2 - 0.8)):
            self.cuts("licon", bx1, by1, bx2, by2, pitch=0.5)
            if met1:
                self.cuts("mcon", bx1, by1, bx2, by2, pitch=0.5)

    def via_stack(self, x1, y1, x2, y2, lower, upper):
        """Metal from layer lower to layer upper over one box, with every via between (li to met5)."""
        metals = ["li", "met1", "met2", "met3", "met4", "met5"]
        vias = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}
        first, last = metals.index(lower), metals.index(upper)
        for level in range(first, last + 1):
            self.box(metals[level], x1, y1, x2, y2)
        margin = {"mcon": 0.0, "via1": 0.06, "via2": 0.065, "via3": 0.065, "via4": 0.19}
        for level in range(first, last):
            cut = vias[metals[level]]
            self.cuts(cut, x1 + margin[cut], y1 + margin[cut], x2 - margin[cut], y2 - margin[cut])

    def write(self, path):
        for layer, region in self.merged.items():
            if not region.is_empty():
                self.top.shapes(self.index[layer]).insert(region.merged())
        self.layout.write(path)
