"""Layout of the main OTA (cell ota of analog/ota.spice), drawn with klayout.db.

    $PYTHON_EXE layout/ota.py [GDS]     (default build/gds/ota.gds)
"""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import MOS_KINDS, SD, box, guard_ring, label, mim, mos, res_high_po, snap, via_stack, write_gds  # noqa: E402

RING = 0.63         # guard ring: 0.34 clear of the diffusion plus the 0.29 tap
TRACK = 0.4         # met2 tracks over the fingers
COLUMN = 0.5        # met3 columns of the routing channel
CAP_SIDE = 12.0
CAP_PITCH = 12.84   # capm spacing 0.84


# multi-finger rows
def fingers(cell, kind, fw, l, x, y, gates, face=1):
    """One diffusion of len(GATES) fingers of width FW and length L, lower-left at (x, y).
    GATES names each finger's gate net; consecutive fingers of one net share a contacted
    poly bar, above the diffusion for face 1 and below it for face -1. Every source/drain
    strip gets licon, li1, mcon and a 0.26 met1 strip over the finger's height. Returns the
    strips' centres, their met1 span, the bars as (net, met1 DBox) and the row's right edge."""
    implant = MOS_KINDS[kind][0]
    count = len(gates)
    pitch = SD + l
    x1 = x + count * pitch + SD
    box(cell, "diff", x, y, x1, y + fw)
    box(cell, implant, x - 0.125, y - 0.125, x1 + 0.125, y + fw + 0.125)

    contacts = int(math.floor((fw - 0.25) / 0.36 + 1e-6)) + 1
    c0 = snap(y + (fw - (contacts - 1) * 0.36 - 0.17) / 2)
    c1 = c0 + (contacts - 1) * 0.36 + 0.17
    m1 = (c0 - 0.06, max(c1 + 0.06, c0 - 0.06 + 0.37))
    strips = []
    for i in range(count + 1):
        sx = x + i * pitch + (SD - 0.17) / 2
        for j in range(contacts):
            box(cell, "licon", sx, c0 + j * 0.36, sx + 0.17, c0 + j * 0.36 + 0.17)
            box(cell, "mcon", sx, c0 + j * 0.36, sx + 0.17, c0 + j * 0.36 + 0.17)
        box(cell, "li1", sx, c0 - 0.08, sx + 0.17, c1 + 0.08)
        centre = sx + 0.085
        box(cell, "met1", centre - 0.13, m1[0], centre + 0.13, m1[1])
        strips.append(centre)

    # poly: licon 0.24 from the diffusion, as in parts.mos
    if face > 0:
        edge = y + fw + 0.16
        bar = (edge, edge + 0.33)
        finger = (y - 0.13, edge)
    else:
        edge = y - 0.16
        bar = (edge - 0.33, edge)
        finger = (edge, y + fw + 0.13)
    for i in range(count):
        box(cell, "poly", x + SD + i * pitch, finger[0], x + SD + i * pitch + l, finger[1])
    groups = []
    for i, net in enumerate(gates):
        if groups and groups[-1][0] == net and groups[-1][2] == i - 1:
            groups[-1][2] = i
        else:
            groups.append([net, i, i])
    bars = []
    for net, i0, i1 in groups:
        bx0, bx1 = x + SD + i0 * pitch, x + (i1 + 1) * pitch
        box(cell, "poly", bx0, bar[0], bx1, bar[1])
        cut_row(cell, "licon", bx0 + 0.05, bx1 - 0.05, bar[0] + 0.08)
        cut_row(cell, "mcon", bx0 + 0.05, bx1 - 0.05, bar[0] + 0.08)
        box(cell, "li1", bx0 - 0.03, bar[0] + 0.08, bx1 + 0.03, bar[0] + 0.25)
        bars.append((net, box(cell, "met1", bx0 - 0.01, bar[0] + 0.05, bx1 + 0.01, bar[0] + 0.28)))
    box(cell, "npc", x + SD - 0.05, bar[0] - 0.02, x + count * pitch + 0.05, bar[1] + 0.02)
    return {"strips": strips, "m1": m1, "bars": bars, "x1": x1, "bar": bar}


def cut_row(cell, layer, x0, x1, y0):
    """A row of 0.17 cuts at pitch 0.36 centred in x0..x1, bottom at y0."""
    n = int(math.floor((x1 - x0 - 0.17) / 0.36 + 1e-6)) + 1
    ox = math.floor((x0 + (x1 - x0 - (n - 1) * 0.36 - 0.17) / 2) / 0.005 + 1e-6) * 0.005
    for i in range(n):
        box(cell, layer, ox + i * 0.36, y0, ox + i * 0.36 + 0.17, y0 + 0.17)


# vias and wires
def via1(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def pad12(cell, x, y, height=0.32):
    """via1 with met1 and met2 pads that hold it in every direction; a met2 pad only
    0.26 tall keeps clear of a small device's drain bus."""
    via1(cell, x, y)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "met2", x - 0.16, y - height / 2, x + 0.16, y + height / 2)


def pad23(cell, x, y):
    """via2 with a met2 pad and a met3 pad that hold it in every direction."""
    via2(cell, x, y)
    box(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def hwire(cell, layer, x0, x1, y, width):
    return box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width):
    return box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def strip_down(cell, row, i, y):
    """Extend strip I's met1 down to y (a ring below)."""
    c = row["strips"][i]
    box(cell, "met1", c - 0.13, y, c + 0.13, row["m1"][1])


def strip_up(cell, row, i, y):
    c = row["strips"][i]
    box(cell, "met1", c - 0.13, row["m1"][0], c + 0.13, y)


def tap_strips(cell, row, nets, tracks, x_end=None):
    """Join every strip named in NETS to its net's met2 track {net: y} with a via1; the
    tracks run from their first strip to their last, or on to x_end."""
    spans = {}
    for i, net in enumerate(nets):
        if net in tracks:
            c = row["strips"][i]
            via1(cell, c, tracks[net])
            lo, hi = spans.get(net, (c, c))
            spans[net] = (min(lo, c), max(hi, c))
    out = {}
    for net, (lo, hi) in spans.items():
        out[net] = hwire(cell, "met2", lo - 0.2, hi + 0.2, tracks[net], TRACK)
    return out


def draw_ota(layout):
    cell = layout.create_cell("ota")

    # bias row: xbias, 4 tails and 7 sinks share one gate bar (IB) and their VSS sources;
    # a shorted dummy finger at each end
    bias_drains = ["OUT", "tail", "OUT", "OUT", "tail", "IB", "OUT", "tail", "OUT", "OUT", "tail", "OUT"]
    x_b = RING + 0.125
    y_b = 1.3
    gates = ["VSS"] + ["IB"] * 24 + ["VSS"]
    bias = fingers(cell, "nfet_01v8", 2.0, 4.0, x_b, y_b, gates)
    width = bias["x1"] + RING
    # the bias ring's implant sets the cell's edges: rails and pin stubs run out to it
    cell_w = width + 0.125
    ring_b = guard_ring(cell, x_b - 0.34, y_b - 0.34, bias["x1"] + 0.34, y_b + 2.76)
    nets = ["VSS", "VSS"]
    for d in bias_drains:
        nets += [d, "VSS"]
    nets.append("VSS")
    for i, net in enumerate(nets):
        if net == "VSS":
            strip_down(cell, bias, i, y_b - 0.34)
        elif net == "IB":
            strip_up(cell, bias, i, bias["bars"][1][1].bottom + 0.1)
    for net, b in bias["bars"]:
        if net == "VSS":
            if b.left < width / 2:
                box(cell, "met1", x_b - 0.34, b.bottom, b.right, b.top)
            else:
                box(cell, "met1", b.left, b.bottom, bias["x1"] + 0.34, b.top)
    y_out, y_tail = y_b + 0.6, y_b + 1.4
    bias_tracks = tap_strips(cell, bias, nets, {"OUT": y_out, "tail": y_tail})
    ib_bar = bias["bars"][1][1]

    # VSS rail
    rail_vss = box(cell, "met1", 0, 0, cell_w, 1.2)

    # input pair: two rows ABBA / BAAB, A = xinn (drain mirror), B = xinp (drain stage1),
    # gate bars facing each other across the INN/INP channel; sources on tail; separate
    # dummy fingers tied to VSS at the row ends
    fw_in, l_in = 10.0, 5.0
    dummy_w = 2 * SD + l_in
    gap = 0.4
    span = 2 * dummy_w + 2 * gap + 8 * (SD + l_in) + SD
    x_p1 = width - RING - span
    x_p0 = x_p1 + dummy_w + gap
    # p+ rings 0.7 apart: their psdm must be 0.38 apart
    ring_p0 = ring_b["ring"].top + 0.7
    y_p0 = ring_p0 + RING
    channel = 2.2
    y_p1 = y_p0 + fw_in + 0.88 + channel
    pair_rows = []
    for y, order, face in ((y_p0, "ABBA", 1), (y_p1, "BAAB", -1)):
        gates = []
        drains = []
        for d in order:
            gates += ["INN", "INN"] if d == "A" else ["INP", "INP"]
            drains.append("mirror" if d == "A" else "stage1")
        row = fingers(cell, "nfet_01v8", fw_in, l_in, x_p0, y, gates, face)
        row["nets"] = ["tail"]
        for d in drains:
            row["nets"] += [d, "tail"]
        row["dummies"] = [fingers(cell, "nfet_01v8", fw_in, l_in, x_p1, y, ["VSS"], face),
                          fingers(cell, "nfet_01v8", fw_in, l_in, row["x1"] + gap, y, ["VSS"], face)]
        box(cell, "nsdm", x_p1 - 0.125, y - 0.125, x_p1 + span + 0.125, y + fw_in + 0.125)
        pair_rows.append(row)
    ring_p = guard_ring(cell, x_p1 - 0.34, y_p0 - 0.34, width - RING + 0.34, y_p1 + fw_in + 0.34)
    # dummies to the ring
    for row, y_ring in ((pair_rows[0], y_p0 - 0.34), (pair_rows[1], y_p1 + fw_in + 0.34)):
        for k, dummy in enumerate(row["dummies"]):
            for i in (0, 1):
                if y_ring < row["m1"][0]:
                    strip_down(cell, dummy, i, y_ring)
                else:
                    strip_up(cell, dummy, i, y_ring)
            b = dummy["bars"][0][1]
            if k == 0:
                box(cell, "met1", x_p1 - 0.34, b.bottom, b.right, b.top)
            else:
                box(cell, "met1", b.left, b.bottom, width - RING + 0.34, b.top)

    # pair tracks: tail away from the gates, then mirror, then stage1
    pair_tracks = []
    for row, base, sign in ((pair_rows[0], y_p0, 1), (pair_rows[1], y_p1 + fw_in, -1)):
        ys = {"tail": base + sign * 2.0, "mirror": base + sign * 5.0, "stage1": base + sign * 8.0}
        pair_tracks.append((ys, tap_strips(cell, row, row["nets"], ys)))

    # INN / INP channel: each bar drops a met1 stub to its own track
    bar_top = pair_rows[0]["bars"][0][1].top
    bar_bottom = pair_rows[1]["bars"][0][1].bottom
    y_inn = bar_top + 0.45
    y_inp = bar_bottom - 0.45
    stub_x = {"INN": [], "INP": []}
    for k, row in enumerate(pair_rows):
        for net, b in row["bars"]:
            y_track = y_inn if net == "INN" else y_inp
            wide = b.width() > 12
            # the long middle bars face each other: stubs at opposite ends
            xs = [b.left + 1.0, b.right - 1.0] if not wide else ([b.left + 1.0] if k == 0 else [b.right - 1.0])
            for sx in xs:
                if k == 0:
                    box(cell, "met1", sx - 0.13, b.bottom, sx + 0.13, y_track + 0.16)
                else:
                    box(cell, "met1", sx - 0.13, y_track - 0.16, sx + 0.13, b.top)
                via1(cell, sx, y_track)
                stub_x[net].append(sx)
    inn = hwire(cell, "met2", min(stub_x["INN"]) - 0.2, cell_w, y_inn, 0.3)
    inp = hwire(cell, "met2", min(stub_x["INP"]) - 0.2, cell_w, y_inp, 0.3)

    # pmos mirror: two rows ABBA / BAAB, A = xdiode (drain mirror), B = xload (drain stage1),
    # all gates on mirror with a shorted dummy finger (gate VDD) at each row end
    fw_m, l_m = 20.0, 5.0
    span_m = 10 * (SD + l_m) + SD
    x_m = width - 0.81 - span_m
    y_m0 = ring_p["ring"].top + 1.0 + 0.18 + RING
    channel_m = 1.0
    y_m1 = y_m0 + fw_m + 0.88 + channel_m
    mirror_rows = []
    for y, order, face in ((y_m0, "ABBA", 1), (y_m1, "BAAB", -1)):
        nets = ["VDD", "VDD"]
        for d in order:
            nets += ["mirror" if d == "A" else "stage1", "VDD"]
        nets.append("VDD")
        row = fingers(cell, "pfet_01v8", fw_m, l_m, x_m, y, ["VDD"] + ["mirror"] * 8 + ["VDD"], face)
        row["nets"] = nets
        mirror_rows.append(row)
    ring_m = guard_ring(cell, x_m - 0.34, y_m0 - 0.34, x_m + span_m + 0.34, y_m1 + fw_m + 0.34, kind="n")
    for row, y_ring in ((mirror_rows[0], y_m0 - 0.34), (mirror_rows[1], y_m1 + fw_m + 0.34)):
        for i, net in enumerate(row["nets"]):
            if net == "VDD":
                if y_ring < row["m1"][0]:
                    strip_down(cell, row, i, y_ring)
                else:
                    strip_up(cell, row, i, y_ring)
    # gate channel: mirror bars joined, dummy bars to the ring sides
    lower, upper = mirror_rows[0]["bars"], mirror_rows[1]["bars"]
    gate_m = box(cell, "met1", lower[1][1].left, lower[1][1].bottom, lower[1][1].right, upper[1][1].top)
    box(cell, "met1", x_m - 0.34, lower[0][1].bottom, lower[0][1].right, upper[0][1].top)
    box(cell, "met1", lower[2][1].left, lower[2][1].bottom, x_m + span_m + 0.34, upper[2][1].top)
    # n+ tap along the gate channel: no pdiff may lie 15 um from an n-tap (LU.3)
    y_tap = (lower[1][1].top + upper[1][1].bottom) / 2
    box(cell, "tap", x_m - 0.34, y_tap - 0.145, x_m + span_m + 0.34, y_tap + 0.145)
    box(cell, "nsdm", x_m - 0.34, y_tap - 0.27, x_m + span_m + 0.34, y_tap + 0.27)
    box(cell, "li1", x_m - 0.34, y_tap - 0.085, x_m + span_m + 0.34, y_tap + 0.085)
    cut_row(cell, "licon", x_m - 0.1, x_m + span_m + 0.1, y_tap - 0.085)
    mirror_tracks = []
    for row, base, sign in ((mirror_rows[0], y_m0, 1), (mirror_rows[1], y_m1 + fw_m, -1)):
        ys = {"stage1": base + sign * 4.0, "mirror": base + sign * 8.0}
        mirror_tracks.append((ys, tap_strips(cell, row, row["nets"], ys)))

    top = ring_m["ring"].top
    rail_vdd = box(cell, "met1", 0, top - 0.29, cell_w, top + 1.2)

    # routing channel left of the pair and the mirror: met3 columns for stage1, mirror, tail
    x_right = min(ring_p["ring"].left, ring_m["ring"].left - 0.18)
    col = {"stage1": x_right - 3.0, "mirror": x_right - 2.0, "tail": x_right - 1.0}
    ends = {net: [] for net in col}
    for ys, tracks in pair_tracks + mirror_tracks:
        for net, y in ys.items():
            t = tracks[net]
            box(cell, "met2", col[net] - 0.25, t.bottom, t.left, t.top)
            pad23(cell, col[net], y)
            ends[net].append(y)
    # tail down to the bias row
    box(cell, "met2", col["tail"] - 0.25, bias_tracks["tail"].bottom, col["tail"] + 0.25, bias_tracks["tail"].top)
    pad23(cell, col["tail"], y_tail)
    ends["tail"].append(y_tail)
    # mirror gate to the mirror column
    y_gate = gate_m.center().y
    pad12(cell, gate_m.left + 0.5, y_gate)
    hwire(cell, "met2", col["mirror"], gate_m.left + 0.5, y_gate, 0.4)
    pad23(cell, col["mirror"], y_gate)

    # small pfets under the VDD rail, above the channel: xoff_drive, xoff_mirror
    y_small = top - (0.42 + 1.05)
    off_mirror = mos(cell, "pfet_01v8", 0.42, 0.5, 1, x=ring_m["ring"].left - 0.7 - 1.71, y=y_small)
    off_drive = mos(cell, "pfet_01v8", 0.42, 0.5, 1, x=off_mirror["ring"].left - 0.7 - 1.71, y=y_small)
    box(cell, "nwell", off_drive["bbox"].left, off_drive["bbox"].bottom, ring_m["ring"].left, top + 0.18)
    for dev in (off_mirror, off_drive):
        s = dev["S"][1]
        box(cell, "met1", s.left, dev["ring"].bottom + 0.29, s.left + 0.26, s.bottom)
    for dev, net in ((off_drive, "stage1"), (off_mirror, "mirror")):
        d = dev["D"][1]
        y = d.center().y
        hwire(cell, "met2", min(col[net], d.left), max(col[net], d.right), y, 0.4)
        pad23(cell, col[net], y)
        ends[net].append(y)

    for net, ys in ends.items():
        vwire(cell, "met3", col[net], min(ys) - 0.25, max(ys) + 0.25, COLUMN)

    # miller resistor: zero at the bottom, stage1 at the top
    x_r = col["stage1"] - 2.6
    y_r = 26.0
    res = res_high_po(cell, 35.0, x=x_r - 0.175, y=y_r)
    a = res["a"][1]
    b = res["b"][1]
    stack_a = via_stack(cell, "met1", "met4", a.left, a.bottom, a.right, a.top)
    stack_b = via_stack(cell, "met1", "met3", b.left, b.bottom, b.right, b.top)
    hwire(cell, "met3", stack_b.left, col["stage1"] + 0.25, stack_b.center().y, 0.6)
    ends["stage1"].append(stack_b.center().y)
    vwire(cell, "met3", col["stage1"], min(ends["stage1"]) - 0.25, max(ends["stage1"]) + 0.25, COLUMN)

    # miller capacitors: 3 x 4 grid, one met3 bottom plate (OUT), top plates (zero) joined on met4
    cap_right = stack_a.left - 1.8
    x_c = cap_right - 0.2 - 2 * CAP_PITCH - CAP_SIDE
    y_c = ring_b["ring"].top + 0.85
    caps = {}
    for i in range(3):
        for j in range(4):
            caps[(i, j)] = mim(cell, CAP_SIDE, x=x_c + i * CAP_PITCH, y=y_c + j * CAP_PITCH)
    plate = box(cell, "met3", x_c - 0.2, y_c - 0.2, cap_right, y_c + 3 * CAP_PITCH + CAP_SIDE + 0.2)
    for (i, j), c in caps.items():
        t = c["top"][1]
        if (i + 1, j) in caps:
            box(cell, "met4", t.right - 1, t.center().y - 1.5, t.right + 1.5, t.center().y + 1.5)
        if (i, j + 1) in caps:
            box(cell, "met4", t.center().x - 1.5, t.top - 1, t.center().x + 1.5, t.top + 1.5)
    t = caps[(2, 1)]["top"][1]
    box(cell, "met4", t.right - 1, stack_a.bottom, stack_a.right, stack_a.top)

    # OUT: bottom plate down to the bias row's OUT track
    for k in range(3):
        xo = x_c + 4 + k * CAP_PITCH
        box(cell, "met3", xo - 1.0, y_out - 0.3, xo + 1.0, plate.bottom + 0.5)
        for dx in (-0.5, 0.0, 0.5):
            via2(cell, xo + dx, y_out)
    box(cell, "met2", bias_tracks["OUT"].left, bias_tracks["OUT"].bottom, cell_w, bias_tracks["OUT"].top)

    # drive pfet left of the resistor, its ring in the VDD rail
    y_drive = top - 11.05
    drive = mos(cell, "pfet_01v8", 20, 0.5, 2, x=x_r - 1.3 - 2.68, y=y_drive)
    s = drive["S"][1]
    box(cell, "met1", s.left, drive["ring"].bottom + 0.29, s.left + 0.26, s.bottom)
    d = drive["D"][1]
    x_od = d.left + 0.13
    # vias above the capm edge, on a met3 tongue of the plate
    vwire(cell, "met2", x_od, plate.top + 0.2, d.top, 0.4)
    box(cell, "met3", x_od - 0.4, plate.top - 0.1, x_od + 0.4, plate.top + 1.3)
    for dy in (0.5, 1.0):
        via2(cell, x_od, plate.top + dy)
    # drive gate to the resistor's stage1 end
    g = drive["G"][1]
    pad12(cell, g.center().x, g.center().y)
    hwire(cell, "met2", g.center().x, stack_b.center().x + 0.185, g.center().y, 0.32)
    vwire(cell, "met2", stack_b.center().x, stack_b.center().y, g.center().y + 0.16, 0.37)

    # power-down inverter, top left
    x_inv = 2.0
    inv_p = mos(cell, "pfet_01v8", 0.84, 0.5, 1, x=x_inv, y=top - (0.84 + 1.05))
    inv_n = mos(cell, "nfet_01v8", 0.42, 0.5, 1, x=x_inv, y=inv_p["bbox"].bottom - 1.0 - 1.05 - 0.42)
    for dev in (inv_p, inv_n):
        s = dev["S"][1]
        box(cell, "met1", s.left, dev["ring"].bottom + 0.29, s.left + 0.26, s.bottom)
    # pd_b: inverter drains, then along the VDD rail on met2 to the clamp gates
    dp, dn = inv_p["D"][1], inv_n["D"][1]
    x_pdb = dp.right + 0.6
    y_pdb = top + 0.35
    hwire(cell, "met2", dp.left, x_pdb + 0.2, dp.center().y, 0.5)
    hwire(cell, "met2", dn.left, x_pdb + 0.2, dn.center().y, 0.5)
    vwire(cell, "met2", x_pdb, dn.center().y, y_pdb + 0.15, 0.4)
    xs = [x_pdb]
    for dev in (off_drive, off_mirror):
        g = dev["G"][1]
        pad12(cell, g.center().x, g.center().y, 0.26)
        vwire(cell, "met2", g.center().x, g.center().y, y_pdb + 0.15, 0.32)
        xs.append(g.center().x)
    hwire(cell, "met2", min(xs) - 0.2, max(xs) + 0.16, y_pdb, 0.3)
    # PD: inverter gates joined on met1 at their left, up to the met3 wire along the top
    gp, gn = inv_p["G"][1], inv_n["G"][1]
    x_pd = 0.6
    y_pd = top + 0.85
    for g in (gp, gn):
        pad12(cell, g.left + 0.16, g.center().y, 0.26)
        hwire(cell, "met2", x_pd - 0.2, g.left + 0.32, g.center().y, 0.26)
    hwire(cell, "met3", x_pd - 0.25, cell_w, y_pd, 0.5)
    pad23(cell, x_pd, y_pd)

    # xoff_bias at the bias row's left end; PD down the left edge on met2
    off_bias = mos(cell, "nfet_01v8", 0.42, 0.5, 1, x=3.0, y=ring_b["ring"].top + 0.7 + 1.04)
    s = off_bias["S"][1]
    box(cell, "met1", s.left, off_bias["ring"].bottom + 0.29, s.left + 0.26, s.bottom)
    g = off_bias["G"][1]
    pad12(cell, g.left + 0.16, g.center().y, 0.26)
    hwire(cell, "met2", x_pd - 0.2, g.left + 0.32, g.center().y, 0.26)
    vwire(cell, "met2", x_pd, g.center().y - 0.13, y_pd, 0.4)
    d = off_bias["D"][1]
    x_ib = ib_bar.left + 0.6
    hwire(cell, "met2", d.left, x_ib + 0.16, d.center().y, 0.5)
    vwire(cell, "met2", x_ib, ib_bar.center().y, d.center().y, 0.32)
    pad12(cell, x_ib, ib_bar.center().y)
    # IB pin from the bar's right end
    x_ibp = ib_bar.right - 0.6
    pad12(cell, x_ibp, ib_bar.center().y)
    ib = hwire(cell, "met2", x_ibp - 0.16, cell_w, ib_bar.center().y, 0.32)

    # VSS strap up the left edge to the rings of xoff_bias and xinv_n, whose sources reach
    # VSS through their rings
    strap_x = (ring_b["ring"].left, ring_b["ring"].left + 0.5)
    box(cell, "met1", strap_x[0], ring_b["ring"].bottom, strap_x[1], inv_n["ring"].center().y + 0.25)
    for dev in (off_bias, inv_n):
        r = dev["ring"]
        box(cell, "met1", strap_x[0], r.center().y - 0.25, r.left + 0.29, r.center().y + 0.25)

    # pins
    edge = cell_w - 0.3
    label(cell, "met1", "VSS", edge, rail_vss.center().y)
    label(cell, "met1", "VDD", edge, rail_vdd.center().y)
    label(cell, "met2", "INP", edge, inp.center().y)
    label(cell, "met2", "INN", edge, inn.center().y)
    label(cell, "met2", "OUT", edge, y_out)
    label(cell, "met2", "IB", edge, ib.center().y)
    label(cell, "met3", "PD", edge, y_pd)
    return cell


if __name__ == "__main__":
    write_gds(draw_ota, sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds")
