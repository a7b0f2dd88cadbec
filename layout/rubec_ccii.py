"""Draws the conveyor (rubec_ccii) from the kit's PCells: six matched groups in their rings and a spine."""

import sys

from rubec_draw import build_block, groups_of, write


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


def main():
    return 0 if write(build_block("rubec_ccii", groups_of(CCII_DEVICES, CCII_GROUPS), CCII_SPINE, CCII_PORTS), "rubec_ccii") else 1


if __name__ == "__main__":
    sys.exit(main())
