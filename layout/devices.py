"""Device and wire primitives for sky130A."""

import klayout.db as db

GRID = 0.005

# GDS layers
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
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
HVTP = (78, 44)
CAPM = (89, 44)
BOUNDARY = (235, 4)

# metal stack from li up, with its cut to the next level and the pad rules
METALS = ["li", "met1", "met2", "met3", "met4"]
DRAWING = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

# cut side, then the lower and upper pads (x by y) of each via
# Pads are narrow in x, so vias fit on diffusion columns 0.44 um apart.
CUTS = {
    "li": (MCON, 0.17, (0.17, 0.35), (0.23, 0.37)),
    "met1": (VIA1, 0.15, (0.26, 0.32), (0.26, 0.32)),
    "met2": (VIA2, 0.2, (0.28, 0.37), (0.49, 0.49)),
    "met3": (VIA3, 0.2, (0.49, 0.49), (0.49, 0.49)),
}

# MOSFET kinds: well type, implant, threshold layer
MOS_KINDS = {
    "nfet_01v8": ("p", NSDM, None),
    "nfet_01v8_lvt": ("p", NSDM, LVTN),
    "pfet_01v8": ("n", PSDM, None),
    "pfet_01v8_lvt": ("n", PSDM, LVTN),
    "pfet_01v8_hvt": ("n", PSDM, HVTP),
}

# diffusion and gate contact geometry
SD_WIDTH = 0.29
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
DIFF_ENCLOSURE = 0.06
ENDCAP = 0.13
BAR_GAP = 0.16
BAR_HEIGHT = 0.33
WELL_ENCLOSURE = 0.18
IMPLANT_ENCLOSURE = 0.125
IMPLANT_SIDE = 0.19
VT_ENCLOSURE = 0.18
MET1_MIN_LENGTH = 0.37

# res_high_po of 0.35 um: contact heads, marker and implant margins
RES_WIDTH = 0.35
RES_HEAD = 2.08
RES_PITCH = 0.83

# cap_mim_m3_1: bottom plate margin and the bottom plate contact strip
MIM_MARGIN = 0.2
MIM_STRIP = 1.16


def snap(value):
    return round(value / GRID) * GRID


class Box:
    """A rectangle in um, with its layer name where it is a terminal."""

    def __init__(self, left, bottom, right, top, metal=None):
        self.left, self.bottom, self.right, self.top = snap(left), snap(bottom), snap(right), snap(top)
        self.metal = metal

    @property
    def center(self):
        return snap(0.5 * (self.left + self.right)), snap(0.5 * (self.bottom + self.top))

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy, self.metal)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top), self.metal)

    def __repr__(self):
        return f"Box({self.left:.3f}, {self.bottom:.3f}, {self.right:.3f}, {self.top:.3f}, {self.metal})"


class Device:
    """A drawn device: its terminals by name and its outline."""

    def __init__(self, terminals, outline):
        self.terminals = terminals
        self.outline = outline

    def __getitem__(self, name):
        return self.terminals[name]


class Cell:
    """One cell of a layout, drawn in um on the 5 nm grid.

    What the primitives leave to the cell, each seen in the kit's decks on a test cell:
    - Devices of one kind in a row may sit with 0.38 um between diffusions, where their
      implants merge. Between devices of different kinds or threshold layers leave 0.8 um.
    - Each nwell holds an n tap tied by metal to its net, and every diffusion lies within
      15 um of a tap of the other type (LU.3). Separate wells are 1.27 um apart.
    - A via pad on a diffusion column is 0.26 um wide, so columns 0.44 um apart take vias
      side by side, but a met2 line running past a column must clear its pad.
    - A wire from a diffusion column that crosses the gate strip on the bar side shorts to
      the gate's via: take it out on the other side, or from the end of the gate strip.
    - A MIM's top plate leaves on met4 only. Any met3 under the plate is its bottom plate.
    """

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        box = Box(left, bottom, right, top)
        dbu = self.layout.dbu
        self.cell.shapes(index).insert(db.Box(round(box.left / dbu), round(box.bottom / dbu),
                                              round(box.right / dbu), round(box.top / dbu)))
        return box

    def rect(self, layer, box):
        return self.box(layer, box.left, box.bottom, box.right, box.top)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        dbu = self.layout.dbu
        self.cell.shapes(index).insert(db.Text(name, db.Trans(round(snap(x) / dbu), round(snap(y) / dbu))))

    # wires and vias

    def wire(self, metal, x1, y1, x2, y2, width=None):
        """A straight wire from (x1, y1) to (x2, y2), horizontal or vertical, ends covered."""
        width = MIN_WIDTH[metal] if width is None else width
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire on {metal} from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        half = 0.5 * width
        box = Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, metal)
        self.rect(DRAWING[metal], box)
        return box

    def via(self, x, y, lower, upper):
        """A stack of cuts at (x, y) from metal lower to metal upper, with a pad on each level."""
        first, last = METALS.index(lower), METALS.index(upper)
        if first >= last:
            raise ValueError(f"via from {lower} to {upper} goes nowhere")
        pads = {}
        for level in range(first, last):
            metal, above = METALS[level], METALS[level + 1]
            layer, cut, below_pad, above_pad = CUTS[metal]
            self.box(layer, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
            for name, pad in ((metal, below_pad), (above, above_pad)):
                old = pads.get(name, (0, 0))
                pads[name] = (max(old[0], pad[0]), max(old[1], pad[1]))
        for metal, (width, height) in pads.items():
            self.box(DRAWING[metal], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        width, height = pads[upper]
        return Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2, upper)

    def pin(self, metal, name, box):
        """A port label and pin shape on a metal that is already drawn there."""
        self.rect(PIN[metal], box)
        x, y = box.center
        self.text(PIN[metal], name, x, y)
        self.text(LABEL[metal], name, x, y)

    def boundary(self, box):
        self.rect(BOUNDARY, box)

    # contact columns

    def _contact_column(self, x, bottom, top, met1_floor=None, met1_ceiling=None):
        """Licons, li, mcons and met1 on a column of diffusion or tap centred on x."""
        count = max(1, int((top - bottom - 2 * DIFF_ENCLOSURE - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
        span = CONTACT + (count - 1) * CONTACT_PITCH
        first = snap(0.5 * (bottom + top - span))
        for index in range(count):
            y = first + index * CONTACT_PITCH
            self.box(LICON, x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
        li_bottom, li_top = first - 0.08, first + span + 0.08
        if li_top - li_bottom < 0.35:
            li_bottom, li_top = snap(0.5 * (li_bottom + li_top) - 0.175), snap(0.5 * (li_bottom + li_top) + 0.175)
        self.box(LI, x - CONTACT / 2, li_bottom, x + CONTACT / 2, li_top)

        # mcons stay 0.06 inside the met1 limits
        low = li_bottom if met1_floor is None else max(li_bottom, met1_floor + 0.06)
        high = li_top if met1_ceiling is None else min(li_top, met1_ceiling - 0.06)
        count = max(1, int((high - low - CONTACT) / MCON_PITCH + 1e-9) + 1)
        span = CONTACT + (count - 1) * MCON_PITCH
        first = snap(0.5 * (low + high - span))
        for index in range(count):
            y = first + index * MCON_PITCH
            self.box(MCON, x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
        met1_bottom, met1_top = first - 0.06, first + span + 0.06
        if met1_top - met1_bottom < MET1_MIN_LENGTH:
            if met1_ceiling is not None:
                met1_bottom = met1_top - MET1_MIN_LENGTH
            else:
                met1_top = met1_bottom + MET1_MIN_LENGTH
        return self.box(MET1, x - 0.115, met1_bottom, x + 0.115, met1_top)

    # devices

    def mos(self, kind, x, y, w, l, fingers=1, gate="top", well=True):
        """A MOSFET with its diffusion's lower left corner at (x, y).

        Gates run vertically, fingers side by side, so the drawn width is w per finger and the
        schematic's W is w times fingers. Every gate joins a poly bar above (gate="top") or
        below the diffusion, contacted to a met1 strip. The terminals are "sd0" to "sdN" (met1
        strips on the diffusion columns, from left to right, even ones on one side of the
        gates and odd ones on the other), "gate" and, for a PMOS with well=True, the nwell.
        """
        if kind not in MOS_KINDS:
            raise ValueError(f"unknown MOSFET kind {kind}")
        well_type, implant, threshold = MOS_KINDS[kind]
        width = (fingers + 1) * SD_WIDTH + fingers * l
        diffusion = self.box(DIFF, x, y, x + width, y + w)
        flip = gate == "bottom"

        # mirror about the diffusion's middle for a bar below
        def place(left, bottom, right, top):
            if flip:
                bottom, top = 2 * y + w - top, 2 * y + w - bottom
            return Box(left, bottom, right, top)

        terminals = {}
        met1_top = y + w + 0.02
        for column in range(fingers + 1):
            left = x + column * (SD_WIDTH + l)
            center = left + SD_WIDTH / 2
            if flip:
                strip = self._contact_column(center, y, y + w, met1_floor=y - 0.02)
            else:
                strip = self._contact_column(center, y, y + w, met1_ceiling=met1_top)
            strip.metal = "met1"
            terminals[f"sd{column}"] = strip

        # gates and their bar
        bar_bottom = y + w + BAR_GAP
        gates = []
        for finger in range(fingers):
            left = x + SD_WIDTH + finger * (SD_WIDTH + l)
            gates.append((left, left + l))
            self.rect(POLY, place(left, y - ENDCAP, left + l, bar_bottom))
        bar_left, bar_right = gates[0][0], gates[-1][1]
        if bar_right - bar_left < 0.27:
            middle = 0.5 * (bar_left + bar_right)
            bar_left, bar_right = middle - 0.135, middle + 0.135
        self.rect(POLY, place(bar_left, bar_bottom, bar_right, bar_bottom + BAR_HEIGHT))
        count = max(1, int((bar_right - bar_left - 0.1 - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
        span = CONTACT + (count - 1) * CONTACT_PITCH
        first = snap(0.5 * (bar_left + bar_right - span))
        contact_bottom = bar_bottom + 0.08
        for index in range(count):
            cx = first + index * CONTACT_PITCH
            self.rect(LICON, place(cx, contact_bottom, cx + CONTACT, contact_bottom + CONTACT))
        self.rect(NPC, place(first - 0.1, contact_bottom - 0.1, first + span + 0.1, contact_bottom + CONTACT + 0.1))
        self.rect(LI, place(first - 0.08, contact_bottom, first + span + 0.08, contact_bottom + CONTACT))
        count = max(1, int((span + 0.16 - CONTACT) / MCON_PITCH + 1e-9) + 1)
        mspan = CONTACT + (count - 1) * MCON_PITCH
        mfirst = snap(0.5 * (bar_left + bar_right - mspan))
        for index in range(count):
            cx = mfirst + index * MCON_PITCH
            self.rect(MCON, place(cx, contact_bottom, cx + CONTACT, contact_bottom + CONTACT))
        met1_half = max(0.5 * mspan + 0.06, 0.5 * MET1_MIN_LENGTH)
        middle = 0.5 * (bar_left + bar_right)
        terminals["gate"] = self.rect(MET1, place(middle - met1_half, contact_bottom - 0.03,
                                                  middle + met1_half, contact_bottom + CONTACT + 0.03))
        terminals["gate"].metal = "met1"

        # implant, threshold adjust and well
        self.box(implant, x - IMPLANT_SIDE, y - IMPLANT_ENCLOSURE, x + width + IMPLANT_SIDE, y + w + IMPLANT_ENCLOSURE)
        if threshold:
            self.box(threshold, x + SD_WIDTH - VT_ENCLOSURE, y - VT_ENCLOSURE,
                     x + width - SD_WIDTH + VT_ENCLOSURE, y + w + VT_ENCLOSURE)
        outline = place(x - IMPLANT_SIDE, y - ENDCAP, x + width + IMPLANT_SIDE, bar_bottom + BAR_HEIGHT)
        if well_type == "n" and well:
            terminals["well"] = self.box(NWELL, x - WELL_ENCLOSURE, y - WELL_ENCLOSURE,
                                         x + width + WELL_ENCLOSURE, y + w + WELL_ENCLOSURE)
            outline = outline.union(terminals["well"])
        return Device(terminals, outline.union(diffusion))

    def tap(self, kind, x, y, length, vertical=False):
        """A substrate (kind "p") or nwell (kind "n") tap strip 0.41 um wide, from (x, y).

        Its met1 strip is the terminal "tap". An nwell tap draws its own well around it.
        """
        across = 0.41
        if vertical:
            box = self.box(TAP, x, y, x + across, y + length)
        else:
            box = self.box(TAP, x, y, x + length, y + across)
        implant = PSDM if kind == "p" else NSDM
        self.rect(implant, box.grown(IMPLANT_ENCLOSURE))
        terminals = {}
        if vertical:
            strip = self._contact_column(box.center[0], box.bottom, box.top)
        else:
            strip = self._row_contacts(box)
        strip.metal = "met1"
        terminals["tap"] = strip
        outline = box.grown(IMPLANT_ENCLOSURE)
        if kind == "n":
            terminals["well"] = self.rect(NWELL, box.grown(WELL_ENCLOSURE))
            outline = outline.union(terminals["well"])
        return Device(terminals, outline)

    def _row_contacts(self, box):
        """Licons, li, mcons and met1 along a horizontal tap strip."""
        y = box.center[1]
        count = max(1, int((box.width - 0.24 - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
        span = CONTACT + (count - 1) * CONTACT_PITCH
        first = snap(0.5 * (box.left + box.right - span))
        for index in range(count):
            cx = first + index * CONTACT_PITCH
            self.box(LICON, cx, y - CONTACT / 2, cx + CONTACT, y + CONTACT / 2)
        self.box(LI, first - 0.08, y - CONTACT / 2, first + span + 0.08, y + CONTACT / 2)
        count = max(1, int((span + 0.16 - CONTACT) / MCON_PITCH + 1e-9) + 1)
        mspan = CONTACT + (count - 1) * MCON_PITCH
        mfirst = snap(0.5 * (box.left + box.right - mspan))
        for index in range(count):
            cx = mfirst + index * MCON_PITCH
            self.box(MCON, cx, y - CONTACT / 2, cx + CONTACT, y + CONTACT / 2)
        half = max(0.5 * mspan + 0.06, 0.5 * MET1_MIN_LENGTH)
        middle = box.center[0]
        return self.box(MET1, middle - half, y - CONTACT / 2 - 0.03, middle + half, y + CONTACT / 2 + 0.03)

    def resistor(self, x, y, length):
        """A res_high_po of 0.35 um width and the given body length, vertical, from (x, y).

        The terminals "bottom" and "top" are the met1 strips on its contact heads. Resistors in
        a bank sit at a pitch of RES_PITCH, where their markers merge.
        """
        total = length + 2 * RES_HEAD
        self.box(POLY, x, y, x + RES_WIDTH, y + total)
        self.box(POLYRES, x, y + RES_HEAD, x + RES_WIDTH, y + RES_HEAD + length)
        side = 0.5 * (RES_PITCH - RES_WIDTH)
        self.box(PSDM, x - side, y - 0.11, x + RES_WIDTH + side, y + total + 0.11)
        self.box(NPC, x - 0.095, y - 0.095, x + RES_WIDTH + 0.095, y + total + 0.095)
        outline = self.box(RPM, x - 0.46, y - 0.2, x + RES_WIDTH + 0.46, y + total + 0.2)
        terminals = {}
        for name, base in (("bottom", y), ("top", y + RES_HEAD + length - 0.08)):
            self.box(LICON, x + 0.08, base + 0.08, x + 0.27, base + 2.08)
            self.box(LI, x, base, x + RES_WIDTH, base + 2.16)
            for index in range(6):
                cy = base + 0.095 + index * MCON_PITCH
                self.box(MCON, x + 0.09, cy, x + 0.26, cy + CONTACT)
            strip = self.box(MET1, x + 0.05, base + 0.03, x + 0.3, base + 2.135)
            strip.metal = "met1"
            terminals[name] = strip
        return Device(terminals, outline)

    def mim(self, x, y, w, l):
        """A cap_mim_m3_1 of w by l um with its met3 bottom plate's lower left corner at (x, y).

        The terminals are "top" (met4 over the plate) and "bottom" (a met4 strip on the right,
        tied down to the met3 bottom plate, which is "plate").
        """
        capm = self.box(CAPM, x + MIM_MARGIN, y + MIM_MARGIN, x + MIM_MARGIN + w, y + MIM_MARGIN + l)
        plate = self.box(MET3, x, y, capm.right + 1.66, capm.top + MIM_MARGIN)
        top = self.box(MET4, capm.left + 0.195, capm.bottom + 0.195, capm.right - 0.195, capm.top - 0.195)

        # top plate cuts on a 0.8 um grid, 0.3 um inside the plate
        columns = max(1, int((capm.width - 0.8) / 0.8) + 1)
        rows = max(1, int((capm.height - 0.8) / 0.8) + 1)
        x0 = snap(capm.center[0] - 0.4 * (columns - 1) - 0.1)
        y0 = snap(capm.center[1] - 0.4 * (rows - 1) - 0.1)
        for column in range(columns):
            for row in range(rows):
                cx, cy = x0 + 0.8 * column, y0 + 0.8 * row
                self.box(VIA3, cx, cy, cx + 0.2, cy + 0.2)

        # bottom plate strip
        strip = self.box(MET4, capm.right + MIM_STRIP, y + 0.06, capm.right + MIM_STRIP + 0.48, plate.top - 0.06)
        count = max(1, int((strip.height - 0.4) / 0.4) + 1)
        cy0 = snap(strip.center[1] - 0.2 * (count - 1) - 0.1)
        for index in range(count):
            cy = cy0 + 0.4 * index
            self.box(VIA3, strip.left + 0.14, cy, strip.left + 0.34, cy + 0.2)
        top.metal, strip.metal, plate.metal = "met4", "met4", "met3"
        return Device({"top": top, "bottom": strip, "plate": plate}, plate)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, cell, path):
    """Write the cell and everything under it as GDS."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.add_cell(cell.cell.cell_index())
    layout.write(path, options)


def picture(gds, png, properties, width=900, height=600, generator="layout/draw.py"):
    """A PNG of a GDS file with the kit's layer colours, naming its generator in a text chunk."""
    import struct
    import zlib

    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)

    # add a tEXt chunk after the header chunk
    with open(png, "rb") as handle:
        data = handle.read()
    body = b"Comment\0" + f"Generated by {generator} from {gds}; do not edit".encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 25
    with open(png, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])
