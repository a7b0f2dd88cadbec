"""Draws the StrongARM comparator (rubec_comp) like a standard cell, from the kit's PCells."""

import sys

from rubec_draw import (CONT, METAL1, METAL2, METAL3, NWELL, POLY, PSD, THICK_OXIDE, VIA, VIA1, VIA2, Canvas, span, strip,
                        write)

# The comparator is drawn once as the P half and turned by 180 degrees about the origin into the N
# half, so that XP and XN, DP and DN, and INP and INN see the same wires and neighbours. The input
# pair lies in one NMOS band along y = 0, ABBA left of the origin and BAAB right of it, and every
# INP gate is contacted above the band and every INN gate below it, so the two inputs never meet.
# DP, TAIL and DN run on Metal2 over the band. Above it lie a VSS rail, an NMOS row, a PMOS row and
# a VDD rail, holding the precharge and buffer of XP and the NOR of the SR latch that SET drives;
# the turn puts their twins below.
#
# The cross-coupled pairs sit beyond the VDD rail, PMOS next to it and NMOS above under a VSS rail
# of their own. Each of XM3 to XM6 is split into four units of 0.5 um by 1 um. A half holds the
# inverter columns A B B A, where A is an XM3 unit over an XM5 unit and B an XM4 unit over an XM6
# unit, so each half is common-centroid by itself and the turn gives B A A B in the other. Dummy
# columns tied to the rails close both ends.
#
# Nets that cross between the halves do so on Metal3 at turned places, CLK alone at x = 0. OUTB
# reaches the other NOR around the cell's edge, over the rails, and OUT comes back the same way
# turned.

# pads and wires, um
PAD_X = 0.30
PAD_Y = 0.34
WIRE = 0.26
RUN = 0.20
STACK = 0.38                          # a Metal2 pad alone between Via1 and Via2 (M2.d)

# input pair band, 2 um fingers of L 1 um
PAIR_LEFT = -6.02                     # ABBA; BAAB is its turn
DUMMY_LEFT = -8.10
BAND = 1.0                            # half the band's height
GATE_LEVEL = 1.40                     # INP contacts above the band, INN below
TRACK = {"DP": 0.45, "TAIL": 0.0, "DN": -0.45}

# Devices of the band: drain, gate, source as in spice/rubec_comp.sp
BAND_DEVICES = {
    "XM1": ("DP", "INP", "TAIL"),
    "XM2": ("DN", "INN", "TAIL"),
}
ABBA = ["XM1", "XM2", "XM2", "XM1"]
SWAP = {"DP": "DN", "DN": "DP", "INP": "INN", "INN": "INP", "TAIL": "TAIL", "XM1": "XM2", "XM2": "XM1"}

# cross-coupled columns, um
COLUMN_LEFT = -2.75                   # keeps every Metal3 line and its turn apart from the others
COLUMN_GAP = 0.40
UNIT = 0.5
P_LATCH = 8.85                        # 0.5 um from the rail's nBuLay (NBL.f)
XP_LEVEL = P_LATCH + UNIT + 0.40      # B gates and A drains
XN_LEVEL = XP_LEVEL + 0.60            # A gates and B drains
N_LATCH = XN_LEVEL + 0.40
N_MIDDLE = N_LATCH + UNIT / 2
TOP_RAIL = (N_LATCH + UNIT + 0.45, N_LATCH + UNIT + 1.05)
XP_DOWN = -1.53                       # XP's Metal3 to the other half's columns; XN's is its turn
VSS_DOWN = 4.20                       # the top rail to the VSS rail

# Columns left to right: kind and strip nets of NMOS and PMOS, both with their drains on the same strips.
COLUMNS = [
    ("dummy", ["VSS", "VSS"], ["VDD", "VDD"]),
    ("A", ["DP", "XP"], ["VDD", "XP"]),
    ("B", ["XN", "DN", "XN"], ["XN", "VDD", "XN"]),
    ("A", ["XP", "DP"], ["XP", "VDD"]),
    ("dummy", ["VSS", "VSS"], ["VDD", "VDD"]),
]

# rows of the P half, um
VSS_RAIL = (1.85, 2.45)
N_BOTTOM = 2.90                       # NMOS aligned at their bottoms on the rail
P_BOTTOM = 5.15                       # PMOS aligned at their bottoms
NOR_P_BOTTOM = 4.75                   # the NOR's taller PMOS over its shorter NMOS
# The ntap1 PCell draws nBuLay 0.24 um past its Activ, kept 0.5 um from every PMOS Activ (NBL.f).
# Over the NOR's taller PMOS the rail steps up.
VDD_RAIL = (7.10, 8.10)
NOR_RAIL = (7.90, 8.90)
RAIL_STEP = -4.75
VSS_ENDS = (-8.10, 8.10)
VDD_RIGHT = 8.00                      # under the other half's VDD line
NOR_RAIL_LEFT = -7.70

# columns of the P half, left edges
NOR_N = -7.60                         # XM19 and XM20
NOR_P = NOR_N + 0.05                  # XM21 and XM22, their gates (L 0.5) over the NMOS gates (L 0.6)
BUFFER_N = -5.04                      # XM11
BUFFER_P = -4.99                      # XM12, gate on XM11's
PRECHARGE = 0.10                      # XM7 and XM9
TAIL_SWITCH = 0.73                    # XM0, gate on XM9's

# levels in the gap between the NMOS and PMOS rows
GAP_CONTACT = 4.46                    # XM11 and XM12 gate
CLK_LEVEL = 4.10                      # CLK from its Metal3 to the gate of XM0, XM7 and XM9
PRECHARGE_LINK = 4.85                 # XM7's drain to XP's Metal3
NOR_CONTACT = 4.35                    # the NOR's gates, and SET from the buffer
OUTB_LEVEL = 3.70                     # OUTB leaves the NOR

# the edge route of OUTB, and the VDD line between the halves' rails
EDGE = -8.00
EDGE_RUN = -7.85
VDD_LINE = 7.50
VDD_LANDING = 7.30
VSS_PAD = -6.30


def column_lefts():
    lefts, x = [], COLUMN_LEFT
    for _, nmos, _ in COLUMNS:
        lefts.append(x)
        x += span(1.0, len(nmos) - 1) + COLUMN_GAP
    return lefts


def column_strips(net):
    """x of every NMOS strip on net, over all columns."""
    return [strip(left, 1.0, n) for left, (_, nmos, _) in zip(column_lefts(), COLUMNS) for n, name in enumerate(nmos) if name == net]


def column_right():
    return column_lefts()[-1] + span(1.0, 1)


# Metal3 from the band up into the P half: the pair's drains to XM9 and to the columns, the tail to XM0.
# Each is net, line, height and the contact strip it lands on.
EXITS = ([("DP", 2.01, 5.65, 2.01), ("TAIL", 1.05, 3.40, 0.88)]
         + [(net, x, N_MIDDLE, x) for net in ("DP", "DN") for x in column_strips(net)])


class Half:
    """Drawing in the P half's coordinates; sign -1 turns it about the origin into the N half."""

    def __init__(self, canvas, sign):
        self.canvas, self.sign = canvas, sign

    def rect(self, layer, x1, y1, x2, y2):
        s = self.sign
        self.canvas.rect(layer, s * x1, s * y1, s * x2, s * y2)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, name, left, bottom, **params):
        """A PCell with its lower left at (left, bottom), turned with the half."""
        self.canvas.pcell(name, self.sign * left, self.sign * bottom, turned=self.sign < 0, **params)

    def device(self, name, left, bottom, width, length, fingers=1):
        self.place(name, left, bottom, w=f"{width:.4g}u", l=f"{length:.4g}u", ng=str(fingers))

    def tap(self, name, left, bottom, right, top):
        self.place(name, left, bottom, w=f"{right - left:.4g}u", l=f"{top - bottom:.4g}u")
        self.rect(METAL1, left, bottom, right, top)

    def contact(self, x, y):
        self.square(POLY, x, y, 0.30)
        self.square(CONT, x, y, 0.16)
        self.rect(METAL1, x - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.rect(METAL1, x - WIRE / 2, y - 0.18, x + WIRE / 2, y + 0.18)
        self.rect(METAL2, x - 0.145, y - RUN / 2, x + 0.145, y + RUN / 2)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)
        self.rect(METAL2, x - 0.145, y - RUN / 2, x + 0.145, y + RUN / 2)
        self.rect(METAL3, x - RUN / 2, y - 0.145, x + RUN / 2, y + 0.145)

    def stack(self, x, y):
        """Metal1 to Metal3 through a Metal2 pad of its own."""
        self.via1(x, y)
        self.via2(x, y)
        self.square(METAL2, x, y, STACK)

    def vertical(self, layer, x, y1, y2, width=RUN):
        self.rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def horizontal(self, layer, x1, x2, y, width=RUN):
        self.rect(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def band_fingers():
    """(x, device) of each pair finger, left to right; the right half is the turn of the left."""
    left = [(strip(PAIR_LEFT, 1.0, n) + 0.69, name) for n, name in enumerate(ABBA)]
    return left + [(-x, SWAP[name]) for x, name in reversed(left)]


def band_strips():
    """(x, net) of each contact strip of the pair. Drains lie outside the ABBA group and between its Bs."""
    strips = []
    for group in (band_fingers()[:4], band_fingers()[4:]):
        xs = [x - 0.69 for x, _ in group] + [group[-1][0] + 0.69]
        for n, x in enumerate(xs):
            near = [name for fx, name in group if abs(fx - x) < 0.7]
            drain = n % 2 == 0
            nets = {BAND_DEVICES[name][0 if drain else 2] for name in near}
            if len(nets) != 1:
                raise RuntimeError(f"pair strip at {x:.2f} um joins {sorted(nets)}")
            strips.append((x, nets.pop()))
    return strips


def draw_band(canvas):
    """The pair's gate contacts, the INP and INN lines and the Metal2 tracks, over both halves."""
    plain = Half(canvas, 1)

    # gates, neighbouring fingers of one net on one poly bar
    fingers = band_fingers()
    groups = []
    for x, name in fingers:
        gate = BAND_DEVICES[name][1]
        if groups and groups[-1][0] == gate and x - groups[-1][2] < 1.5:
            groups[-1][2] = x
        else:
            groups.append([gate, x, x])
    lines = {}
    for gate, first, last in groups:
        side = 1 if gate == "INP" else -1
        plain.rect(POLY, first - 0.5, side * (BAND + 0.10), last + 0.5, side * (BAND + 0.62))
        middle = (first + last) / 2
        plain.contact(middle, side * GATE_LEVEL)
        lines.setdefault(gate, []).append(middle)
    for gate, xs in lines.items():
        side = 1 if gate == "INP" else -1
        plain.horizontal(METAL1, min(xs), max(xs), side * GATE_LEVEL, WIRE)

    # drains and tail on Metal2
    exits = [(net, x) for net, x, _, _ in EXITS] + [(SWAP[net], -x) for net, x, _, _ in EXITS]
    reach = {}
    for x, net in band_strips():
        plain.via1(x, TRACK[net])
        reach.setdefault(net, []).append(x)
    for net, x in exits:
        reach.setdefault(net, []).append(x)
    for net, xs in reach.items():
        plain.horizontal(METAL2, min(xs) - 0.145, max(xs) + 0.145, TRACK[net])


def draw_dummy(half):
    """The dummy at the outer end of the ABBA group, all on VSS, its strips on the rails of both halves."""
    half.device("nmosHV", DUMMY_LEFT, -BAND, 2, 1.0)
    gate = DUMMY_LEFT + 0.84
    half.rect(POLY, gate - 0.5, BAND + 0.10, gate + 0.5, BAND + 0.62)
    half.contact(gate, GATE_LEVEL)
    first, last = strip(DUMMY_LEFT, 1.0, 0), strip(DUMMY_LEFT, 1.0, 1)
    half.horizontal(METAL1, first - 0.08, last + 0.08, GATE_LEVEL, WIRE)
    for x in (first, last):
        half.vertical(METAL1, x, -VSS_RAIL[0] - 0.05, VSS_RAIL[0] + 0.05, 0.16)


def draw_rows(half):
    """Rails, devices and the source straps of the NMOS and PMOS rows."""
    # rails, the VDD rail stepping up over the NOR
    half.tap("ptap1", VSS_ENDS[0], VSS_RAIL[0], VSS_ENDS[1], VSS_RAIL[1])
    half.tap("ntap1", RAIL_STEP, VDD_RAIL[0], column_right(), VDD_RAIL[1])
    half.tap("ntap1", NOR_P, NOR_RAIL[0], RAIL_STEP, NOR_RAIL[1])
    half.rect(METAL1, RAIL_STEP, VDD_RAIL[0], max(VDD_RIGHT, column_right()), VDD_RAIL[1])
    half.rect(METAL1, NOR_RAIL_LEFT, NOR_RAIL[0], RAIL_STEP, NOR_RAIL[1])

    # NMOS
    half.device("nmosHV", NOR_N, N_BOTTOM, 1.2, 0.6, 2)
    half.device("nmosHV", BUFFER_N, N_BOTTOM, 0.6, 0.6)
    half.device("nmosHV", TAIL_SWITCH, N_BOTTOM, 1, 1.0)
    for x in (strip(NOR_N, 0.6, 1), strip(BUFFER_N, 0.6, 1), strip(TAIL_SWITCH, 1.0, 1)):
        half.vertical(METAL1, x, VSS_RAIL[1] - 0.05, N_BOTTOM + 0.05, 0.16)

    # PMOS
    half.device("pmosHV", NOR_P, NOR_P_BOTTOM, 4.8, 0.5, 2)
    half.device("pmosHV", BUFFER_P, P_BOTTOM, 1.2, 0.5)
    half.device("pmosHV", PRECHARGE, P_BOTTOM, 2, 0.5, 2)
    half.rect(PSD, NOR_P - 0.18, P_BOTTOM - 0.40, PRECHARGE + span(0.5, 2) + 0.18, P_BOTTOM + 1.60)
    for x, top, rail in ((strip(NOR_P, 0.5, 2), NOR_P_BOTTOM + 2.4, NOR_RAIL), (strip(BUFFER_P, 0.5, 1), P_BOTTOM + 1.2, VDD_RAIL),
                         (strip(PRECHARGE, 0.5, 1), P_BOTTOM + 1.0, VDD_RAIL)):
        half.vertical(METAL1, x, top - 0.05, rail[0] + 0.05, 0.16)

    # wells
    half.rect(NWELL, BUFFER_P - 0.62, P_BOTTOM - 0.62, PRECHARGE + span(0.5, 2) + 0.62, VDD_RAIL[1] + 0.62)
    half.rect(NWELL, NOR_P - 0.62, NOR_P_BOTTOM - 0.62, RAIL_STEP + 0.62, NOR_RAIL[1] + 0.62)


def draw_nor(half):
    """The NOR of OUT and SET: gates from N to P, output OUTB on both NMOS drains and the outer PMOS drain.

    OUTB runs around the left edge and along the other half's VDD rail to the other NOR's OUTB gate,
    the turn of this NOR's OUT gate.
    """
    for n_left, p_left in ((NOR_N + 0.34, NOR_P + 0.34), (NOR_N + 1.32, NOR_P + 1.22)):
        low, high = max(n_left, p_left), min(n_left + 0.6, p_left + 0.5)
        half.rect(POLY, low, N_BOTTOM + 0.50, high, NOR_P_BOTTOM - 0.10)
        half.contact((low + high) / 2, NOR_CONTACT)
    outer, inner, top = strip(NOR_N, 0.6, 0), strip(NOR_N, 0.6, 2), strip(NOR_P, 0.5, 0)
    half.rect(METAL1, outer - 0.08, N_BOTTOM + 0.55, top + 0.08, NOR_P_BOTTOM + 0.18)
    half.horizontal(METAL1, outer - 0.08, inner + 0.08, N_BOTTOM + 0.95, WIRE)
    half.vertical(METAL1, inner, N_BOTTOM + 0.55, N_BOTTOM + 0.95, 0.16)

    # OUTB to the other half
    out_gate = NOR_N + 0.64
    half.via1((outer + top) / 2, OUTB_LEVEL)
    half.horizontal(METAL2, EDGE - 0.10, (outer + top) / 2 + 0.145, OUTB_LEVEL)
    half.via2(EDGE, OUTB_LEVEL)
    half.vertical(METAL3, EDGE, EDGE_RUN - 0.145, OUTB_LEVEL + 0.145)
    half.via2(EDGE, EDGE_RUN)
    half.horizontal(METAL2, EDGE - 0.145, -out_gate + 0.145, EDGE_RUN)
    half.via2(-out_gate, EDGE_RUN)
    half.vertical(METAL3, -out_gate, EDGE_RUN - 0.145, -NOR_CONTACT + 0.145)
    half.stack(-out_gate, -NOR_CONTACT)


def draw_buffer(half):
    """Buffer XM11 and XM12, precharge XM7 and XM9, tail switch XM0, and the Metal3 up from the band."""
    # buffer: gate XP between the rows, drain SET to the NOR
    buffer_gate = BUFFER_N + 0.64
    set_gate = (NOR_N + 1.32 + NOR_P + 1.72) / 2
    half.rect(POLY, buffer_gate - 0.25, N_BOTTOM + 0.70, buffer_gate + 0.25, P_BOTTOM - 0.10)
    half.contact(buffer_gate, GAP_CONTACT)
    drain_n, drain_p = strip(BUFFER_N, 0.6, 0), strip(BUFFER_P, 0.5, 0)
    half.rect(METAL1, drain_n - 0.11, N_BOTTOM + 0.55, drain_p + 0.10, P_BOTTOM + 0.05)
    half.horizontal(METAL1, set_gate, drain_n, NOR_CONTACT, WIRE)

    # XP from the buffer gate and XM7's drain to its Metal3
    drain = strip(PRECHARGE, 0.5, 0)
    half.horizontal(METAL1, buffer_gate, XP_DOWN, GAP_CONTACT, WIRE)
    half.vertical(METAL1, XP_DOWN, GAP_CONTACT, PRECHARGE_LINK, WIRE)
    half.horizontal(METAL1, XP_DOWN - WIRE / 2, drain + WIRE / 2, PRECHARGE_LINK, WIRE)
    half.vertical(METAL1, drain, PRECHARGE_LINK - WIRE / 2, P_BOTTOM + 0.05, WIRE)
    half.stack(XP_DOWN, (GAP_CONTACT + PRECHARGE_LINK) / 2)

    # precharge over the tail switch, all on CLK, which meets the other half's at x = 0
    clk = strip(PRECHARGE, 0.5, 1) + 0.44
    half.rect(POLY, clk - 0.25, N_BOTTOM + 1.10, clk + 0.25, P_BOTTOM - 0.10)
    half.rect(POLY, PRECHARGE + 0.34, P_BOTTOM - 0.55, clk + 0.25, P_BOTTOM - 0.10)
    half.contact(clk, CLK_LEVEL + 0.20)
    half.via1(clk, CLK_LEVEL)
    half.horizontal(METAL2, -0.145, clk + 0.145, CLK_LEVEL)
    half.via2(0.0, CLK_LEVEL)
    half.vertical(METAL3, 0.0, 0.0, CLK_LEVEL + 0.145)

    # Metal3 from the band
    for net, x, top, landing in EXITS:
        half.via2(x, TRACK[net])
        half.vertical(METAL3, x, TRACK[net] - 0.145, top + 0.145)
        half.via1(landing, top)
        half.via2(x, top)
        half.horizontal(METAL2, landing - STACK / 2, x + STACK / 2, top, STACK)


def draw_columns(half):
    """The cross-coupled columns A B B A between dummies, their top VSS rail, and XP down to the other half."""
    p_top = P_LATCH + UNIT
    xp, xn = [], []
    for left, (kind, nmos, pmos) in zip(column_lefts(), COLUMNS):
        fingers = len(nmos) - 1
        half.device("nmosHV", left, N_LATCH, UNIT * fingers, 1.0, fingers)
        half.device("pmosHV", left, P_LATCH, UNIT * fingers, 1.0, fingers)
        first, last = strip(left, 1.0, 0), strip(left, 1.0, fingers)
        middle = left + span(1.0, fingers) / 2

        # dummies: NMOS on VSS and PMOS on VDD, gates contacted in the gap
        if kind == "dummy":
            half.rect(POLY, left + 0.34, XN_LEVEL - 0.15, left + 1.34, N_LATCH - 0.10)
            half.rect(POLY, left + 0.34, p_top + 0.10, left + 1.34, XP_LEVEL + 0.15)
            for level in (XN_LEVEL, XP_LEVEL):
                half.contact(middle, level)
                half.horizontal(METAL1, first - 0.08, last + 0.08, level, WIRE)
            for x in (first, last):
                half.vertical(METAL1, x, XN_LEVEL, TOP_RAIL[0] + 0.05, 0.16)
                half.vertical(METAL1, x, VDD_RAIL[1] - 0.05, XP_LEVEL, 0.16)
            continue

        # one poly from each PMOS gate to the NMOS gate above, half a finger wide to keep it off the
        # drains' Metal1; the B pair shares one bar
        half.rect(POLY, left + 0.59, p_top + 0.10, left + span(1.0, fingers) - 0.59, N_LATCH - 0.10)
        gate_level = XN_LEVEL if kind == "A" else XP_LEVEL
        half.contact(middle, gate_level)
        half.via1(middle, gate_level)
        (xn if kind == "A" else xp).append(middle)

        for n, (n_net, p_net) in enumerate(zip(nmos, pmos)):
            x = strip(left, 1.0, n)
            if n_net == p_net:
                half.vertical(METAL1, x, p_top - 0.05, N_LATCH + 0.05, WIRE)
                level = XP_LEVEL if n_net == "XP" else XN_LEVEL
                half.via1(x, level)
                (xp if n_net == "XP" else xn).append(x)
            if p_net == "VDD":
                half.vertical(METAL1, x, VDD_RAIL[1] - 0.05, P_LATCH + 0.05, 0.16)

    # XP and XN on Metal2 across the columns; XP's Metal3 lands on the other half's XP line
    half.horizontal(METAL2, min(xp + [XP_DOWN]) - 0.145, max(xp) + 0.145, XP_LEVEL)
    half.horizontal(METAL2, min(xn) - 0.145, max(xn) + 0.145, XN_LEVEL)
    half.via2(XP_DOWN, XP_LEVEL)
    half.via2(XP_DOWN, -XN_LEVEL)
    half.vertical(METAL3, XP_DOWN, -XN_LEVEL - 0.145, XP_LEVEL + 0.145)

    # rail and wells
    right = column_right()
    half.tap("ptap1", COLUMN_LEFT, TOP_RAIL[0], right, TOP_RAIL[1])
    half.rect(PSD, COLUMN_LEFT - 0.18, P_LATCH - 0.40, right + 0.18, p_top + 0.40)
    half.rect(NWELL, COLUMN_LEFT - 0.62, VDD_RAIL[0] - 0.62, right + 0.62, p_top + 0.62)
    half.stack(VSS_DOWN, sum(TOP_RAIL) / 2)
    half.stack(VSS_DOWN, sum(VSS_RAIL) / 2)
    half.vertical(METAL3, VSS_DOWN, sum(VSS_RAIL) / 2, sum(TOP_RAIL) / 2)


def draw_pads(half):
    """VDD from this half's rail to the other's, and the pads of INP and VSS (unlabelled in the N half)."""
    half.vertical(METAL3, VDD_LINE, -sum(NOR_RAIL) / 2 - 0.145, VDD_LANDING + 0.145)
    for y in (-sum(NOR_RAIL) / 2, VDD_LANDING):
        half.stack(VDD_LINE, y)

    x = band_fingers()[0][0]
    half.via1(x, GATE_LEVEL)
    half.via2(x, GATE_LEVEL)
    half.square(METAL2, x, GATE_LEVEL, STACK)
    half.rect(METAL3, x - 0.2, GATE_LEVEL - 0.2, x + 0.2, GATE_LEVEL + 0.8)
    half.stack(VSS_PAD, sum(VSS_RAIL) / 2)
    half.rect(METAL3, VSS_PAD - 0.2, sum(VSS_RAIL) / 2 - 0.5, VSS_PAD + 0.2, sum(VSS_RAIL) / 2 + 0.5)


def draw(canvas):
    draw_band(canvas)
    for sign in (1, -1):
        half = Half(canvas, sign)
        half.device("nmosHV", PAIR_LEFT, -BAND, 8, 1.0, 4)
        draw_dummy(half)
        draw_rows(half)
        draw_nor(half)
        draw_buffer(half)
        draw_columns(half)
        draw_pads(half)

    # ports
    x = band_fingers()[0][0]
    canvas.label("INP", x, GATE_LEVEL + 0.3, 0.4, 1.0)
    canvas.label("INN", -x, -GATE_LEVEL - 0.3, 0.4, 1.0)
    canvas.label("CLK", 0.0, 0.0, RUN, 1.0)
    canvas.label("VDD", VDD_LINE, 0.0, RUN, 1.0)
    canvas.label("VSS", VSS_PAD, sum(VSS_RAIL) / 2, 0.4, 1.0)
    canvas.label("OUT", -EDGE, 0.0, RUN, 1.0)

    # thick oxide over the whole cell, which the wells and the PMOS PCells' own oxide already span
    # across; the top rails are the cell's edges, so it reaches 0.27 um past their Activ (TGO.a)
    x1, y1, x2, y2 = canvas.bbox()
    canvas.rect(THICK_OXIDE, x1, y1 - 0.27, x2, y2 + 0.27)
    return canvas


def main():
    return 0 if write(draw(Canvas("rubec_comp")), "rubec_comp") else 1


if __name__ == "__main__":
    sys.exit(main())
