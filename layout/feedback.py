"""Layout of the feedback network (analog/feedback.spice, subckt feedback).

    $PYTHON_EXE layout/feedback.py            writes build/gds/feedback.gds
"""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402
from parts import box, label, via_stack  # noqa: E402

# re-centred after extraction, so kept apart from the array unit
C1_SIDE = 3.44
UNIT = 3.4
PITCH = 5.2

MET5 = (72, 20)
VIA4 = (71, 44)

# bottom-plate tab: via2 0.15 to 0.35 outside capm, met3 to 0.45
TAB = 0.45
# met3 frame around the dummy ring, past its capm
FRAME = 1.0
# column wires under the array, off the unit centre
OFFSET = 1.0
# p-tap ring to the next nwell
WELL_GAP = 0.4

TRACK_W = 0.4
LINE_W = 0.26
LINE_PITCH = 0.56
EXIT_W = 0.3



def on_grid(v):
    return math.floor(v / parts.GRID + 1e-6) * parts.GRID


def hwire(cell, layer, x0, x1, y, w):
    return box(cell, layer, x0, y - w / 2, x1, y + w / 2)


def vwire(cell, layer, x, y0, y1, w):
    return box(cell, layer, x - w / 2, y0, x + w / 2, y1)


def via(cell, bot, top, x, y):
    return via_stack(cell, bot, top, x, y, x, y)


def via2(cell, x, y):
    """A via2 on a met2 pad, for met3 drawn by the caller."""
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def met5(cell, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*MET5)).insert(db.DBox(x0, y0, x1, y1))


def via4(cell, x, y):
    """via4 with its met4 and met5 pads, centred at (x, y)."""
    cell.shapes(cell.layout().layer(*VIA4)).insert(db.DBox(x - 0.4, y - 0.4, x + 0.4, y + 0.4))
    box(cell, "met4", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    met5(cell, x - 1.0, y - 1.0, x + 1.0, y + 1.0)


# capacitor array

def array_roles():
    """Role of each position (i, j) of the 13 x 7 array, ring included."""
    roles = {}
    c1 = {(0, 0), (1, 0), (-1, 0), (0, 1), (0, -1)}
    c2 = {(2, 0), (-2, 0), (0, 2), (0, -2), (1, 1), (-1, 1), (1, -1), (-1, -1)}
    c3 = {(3, 1), (-3, -1), (-3, 1), (3, -1)}
    spare = {(5, 0), (-5, 0)}
    for i in range(-6, 7):
        for j in range(-3, 4):
            if abs(i) == 6 or abs(j) == 3 or (i, j) in spare:
                roles[(i, j)] = "dummy"
            elif (i, j) in c1:
                roles[(i, j)] = "c1"
            elif (i, j) in c2:
                roles[(i, j)] = "c2"
            elif (i, j) in c3:
                roles[(i, j)] = "c3"
            else:
                roles[(i, j)] = "r"
    return roles


class Grid:
    """Unit centres on a uniform pitch."""

    def __init__(self, x0, y0):
        self.x0, self.y0 = x0, y0

    def x(self, i):
        return self.x0 + i * PITCH

    def y(self, j):
        return self.y0 + j * PITCH


def half(role):
    return (C1_SIDE if role == "c1" else UNIT) / 2


def merge(cell, g, roles, a, b):
    """Join the bottom plates of two neighbours across their gap."""
    (i0, j0), (i1, j1) = sorted([a, b])
    h = min(half(roles[a]), half(roles[b])) + 0.2
    if j0 == j1:
        box(cell, "met3", g.x(i0), g.y(j0) - h, g.x(i1), g.y(j0) + h)
    else:
        box(cell, "met3", g.x(i0) - h, g.y(j0), g.x(i0) + h, g.y(j1))


def tab(cell, g, roles, pos, side, along):
    """A bottom-plate tab with a via2 on one side of a unit; returns the via's centre."""
    i, j = pos
    s = half(roles[pos])
    cx, cy = g.x(i), g.y(j)
    if side in ("bottom", "top"):
        sign = -1 if side == "bottom" else 1
        x = cx + along
        e = cy + sign * s
        box(cell, "met3", x - 0.25, e, x + 0.25, e + sign * TAB)
        y = e + sign * 0.25
    else:
        sign = -1 if side == "left" else 1
        y = cy + along
        e = cx + sign * s
        box(cell, "met3", e, y - 0.25, e + sign * TAB, y + 0.25)
        x = e + sign * 0.25
    via2(cell, x, y)
    return x, y


def top_jumper(cell, g, roles, a, b, w=0.5):
    """met4 between the top plates of two neighbours."""
    (i0, j0), (i1, j1) = sorted([a, b])
    if j0 == j1:
        return box(cell, "met4", g.x(i0), g.y(j0) - w / 2, g.x(i1), g.y(j0) + w / 2)
    return box(cell, "met4", g.x(i0) - w / 2, g.y(j0), g.x(i0) + w / 2, g.y(j1))


def dummy_stub(cell, g, pos, direction):
    """Tie a dummy's top plate to the VSS frame: met4 out past capm onto a via3."""
    i, j = pos
    cx, cy = g.x(i), g.y(j)
    s = UNIT / 2
    dx, dy = direction
    if dx:
        e = cx + dx * s
        box(cell, "met4", e - dx * 0.5, cy - 0.3, e + dx * 0.7, cy + 0.3)
        box(cell, "via3", min(e + dx * 0.4, e + dx * 0.6), cy - 0.1, max(e + dx * 0.4, e + dx * 0.6), cy + 0.1)
    else:
        e = cy + dy * s
        box(cell, "met4", cx - 0.3, e - dy * 0.5, cx + 0.3, e + dy * 0.7)
        box(cell, "via3", cx - 0.1, min(e + dy * 0.4, e + dy * 0.6), cx + 0.1, max(e + dy * 0.4, e + dy * 0.6))


def frame(cell, g, i0, i1, j0, j1):
    """VSS met3 over the dummy ring from column i0 to i1 and row j0 to j1, FRAME past its
    outer capm edges; returns the outer box."""
    s = UNIT / 2
    xl, xr = g.x(i0) - s - FRAME, g.x(i1) + s + FRAME
    yb, yt = g.y(j0) - s - FRAME, g.y(j1) + s + FRAME
    box(cell, "met3", xl, yb, xr, g.y(j0) + s + 0.2)
    box(cell, "met3", xl, g.y(j1) - s - 0.2, xr, yt)
    box(cell, "met3", xl, yb, g.x(i0) + s + 0.2, yt)
    box(cell, "met3", g.x(i1) - s - 0.2, yb, xr, yt)
    for i in range(i0, i1 + 1):
        for j in range(j0, j1 + 1):
            if i not in (i0, i1) and j not in (j0, j1):
                continue
            if j == j0:
                dummy_stub(cell, g, (i, j), (0, -1))
            elif j == j1:
                dummy_stub(cell, g, (i, j), (0, 1))
            elif i == i0:
                dummy_stub(cell, g, (i, j), (-1, 0))
            else:
                dummy_stub(cell, g, (i, j), (1, 0))
    return db.DBox(xl, yb, xr, yt)


def draw_array(cell, g, buses, top_via2_y):
    """C1, C2, C3 and the range units with their dummy ring. Returns where the array's
    nets leave it: c1a (met2 riser), c1b (met5), b (met4) and the bus risers."""
    roles = array_roles()
    for (i, j), role in roles.items():
        s = half(role)
        parts.mim(cell, 2 * s, on_grid(g.x(i) - s), on_grid(g.y(j) - s))
    outer = frame(cell, g, -6, 6, -3, 3)

    # bottom plates joined in met3
    for a in [(1, 0), (-1, 0), (0, 1), (0, -1)]:
        merge(cell, g, roles, (0, 0), a)
    for j in (2, -2):
        merge(cell, g, roles, (0, j), (0, 3 if j > 0 else -3))
    for i in (5, -5):
        merge(cell, g, roles, (i, 0), (6 if i > 0 else -6, 0))
        dummy_stub(cell, g, (i, 0), (1 if i > 0 else -1, 0))
    for i in range(-5, 6):
        for j in range(-2, 2):
            if roles[(i, j)] == "r" and roles[(i, j + 1)] == "r":
                merge(cell, g, roles, (i, j), (i, j + 1))

    # top plates: b along the rows, and between rows only through C2 units, so that no
    # b jumper crosses a C3 plate's edge; c1b across the plus
    b_units = {p for p, r in roles.items() if r in ("c2", "c3", "r")}
    for (i, j) in b_units:
        if (i + 1, j) in b_units:
            top_jumper(cell, g, roles, (i, j), (i + 1, j), w=0.4)
    for sign in (1, -1):
        for a, b in (((sign, 1), (sign, 2)), ((sign, -1), (sign, -2)),
                     ((2 * sign, 0), (2 * sign, 1)), ((2 * sign, 0), (2 * sign, -1))):
            top_jumper(cell, g, roles, a, b, w=0.4)
    for a in [(1, 0), (-1, 0), (0, 1), (0, -1)]:
        top_jumper(cell, g, roles, (0, 0), a, w=1.0)

    # column wires to the buses under the bottom row: r, t3 and VSS
    wires = []  # (net, x, y of the tab)

    def down(net, pos, side="bottom", along=None):
        i, j = pos
        sign = 1 if i >= 0 else -1
        if along is None:
            along = -sign * OFFSET if net == "r" else sign * OFFSET
        x, y = tab(cell, g, roles, pos, side, along)
        wires.append((net, x, y))

    for sign in (1, -1):
        # column 1
        x, y = tab(cell, g, roles, (sign, 2), "right" if sign > 0 else "left", 1.0)
        xr = g.x(2 * sign) - sign * OFFSET
        hwire(cell, "met2", min(x, xr) - 0.15, max(x, xr) + 0.15, y, 0.3)
        wires.append(("r", xr, y))
        x, y = tab(cell, g, roles, (sign, 1), "top", sign * OFFSET)
        vwire(cell, "met2", x, y, top_via2_y, 0.3)
        via2(cell, x, top_via2_y)
        down("VSS", (sign, -1))
        down("r", (sign, -2))
        # column 2
        down("r", (2 * sign, 1))
        down("VSS", (2 * sign, 0))
        down("r", (2 * sign, -2))
        # column 3, each tab on its unit's group
        for j in (2, 1, 0, -1, -2):
            down("t3" if roles[(3 * sign, j)] == "c3" else "r", (3 * sign, j))
        # columns 4 and 5
        down("r", (4 * sign, -2))
        down("r", (5 * sign, 1))
        down("r", (5 * sign, -2))

    # each column wire runs from its highest tab down to its bus, or to the frame for VSS
    vss_y = g.y(-3) - UNIT / 2 - 0.55
    columns = {}
    for net, x, y in wires:
        key = (net, round(x, 3))
        columns[key] = max(columns.get(key, -1e9), y)
    for (net, x), y in columns.items():
        end = vss_y if net == "VSS" else buses[net]
        vwire(cell, "met2", x, end - 0.15, y, 0.3)
        if net == "VSS":
            via2(cell, x, end)
        else:
            via(cell, "met1", "met2", x, end)

    # c1a: via2 in the plus, met2 up the centre column
    c1a_y = g.y(0) + PITCH / 2
    via2(cell, g.x(0), c1a_y)

    # c1b: via4 on the upper arm's top plate
    via4(cell, g.x(0), g.y(1))

    return {"roles": roles, "outer": outer, "c1a": (g.x(0), c1a_y), "c1b": (g.x(0), g.y(1)),
            "b_gap_x": g.x(2) + PITCH / 2, "b_row_y": g.y(2)}


def draw_cf(cell, g):
    """Cf: three units in a row, IN on the top plates, VO below, inside their own dummy
    ring. Returns the VO via and the IN exit's x."""
    roles = {}
    for i in range(-2, 3):
        for j in range(-1, 2):
            roles[(i, j)] = "cf" if j == 0 and abs(i) <= 1 else "dummy"
    for (i, j) in roles:
        parts.mim(cell, UNIT, g.x(i) - UNIT / 2, g.y(j) - UNIT / 2)
    outer = frame(cell, g, -2, 2, -1, 1)
    for i in (-1, 0):
        merge(cell, g, roles, (i, 0), (i + 1, 0))
        top_jumper(cell, g, roles, (i, 0), (i + 1, 0))
    xv, yv = g.x(0) + PITCH / 2, g.y(0)
    via2(cell, xv, yv)
    return {"outer": outer, "vo": (xv, yv), "in_x": g.x(0) - PITCH / 2, "in_y": g.y(0)}


# switches and logic

class Pair:
    """A pfet and an nfet side by side, each in its own ring, gates drawn up to a seam
    between them where the gate lines come down."""

    def __init__(self, cell, x, yd, pdev, ndev, nf=1):
        pk, pw, pl = pdev
        nk, nw, nl = ndev
        nfp, nfn = nf if isinstance(nf, tuple) else (nf, nf)
        self.cell, self.x, self.yd = cell, x, yd
        self.p = parts.mos(cell, pk, pw, pl, nfp, x, yd, ring=True, ring_met1=False)
        self.xn = parts.snap(self.p["bbox"].right + WELL_GAP + 0.63)
        self.n = parts.mos(cell, nk, nw, nl, nfn, self.xn, yd, ring=True, ring_met1=False)
        self.seam = (self.p["bbox"].right + self.xn - 0.63) / 2
        self.right = self.n["bbox"].right
        self.nf = {"p": nfp, "n": nfn}
        self.pl, self.nl = pl, nl

    def strip(self, dev, k):
        l = self.pl if dev == "p" else self.nl
        x0 = self.x if dev == "p" else self.xn
        return x0 + (parts.SD - 0.17) / 2 + 0.085 + k * (parts.SD + l)

    def gate_ext(self):
        pg, ng = self.p["G"][1], self.n["G"][1]
        box(self.cell, "met1", pg.right - 0.01, pg.bottom, self.seam - 0.12, pg.top)
        box(self.cell, "met1", self.seam + 0.12, ng.bottom, ng.left + 0.01, ng.top)
        return pg, ng

    def drops(self, lines, pnet, nnet):
        """Gate lines down to the bars: one drop if both gates share a net, else a pair."""
        pg, ng = self.gate_ext()
        if pnet == nnet:
            x0, x1 = self.seam - 0.38, self.seam + 0.38
            yl = lines[pnet]
            box(self.cell, "met1", x0, min(pg.bottom, ng.bottom), x1, yl + 0.16)
            via(self.cell, "met1", "met2", (x0 + x1) / 2, yl)
            return [(pnet, (x0 + x1) / 2)]
        out = []
        for net, x0, x1, bar in ((pnet, self.seam - 0.38, self.seam - 0.12, pg),
                                 (nnet, self.seam + 0.12, self.seam + 0.38, ng)):
            yl = lines[net]
            box(self.cell, "met1", x0, bar.bottom, x1, yl + 0.16)
            via(self.cell, "met1", "met2", (x0 + x1) / 2, yl)
            out.append((net, (x0 + x1) / 2))
        return out

    def link_a(self):
        ps, ns = self.p["S"][1], self.n["S"][1]
        box(self.cell, "met1", ps.left, ps.bottom, ns.right, ps.top)

    def link_b(self, left=None):
        pd, nd = self.p["D"][1], self.n["D"][1]
        y0, y1 = max(pd.bottom, nd.bottom), min(pd.top, nd.top)
        box(self.cell, "met2", pd.left if left is None else left, y0, nd.right, y1)
        return (y0 + y1) / 2

    def exit_s(self, dev):
        """met2 down from a source bus; returns (x, top y)."""
        bus = (self.p if dev == "p" else self.n)["S"][1]
        x = self.strip(dev, 0)
        y = (bus.bottom + bus.top) / 2
        via(self.cell, "met1", "met2", x, y)
        return x, y

    def exit_d(self, dev):
        bus = (self.p if dev == "p" else self.n)["D"][1]
        nf = self.nf[dev]
        k = nf if nf % 2 == 1 else nf - 1
        return self.strip(dev, k), (bus.bottom + bus.top) / 2

    def tie_source(self, dev):
        """Source strip down onto its own ring: VDD for the pfet, VSS for the nfet."""
        d = self.p if dev == "p" else self.n
        x = self.strip(dev, 0)
        rb = d["ring"].bottom
        box(self.cell, "met1", x - 0.13, rb, x + 0.13, d["S"][1].top)
        box(self.cell, "mcon", x - 0.085, rb + 0.06, x + 0.085, rb + 0.23)

    def short_drain(self, dev):
        """Drain strips down onto the source bus, for a gate-capacitance device."""
        d = self.p if dev == "p" else self.n
        bus = d["S"][1]
        for k in range(1, self.nf[dev] + 1, 2):
            x = self.strip(dev, k)
            box(self.cell, "met1", x - 0.13, bus.bottom, x + 0.13, bus.top + 0.3)

    def ring_vdd(self, y_rail):
        ring = self.p["ring"]
        x = self.x + 0.145
        via_stack(self.cell, "li1", "met1", x - 0.145, ring.top - 0.29, x + 0.145, ring.top)
        vwire(self.cell, "met1", x, ring.top - 0.29, y_rail, 0.29)

    def ring_vss(self, y_strap):
        ring = self.n["ring"]
        x = ring.right - 0.5
        via_stack(self.cell, "li1", "met1", x - 0.145, ring.bottom, x + 0.145, ring.bottom + 0.29)
        vwire(self.cell, "met1", x, y_strap, ring.bottom + 0.29, 0.29)


TG_P = ("pfet_01v8_lvt", 0.42, 0.35)
TG_N = ("nfet_01v8_lvt", 0.5, 0.15)


def draw_feedback(layout):
    """Draw cell `feedback` into LAYOUT; returns the cell."""
    cell = layout.create_cell("feedback")

    # floorplan
    x_frame = 1.5
    cf = Grid(x_frame + FRAME + UNIT / 2 + 2 * PITCH, 0)
    main = Grid(cf.x(3) + 6 * PITCH, 0)
    main.y0 = 2.0 + FRAME + UNIT / 2 + 3 * PITCH
    cf.y0 = main.y(2)
    y_frame_top = main.y(3) + UNIT / 2 + FRAME
    bus_y = {"r": main.y(-3) + 1.0, "t3": main.y(-3) + 0.2, "VO": main.y(-3) - 0.6}
    track = {}
    track[4] = y_frame_top + 0.7
    track[3] = track[4] + 0.7
    track[2] = track[3] + 0.7
    track[1] = track[2] + 0.7
    strap = (track[1] + 0.55, track[1] + 1.05)
    yd = strap[1] + 1.4
    line_names = ["P1", "P1B", "P2B", "P2", "range_b", "range_q", "range_n", "RANGE",
                  "pdb", "PD", "holdb", "HOLD"]
    lines = {n: yd + 2.6 + k * LINE_PITCH for k, n in enumerate(line_names)}
    rail_vdd = (lines["HOLD"] + 0.6, lines["HOLD"] + 2.1)
    top_via2_y = main.y(3) + UNIT / 2 + 0.5

    arr = draw_array(cell, main, bus_y, top_via2_y)
    cfa = draw_cf(cell, cf)

    # switches, left to right; s21's A exit sits on the c1a riser
    x = x_frame - 0.5 + 0.81
    # the hold tie: sixteen switch units' widths a side in 0.96 um pfet and 1 um nfet fingers
    tie_p, tie_n = (TG_P[0], 7 * 0.96, TG_P[2]), (TG_N[0], 8 * 1.0, TG_N[2])
    sho = Pair(cell, x, yd, tie_p, tie_n, nf=(7, 8))
    shi = Pair(cell, sho.right + WELL_GAP + 0.81, yd, tie_p, tie_n, nf=(7, 8))
    tg = {}
    tg["shm"] = Pair(cell, shi.right + WELL_GAP + 0.81, yd, TG_P, TG_N)
    tg["spd"] = Pair(cell, tg["shm"].right + WELL_GAP + 0.81, yd, TG_P, TG_N)
    step = tg["spd"].x - tg["shm"].x
    x21 = main.x(0) - 0.145
    order = ["s11", "s21", "s24", "s13", "s22", "s12", "s23", "sr3", "sr2"]
    for k, name in enumerate(order):
        tg[name] = Pair(cell, x21 + (k - 1) * step, yd, TG_P, TG_N)
    assert tg["s11"].x - 0.81 >= tg["spd"].right + WELL_GAP - 1e-6, "phase switches overlap the input group"

    # tgate nets: (pfet gate, nfet gate, A, B)
    tnets = {
        "sho": ("holdb", "HOLD", "VO", "hold_mid"),
        "shi": ("holdb", "HOLD", "hold_mid", "IN"),
        "shm": ("HOLD", "holdb", "hold_mid", "VCM"),
        "spd": ("pdb", "PD", "IN", "VCM"),
        "s11": ("P1B", "P1", "IN", "c1a"),
        "s21": ("P2B", "P2", "c1a", "VCM"),
        "s24": ("P2B", "P2", "VCM", "c1b"),
        "s13": ("P1B", "P1", "c1b", "b"),
        "s22": ("P2B", "P2", "b", "VCM"),
        "s12": ("P1B", "P1", "VO", "t3"),
        "s23": ("P2B", "P2", "t3", "VCM"),
        "sr3": ("range_q", "range_b", "t3", "r"),
        "sr2": ("range_b", "range_q", "r", "VSS"),
    }
    tg["sho"], tg["shi"] = sho, shi
    line_users = {n: [] for n in line_names}
    exits = []  # (net, x, y top of the exit)
    for name, pr in tg.items():
        pg, ng, a, b = tnets[name]
        for net, xd in pr.drops(lines, pg, ng):
            line_users[net].append(xd)
        pr.link_a()
        pr.link_b()
        xa, ya = pr.exit_s("p")
        exits.append((a, xa, ya))
        xb, yb = pr.exit_d("n")
        exits.append((b, xb, yb))
        pr.ring_vdd(rail_vdd[0] + 0.2)
        pr.ring_vss(strap[0] + 0.1)

    # range latch and the control inverters
    LP = ("pfet_01v8", 0.42, 0.25)
    LN = ("nfet_01v8", 0.42, 0.15)
    KP, KN = ("pfet_01v8", 0.42, 8.0), ("nfet_01v8", 0.42, 15.0)  # the latch's weak keeper
    CAP_P, CAP_N = ("pfet_01v8", 2.0, 2.0), ("nfet_01v8", 2.0, 2.0)  # gate capacitance, two fingers
    logic = [
        # name, pfet, nfet, gates (p, n), sources (p, n), drains (p, n); drains on a rail make
        # a gate-capacitance pair
        ("hinv", ("pfet_01v8", 1.0, 0.25), ("nfet_01v8", 0.5, 0.15), ("HOLD", "HOLD"), "VDD", "VSS", "holdb", "holdb"),
        ("pinv", ("pfet_01v8", 1.0, 0.25), ("nfet_01v8", 0.5, 0.15), ("PD", "PD"), "VDD", "VSS", "pdb", "pdb"),
        ("rin", LP, LN, ("RANGE", "RANGE"), "rin_p", "rin_n", "range_n", "range_n"),
        ("rinc", LP, LN, ("P2B", "P2"), "VDD", "VSS", "rin_p", "rin_n"),
        ("rq", ("pfet_01v8", 0.84, 0.25), LN, ("range_n", "range_n"), "VDD", "VSS", "range_q", "range_q"),
        ("rfb", KP, KN, ("range_q", "range_q"), "rfb_p", "rfb_n", "range_n", "range_n"),
        ("rfbc", LP, LN, ("P2", "P2B"), "VDD", "VSS", "rfb_p", "rfb_n"),
        ("rb", ("pfet_01v8", 0.84, 0.25), LN, ("range_q", "range_q"), "VDD", "VSS", "range_b", "range_b"),
        ("rc", CAP_P, CAP_N, ("range_n", "range_n"), "VDD", "VSS", "VDD", "VSS"),
    ]
    x = tg["sr2"].right + WELL_GAP + 0.81
    for name, pdev, ndev, (pgn, ngn), ps, ns, pdn, ndn in logic:
        gate_cap = (pdn, ndn) == ("VDD", "VSS")
        pr = Pair(cell, x, yd, pdev, ndev, nf=2 if gate_cap else 1)
        x = pr.right + WELL_GAP + 0.81 + 0.3
        for net, xd in pr.drops(lines, pgn, ngn):
            line_users[net].append(xd)
        for dev, net in (("p", ps), ("n", ns)):
            if net in ("VDD", "VSS"):
                pr.tie_source(dev)
            else:
                xs, ys = pr.exit_s(dev)
                exits.append((net, xs, ys))
        if gate_cap:
            pr.short_drain("p")
            pr.short_drain("n")
        elif pdn == ndn:
            xo = pr.x - 0.47
            yo = pr.link_b(left=xo - 0.16)
            via(cell, "met1", "met2", xo, yo)
            vwire(cell, "met1", xo, yo - 0.16, lines[pdn] + 0.16, 0.26)
            via(cell, "met1", "met2", xo, lines[pdn])
            line_users[pdn].append(xo)
        else:
            for dev, net in (("p", pdn), ("n", ndn)):
                xe, ye = pr.exit_d(dev)
                exits.append((net, xe, ye))
        pr.ring_vdd(rail_vdd[0] + 0.2)
        pr.ring_vss(strap[0] + 0.1)
    width = parts.snap(x - 0.81 - 0.3 + 1.0)

    # gate lines; the pin lines run to the right edge
    pins_right = {"P1", "P1B", "P2", "P2B", "RANGE", "PD", "HOLD"}
    for net, y in lines.items():
        xs = line_users[net]
        x1 = width if net in pins_right else max(xs) + 0.3
        hwire(cell, "met2", min(xs) - 0.3, x1, y, LINE_W)
        if net in pins_right:
            label(cell, "met2", net, width - 0.2, y)

    # rails and the band's VSS strap
    box(cell, "met1", 0, 0, width, 1.4)
    box(cell, "met1", 0, rail_vdd[0], width, rail_vdd[1])
    box(cell, "met1", x_frame - 0.5, strap[0], width - 0.5, strap[1])
    label(cell, "met1", "VSS", 0.4, 0.7)
    label(cell, "met1", "VDD", 0.4, (rail_vdd[0] + rail_vdd[1]) / 2)

    # channel tracks
    tnet = {"VCM": 1, "hold_mid": 2, "c1a": 2, "c1b": 2, "b": 2, "t3": 2, "rin_p": 2, "rfb_p": 2,
            "IN": 3, "r": 3, "rin_n": 3, "rfb_n": 3, "VO": 4}
    points = {}  # net: [x on its track]
    for net, xe, ye in exits:
        if net == "VSS":
            vwire(cell, "met2", xe, strap[0] + 0.1, ye, EXIT_W)
            via(cell, "met1", "met2", xe, (strap[0] + strap[1]) / 2)
            continue
        yt = track[tnet[net]]
        vwire(cell, "met2", xe, yt - 0.16, ye, EXIT_W)
        via(cell, "met1", "met2", xe, yt)
        points.setdefault(net, []).append(xe)

    # c1a riser, straight into s21's A exit
    xc1a, yc1a = arr["c1a"]
    vwire(cell, "met2", xc1a, yc1a, track[2], EXIT_W)

    # c1b: met5 up the centre column, over the top row to its landing
    xl = (tg["s24"].exit_d("n")[0] + tg["s13"].strip("p", 0)) / 2
    xc, yc = arr["c1b"]
    met5(cell, xc - 0.8, yc - 0.8, xc + 0.8, main.y(3) + 0.8)
    met5(cell, xc - 0.8, main.y(3) - 0.8, xl + 0.8, main.y(3) + 0.8)
    met5(cell, xl - 0.8, main.y(3) - 0.8, xl + 0.8, track[2])
    via4(cell, xl, track[2])
    via_stack(cell, "met1", "met4", xl - 0.3, track[2] - 0.16, xl + 0.3, track[2] + 0.16)
    points["c1b"].append(xl)

    # b: met4 off the row-2 jumper, up between the dummies
    xb = arr["b_gap_x"]
    vwire(cell, "met4", xb, arr["b_row_y"] - 0.25, track[2], 0.5)
    via_stack(cell, "met1", "met4", xb - 0.25, track[2] - 0.16, xb + 0.25, track[2] + 0.16)
    points["b"].append(xb)

    # Cf: IN off the top-plate jumper, VO down the gap column to the bus and up to its track
    xi = cfa["in_x"]
    vwire(cell, "met4", xi, cfa["in_y"] - 0.25, track[3], 0.5)
    via_stack(cell, "met1", "met4", xi - 0.25, track[3] - 0.16, xi + 0.25, track[3] + 0.16)
    points["IN"].append(xi)
    xv, yv = cfa["vo"]
    vwire(cell, "met2", xv, bus_y["VO"] - 0.16, track[4], EXIT_W)
    via(cell, "met1", "met2", xv, bus_y["VO"])
    via(cell, "met1", "met2", xv, track[4])
    vo_left = [xv] + [x for x in points["VO"] if x < main.x(0)]
    vo_right = [x for x in points["VO"] if x > main.x(0)]

    # risers from the buses up the right dummy column
    risers = {"r": (main.x(6) - OFFSET, 3), "t3": (main.x(6), 2), "VO": (main.x(6) + OFFSET, 4)}
    for net, (xr, k) in risers.items():
        vwire(cell, "met2", xr, bus_y[net] - 0.16, track[k] + 0.16, EXIT_W)
        via(cell, "met1", "met2", xr, bus_y[net])
        via(cell, "met1", "met2", xr, track[k])
    points["r"].append(risers["r"][0])
    points["t3"].append(risers["t3"][0])
    vo_right.append(risers["VO"][0])

    # buses under the bottom row
    hwire(cell, "met1", main.x(-5) + OFFSET - 0.3, risers["r"][0] + 0.3, bus_y["r"], TRACK_W)
    hwire(cell, "met1", main.x(-3) - OFFSET - 0.3, risers["t3"][0] + 0.3, bus_y["t3"], TRACK_W)
    hwire(cell, "met1", xv - 0.3, risers["VO"][0] + 0.3, bus_y["VO"], TRACK_W)

    # track wires
    points["c1a"].append(xc1a)
    for net, xs in points.items():
        if net == "VO":
            continue
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        if net == "IN":
            x0 = 0
        if net == "VCM":
            x1 = width
        hwire(cell, "met1", x0, x1, track[tnet[net]], TRACK_W)
    hwire(cell, "met1", 0, max(vo_left) + 0.3, track[4], TRACK_W)
    hwire(cell, "met1", min(vo_right) - 0.3, max(vo_right) + 0.3, track[4], TRACK_W)

    # pins on the left edge: met2 stubs over the track ends
    for net, k in (("IN", 3), ("VO", 4)):
        box(cell, "met2", 0, track[k] - 0.16, 0.8, track[k] + 0.16)
        via(cell, "met1", "met2", 0.5, track[k])
        label(cell, "met2", net, 0.15, track[k])
    label(cell, "met1", "VCM", width - 0.2, track[1])

    # band strap to the frames
    # two of them land on the upper C2 units' VSS wires, which end on the same via2
    for xs in [tg["shm"].x - 0.6, main.x(-1) - OFFSET, main.x(1) + OFFSET, tg["s22"].x - 0.6]:
        vwire(cell, "met2", xs, top_via2_y - 0.2, strap[1], EXIT_W)
        via(cell, "met1", "met2", xs, (strap[0] + strap[1]) / 2)
        via2(cell, xs, top_via2_y)

    # main frame down to the VSS rail
    outer = arr["outer"]
    box(cell, "met3", outer.left, 0.2, outer.right, outer.bottom + 0.5)
    x = outer.left + 1.0
    while x + 2.0 < outer.right:
        via_stack(cell, "met1", "met3", x, 0.3, x + 2.0, 1.1)
        x += 6.0

    # internal net names
    label(cell, "met2", "c1a", xc1a, track[2] - 0.6)
    label(cell, "met4", "b", xb, track[2] - 1.0)
    label(cell, "met1", "c1b", xl, track[2])
    label(cell, "met1", "t3", risers["t3"][0], bus_y["t3"])
    label(cell, "met1", "r", risers["r"][0], bus_y["r"])
    label(cell, "met1", "hold_mid", min(points["hold_mid"]), track[2])
    return cell


if __name__ == "__main__":
    parts.write_gds(draw_feedback, sys.argv[1] if len(sys.argv) > 1 else "build/gds/feedback.gds")
