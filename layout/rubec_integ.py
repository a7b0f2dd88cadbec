"""Draws the integrator (rubec_integ): its switches in two rings, a spine, and the MIM beside the spine."""

import sys

from rubec_draw import NWELL, THICK_OXIDE, WELL_MARGIN, Canvas, Spine, groups_of, write

METAL5 = (67, 0)
TOP_METAL1 = (126, 0)

# Integrator devices: kind, total W and L (um) as in spice/rubec_integ.sp, units, fingers a unit, drain, gate, source
INTEG_DEVICES = {
    "XI1N": ("nmos", 0.6, 0.6, 1, 1, "HOLDL1", "HOLD", "VSS"),
    "XI2N": ("nmos", 0.6, 0.6, 1, 1, "HOLDL2", "HOLDL1", "VSS"),
    "XMN3": ("nmos", 1, 0.6, 1, 1, "D", "HOLDL2", "Z"),
    "XMN2": ("nmos", 0.6, 0.6, 1, 1, "OUT", "HOLDB", "Z"),
    "XMN1": ("nmos", 3, 0.6, 1, 2, "OUT", "RST", "VREF"),
    "XI1P": ("pmos", 1.2, 0.5, 1, 1, "HOLDL1", "HOLD", "VDD"),
    "XI2P": ("pmos", 1.2, 0.5, 1, 1, "HOLDL2", "HOLDL1", "VDD"),
    "XMP3": ("pmos", 2, 0.5, 1, 1, "D", "HOLDL1", "Z"),
    "XMP2": ("pmos", 1.2, 0.5, 1, 1, "OUT", "HOLD", "Z"),
    "XMP1": ("pmos", 8.5, 0.5, 1, 4, "OUT", "RSTB", "VREF"),
}

# The switches on OUT sit at the right end of each row, nearest the spine and the MIM. The reset pair
# is drawn in fingers: on the extracted cell that left a pedestal of -2.69 mV at fast_cold against
# -2.98 mV with one finger each, and the cell 16 % smaller.
INTEG_GROUPS = [
    ("nmos", [["XI1N", "XI2N", "XMN3", "XMN2", "XMN1"]]),
    ("pmos", [["XI1P", "XI2P", "XMP3", "XMP2", "XMP1"]]),
]

# Spine columns, left to right. Z takes the first column and its shortest tracks. OUT takes the last,
# next to the MIM, with an empty column between it and the supplies.
INTEG_SPINE = [["Z"], ["VREF"], ["D"], ["HOLDL1"], ["HOLDL2"], ["HOLD"], ["HOLDB"], ["RST", "RSTB"], ["VSS", "VDD"], [],
               ["OUT"]]

# Strip track levels of both rows from the devices up. OUT takes the lowest, with an empty level
# above it, because a neighbouring track along its whole run added 3 fF to the node.
INTEG_LEVELS = ["OUT", None, "Z", "VREF", "D"]
INTEG_PORTS = ["VDD", "VSS", "Z", "D", "OUT", "VREF", "RST", "RSTB", "HOLD", "HOLDB"]

# MIM side, um: 27.38 um square as in the schematic
MIM_SIDE = 27.38
# kit PCell margins, um: the bottom plate's Metal5 beyond the MIM and the top plate's TopMetal1 inside it
BOTTOM_MARGIN = 0.6
TOP_INSET = 0.46
# Via4 keeps 0.81 um from the MIM and Metal5 islands keep clear of the wide bottom plate.
MIM_CLEARANCE = 1.6
# stacks from Metal3: half widths of their Metal3 and TopMetal1 pads
STACK_METAL3 = 0.35
STACK_TOP = 0.82
LABEL_SPAN = 1.1


def stack(canvas, x, y, top):
    return canvas.pcell("via_stack", x, y, b_layer="Metal3", t_layer=top, vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)


def draw_mim(canvas, spine):
    """The MIM right of the OUT line, its top plate strapped on TopMetal1 to a stack on that line,
    and its bottom plate reaching on Metal5 to a stack on the VSS line near the bottom."""
    out_x, vss_x = spine.x["OUT"], spine.x["VSS"]
    out_stack = out_x - 0.18 + STACK_METAL3
    left = out_stack + STACK_METAL3 + MIM_CLEARANCE
    bottom = BOTTOM_MARGIN
    canvas.pcell("cmim", left, bottom, w=f"{MIM_SIDE:.4g}u", l=f"{MIM_SIDE:.4g}u")

    # top plate to OUT, halfway up the OUT line
    low, high = spine.reach["OUT"]
    out_y = on_grid((low + high) / 2)
    stack(canvas, out_stack, out_y, "TopMetal1")
    canvas.rect(TOP_METAL1, out_stack - STACK_TOP, out_y - STACK_TOP, left + TOP_INSET + 1.0, out_y + STACK_TOP)

    # bottom plate to VSS
    low, _ = spine.reach["VSS"]
    vss_y = max(low + 1.0, bottom + 1.0)
    stack(canvas, vss_x, vss_y, "Metal5")
    canvas.rect(METAL5, vss_x - STACK_METAL3, vss_y - 0.31, left, vss_y + 0.31)


def room_for_labels(spine, ports):
    """A port line that only one track reaches is stretched to hold its label, and every port line
    ends so that its label's centre falls on the 5 nm grid."""
    for net in ports:
        low, high = spine.reach[net]
        if high - low < LABEL_SPAN:
            middle = on_grid((low + high) / 2)
            low, high = middle - LABEL_SPAN / 2, middle + LABEL_SPAN / 2
        if round((low + high) * 1000) % 10:
            high += 0.005
        spine.reach[net] = (low, high)


def on_grid(value):
    return round(value * 100) / 100


def build():
    canvas = Canvas("rubec_integ")
    groups = groups_of(INTEG_DEVICES, INTEG_GROUPS)
    for group in groups:
        for row in group.rows:
            row.strip_nets = INTEG_LEVELS + [net for net in row.strip_nets if net not in INTEG_LEVELS]
    width = max(group.width() for group in groups)
    spine = Spine(INTEG_SPINE, width + 2.0)
    y = 0.0
    for group in groups:
        group.draw(canvas, 0.0, y, width, spine)
        y = group.box[3] + 3.0
    room_for_labels(spine, INTEG_PORTS)
    spine.draw(canvas, INTEG_PORTS)
    draw_mim(canvas, spine)

    x1, y1, x2, y2 = groups[1].box
    canvas.rect(NWELL, x1 - WELL_MARGIN, y1 - WELL_MARGIN, x2 + WELL_MARGIN, y2 + WELL_MARGIN)
    x1, y1, x2, y2 = canvas.bbox()
    canvas.rect(THICK_OXIDE, x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
    return canvas


def main():
    return 0 if write(build(), "rubec_integ") else 1


if __name__ == "__main__":
    sys.exit(main())
