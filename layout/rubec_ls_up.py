"""Draws the up shifter (rubec_ls_up): thin input inverters on VDDL, the latch and its two output chains."""

import sys

from rubec_draw import CONT, METAL1, METAL2, METAL3, NWELL, POLY, THICK_OXIDE, VIA, VIA1, VIA2, Canvas, span, strip, write

# We draw this one like a standard cell, with tie rails and no guard rings, because nine sit in every
# column and their wiring sets the delay. The LAT half lies right of x = 0 and the LATB half is its
# mirror image: the latch pull-down and both output inverters in the NMOS row over the VSS tie, their
# PMOS in the VDD well above. Each output inverter has one poly gate from N to P and each drain meets
# its partner straight across the channel between the rows. The thin input inverters sit under the
# latch pull-downs, below the thick oxide, in a VDDL well of their own.

# pads and wires, um
PAD_X = 0.30
PAD_Y = 0.34
VIA_PAD = 0.29
WIRE = 0.22

# LAT half, left edges from the middle, um
LATCH = 0.55                          # XMN2
FIRST = LATCH + 2.26 + 0.6            # XO1N
SECOND = FIRST + 1.28 + 0.6           # XO2N
PMOS_SHIFT = 0.05                     # output PMOS gates (L 0.5) centred on their NMOS gates (L 0.6)
LATCH_PMOS = LATCH - 0.40             # XMP2, its drain over XMN2's

# heights, um
N_TOP = 2.0                           # thick NMOS aligned at their tops
N_BOTTOM = N_TOP - 2.0
P_BOTTOM = 3.5                        # thick PMOS aligned at their bottoms
CONTACT_LEVEL = 2.45                  # output gate contacts and the links to them
LATB_RUN = 2.60                       # Metal2 across the middle
LAT_RUN = 3.10                        # over the latch PMOS gate contacts
VSS_RAIL = (-1.5, -0.8)
THIN_N_TOP = -2.2
THIN_CONTACT = -3.15
THIN_P_TOP = -3.6
# The ntap1 PCell draws nBuLay 0.24 um past its Activ. Both N-well ties keep that 0.5 um from the
# PMOS Activ (NBL.f), which the kit's deck does not check.
VDD_RAIL = (6.25, 7.25)
VDDL_RAIL = (-6.35, -5.35)

# thin inverters, drains on their left strips under the latch pull-down gates
XI1 = LATCH + 0.98
XI2 = -(LATCH + 1.28)


class Side:
    """Drawing in the LAT half's coordinates; sign -1 mirrors it about x = 0 into the LATB half."""

    def __init__(self, canvas, sign):
        self.canvas, self.sign = canvas, sign

    def rect(self, layer, x1, y1, x2, y2):
        self.canvas.rect(layer, self.sign * x1, y1, self.sign * x2, y2)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, self.sign * x, y, size)

    def device(self, name, left, bottom, width, length, fingers=1):
        if self.sign < 0:
            left = -(left + span(length, fingers))
        self.canvas.pcell(name, left, bottom, w=f"{width:.4g}u", l=f"{length:.4g}u", ng=str(fingers))

    def gate_contact(self, x, y):
        self.square(POLY, x, y, 0.30)
        self.square(CONT, x, y, 0.16)
        self.rect(METAL1, x - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.square(METAL1, x, y, VIA_PAD)
        self.square(METAL2, x, y, VIA_PAD)

    def vertical(self, layer, x, y1, y2, width=WIRE):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def horizontal(self, layer, x1, x2, y, width=WIRE):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def port(self, name, x, y):
        """Via1 and Via2 up to a labelled Metal3 pad."""
        self.via1(x, y)
        self.square(METAL2, x, y, 0.40)
        self.square(VIA2, x, y, VIA)
        self.rect(METAL3, x - 0.25, y - 0.5, x + 0.25, y + 0.5)
        self.canvas.label(name, self.sign * x, y, 0.5, 1.0)


def draw_half(side, output):
    """The latch pull-down, the latch PMOS and the output chain of one half."""
    side.device("nmosHV", LATCH, N_BOTTOM, 4, 0.6, 2)
    side.device("nmosHV", FIRST, N_BOTTOM, 2, 0.6)
    side.device("nmosHV", SECOND, N_TOP - 1.0, 1, 0.6)
    side.device("pmosHV", LATCH_PMOS, P_BOTTOM, 0.6, 1.0)
    side.device("pmosHV", FIRST + PMOS_SHIFT, P_BOTTOM, 0.3, 0.5)
    side.device("pmosHV", SECOND + PMOS_SHIFT, P_BOTTOM, 2, 0.5)

    # pull-down gate, both fingers joined below them
    drain = strip(LATCH, 0.6, 1)
    side.rect(POLY, LATCH + 0.34, N_BOTTOM - 0.62, LATCH + 1.92, N_BOTTOM - 0.10)
    side.gate_contact(drain, N_BOTTOM - 0.40)
    side.via1(drain, N_BOTTOM - 0.40)

    # latch PMOS gate, with a stub down to the lower run
    gate = LATCH_PMOS + 0.84
    side.rect(POLY, LATCH_PMOS + 0.34, P_BOTTOM - 0.62, LATCH_PMOS + 1.34, P_BOTTOM - 0.10)
    side.gate_contact(gate, LAT_RUN)
    side.vertical(METAL1, gate, LATB_RUN - 0.15, LAT_RUN, PAD_X)

    # latch node
    side.vertical(METAL1, drain, N_TOP - 0.05, P_BOTTOM + 0.05, 0.20)
    side.horizontal(METAL1, drain - 0.10, FIRST + 0.64, CONTACT_LEVEL, 0.26)

    # output inverters
    for left, load in ((FIRST, SECOND + 0.64), (SECOND, None)):
        side.rect(POLY, left + 0.39, N_TOP + 0.1, left + 0.89, P_BOTTOM - 0.1)
        side.gate_contact(left + 0.64, CONTACT_LEVEL)
        side.rect(METAL1, left + 1.00, N_TOP - 0.05, left + 1.22, P_BOTTOM + 0.05)
        if load is not None:
            side.horizontal(METAL1, left + 1.02, load, CONTACT_LEVEL, 0.26)
    side.port(output, SECOND + 1.11, N_TOP + 0.95)

    # sources to the rails
    for x, top in ((strip(LATCH, 0.6, 0), N_BOTTOM), (strip(LATCH, 0.6, 2), N_BOTTOM), (strip(FIRST, 0.6, 0), N_BOTTOM),
                   (strip(SECOND, 0.6, 0), N_TOP - 1.0)):
        side.vertical(METAL1, x, VSS_RAIL[1] - 0.05, top + 0.05, 0.16)
    for x, bottom in ((strip(LATCH_PMOS, 1.0, 0), P_BOTTOM + 0.6), (strip(FIRST + PMOS_SHIFT, 0.5, 0), P_BOTTOM + 0.3),
                      (strip(SECOND + PMOS_SHIFT, 0.5, 0), P_BOTTOM + 2.0)):
        side.vertical(METAL1, x, bottom - 0.05, VDD_RAIL[0] + 0.05, 0.16)


def draw_thin(side, left):
    """A thin inverter, NMOS over PMOS, its gate contacted between them on the source side; gives drain and gate."""
    side.device("nmos", left, THIN_N_TOP - 0.5, 0.5, 0.13)
    side.device("pmos", left, THIN_P_TOP - 1.0, 1, 0.13)
    gate = left + 0.655
    side.rect(POLY, left + 0.34, THIN_P_TOP + 0.15, left + 0.47, THIN_N_TOP - 0.65)
    side.rect(POLY, left + 0.34, THIN_CONTACT - 0.15, gate + 0.15, THIN_CONTACT + 0.15)
    side.square(CONT, gate, THIN_CONTACT, 0.16)
    side.rect(METAL1, gate - PAD_X / 2, THIN_CONTACT - PAD_Y / 2, gate + PAD_X / 2, THIN_CONTACT + PAD_Y / 2)

    drain, source = left + 0.15, left + 0.66
    side.vertical(METAL1, drain, THIN_P_TOP - 0.05, THIN_N_TOP - 0.45, 0.16)
    side.vertical(METAL1, source, THIN_N_TOP - 0.05, VSS_RAIL[0] + 0.05, 0.16)
    side.vertical(METAL1, source, VDDL_RAIL[1] - 0.05, THIN_P_TOP - 0.95, 0.16)
    return drain, gate


def draw(canvas):
    lat, latb = Side(canvas, 1), Side(canvas, -1)
    draw_half(lat, "OUT")
    draw_half(latb, "OUTB")

    # cross-coupling, each latch node on Metal2 to the other half's PMOS gate
    drain = strip(LATCH, 0.6, 1)
    gate = LATCH_PMOS + 0.84
    for side, height in ((lat, LAT_RUN), (latb, LATB_RUN)):
        side.via1(drain, height)
        side.via1(-gate, height)
        side.horizontal(METAL2, -gate - 0.15, drain + 0.15, height)

    # input inverters, INB to XMN2 and XI2, INBUF to XMN1
    inb, in_gate = draw_thin(lat, XI1)
    inbuf, inb_gate = draw_thin(lat, XI2)
    lat.horizontal(METAL1, inb_gate - PAD_X / 2, inb + 0.08, THIN_CONTACT, 0.26)
    for x in (inb, inbuf):
        lat.via1(x, THIN_N_TOP - 0.25)
        lat.vertical(METAL2, x, THIN_N_TOP - 0.40, N_BOTTOM - 0.25)
    lat.port("IN", in_gate, THIN_CONTACT)

    # tie rails
    edge = SECOND + 1.28
    canvas.pcell("ptap1", -edge - 0.2, VSS_RAIL[0], w=f"{2 * edge + 0.4:.4g}u", l=f"{VSS_RAIL[1] - VSS_RAIL[0]:.4g}u")
    canvas.rect(METAL1, -edge - 0.2, VSS_RAIL[0], edge + 0.2, VSS_RAIL[1])
    well = SECOND + PMOS_SHIFT + 1.18
    canvas.pcell("ntap1", -well, VDD_RAIL[0], w=f"{2 * well:.4g}u", l=f"{VDD_RAIL[1] - VDD_RAIL[0]:.4g}u")
    low, high = XI2 - 0.3, XI1 + 0.81 + 0.3
    canvas.pcell("ntap1", low, VDDL_RAIL[0], w=f"{high - low:.4g}u", l=f"{VDDL_RAIL[1] - VDDL_RAIL[0]:.4g}u")
    lat.port("VSS", -edge + 0.3, sum(VSS_RAIL) / 2)
    lat.port("VDD", -well + 0.3, sum(VDD_RAIL) / 2)
    lat.port("VDDL", low + 0.3, sum(VDDL_RAIL) / 2)

    # wells and thick oxide
    canvas.rect(NWELL, -well - 0.62, P_BOTTOM - 0.62, well + 0.62, VDD_RAIL[1] + 0.62)
    canvas.rect(NWELL, low - 0.31, VDDL_RAIL[0] - 0.31, high + 0.31, THIN_P_TOP + 0.45)
    canvas.rect(THICK_OXIDE, -well - 0.62, VSS_RAIL[0] - 0.27, well + 0.62, VDD_RAIL[1] + 0.62)
    return canvas


def main():
    return 0 if write(draw(Canvas("rubec_ls_up")), "rubec_ls_up") else 1


if __name__ == "__main__":
    sys.exit(main())
