"""Draws the trim DAC (rubec_dac) from the kit's PCells: its source array with the switches and the PMOS bias, and its NMOS row."""

import importlib.util
import math
import sys

from rubec_draw import (METAL2, METAL3, NTAP_WIDTH, PSD, PTAP_WIDTH, RING_MARGIN, ROOT, SPINE_PITCH, SPINE_WIDTH,
                        TRACK_PITCH, TRACK_WIDTH, UNIT_GAP, VIA, VIA2, Group, Row, Unit, build_block, draw_ring,
                        draw_tap_row, lift, ordered, strap_gate, strap_strip, tie_dummy, tie_ring, write)

# a grid row that holds a tap across an array
TAP = "tap"


class Column:
    """One column of an array: its width with the gap after it, the Metal3 lines over it and its rails."""

    def __init__(self, width, lines=None, rails=()):
        self.width, self.lines, self.rails = width, dict(lines or {}), list(rails)


class Array:
    """Cells on a grid of columns, every other row flipped, so that two rows share each channel.

    Sources and drains of a row pair meet in one channel and gates of the next pair in another.
    Nets that a column names among its lines reach, by a short stub in their channel, a Metal3 line
    over that column, and the lines of a net are strapped together below the array. Nets in private
    take a stub level of their own row, because they differ from cell to cell; the rest share one
    level a channel. Nets in short have a line in one column only, which runs from the array's lower
    edge, where its pin is, up to its stubs and no further. In a channel the own stubs lie nearest
    their rows and the quiet bias nets farthest from them. Dummies tie to Metal3 rails, never to a
    channel, so that a channel only carries nets of real devices. Tap rows across the array keep every
    device within the latch-up distance of a tie. Straps are stacked bottom up as listed in straps,
    and each entry that names the rail draws a shield track to the spine.
    """

    def __init__(self, grid, columns, private, tap, rail, straps, short=(), ports=(), quiet=()):
        self.grid, self.columns, self.private, self.tap, self.rail = grid, columns, private, tap, rail
        self.order, self.short, self.ports, self.quiet = straps, set(short), set(ports), set(quiet)

    def thickness(self):
        return PTAP_WIDTH if self.tap == "ptap1" else NTAP_WIDTH

    def straps(self):
        return len(self.order) * TRACK_PITCH + 1.0

    def inner(self):
        return sum(column.width for column in self.columns) - UNIT_GAP

    def width(self):
        return self.inner() + 0.6 + 2 * (RING_MARGIN + self.thickness())

    def needs(self, row):
        real = [unit for cell in row for _, unit in cell if not unit.dummy]
        private = lambda nets: max([sum(net in self.private for net in nets)] + [0])
        gates = ordered(net for unit in real for net in unit.gate_nets if net not in self.private)
        strips = ordered(net for unit in real for net in unit.strip_nets if net not in self.private)
        stubs = max([private(unit.gate_nets) for unit in real] + [0])
        own = max([private(unit.strip_nets) for unit in real] + [0])
        return gates, stubs, strips, own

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
            gates, stubs, strips, own = needs[number]
            if facing_up != flips[number]:
                return "strip", [("drain", number, k) for k in range(own)], strips
            return "gate", [("stub", number, k) for k in range(stubs)], gates

        found = []
        for above in range(len(self.grid) + 1):
            low, own_low, shared_low = side(above - 1, True)
            high, own_high, shared_high = side(above, False)
            if "outer" not in (low, high) and "tap" not in (low, high) and low != high:
                raise RuntimeError(f"rows {above - 1} and {above} face each other with {low} and {high}")
            # A net of one side only lies on that side, so that two strips at the same place never
            # pass each other on the way to their levels. The rail and quiet nets lie towards the middle.
            low_only = sorted([net for net in shared_low if net not in shared_high], key=self.rank, reverse=True)
            both = sorted([net for net in shared_low if net in shared_high], key=self.rank)
            high_only = sorted([net for net in shared_high if net not in shared_low], key=self.rank)
            found.append((own_low + low_only + both + high_only + own_high[::-1], low, high))
        return found

    def rank(self, net):
        """Quiet bias nets rank first, then the rail, then the nets that move with the code."""
        return 0 if net in self.quiet else 1 if net == self.rail else 2

    def draw(self, canvas, x, y, width, spine):
        ring = self.thickness()
        bottom = y + self.straps()
        left = x + ring + RING_MARGIN + 0.3
        origins = [left + sum(column.width for column in self.columns[:number]) for number in range(len(self.columns))]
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

        starts, stubs, implant = {}, {}, [bottom + ring + RING_MARGIN]
        for number, row in enumerate(self.grid):
            if row == TAP:
                draw_tap_row(canvas, self.tap, (x + ring, edges[number], x + width - ring, edges[number] + ring))
                implant += [edges[number] - 0.3, edges[number] + ring + 0.3]
                continue
            flip = flips[number]
            gate_levels = levels[number + 1] if flip else levels[number]
            strip_levels = levels[number] if flip else levels[number + 1]
            for column, cell in enumerate(row):
                origin = origins[column]
                for offset, unit in cell:
                    unit.place(canvas, origin + offset, edges[number], flip)
                    if unit.dummy:
                        span = (origin + offset, origin + offset + unit.width())
                        rails = [origin + rail for rail in self.columns[column].rails]
                        tie_dummy(canvas, unit, [rail for rail in rails if span[0] + 0.6 < rail < span[1]])
                        continue
                    lines = {net: origin + offset for net, offset in self.columns[column].lines.items()}
                    self.connect(canvas, unit, number, lines, gate_levels, strip_levels, starts, stubs)
        implant.append(top - ring - RING_MARGIN)

        for (net, height), first in starts.items():
            spine.track(canvas, net, first - 0.3, height)
        for (height, line), positions in stubs.items():
            canvas.rect(METAL2, min(positions + [line]) - 0.15, height - TRACK_WIDTH / 2, max(positions + [line]) + 0.15,
                        height + TRACK_WIDTH / 2)
            canvas.square(VIA2, line, height, VIA)
        right = origins[-1] + self.columns[-1].width - UNIT_GAP
        if self.tap == "ntap1":
            for low, high in zip(implant[::2], implant[1::2]):
                canvas.rect(PSD, left - 0.3, low, right + 0.3, high)

        # column lines, their straps and the rails
        heights = [(net, y + 0.5 + n * TRACK_PITCH) for n, net in enumerate(self.order)]
        strap = {net: height for net, height in heights if net != self.rail}
        lines = {}
        for origin, column in zip(origins, self.columns):
            for net, offset in column.lines.items():
                lines.setdefault(net, []).append(origin + offset)
        for net, height in heights:
            if net == self.rail:
                spine.track(canvas, net, min(min(xs) for xs in lines.values()) - 0.5, height)
        for net, xs in lines.items():
            if net in self.short:
                reach = [height for height, line in stubs if line in xs]
                if len(xs) != 1 or not reach:
                    raise RuntimeError(f"short line {net} needs one column and a stub")
                canvas.rect(METAL3, xs[0] - SPINE_WIDTH / 2, y, xs[0] + SPINE_WIDTH / 2, max(reach) + 0.3)
                canvas.label(net, xs[0], y + 0.5, SPINE_WIDTH, 1.0)
                continue
            for line in xs:
                canvas.rect(METAL3, line - SPINE_WIDTH / 2, strap[net] - 0.6, line + SPINE_WIDTH / 2, top - ring - RING_MARGIN)
                canvas.square(VIA2, line, strap[net], VIA)
            if net in spine.x:
                spine.track(canvas, net, xs[0] - 0.2, strap[net])
                continue
            canvas.rect(METAL2, xs[0] - 0.2, strap[net] - TRACK_WIDTH / 2, xs[-1] + 0.2, strap[net] + TRACK_WIDTH / 2)
            if net in self.ports:
                canvas.label(net, xs[0], strap[net], SPINE_WIDTH, 1.0)
        for origin, column in zip(origins, self.columns):
            for offset in column.rails:
                line = origin + offset
                canvas.rect(METAL3, line - SPINE_WIDTH / 2, bottom, line + SPINE_WIDTH / 2, top)
                for height in (bottom + ring / 2, top - ring / 2):
                    lift(canvas, line, height)

        self.box = (x, bottom, x + width, top)
        draw_ring(canvas, self.tap, self.box, ring)
        tie_ring(canvas, self.box, ring, self.rail, spine)
        self.box = (x, y, x + width, top)

    def connect(self, canvas, unit, number, lines, gate_levels, strip_levels, starts, stubs):
        """Gates and strips of one real unit to their levels, and from there to a track or a line."""
        stub = 0
        for finger, net in enumerate(unit.gate_nets):
            if net in self.private:
                level = gate_levels[("stub", number, stub)]
                stub += 1
                middle = strap_gate(canvas, unit, unit.polys[finger:finger + 1], level)
                stubs.setdefault((level, lines[net]), []).append(middle)
        shared = [finger for finger, net in enumerate(unit.gate_nets) if net not in self.private]
        if shared:
            net = unit.gate_nets[shared[0]]
            level = gate_levels[net]
            middle = strap_gate(canvas, unit, [unit.polys[finger] for finger in shared], level, short=True)
            self.reach(net, level, middle, lines, starts, stubs)
        drain = 0
        for position, net in unit.strips:
            if net in self.private:
                level = strip_levels[("drain", number, drain)]
                drain += 1
                stubs.setdefault((level, lines[net]), []).append(position)
            else:
                level = strip_levels[net]
                self.reach(net, level, position, lines, starts, stubs)
            strap_strip(canvas, unit, position, level)

    def reach(self, net, level, position, lines, starts, stubs):
        """A shared net to its line in the column, or to its track, which starts at its leftmost contact."""
        if net in lines:
            stubs.setdefault((level, lines[net]), []).append(position)
        else:
            starts[(net, level)] = min(position, starts.get((net, level), position))


# The netlist's generator holds the sizes of the source, switch, reference and sink units, and the
# drawing takes them from it: LVS compares sizes only to 1 %, which would pass the output sinks drawn
# at a sink unit's length.
_SIZES = importlib.util.spec_from_file_location("rubec_dac_sizes", ROOT / "spice" / "rubec_dac.py")
SIZES = importlib.util.module_from_spec(_SIZES)
_SIZES.loader.exec_module(SIZES)

# Array units: kind, finger W and L (um) as in spice/rubec_dac.sp. A source unit is one 25 nA
# current source, XMB5 and XMD1 are source units as fingers, and XMB3, XMB4 and the sinks are sink
# units, the sinks on OUT 0.5 % longer. XMB1 is two input units, XMB2 one reference unit, and XMD2 and
# XMD3 are a diode unit each.
# The short end dummies close the source rows.
DAC_UNITS = {
    "source": ("pmos", SIZES.UNIT_W, SIZES.UNIT_L),
    "end": ("pmos", 0.5, 1),
    "switch": ("pmos", SIZES.SWITCH_W, SIZES.SWITCH_L),
    "input": ("pmos", 2.5, 4),
    "reference": ("pmos", SIZES.REFERENCE_W, SIZES.REFERENCE_L),
    "sink": ("nmos", SIZES.SINK_W, SIZES.SINK_L),
    "sink_out": ("nmos", SIZES.SINK_W, SIZES.SINK_OUT_L),
    "diode": ("nmos", 1, 2),
}

DAC_BITS = 6
# one column for each group's switch pair
DAC_COLUMNS = DAC_BITS
DAC_ROWS = 14
# PG runs between the supplies and the bias nets, away from NB and from the moving DUMP
DAC_SPINE = [["OUT"], ["DUMP"], ["VSS", "VDD"], ["PG"], ["MID", "IB"], ["NB"]]
DAC_PORTS = ["VDD", "VSS", "OUT", "IB"]
CODES = [f"D{bit}{side}" for bit in range(DAC_BITS) for side in ("", "B")]


def unit(name, strips, gates, dummy=False):
    kind, finger, length = DAC_UNITS[name]
    return Unit(kind, finger, length, strips, gates, dummy)


def pitch(name):
    return unit(name, ["VDD"] * 2, ["VDD"]).width() + UNIT_GAP


def trailing_zeros(number):
    return (number & -number).bit_length() - 1


def symmetric_pairs(cells, rows, columns, pitch_x, pitch_y):
    """The given cells paired through the array's centre, nearest pair first."""
    pairs = {}
    for row, column in cells:
        twin = (rows - 1 - row, columns - 1 - column)
        if twin not in cells:
            raise RuntimeError(f"cell {(row, column)} has no twin")
        pairs.setdefault(min((row, column), twin), max((row, column), twin))
    distance = lambda cell: math.hypot((cell[1] - (columns - 1) / 2) * pitch_x, (cell[0] - (rows - 1) / 2) * pitch_y)
    return sorted(pairs.items(), key=lambda pair: (distance(pair[0]), pair))


def source_plan(rows, columns, pitch_x, pitch_y):
    """What every cell of the source block holds: a bit, "reference" (XMB5), "dump" (XMD1) or None, the spare.

    The two outer rows and the ends of the next two hold XMB5 and XMD1, which only set the gain and
    the dump current, so that every switched unit has real devices beside it. XMD1 takes the right
    ends, nearest the spine, which keeps the DUMP tracks short. The units fill the rest, which is
    symmetric about the centre. Pairs through the centre share a bit, so every group has its
    centroid there. Taken from the centre out, pair n goes to bit 5 less the trailing zeros of n,
    which spreads each group over all radii. The centre pair holds the single LSB unit and the spare.
    """
    plan = {(row, column): "reference" for row in (0, rows - 1) for column in range(columns)}
    for row in (1, rows - 2):
        plan[(row, 0)] = plan[(row, 1)] = "reference"
        plan[(row, columns - 2)] = plan[(row, columns - 1)] = "dump"
    cells = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in plan]
    for number, (cell, twin) in enumerate(symmetric_pairs(cells, rows, columns, pitch_x, pitch_y)):
        if number == 0:
            plan[cell], plan[twin] = 0, None
        else:
            plan[cell] = plan[twin] = DAC_BITS - 1 - trailing_zeros(number)
    counts = {kind: list(plan.values()).count(kind) for kind in ["reference", "dump", None, *range(DAC_BITS)]}
    if counts != {"reference": 16, "dump": 4, None: 1, **{bit: 2 ** bit for bit in range(DAC_BITS)}}:
        raise RuntimeError(f"source plan {counts}")
    return plan


def source_cell(kind):
    """One source unit: a bit, reference (XMB5), dump (XMD1) or None for the spare, a dummy."""
    if kind is None:
        return [(0.0, unit("source", ["VDD"] * 2, ["VDD"], dummy=True))]
    # XMB5 takes its drain at the left end, so that its PG stubs cross no drain line.
    if kind == "reference":
        return [(0.0, unit("source", ["PG", "VDD"], ["PG"]))]
    drain = "DUMP" if kind == "dump" else f"S{kind}"
    return [(0.0, unit("source", ["VDD", drain], ["PG"]))]


def end_cell():
    return [(0.0, unit("end", ["VDD"] * 2, ["VDD"], dummy=True))]


def source_array():
    """The 63 switched units with XMB5 and XMD1 in 14 rows of six, short dummies at the row ends,
    and below them, past a tap row, one switch pair under each column with XMB1 and XMB2 between."""
    source = pitch("source")
    source_length = source - UNIT_GAP
    # rows are about 2.7 um apart, which only orders the pairs from the centre out
    plan = source_plan(DAC_ROWS, DAC_COLUMNS, source, 2.7)
    switch = lambda bit: (0.4, unit("switch", ["DUMP", f"S{bit}", "OUT"], [f"D{bit}", f"D{bit}B"]))
    switch_end = switch(0)[0] + switch(0)[1].width()

    # Each group's drain line sits near the drain strip at the units' right end, the bit with the
    # most units nearest. PG is strapped at the middle of the gate, between two VDD rails that keep
    # it from the drain lines and from the code lines, which stay below the units just right of
    # their switch.
    drains = {f"S{bit}": source_length - 1.0 - SPINE_PITCH * (DAC_BITS - 1 - bit) for bit in range(DAC_BITS)}
    shared = {**drains, "PG": source_length / 2 + 0.5}
    rails = [source_length / 2 - 1.5, source_length / 2 + 1.66]
    columns = [Column(pitch("end"), rails=[0.9])]
    for bit in range(DAC_BITS):
        codes = {f"D{bit}": switch_end + 0.5, f"D{bit}B": switch_end + 0.5 + SPINE_PITCH}
        columns.append(Column(source, {**shared, **codes}, rails))
    columns.append(Column(pitch("end"), rails=[0.9]))

    # XMB1 as two two-finger units either side of the centre, XMB2 beside the first switch
    switches = [[]] + [[switch(bit)] for bit in range(DAC_BITS)] + [[]]
    bias_x = switch_end + 2.5 + SPINE_PITCH
    for column in (3, 4):
        switches[column].append((bias_x, unit("input", ["VDD", "IB", "VDD"], ["IB", "IB"])))
    switches[1].append((bias_x, unit("reference", ["VDD", "NB"], ["IB"])))

    grid = [switches, TAP]
    for row in range(DAC_ROWS):
        grid.append([end_cell()] + [source_cell(plan[(row, column)]) for column in range(DAC_COLUMNS)] + [end_cell()])
    grid.insert(2 + DAC_ROWS // 2, TAP)

    private = set(drains) | set(CODES)
    straps = ["VDD", "PG", "VDD", *drains]
    return Array(grid, columns, private, "ntap1", "VDD", straps, short=CODES, ports=CODES, quiet=["PG", "IB", "NB"])


def nmos_row():
    """XMB3, XMB4 and the sinks as eight sink units in common centroid, the two dump diodes at the right end.

    The sinks need no dummies, because their match only moves the code-32 current and the gain.
    MID and DUMP move with the code, so the diodes sit nearest the spine, where their tracks are
    short, and the VSS track runs between the quiet NB and PG tracks and the others.
    """
    sink = lambda drain: unit("sink_out" if drain == "OUT" else "sink", ["VSS", drain], ["NB"])
    order = ["OUT", "NB", "PG", "OUT", "OUT", "PG", "NB", "OUT"]
    units = [sink(drain) for drain in order]
    units += [unit("diode", ["VSS", "MID", "VSS"], ["MID", "MID"]), unit("diode", ["MID", "DUMP", "MID"], ["DUMP", "DUMP"])]
    row = Row(units, "VSS")
    row.strip_nets = ["PG", "NB", "VSS", "OUT", "DUMP", "MID"]
    return Group([row], "ptap1", "VSS")


def main():
    parts = [source_array(), nmos_row()]
    return 0 if write(build_block("rubec_dac", parts, DAC_SPINE, DAC_PORTS, same_width=False), "rubec_dac") else 1


if __name__ == "__main__":
    sys.exit(main())
