"""The kit's device calls, units, rows, guard rings and the spine that every drawn RUBEC cell shares.

Each cell has its own script beside this module (layout/rubec_CELL.py), which imports it and writes
build/layout/CELL.gds and a PNG of it.
"""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
KIT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(ROOT), str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api" / "source" / "python")]
# The kit's PCell library writes and deletes fixed file names in the temporary folder as it
# loads, so two layout builds at once break each other. Each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="rubec_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

from rubec import layout_rules  # noqa: E402

# GDS layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_LABEL = (30, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# geometry, um
UNIT_GAP = 0.8
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
SPINE_WIDTH = 0.36
SPINE_PITCH = 0.8
VIA = 0.19
CONTACT = 0.16
CONTACT_SPACE = 0.18
STRIP_WIDTH = 0.26
RING_MARGIN = 1.2
RING_CORNER = 0.3
PTAP_WIDTH = 0.8
# An ntap1 narrower than 1 um leaves its nBuLay under the minimum width (NBL.a).
NTAP_WIDTH = 1.0
WELL_MARGIN = 0.8


def nm(value):
    return int(round(value * 1000))


def span(length, fingers=1):
    """Width of a MOS PCell's Activ: an end strip and one finger with its strip each, um."""
    return 0.3 + fingers * (0.38 + length)


def strip(left, length, n):
    """Middle of contact strip n of a MOS PCell whose Activ starts at left, um."""
    return left + 0.15 + n * (0.38 + length)


class Canvas:
    """One top cell with rectangle and PCell helpers in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.variants = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y, width, height):
        self.rect(METAL3_PIN, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.cell.shapes(self.layout.layer(*METAL3_LABEL)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pcell(self, name, x, y, flip=False, turned=False, **params):
        """A PCell placed at (x, y), mirrored about its x axis when flipped, or turned by 180 degrees."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        variant = self.variants[key]
        rotation = db.Trans.R180 if turned else db.Trans.M0 if flip else db.Trans.R0
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(rotation, nm(x), nm(y))))
        return variant

    def shapes_of(self, cell, layer):
        boxes = [shape.bbox() for shape in cell.shapes(self.layout.layer(*layer)).each() if shape.is_box() or shape.is_polygon()]
        # the thin PMOS PCell draws each contact strip twice
        return sorted({(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in boxes})

    def bbox(self):
        box = self.cell.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


class Unit:
    """One PCell instance: a device, part of one, or a dummy.

    strips names the net of each contact strip from left to right and gates the net of each finger.
    """

    def __init__(self, kind, finger, length, strips, gates, dummy=False):
        # a kind ending in _lv is a thin-oxide 1.2 V device
        self.thin = kind.endswith("_lv")
        self.kind, self.finger, self.length = kind.removesuffix("_lv"), finger, length
        self.strip_nets, self.gate_nets, self.dummy = strips, gates, dummy
        self.fingers = len(gates)
        self.strips, self.polys = [], []

    @classmethod
    def device(cls, kind, finger, length, fingers, drain, gate, source):
        return cls(kind, finger, length, [source if n % 2 == 0 else drain for n in range(fingers + 1)], [gate] * fingers)

    def width(self):
        return span(self.length, self.fingers)

    def place(self, canvas, x, edge, flip=False):
        """Places the PCell with its gate side on edge, below the fingers or, when flipped, above them."""
        variant = canvas.pcell(self.kind + ("" if self.thin else "HV"), x, edge, flip,
                               w=f"{self.finger * self.fingers:.4g}u", l=f"{self.length:.4g}u", ng=str(self.fingers))
        strips = canvas.shapes_of(variant, METAL1)
        if len(strips) != self.fingers + 1:
            raise RuntimeError(f"{variant.name}: {len(strips)} contact strips for {self.fingers} fingers")
        self.strips = [(x + (left + right) / 2, net) for (left, _, right, _), net in zip(strips, self.strip_nets)]
        self.polys = [(x + left, x + right) for left, _, right, _ in canvas.shapes_of(variant, POLY)]
        self.up = -1 if flip else 1
        self.edge = edge
        self.far = edge + self.up * max(box[3] for box in canvas.shapes_of(variant, ACTIV))


class Row:
    """Units side by side on one baseline, gates strapped below and sources and drains strapped above.

    Each net of the row has its own Metal2 track, from its first contact to the spine.
    """

    def __init__(self, units, rail):
        self.units, self.rail = units, rail
        gates = [net for unit in units for net in unit.gate_nets]
        self.gate_nets = ordered([net for net in gates if net != rail] + gates)
        self.strip_nets = ordered(net for unit in units for net in unit.strip_nets)
        self.tallest = max(unit.finger for unit in units)

    def below(self):
        return 1.05 + (len(self.gate_nets) - 1) * TRACK_PITCH + 0.2

    def above(self):
        return self.tallest + 0.55 + (len(self.strip_nets) - 1) * TRACK_PITCH + 0.2

    def width(self):
        return sum(unit.width() for unit in self.units) + UNIT_GAP * (len(self.units) - 1)

    def draw(self, canvas, x, y, spine):
        gate_track = {net: y - 1.05 - n * TRACK_PITCH for n, net in enumerate(self.gate_nets)}
        strip_track = {net: y + self.tallest + 0.55 + n * TRACK_PITCH for n, net in enumerate(self.strip_nets)}
        starts = {}

        start = x
        for unit in self.units:
            unit.place(canvas, x, y)
            x += unit.width() + UNIT_GAP
            gate = unit.gate_nets[0]
            middle = strap_gate(canvas, unit, unit.polys, gate_track[gate])
            starts.setdefault((gate, gate_track[gate]), middle)
            for position, net in unit.strips:
                top = strip_track[net]
                strap_strip(canvas, unit, position, top)
                starts.setdefault((net, top), position)

        if self.units[0].kind == "pmos":
            canvas.rect(PSD, start - 0.2, y - 0.75, x - UNIT_GAP + 0.2, y + self.tallest + 0.45)
        for (net, height), first in starts.items():
            spine.track(canvas, net, first - 0.3, height)
        self.box = (start, y - self.below(), x - UNIT_GAP, y + self.above())


def strap_gate(canvas, unit, polys, level, short=False):
    """A poly bar on the gate side of the given fingers, contacted along its length, with a Metal1 stub to its level.

    A short bar meets a long single finger at its middle only, which keeps the bar's capacitance off the gate net.
    """
    left, right = polys[0][0], polys[-1][1]
    if short and len(polys) == 1 and right - left > 1.0:
        left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
    # a thin device's 0.13 um gate is too short for a contact, so its bar reaches past the finger
    if right - left < 0.48:
        left, right = (left + right) / 2 - 0.24, (left + right) / 2 + 0.24
    side, edge = -unit.up, unit.edge
    canvas.rect(POLY, left, edge + side * 0.62, right, edge + side * 0.10)
    pitch = CONTACT + CONTACT_SPACE
    count = int((right - left - 0.14 + CONTACT_SPACE) // pitch)
    first = (left + right) / 2 - (count - 1) * pitch / 2
    for n in range(count):
        canvas.square(CONT, first + n * pitch, edge + side * 0.40, CONTACT)
    canvas.rect(METAL1, left, edge + side * 0.55, right, edge + side * 0.25)
    middle = (left + right) / 2
    if level is not None:
        canvas.rect(METAL1, middle - STRIP_WIDTH / 2, edge + side * 0.55, middle + STRIP_WIDTH / 2, level + side * 0.2)
        canvas.square(VIA1, middle, level, VIA)
    return middle


def strap_strip(canvas, unit, position, level):
    canvas.rect(METAL1, position - STRIP_WIDTH / 2, unit.far - unit.up * 0.05, position + STRIP_WIDTH / 2, level + unit.up * 0.2)
    canvas.square(VIA1, position, level, VIA)


def tie_dummy(canvas, unit, rails):
    """Gate, sources and drains of a dummy joined on its gate side, and lifted to the rail lines above it."""
    strap_gate(canvas, unit, unit.polys, None)
    side, edge = -unit.up, unit.edge
    first, last = unit.strips[0][0], unit.strips[-1][0]
    canvas.rect(METAL1, first - 0.08, edge + side * 0.55, last + 0.08, edge + side * 0.25)
    for position, _ in unit.strips:
        canvas.rect(METAL1, position - 0.08, edge, position + 0.08, edge + side * 0.3)
    for rail in rails:
        lift(canvas, rail, edge + side * 0.40)


def lift(canvas, x, y):
    """Metal1 to a Metal3 line at x, through a short Metal2 pad."""
    canvas.square(VIA1, x - 0.5, y, VIA)
    canvas.rect(METAL2, x - 0.65, y - 0.15, x + 0.15, y + 0.15)
    canvas.square(VIA2, x, y, VIA)


def ordered(nets):
    return list(dict.fromkeys(nets))


class Spine:
    """Vertical Metal3 lines that every row's tracks reach from the left.

    Each column holds one net, or several whose spans lie apart.
    """

    def __init__(self, columns, x):
        self.x = {net: x + n * SPINE_PITCH for n, nets in enumerate(columns) for net in nets}
        self.columns = columns
        self.reach = {}

    def track(self, canvas, net, start, height):
        line = self.x[net]
        canvas.rect(METAL2, start, height - TRACK_WIDTH / 2, line + 0.2, height + TRACK_WIDTH / 2)
        canvas.square(VIA2, line, height, VIA)
        low, high = self.reach.get(net, (height, height))
        self.reach[net] = (min(low, height), max(high, height))

    def draw(self, canvas, ports):
        # a port reached at one height alone grows upward to hold its label
        for net in ports:
            low, high = self.reach[net]
            self.reach[net] = (low, max(high, low + 1.05))
        for nets in self.columns:
            spans = sorted((self.reach[net][0] - 0.3, self.reach[net][1] + 0.3, net) for net in nets)
            for (_, top, net), (bottom, _, other) in zip(spans, spans[1:]):
                if bottom - top < 1.0:
                    raise RuntimeError(f"spine lines of {net} and {other} meet")
            for bottom, top, net in spans:
                line = self.x[net]
                if net in ports and top - bottom < 1.6:
                    raise RuntimeError(f"port {net} has no room for its label")
                canvas.rect(METAL3, line - SPINE_WIDTH / 2, bottom, line + SPINE_WIDTH / 2, top)
                if net in ports:
                    canvas.label(net, line, (bottom + top) / 2, SPINE_WIDTH, 1.0)


class Group:
    """Rows of one matched group, stacked, inside their own guard ring."""

    def __init__(self, rows, tap, rail, margin=RING_MARGIN):
        self.rows, self.tap, self.rail, self.margin = rows, tap, rail, margin
        self.thin = [row for row in rows if any(unit.thin for unit in row.units)]

    def thickness(self):
        return PTAP_WIDTH if self.tap == "ptap1" else NTAP_WIDTH

    def width(self):
        return max(row.width() for row in self.rows) + 0.6 + 2 * (self.margin + self.thickness())

    def draw(self, canvas, x, y, width, spine):
        ring = self.thickness()
        inner = x + ring + self.margin + 0.3
        level = y + ring + self.margin
        for row in self.rows:
            level += row.below()
            row.draw(canvas, inner, level, spine)
            level += row.above() + 0.8
        top = level - 0.8 + self.margin + ring
        self.box = (x, y, x + width, top)
        draw_ring(canvas, self.tap, self.box, ring)
        tie_ring(canvas, self.box, ring, self.rail, spine)


def draw_tap_row(canvas, tap, box):
    """A tap PCell across the ring, joined to the ring's sides by plain Activ and Metal1."""
    x1, y1, x2, y2 = box
    canvas.pcell(tap, x1 + RING_CORNER, y1, w=f"{x2 - x1 - 2 * RING_CORNER:.4g}u", l=f"{y2 - y1:.4g}u")
    for layer in (ACTIV, METAL1):
        canvas.rect(layer, x1, y1, x2, y2)
    if tap == "ptap1":
        canvas.rect(PSD, x1, y1 - 0.03, x2, y2 + 0.03)


def tie_ring(canvas, box, ring, rail, spine):
    """Two vias at the ring's lower right corner and a track from there to the rail's spine line."""
    corner_x, corner_y = box[2] - ring / 2, box[1] + ring / 2
    for offset in (-0.25, 0.25):
        canvas.square(VIA1, corner_x, corner_y + offset, VIA)
    spine.track(canvas, rail, corner_x - 0.2, corner_y)
    canvas.rect(METAL2, corner_x - 0.2, corner_y - 0.4, corner_x + 0.2, corner_y + 0.4)


def draw_ring(canvas, tap, box, ring):
    """Four tap PCells with plain corners; a full Activ and Metal1 ring joins them."""
    x1, y1, x2, y2 = box
    side = y2 - y1 - 2 * (ring + RING_CORNER)
    for bottom in (y1, y2 - ring):
        canvas.pcell(tap, x1, bottom, w=f"{x2 - x1:.4g}u", l=f"{ring:.4g}u")
    for left in (x1, x2 - ring):
        canvas.pcell(tap, left, y1 + ring + RING_CORNER, w=f"{ring:.4g}u", l=f"{side:.4g}u")
    for layer in (ACTIV, METAL1) + ((PSD,) if tap == "ptap1" else ()):
        grow = 0.03 if layer == PSD else 0.0
        canvas.rect(layer, x1 - grow, y1 - grow, x2 + grow, y1 + ring + grow)
        canvas.rect(layer, x1 - grow, y2 - ring - grow, x2 + grow, y2 + grow)
        canvas.rect(layer, x1 - grow, y1 - grow, x1 + ring + grow, y2 + grow)
        canvas.rect(layer, x2 - ring - grow, y1 - grow, x2 + grow, y2 + grow)


def units_of(pattern, devices, kind, rail, dummy_size):
    """Units for a row pattern: each name takes one unit of that device, None a dummy tied to the rail."""
    units = []
    for entry in pattern:
        if entry is None:
            finger, length = dummy_size
            thin = any(devices[name][0].endswith("_lv") for name in pattern if name is not None)
            units.append(Unit.device(kind + ("_lv" if thin else ""), finger, length, 1, rail, rail, rail))
            continue
        # the table's own kind, which may be the thin twin of the group's
        own, width, length, parts, fingers, drain, gate, source = devices[entry]
        units.append(Unit.device(own, width / parts / fingers, length, fingers, drain, gate, source))
    return units


def check_counts(devices, rows):
    placed = {}
    for row in rows:
        for entry in row:
            if entry is not None:
                placed[entry] = placed.get(entry, 0) + 1
    for name, (_, _, _, parts, *_) in devices.items():
        if placed.get(name, 0) != parts:
            raise RuntimeError(f"{name}: {placed.get(name, 0)} units placed, {parts} in the table")


def dummy_size(devices, row):
    """A dummy takes the finger and length of its neighbour, the first named unit nearest to it."""
    first = next(entry for entry in row if entry is not None)
    _, width, length, parts, fingers, *_ = devices[first]
    return width / parts / fingers, length


def groups_of(devices, groups, margin=RING_MARGIN):
    check_counts(devices, [row for group in groups for row in group[1]])
    built = []
    for kind, rows, *well in groups:
        nmos = kind.startswith("nmos")
        rail = well[0] if well else "VSS" if nmos else "VDD"
        made = [Row(units_of(row, devices, kind, rail, dummy_size(devices, row)), rail) for row in rows]
        built.append(Group(made, "ptap1" if nmos else "ntap1", rail, margin))
    return built


def build_block(name, parts, spine_nets, ports, same_width=True, gap=3.0):
    """Parts stacked bottom up in their rings, with the spine on their right."""
    canvas = Canvas(name)
    width = max(part.width() for part in parts)
    spine = Spine(spine_nets, width + 2.0)
    y = 0.0
    for part in parts:
        part.draw(canvas, 0.0, y, width if same_width else part.width(), spine)
        y = part.box[3] + gap
    spine.draw(canvas, ports)

    # one well for each supply that the PMOS groups sit on
    for rail in ordered(part.rail for part in parts if part.tap == "ntap1"):
        wells = [part.box for part in parts if part.tap == "ntap1" and part.rail == rail]
        canvas.rect(NWELL, min(box[0] for box in wells) - WELL_MARGIN, min(box[1] for box in wells) - WELL_MARGIN,
                    max(box[2] for box in wells) + WELL_MARGIN, max(box[3] for box in wells) + WELL_MARGIN)

    # thick oxide over the whole cell, or over every group but its thin rows where the cell has any
    thin = [row for part in parts for row in getattr(part, "thin", [])]
    if not thin:
        x1, y1, x2, y2 = canvas.bbox()
        canvas.rect(THICK_OXIDE, x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
        return canvas
    oxide = db.Region()
    for part in parts:
        if len(getattr(part, "thin", [])) < len(getattr(part, "rows", [None])):
            # halfway across the gap, so that the oxide of stacked groups merges (TGO.e)
            oxide.insert(box_of(part.box, max(0.5, gap / 2)))
    # the hole clears the thin devices and stays 0.27 um inside a ring's Activ (TGO.a)
    for row in thin:
        x1, y1, x2, y2 = row.box
        oxide -= db.Region(box_of((x1 + 0.3, y1 + 0.6, x2 - 0.3, y2 - 0.6), 0.6))
    canvas.cell.shapes(canvas.layout.layer(*THICK_OXIDE)).insert(oxide)
    return canvas


def box_of(box, grow):
    x1, y1, x2, y2 = box
    return db.Box(nm(x1 - grow), nm(y1 - grow), nm(x2 + grow), nm(y2 + grow))


def write(canvas, name):
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.gds"
    canvas.layout.write(str(path))
    picture(path, OUT / f"{name}.png")

    # our own measure of LU.b and the wide-metal spacing
    result = layout_rules.measure(path)
    print(layout_rules.report(result))
    return layout_rules.passed(result)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT_PYTHON.parent / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 600, 600)
