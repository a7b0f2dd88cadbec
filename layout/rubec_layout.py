"""Draws the conveyor (rubec_ccii) and the trim DAC (rubec_dac) from the kit's PCells."""

import atexit
import math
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

# a grid row that holds a tap across an array
TAP = "tap"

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

    def pcell(self, name, x, y, flip=False, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        variant = self.variants[key]
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(db.Trans.M0 if flip else db.Trans.R0, nm(x), nm(y))))
        return variant

    def shapes_of(self, cell, layer):
        boxes = [shape.bbox() for shape in cell.shapes(self.layout.layer(*layer)).each() if shape.is_box() or shape.is_polygon()]
        return sorted(((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in boxes))

    def bbox(self):
        box = self.cell.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


class Unit:
    """One PCell instance: a device, part of one, or a dummy.

    strips names the net of each contact strip from left to right and gates the net of each finger.
    """

    def __init__(self, kind, finger, length, strips, gates, dummy=False):
        self.kind, self.finger, self.length = kind, finger, length
        self.strip_nets, self.gate_nets, self.dummy = strips, gates, dummy
        self.fingers = len(gates)
        self.strips, self.polys = [], []

    @classmethod
    def device(cls, kind, finger, length, fingers, drain, gate, source):
        return cls(kind, finger, length, [source if n % 2 == 0 else drain for n in range(fingers + 1)], [gate] * fingers)

    def width(self):
        return 0.3 + self.fingers * (0.38 + self.length)

    def place(self, canvas, x, edge, flip=False):
        """Places the PCell with its gate side on edge, below the fingers or, when flipped, above them."""
        variant = canvas.pcell("nmosHV" if self.kind == "nmos" else "pmosHV", x, edge, flip,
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

    def __init__(self, rows, tap, rail):
        self.rows, self.tap, self.rail = rows, tap, rail

    def thickness(self):
        return PTAP_WIDTH if self.tap == "ptap1" else NTAP_WIDTH

    def width(self):
        return max(row.width() for row in self.rows) + 0.6 + 2 * (RING_MARGIN + self.thickness())

    def draw(self, canvas, x, y, width, spine):
        ring = self.thickness()
        inner = x + ring + RING_MARGIN + 0.3
        level = y + ring + RING_MARGIN
        for row in self.rows:
            level += row.below()
            row.draw(canvas, inner, level, spine)
            level += row.above() + 0.8
        top = level - 0.8 + RING_MARGIN + ring
        self.box = (x, y, x + width, top)
        draw_ring(canvas, self.tap, self.box, ring)
        tie_ring(canvas, self.box, ring, self.rail, spine)


class Array:
    """Cells on a grid, every other row flipped, so that two rows share each channel.

    Sources and drains of a row pair meet in one channel and gates of the next pair in another.
    Strip nets that start with a dot stay inside their cell. Nets in lines reach, by a short stub
    in their channel, a Metal3 line over every column, and the lines are strapped together below
    the array. This keeps the long horizontal tracks off OUT, which is the conveyor's X node. The
    gates in private take a stub level of their own row, because they differ from row to row.
    Dummies tie to Metal3 rail lines, never to a channel, so that a channel only carries nets of
    real devices. Tap rows across the array keep every device within the latch-up distance of a tie.
    Straps are stacked bottom up as listed in straps, and each entry that names the rail draws a
    shield track to the spine.
    """

    def __init__(self, grid, pitch, lines, private, rails, tap, rail, straps=None):
        self.grid, self.pitch, self.lines, self.private, self.rails = grid, pitch, lines, private, rails
        self.tap, self.rail = tap, rail
        self.order = straps or list(lines)

    def thickness(self):
        return PTAP_WIDTH if self.tap == "ptap1" else NTAP_WIDTH

    def straps(self):
        return len(self.order) * TRACK_PITCH + 1.0 if self.lines else 0.0

    def width(self):
        return self.columns() * self.pitch - UNIT_GAP + 0.6 + 2 * (RING_MARGIN + self.thickness())

    def columns(self):
        return len(next(row for row in self.grid if row != TAP))

    def needs(self, row):
        real = [unit for cell in row for _, unit in cell if not unit.dummy]
        gates = ordered(net for unit in real for net in unit.gate_nets if net not in self.private)
        stubs = max([sum(net in self.private for net in unit.gate_nets) for unit in real] + [0])
        strips = ordered(net for unit in real for net in unit.strip_nets if not net.startswith("."))
        local = any(net.startswith(".") for unit in real for net in unit.strip_nets)
        return gates, stubs, strips, local

    def flips(self):
        """Device rows alternate, starting upright; a tap row keeps the alternation going across it."""
        flips, count = [], 0
        for row in self.grid:
            flips.append(None if row == TAP else count % 2 == 1)
            count += row != TAP
        return flips

    def channels(self):
        """Levels of every channel from the bottom, with the kind of side below and above it."""
        flips = self.flips()
        needs = [None if row == TAP else self.needs(row) for row in self.grid]

        def side(number, facing_up):
            """The kind of a row's side, its own levels nearest first, and its shared nets."""
            if number < 0 or number >= len(self.grid):
                return "outer", [], []
            if needs[number] is None:
                return "tap", [], []
            gates, stubs, strips, local = needs[number]
            if facing_up != flips[number]:
                return "strip", [("local", number)] if local else [], strips
            return "gate", [("stub", number, k) for k in range(stubs)], gates

        found = []
        for above in range(len(self.grid) + 1):
            low, own_low, shared_low = side(above - 1, True)
            high, own_high, shared_high = side(above, False)
            if "outer" not in (low, high) and "tap" not in (low, high) and low != high:
                raise RuntimeError(f"rows {above - 1} and {above} face each other with {low} and {high}")
            found.append((own_low + ordered(shared_low + shared_high) + own_high[::-1], low, high))
        return found

    def draw(self, canvas, x, y, width, spine):
        ring = self.thickness()
        bottom = y + self.straps()
        left = x + ring + RING_MARGIN + 0.3
        clear = {"gate": 1.05, "strip": 0.55, "outer": 0.2, "tap": 0.6}
        empty = {("gate", "gate"): 1.5, ("strip", "strip"): 1.0}

        # rows and channel levels, bottom up
        flips = self.flips()
        cursor, edges, levels = bottom + ring + RING_MARGIN, [], []
        for number, (keys, low, high) in enumerate(self.channels()):
            height = clear[low] + clear[high] + TRACK_PITCH * (len(keys) - 1) if keys else empty.get((low, high), 0.6)
            levels.append({key: cursor + clear[low] + TRACK_PITCH * n for n, key in enumerate(keys)})
            cursor += height
            if number == len(self.grid):
                break
            if self.grid[number] == TAP:
                edges.append(cursor)
                cursor += ring
                continue
            finger = max(unit.finger for cell in self.grid[number] for _, unit in cell)
            edges.append(cursor + (finger if flips[number] else 0.0))
            cursor += finger
        top = cursor + RING_MARGIN + ring

        starts, local, stubs, implant = {}, {}, {}, [bottom + ring + RING_MARGIN]
        for number, row in enumerate(self.grid):
            if row == TAP:
                draw_tap_row(canvas, self.tap, (x + ring, edges[number], x + width - ring, edges[number] + ring))
                implant += [edges[number] - 0.3, edges[number] + ring + 0.3]
                continue
            flip = flips[number]
            gate_levels = levels[number + 1] if flip else levels[number]
            strip_levels = levels[number] if flip else levels[number + 1]
            for column, cell in enumerate(row):
                origin = left + column * self.pitch
                for offset, unit in cell:
                    unit.place(canvas, origin + offset, edges[number], flip)
                    if unit.dummy:
                        span = (origin + offset, origin + offset + unit.width())
                        tie_dummy(canvas, unit, [origin + rail for rail in self.rails if span[0] + 0.6 < origin + rail < span[1]])
                        continue
                    self.connect(canvas, unit, (number, column), origin, gate_levels, strip_levels, starts, local, stubs)
        implant.append(top - ring - RING_MARGIN)

        for (net, height), first in starts.items():
            spine.track(canvas, net, first - 0.3, height)
        for (height, positions) in local.values():
            canvas.rect(METAL2, min(positions) - 0.15, height - TRACK_WIDTH / 2, max(positions) + 0.15, height + TRACK_WIDTH / 2)
        for (height, line), positions in stubs.items():
            canvas.rect(METAL2, min(positions + [line]) - 0.15, height - TRACK_WIDTH / 2, max(positions + [line]) + 0.15,
                        height + TRACK_WIDTH / 2)
            canvas.square(VIA2, line, height, VIA)
        if self.tap == "ntap1":
            for low, high in zip(implant[::2], implant[1::2]):
                canvas.rect(PSD, left - 0.3, low, left + self.columns() * self.pitch - UNIT_GAP + 0.3, high)

        # column lines, their straps and the rails
        heights = [(net, y + 0.5 + n * TRACK_PITCH) for n, net in enumerate(self.order)]
        strap = {net: height for net, height in heights if net != self.rail}
        columns = range(self.columns())
        for net, height in heights:
            if net == self.rail:
                spine.track(canvas, net, left + min(self.lines.values()) - 0.5, height)
        for net, offset in self.lines.items():
            xs = [left + column * self.pitch + offset for column in columns]
            for line in xs:
                canvas.rect(METAL3, line - SPINE_WIDTH / 2, strap[net] - 0.6, line + SPINE_WIDTH / 2, top - ring - RING_MARGIN)
                canvas.square(VIA2, line, strap[net], VIA)
            if net in spine.x:
                spine.track(canvas, net, xs[0] - 0.2, strap[net])
            else:
                canvas.rect(METAL2, xs[0] - 0.2, strap[net] - TRACK_WIDTH / 2, xs[-1] + 0.2, strap[net] + TRACK_WIDTH / 2)
                canvas.label(net, xs[0], strap[net], SPINE_WIDTH, 1.0)
        for offset in self.rails:
            for column in columns:
                line = left + column * self.pitch + offset
                canvas.rect(METAL3, line - SPINE_WIDTH / 2, bottom, line + SPINE_WIDTH / 2, top)
                for height in (bottom + ring / 2, top - ring / 2):
                    lift(canvas, line, height)

        self.box = (x, bottom, x + width, top)
        draw_ring(canvas, self.tap, self.box, ring)
        tie_ring(canvas, self.box, ring, self.rail, spine)
        self.box = (x, y, x + width, top)

    def connect(self, canvas, unit, place, origin, gate_levels, strip_levels, starts, local, stubs):
        """Gates and strips of one real unit to their levels, and from there to a track, a line or a local segment."""
        number, stub = place[0], 0
        for finger, net in enumerate(unit.gate_nets):
            if net in self.private:
                level = gate_levels[("stub", number, stub)]
                stub += 1
                middle = strap_gate(canvas, unit, unit.polys[finger:finger + 1], level)
                stubs.setdefault((level, origin + self.lines[net]), []).append(middle)
        shared = [finger for finger, net in enumerate(unit.gate_nets) if net not in self.private]
        if shared:
            net = unit.gate_nets[shared[0]]
            level = gate_levels[net]
            middle = strap_gate(canvas, unit, [unit.polys[finger] for finger in shared], level, short=True)
            self.reach(net, level, middle, origin, starts, stubs)
        for position, net in unit.strips:
            if net.startswith("."):
                level = strip_levels[("local", number)]
                local.setdefault((place, net), (level, []))[1].append(position)
            else:
                level = strip_levels[net]
                self.reach(net, level, position, origin, starts, stubs)
            strap_strip(canvas, unit, position, level)

    def reach(self, net, level, position, origin, starts, stubs):
        if net in self.lines:
            stubs.setdefault((level, origin + self.lines[net]), []).append(position)
        else:
            starts.setdefault((net, level), position)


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
            units.append(Unit.device(kind, finger, length, 1, rail, rail, rail))
            continue
        _, width, length, parts, fingers, drain, gate, source = devices[entry]
        units.append(Unit.device(kind, width / parts / fingers, length, fingers, drain, gate, source))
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


# Conveyor devices: kind, total W and L (um) as in spice/rubec_ccii.sp, units, fingers a unit, drain, gate, source
CCII_DEVICES = {
    "MPB0": ("pmos", 10, 4, 1, 1, "IB", "IB", "VDD"),
    "MPB1": ("pmos", 10, 4, 1, 1, "A", "IB", "VDD"),
    "MPB2": ("pmos", 10, 4, 1, 1, "nb", "IB", "VDD"),
    "MPB3": ("pmos", 2.5, 4, 1, 1, "vbn", "IB", "VDD"),
    "MPB4": ("pmos", 1, 4, 1, 1, "vbp", "vbp", "VDD"),
    "MNB0": ("nmos", 20, 2, 2, 1, "nb", "nb", "VSS"),
    "MNB1": ("nmos", 20, 2, 2, 1, "B", "nb", "VSS"),
    "MNB3": ("nmos", 5, 2, 1, 1, "vbp", "nb", "VSS"),
    "MNB2": ("nmos", 0.6, 7, 1, 1, "vbn", "vbn", "VSS"),
    "MN1A": ("nmos", 12, 0.6, 1, 2, "A", "A", "Y"),
    "MN1B": ("nmos", 12, 0.6, 1, 2, "A", "A", "Y"),
    "MP2A": ("pmos", 30, 0.5, 1, 4, "B", "B", "Y"),
    "MP2B": ("pmos", 30, 0.5, 1, 4, "B", "B", "Y"),
    "MN5": ("nmos", 12, 0.6, 1, 2, "VDD", "A", "D"),
    "MP6": ("pmos", 30, 0.5, 1, 4, "VSS", "B", "D"),
    "MN3A": ("nmos", 12, 0.6, 1, 2, "pg", "A", "X"),
    "MN3B": ("nmos", 12, 0.6, 1, 2, "pg", "A", "X"),
    "MN3C": ("nmos", 12, 0.6, 1, 2, "pg", "A", "X"),
    "MP4A": ("pmos", 30, 0.5, 1, 4, "ng", "B", "X"),
    "MP4B": ("pmos", 30, 0.5, 1, 4, "ng", "B", "X"),
    "MP4C": ("pmos", 30, 0.5, 1, 4, "ng", "B", "X"),
    "MPM1": ("pmos", 27, 1.5, 2, 2, "pm1", "pg", "VDD"),
    "MPM2": ("pmos", 27, 1.5, 2, 2, "pm2", "pg", "VDD"),
    "MPC1": ("pmos", 36, 0.5, 2, 2, "pg", "vbp", "pm1"),
    "MPC2": ("pmos", 36, 0.5, 2, 2, "Z", "vbp", "pm2"),
    "MNM1": ("nmos", 15, 2.6, 2, 2, "nm1", "ng", "VSS"),
    "MNM2": ("nmos", 15, 2.6, 2, 2, "nm2", "ng", "VSS"),
    "MNC1": ("nmos", 20, 1, 2, 2, "ng", "vbn", "nm1"),
    "MNC2": ("nmos", 20, 1, 2, 2, "Z", "vbn", "nm2"),
}

# Conveyor rows, bottom to top, inside each group's ring; None is a dummy
CCII_GROUPS = [
    ("nmos", [[None, "MNB1", "MNB0", "MNB3", "MNB0", "MNB1", None, "MNB2"]]),
    ("nmos", [[None, "MN3A", "MN1A", "MN3B", "MN1B", "MN3C", "MN5", None]]),
    ("nmos", [[None, "MNM1", "MNM2", "MNM2", "MNM1", None],
              [None, "MNC1", "MNC2", "MNC2", "MNC1", None]]),
    ("pmos", [[None, "MPM1", "MPM2", "MPM2", "MPM1", None],
              [None, "MPC1", "MPC2", "MPC2", "MPC1", None]]),
    ("pmos", [[None, "MP4A", "MP2A", "MP4B", "MP2B", "MP4C", "MP6", None]]),
    ("pmos", [[None, "MPB3", None, "MPB4"],
              [None, "MPB1", "MPB0", "MPB2", None]]),
]

# Spine columns, nearest the rows first; Z and X sit either side of the supplies, which get a column each
# because the dump followers take VDD and VSS from the middle rows
CCII_SPINE = [["nm1", "pm1"], ["nm2", "pm2"], ["Z", "IB"], ["VSS"], ["VDD"], ["X"], ["Y"], ["D"], ["pg"], ["ng"], ["A"], ["B"],
              ["nb"], ["vbn"], ["vbp"]]
CCII_PORTS = ["VDD", "VSS", "Y", "X", "Z", "D", "IB"]


# DAC devices drawn as rows: kind, total W and L (um) as in spice/rubec_dac.sp, units, fingers a unit, drain, gate, source
DAC_DEVICES = {
    "XMB1": ("pmos", 10, 4, 1, 1, "IB", "IB", "VDD"),
    "XMB2": ("pmos", 0.69, 4, 1, 1, "NB", "IB", "VDD"),
    "XMD2": ("nmos", 2, 2, 1, 1, "DUMP", "DUMP", "MID"),
    "XMD3": ("nmos", 2, 2, 1, 1, "MID", "MID", "VSS"),
}

# DAC array units: kind, finger W and L (um). XMB5 and XMD1 are source units as fingers,
# XMB3 and XMB4 sink units as fingers, and XM2 with XM3 one two-finger switch around its node S.
DAC_UNITS = {
    "source": ("pmos", 0.5, 30),
    "switch": ("pmos", 0.5, 0.5),
    "sink": ("nmos", 0.5, 40),
}

DAC_GROUPS = [
    ("nmos", [[None, "XMD2", "XMD3", None]]),
    ("pmos", [[None, "XMB1", "XMB2", None]]),
]

DAC_BITS = 6
DAC_COLUMNS = 4
# PG runs between the supplies and the bias nets, away from NB and from the moving DUMP
DAC_SPINE = [["OUT"], ["DUMP"], ["VSS", "VDD"], ["PG"], ["MID", "IB"], ["NB"]]
DAC_PORTS = ["VDD", "VSS", "OUT", "IB"]


def trailing_zeros(number):
    return (number & -number).bit_length() - 1


def symmetric_pairs(rows, columns, pitch_x, pitch_y):
    """Cells paired through the array's centre, nearest pair first."""
    pairs = {}
    for row in range(rows):
        for column in range(columns):
            twin = (rows - 1 - row, columns - 1 - column)
            pairs.setdefault(min((row, column), twin), max((row, column), twin))
    distance = lambda cell: math.hypot((cell[1] - (columns - 1) / 2) * pitch_x, (cell[0] - (rows - 1) / 2) * pitch_y)
    return sorted(pairs.items(), key=lambda pair: (distance(pair[0]), pair))


def source_codes(rows, columns, pitch_x, pitch_y):
    """Bit of every source cell, None for the one spare.

    Pairs through the centre share a bit, so every group has its centroid there. Taken from the centre
    out, pair n goes to bit 5 less the trailing zeros of n, which spreads each group over all radii.
    The centre pair holds the single LSB unit and the spare.
    """
    bits = {}
    for number, (cell, twin) in enumerate(symmetric_pairs(rows, columns, pitch_x, pitch_y)):
        if number == 0:
            bits[cell], bits[twin] = 0, None
        else:
            bits[cell] = bits[twin] = DAC_BITS - 1 - trailing_zeros(number)
    return bits


def sink_drains(pairs_rows, columns):
    """Drain of every sink cell: 32 into OUT, 16 into NB and 16 into PG.

    Rows come in pairs that share one channel, so both cells of a column in a pair take one drain.
    Such vertical pairs, and the two single rows at the ends, are paired through the centre and dealt
    out from the centre in a fixed pattern that spreads each kind over the array.
    """
    rows = 2 * pairs_rows + 2
    dominoes = symmetric_pairs(pairs_rows, columns, 1.0, 2.0)
    singles = symmetric_pairs(2, columns, 1.0, 2.0 * pairs_rows)
    pattern = ["OUT", "NB", "OUT", "PG", "OUT", "NB", "OUT", "PG", "OUT", "NB", "OUT", "PG", "OUT", "OUT"]
    drains = {}
    for ((row, column), (twin_row, twin_column)), drain in zip(dominoes, pattern):
        for cell_row, cell_column in ((row, column), (twin_row, twin_column)):
            drains[(1 + 2 * cell_row, cell_column)] = drains[(2 + 2 * cell_row, cell_column)] = drain
    for ((row, column), (twin_row, twin_column)), drain in zip(singles, ["NB", "PG", "NB", "PG"]):
        for cell_row, cell_column in ((row, column), (twin_row, twin_column)):
            drains[(0 if cell_row == 0 else rows - 1, cell_column)] = drain
    counts = {net: list(drains.values()).count(net) for net in ("OUT", "NB", "PG")}
    if counts != {"OUT": 32, "NB": 16, "PG": 16}:
        raise RuntimeError(f"sink drains {counts}")
    return drains


def array_unit(name, strips, gates, dummy=False):
    kind, finger, length = DAC_UNITS[name]
    return Unit(kind, finger, length, strips, gates, dummy)


def source_cell(kind, bit=None):
    """One source unit and its switch pair; kind is unit, reference (XMB5), dump (XMD1) or dummy."""
    switch_x = array_unit("source", ["VDD"] * 2, ["PG"]).width() + UNIT_GAP
    if kind == "unit":
        return [(0.0, array_unit("source", ["VDD", ".S"], ["PG"])),
                (switch_x, array_unit("switch", ["DUMP", ".S", "OUT"], [f"D{bit}", f"D{bit}B"]))]
    switch = (switch_x, array_unit("switch", ["VDD"] * 3, ["VDD"] * 2, dummy=True))
    if kind == "dummy":
        return [(0.0, array_unit("source", ["VDD"] * 2, ["VDD"], dummy=True)), switch]
    return [(0.0, array_unit("source", ["VDD", "PG" if kind == "reference" else "DUMP"], ["PG"])), switch]


def source_array():
    """The 63 switched units in 16 rows of four, two rows of XMB5 above and below them, XMD1 at the bottom,
    a ring of dummy cells and three tap rows, placed symmetrically about the centre."""
    probe = source_cell("unit", 0)
    pitch = probe[1][0] + probe[1][1].width() + UNIT_GAP
    rows = 16
    bits = source_codes(rows, DAC_COLUMNS, pitch, 4.5)
    middle = [[source_cell("unit", bits[(row, column)]) if bits[(row, column)] is not None else source_cell("dummy")
               for column in range(DAC_COLUMNS)] for row in range(rows)]
    plain = lambda kind: [source_cell(kind) for _ in range(DAC_COLUMNS)]
    inner = [plain("dump"), plain("reference"), plain("reference")] + middle + [plain("reference"), plain("reference")]
    grid = [[source_cell("dummy") for _ in range(DAC_COLUMNS + 2)]]
    grid += [[source_cell("dummy")] + row + [source_cell("dummy")] for row in inner]
    grid += [[source_cell("dummy") for _ in range(DAC_COLUMNS + 2)]]
    for row in (18, 12, 6):
        grid.insert(row, TAP)

    # switch gates climb to lines over the right end of each source unit, OUT and DUMP to lines beside the switch
    switch_x = probe[1][0]
    source_width = switch_x - UNIT_GAP
    lines = {}
    # Every stub runs beside its unit's long PG gate on the way to its line, so the groups with
    # the most units take the lines nearest the switch.
    for bit in reversed(range(DAC_BITS)):
        for net in (f"D{bit}", f"D{bit}B"):
            lines[net] = source_width - 1.5 - SPINE_PITCH * len(lines)
    private = set(lines)
    # DUMP takes the side of the switch that faces the code lines, so that no code stub crosses OUT.
    lines = {"OUT": switch_x + probe[1][1].width() + 0.35, "DUMP": switch_x - 0.35, "PG": source_width / 2 + 0.5, **lines}

    # PG is a high-impedance node shared by every unit gate, and a code edge coupled into it
    # lingers for microseconds. VDD rails flank the code lines and VDD tracks flank the PG strap.
    straps = ["OUT", "DUMP", "VDD", "PG", "VDD"] + [net for net in lines if net in private]
    codes = [lines[net] for net in private]
    shields = [min(codes) - 0.67, max(codes) + 0.67]
    return Array(grid, pitch, lines, private, [2.0, *shields, switch_x + 1.0], "ntap1", "VDD", straps)


def sink_array():
    """The 32 sinks with XMB3 and XMB4 as sixteen units each, in 16 rows of four, a ring of dummies and two tap rows."""
    unit = array_unit("sink", ["VSS", "VSS"], ["NB"])
    pitch = unit.width() + UNIT_GAP
    drains = sink_drains(7, DAC_COLUMNS)
    dummy = lambda: [(0.0, array_unit("sink", ["VSS", "VSS"], ["VSS"], dummy=True))]
    grid = [[dummy() for _ in range(DAC_COLUMNS + 2)]]
    for row in range(16):
        grid.append([dummy()] + [[(0.0, array_unit("sink", ["VSS", drains[(row, column)]], ["NB"]))]
                                 for column in range(DAC_COLUMNS)] + [dummy()])
    grid.append([dummy() for _ in range(DAC_COLUMNS + 2)])
    for row in (10, 8):
        grid.insert(row, TAP)
    width = unit.width()
    # a VSS rail and VSS tracks keep the two mirror gates NB and PG apart, and NB off OUT
    lines = {"OUT": width - 0.5, "NB": width / 2 + 0.5, "PG": width / 2 + 2.1}
    straps = ["OUT", "VSS", "NB", "VSS", "PG"]
    return Array(grid, pitch, lines, set(), [2.0, width / 2 + 1.3], "ptap1", "VSS", straps)


def dummy_size(devices, row):
    """A dummy takes the finger and length of its neighbour, the first named unit nearest to it."""
    first = next(entry for entry in row if entry is not None)
    _, width, length, parts, fingers, *_ = devices[first]
    return width / parts / fingers, length


def groups_of(devices, groups):
    check_counts(devices, [row for _, rows in groups for row in rows])
    built = []
    for kind, rows in groups:
        rail = "VSS" if kind == "nmos" else "VDD"
        made = [Row(units_of(row, devices, kind, rail, dummy_size(devices, row)), rail) for row in rows]
        built.append(Group(made, "ptap1" if kind == "nmos" else "ntap1", rail))
    return built


def build_block(name, parts, spine_nets, ports, same_width=True):
    """Parts stacked bottom up in their rings, with the spine on their right."""
    canvas = Canvas(name)
    width = max(part.width() for part in parts)
    spine = Spine(spine_nets, width + 2.0)
    y = 0.0
    for part in parts:
        part.draw(canvas, 0.0, y, width if same_width else part.width(), spine)
        y = part.box[3] + 3.0
    spine.draw(canvas, ports)

    wells = [part.box for part in parts if part.tap == "ntap1"]
    if wells:
        canvas.rect(NWELL, min(box[0] for box in wells) - WELL_MARGIN, min(box[1] for box in wells) - WELL_MARGIN,
                    max(box[2] for box in wells) + WELL_MARGIN, max(box[3] for box in wells) + WELL_MARGIN)
    x1, y1, x2, y2 = canvas.bbox()
    canvas.rect(THICK_OXIDE, x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
    return canvas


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


def main():
    clean = write(build_block("rubec_ccii", groups_of(CCII_DEVICES, CCII_GROUPS), CCII_SPINE, CCII_PORTS), "rubec_ccii")
    nmos_bias, pmos_bias = groups_of(DAC_DEVICES, DAC_GROUPS)
    parts = [nmos_bias, sink_array(), source_array(), pmos_bias]
    clean &= write(build_block("rubec_dac", parts, DAC_SPINE, DAC_PORTS, same_width=False), "rubec_dac")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
