"""Draws the bias (rubec_bias): its resistors between dummies, the 1:4 pair with its mirrors, and the PMOS mirror."""

import sys

from rubec_draw import (METAL1, PTAP_WIDTH, TRACK_PITCH, VIA, VIA1, build_block, draw_ring, groups_of, tie_ring,
                        write)

# kind, total W and L (um) as in spice/rubec_bias.sp, units, fingers a unit, drain, gate, source.
# XMN2 stands for XMN2A to XMN2D, which LVS merges.
DEVICES = {
    "XMP2": ("pmos", 10, 4, 2, 1, "nn", "np", "VDD"),
    "XMP3": ("pmos", 10, 4, 2, 1, "np", "np", "VDD"),
    "XMP4": ("pmos", 10, 4, 2, 1, "nt", "np", "VDD"),
    "XMS1A": ("pmos", 0.5, 25, 1, 1, "su", "VSS", "s1"),
    "XMS1B": ("pmos", 0.5, 25, 1, 1, "s1", "VSS", "s2"),
    "XMS1C": ("pmos", 0.5, 25, 1, 1, "s2", "VSS", "s3"),
    "XMS1D": ("pmos", 0.5, 25, 1, 1, "s3", "VSS", "VDD"),
    "XMN1": ("nmos", 10, 4, 1, 1, "nn", "nn", "VSS"),
    "XMN2": ("nmos", 40, 4, 4, 1, "np", "nn", "ns"),
    "XMO1": ("nmos", 10, 4, 1, 1, "IB1", "nn", "VSS"),
    "XMS2": ("nmos", 10, 4, 1, 1, "su", "nn", "VSS"),
    "XMN5": ("nmos", 20, 2, 2, 1, "nt", "nt", "st"),
    "XMO2": ("nmos", 20, 2, 2, 1, "IB2", "nt", "so"),
    "XMS3": ("nmos", 1, 1, 1, 1, "np", "su", "VSS"),
}

# Bottom to top above the resistors. The 1:4 pair shares its centre with the diode, the two
# copies of nn flank it, and the PMOS mirror is common-centroid with XMP4 at its ends.
GROUPS = [
    ("nmos", [[None, "XMO1", "XMN2", "XMN2", "XMN1", "XMN2", "XMN2", "XMS2", None],
              [None, "XMN5", "XMO2", "XMO2", "XMN5", None, "XMS3"]]),
    ("pmos", [["XMS1A", "XMS1B"], ["XMS1D", "XMS1C"],
              [None, "XMP4", "XMP2", "XMP3", "XMP3", "XMP2", "XMP4", None]]),
]

# Resistors as straight segments in series, as in the schematic: kind, width, segment length and count,
# the net at the first segment's free end. The far end is on VSS. XR1, which sets the loop current,
# sits between dummies of its own size, and so do the two of the IB2 branch.
RESISTORS = [
    ("XR1", "rppd", 1.0, 19.55, 4, "ns"),
    ("XRO", "rppd", 0.5, 19.24, 10, "so"),
    ("XRT", "rhigh", 1.0, 17.0, 4, "st"),
]
# neighbours' implant and EXTBlock overlap, so they merge (pSD.b, EXTB.b)
SEGMENT_SPACE = 0.3
RESISTOR_GAP = 1.6

SPINE = [["ns", "s1"], ["so", "s2"], ["st", "s3"], ["VSS"], ["VDD"], ["IB1"], ["IB2"], ["nn"], ["np"], ["nt"], ["su"]]
PORTS = ["VDD", "VSS", "IB1", "IB2"]


class Resistors:
    """Resistor segments side by side in a substrate ring, joined end to end by Metal1.

    The first end of each resistor takes a track of its own below the segments to the spine, and
    every VSS end and dummy end drops straight onto the ring.
    """

    tap, rail, thin = "ptap1", "VSS", []

    def __init__(self, resistors):
        self.resistors = resistors
        self.margin = 1.0

    def placed(self):
        """Left edge of every segment, dummies included, from the ring's inner edge."""
        x, slots = 0.0, []
        for number, (_, kind, width, length, count, net) in enumerate(self.resistors):
            if number:
                x += RESISTOR_GAP
            for index in range(count + 2):
                role = "dummy" if index in (0, count + 1) else index - 1
                slots.append((x, kind, width, length, count, net, role))
                x += width + SEGMENT_SPACE
            x -= SEGMENT_SPACE
        return slots, x

    def width(self):
        return self.placed()[1] + 2 * (self.margin + PTAP_WIDTH)

    def draw(self, canvas, x, y, width, spine):
        ring = PTAP_WIDTH
        left = x + ring + self.margin
        levels = {net: y + ring + 0.6 + n * TRACK_PITCH for n, (*_, net) in enumerate(self.resistors)}
        base = y + ring + 0.6 + len(self.resistors) * TRACK_PITCH + 1.0
        slots, _ = self.placed()
        tallest = max(length for _, _, _, length, *_ in self.resistors)
        top = base + tallest + 0.61 + self.margin + ring
        self.box = (x, y, x + width, top)

        ends = {}
        for offset, kind, width_um, length, count, net, role in slots:
            variant = canvas.pcell(kind, left + offset, base, w=f"{width_um:.4g}u", l=f"{length:.4g}u", b="0")
            metal = [box for box in canvas.shapes_of(variant, METAL1)]
            low, high = [(left + offset + (box[0] + box[2]) / 2, base + (box[1] + box[3]) / 2, box) for box in metal]
            if role == "dummy":
                self.to_ring(canvas, low, y + ring)
                self.to_ring(canvas, high, top - ring)
                continue
            ends[(net, role)] = (low, high)

        for _, _, _, _, count, net in self.resistors:
            for index in range(count - 1):
                side = 1 if index % 2 == 0 else 0
                first, second = ends[(net, index)][side], ends[(net, index + 1)][side]
                canvas.rect(METAL1, first[0], first[1] - 0.13, second[0], first[1] + 0.13)
            start = ends[(net, 0)][0]
            level = levels[net]
            canvas.rect(METAL1, start[0] - 0.13, level - 0.15, start[0] + 0.13, start[1])
            canvas.square(VIA1, start[0], level, VIA)
            spine.track(canvas, net, start[0] - 0.3, level)
            last = ends[(net, count - 1)][1 if count % 2 else 0]
            self.to_ring(canvas, last, top - ring if count % 2 else y + ring)

        draw_ring(canvas, self.tap, self.box, ring)
        tie_ring(canvas, self.box, ring, self.rail, spine)

    @staticmethod
    def to_ring(canvas, end, edge):
        x, y, _ = end
        canvas.rect(METAL1, x - 0.13, min(y, edge), x + 0.13, max(y, edge))


def main():
    parts = [Resistors(RESISTORS)] + groups_of(DEVICES, GROUPS)
    return 0 if write(build_block("rubec_bias", parts, SPINE, PORTS), "rubec_bias") else 1


if __name__ == "__main__":
    sys.exit(main())
