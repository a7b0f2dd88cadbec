"""Draws the down shifter (rubec_ls_dn): its 3.3 V input inverter and 1.2 V output inverter."""

import sys

from rubec_draw import build_block, groups_of, write

# kind, total W and L (um) as in spice/rubec_ls_dn.sp, units, fingers a unit, drain, gate, source
DEVICES = {
    "XMN1": ("nmos", 0.5, 0.6, 1, 1, "INB", "IN", "VSS"),
    "XMP1": ("pmos", 2, 0.5, 1, 1, "INB", "IN", "VDDL"),
    "XMN2": ("nmos_lv", 0.5, 0.13, 1, 1, "OUT", "INB", "VSS"),
    "XMP2": ("pmos_lv", 1, 0.13, 1, 1, "OUT", "INB", "VDDL"),
}

# Bottom to top. Each ring holds a thin and a thick row, the thin one under a hole in the
# thick oxide, and both PMOS sit in one VDDL well.
GROUPS = [
    ("nmos", [["XMN2"], ["XMN1"]]),
    ("pmos", [["XMP1"], ["XMP2"]], "VDDL"),
]
MARGIN = 0.3
GAP = 1.5

SPINE = [["IN"], ["INB"], ["VSS"], ["VDDL"], ["OUT"]]
PORTS = ["VDDL", "VSS", "IN", "OUT"]


def main():
    groups = groups_of(DEVICES, GROUPS, margin=MARGIN)
    return 0 if write(build_block("rubec_ls_dn", groups, SPINE, PORTS, gap=GAP), "rubec_ls_dn") else 1


if __name__ == "__main__":
    sys.exit(main())
