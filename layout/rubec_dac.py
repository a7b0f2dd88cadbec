"""Draws the trim DAC (rubec_dac) from the kit's PCells: its bias rows and its source and sink arrays."""

import math
import sys

from rubec_draw import (METAL2, METAL3, NTAP_WIDTH, PSD, PTAP_WIDTH, RING_MARGIN, SPINE_PITCH, SPINE_WIDTH, TRACK_PITCH,
                        TRACK_WIDTH, UNIT_GAP, VIA, VIA2, Unit, build_block, draw_ring, draw_tap_row, groups_of, lift,
                        ordered, strap_gate, strap_strip, tie_dummy, tie_ring, write)

# a grid row that holds a tap across an array
TAP = "tap"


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



def main():
    nmos_bias, pmos_bias = groups_of(DAC_DEVICES, DAC_GROUPS)
    parts = [nmos_bias, sink_array(), source_array(), pmos_bias]
    return 0 if write(build_block("rubec_dac", parts, DAC_SPINE, DAC_PORTS, same_width=False), "rubec_dac") else 1


if __name__ == "__main__":
    sys.exit(main())
