"""Small template cell for the Quelm deck cases"""

import sys

import klayout.db as db

# Template values, um
HEIGHT = 7.56
SITE = 0.48
RAIL = 0.44
RING = 0.30
RING_BOTTOM = 0.34
RING_TOP = 3.0
SITES = 10

# Kit layers
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "metal1": (8, 0), "metal1_pin": (8, 2), "metal1_text": (8, 25), "via1": (19, 0),
    "metal2": (10, 0), "metal2_pin": (10, 2), "metal2_text": (10, 25), "boundary": (189, 4),
}


def track(k):
    return SITE / 2 + SITE * k


class CaseCell:
    """One cell drawn in um, with the template's rails, ring, device and pins."""

    def __init__(self, name="QUELM_CASE", layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def region(self, layer, region):
        self.cell.shapes(self.layers[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(x, y)))

    def dbu(self, value):
        return round(value / self.layout.dbu)

    def boundary(self, width, height):
        self.box("boundary", 0, 0, width, height)

    # Draw both rails with their pins and labels
    def rails(self, width, height, labels=("VSS", "VDD")):
        half = RAIL / 2
        for net, y in zip(labels, (0.0, height)):
            self.box("metal1", 0, y - half, width, y + half)
            self.box("metal1_pin", 0, y - half, width, y + half)
            if net:
                self.label("metal1_text", net, width / 2, y)

    # Draw a closed ring, optionally cut by a gap in its right side
    def ring(self, left, bottom, right, top, width=RING, gap=0.0, metal=True):
        sides = db.Region()
        for l, b, r, t in ((left, bottom, right, bottom + RING_BOTTOM), (left, top - width, right, top),
                           (left, bottom, left + width, top), (right - width, bottom, right, top)):
            sides.insert(db.Box(self.dbu(l), self.dbu(b), self.dbu(r), self.dbu(t)))
        sides.merge()
        enclosure = 0.03
        outer = db.Box(self.dbu(left - enclosure), self.dbu(bottom - enclosure),
                       self.dbu(right + enclosure), self.dbu(top + enclosure))
        inner = db.Box(self.dbu(left + width + enclosure), self.dbu(bottom + RING_BOTTOM + enclosure),
                       self.dbu(right - width - enclosure), self.dbu(top - width - enclosure))
        implant = db.Region(outer) - db.Region(inner)

        # Cut the gap through every layer of the right side
        if gap > 0:
            middle = (bottom + top) / 2
            cut = db.Region(db.Box(self.dbu(right - width - 0.1), self.dbu(middle),
                                   self.dbu(right + 0.1), self.dbu(middle + gap)))
            sides -= cut
            implant -= cut

        self.region("activ", sides)
        self.region("psd", implant)
        if metal:
            self.region("metal1", sides)

        # Contact the top and bottom sides
        for y in (bottom + 0.17, top - width / 2):
            x = left + 0.4
            while x + 0.08 < right - 0.3:
                self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
                x += 0.36

    # Draw an NMOS device, Activ with one GatPoly finger across it
    def nmos(self, left, bottom, right, top):
        middle = (left + right) / 2
        self.box("activ", left, bottom, right, top)
        self.box("gatpoly", middle - 0.07, bottom - 0.18, middle + 0.07, top + 0.18)

    # Draw a vertical Metal2 pin stripe on track k
    def pin(self, net, k, bottom, top, offset=0.0):
        x = track(k) + offset
        self.box("metal2", x - 0.1, bottom, x + 0.1, top)
        self.box("metal2_pin", x - 0.1, bottom, x + 0.1, top)
        if net:
            self.label("metal2_text", net, x, (bottom + top) / 2)

    # Draw a Via1 with its Metal1 landing
    def via1(self, x, y):
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal1", x - 0.165, y - 0.145, x + 0.165, y + 0.145)

    def draw(self, sites=SITES, height=HEIGHT, width=None, ring=True, ring_width=RING, ring_gap=0.0,
             ring_bottom=0.0, ring_metal=True, rail_labels=("VSS", "VDD"), pair_tracks=(1, 2), pair_offset=0.0,
             vbn_label=True):
        """Draw the clean cell, with the changes that a case asks for."""
        width = sites * SITE if width is None else width
        self.width, self.height = width, height
        self.boundary(width, height)
        self.rails(width, height, rail_labels)
        if ring:
            self.ring(0, ring_bottom, width, RING_TOP, ring_width, ring_gap, ring_metal)
        self.nmos(1.0, 1.2, 2.2, 2.2)

        # VBN on track 8 above the ring, with its via
        self.pin("VBN" if vbn_label else None, 8, 3.4, 4.12)
        self.via1(track(8), 3.76)

        # Input pair above the VBN pin
        self.pin("A", pair_tracks[0], 4.5, 5.22, pair_offset)
        self.pin("A_N", pair_tracks[1], 4.5, 5.22)
        return self

    def write(self, path):
        self.layout.write(str(path))
        print(f"case: wrote {self.cell.name} to {path}", flush=True)


def batch(cells, gap, path):
    """Place cells of one layout side by side in a top cell and write them."""
    layout = cells[0].layout
    top = layout.create_cell("QUELM_BATCH")
    x = 0.0
    for cell in cells:
        top.insert(db.DCellInstArray(cell.cell.cell_index(), db.DTrans(x, 0)))
        x += cell.width + gap
    layout.write(str(path))
    print(f"case: wrote {len(cells)} cells, {gap:.2f} um apart, to {path}", flush=True)


def output_path():
    if len(sys.argv) != 2:
        sys.exit(f"usage: python3 {sys.argv[0]} OUTPUT.gds")
    return sys.argv[1]
