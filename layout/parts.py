# units are um; each helper returns its terminals' access shapes as {name: (layer, DBox)}
# layers from the kit's klayout sky130A.map, rules from its Magic tech file and device generator
import math
import os
import klayout.db as db

L = {  # name: (layer, datatype)
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
    # text labels on the label purpose (sky130A.map NAME rows), pins on 16
    "li1.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5),
    "met3.label": (70, 5), "met4.label": (71, 5),
    "li1.pin": (67, 16), "met1.pin": (68, 16), "met2.pin": (69, 16),
    "met3.pin": (70, 16), "met4.pin": (71, 16),
}
METALS = ["li1", "met1", "met2", "met3", "met4"]
# cut between METALS[i] and METALS[i+1]: (layer, size, space, enclosure below, enclosure above)
# the enclosures are the larger "one direction" values, used on all sides
CUTS = [("mcon", 0.17, 0.19, 0.0, 0.06),
        ("via", 0.15, 0.17, 0.085, 0.085),
        ("via2", 0.20, 0.20, 0.085, 0.065),
        ("via3", 0.20, 0.20, 0.09, 0.065)]
MIN_W = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
MIN_AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    """One rectangle on a named layer; returns its DBox."""
    ly = cell.layout()
    b = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(ly.layer(*L[layer])).insert(b)
    return b


def label(cell, layer, text, x, y):
    """A text on the metal's label purpose (LAYER.label, datatype 5) at (x, y), which must lie
    on that metal's drawing in the top cell: signoff and Magic name the net by it."""
    ly = cell.layout()
    cell.shapes(ly.layer(*L[layer + ".label"])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def cut_array(cell, layer, size, space, x0, y0, x1, y1):
    """Centre as many SIZE cuts at pitch SIZE+SPACE as fit in the box; returns their count."""
    pitch = size + space
    nx = int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1
    ny = int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1
    if nx < 1 or ny < 1 or x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        return 0
    # snap the array's origin to twice the grid so that cut centres stay on grid
    ox = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    oy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
    ox, oy = math.floor(ox / GRID + 1e-6) * GRID, math.floor(oy / GRID + 1e-6) * GRID
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
    return nx * ny


# via stack
def via_stack(cell, bot, top, x0, y0, x1, y1):
    """Metals BOT..TOP (li1, met1..met4) over the wire box, with the cuts between them.
    The box grows about its centre to hold one cut of every level and each metal's
    minimum width and area. Returns the DBox that all the metals cover."""
    i0, i1 = METALS.index(bot), METALS.index(top)
    assert i0 < i1
    need = 0.0
    for k in range(i0, i1):
        _, size, _, eb, ea = CUTS[k]
        need = max(need, size + 2 * max(eb, ea))
    for m in METALS[i0:i1 + 1]:
        need = max(need, MIN_W[m])
    w, h = max(x1 - x0, need), max(y1 - y0, need)
    area = max(MIN_AREA[m] for m in METALS[i0:i1 + 1])
    if w * h < area:
        if w >= h:
            w = area / h
        else:
            h = area / w
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    w, h = math.ceil(w / (2 * GRID) - 1e-6) * 2 * GRID, math.ceil(h / (2 * GRID) - 1e-6) * 2 * GRID
    b = db.DBox(snap(cx - w / 2), snap(cy - h / 2), snap(cx + w / 2), snap(cy + h / 2))
    for m in METALS[i0:i1 + 1]:
        box(cell, m, b.left, b.bottom, b.right, b.top)
    for k in range(i0, i1):
        name, size, space, eb, ea = CUTS[k]
        e = max(eb, ea)
        cut_array(cell, name, size, space, b.left + e, b.bottom + e, b.right - e, b.top - e)
    return b


# guard ring
def guard_ring(cell, x0, y0, x1, y1, kind="p", width=0.29, met1=True):
    """A tap ring whose inner edge is the box (x0, y0, x1, y1).
    kind "p": p+ tap (psdm) in the substrate, for VSS; kind "n": n+ tap (nsdm) in an nwell
    that encloses the ring by 0.18 (the caller's nwell may be larger), for VDD.
    licon + li1 all round; mcon + met1 all round when met1. Returns {"B": (layer, the left
    side's DBox), "ring": outer DBox}."""
    w = width
    ox0, oy0, ox1, oy1 = x0 - w, y0 - w, x1 + w, y1 + w
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
    for s in sides:
        box(cell, "tap", *s)
        box(cell, "li1", *s)
        if met1:
            box(cell, "met1", *s)
    imp = "psdm" if kind == "p" else "nsdm"
    e = 0.125  # implant enclosure of tap
    for (a, b_, c, d) in [(ox0 - e, oy0 - e, ox1 + e, y0 + e), (ox0 - e, y1 - e, ox1 + e, oy1 + e),
                          (ox0 - e, y0 + e, x0 + e, y1 - e), (x1 - e, y0 + e, ox1 + e, y1 - e)]:
        box(cell, imp, a, b_, c, d)
    if kind == "n":
        box(cell, "nwell", ox0 - 0.18, oy0 - 0.18, ox1 + 0.18, oy1 + 0.18)
    # contacts: 0.12 from the ring's corners along each side (tap encloses licon by 0.12 one way)
    m = (w - 0.17) / 2
    rows = [(x0 + 0.12, oy0 + m, x1 - 0.12, y0 - m), (x0 + 0.12, y1 + m, x1 - 0.12, oy1 - m),
            (ox0 + m, y0 + 0.12, x0 - m, y1 - 0.12), (x1 + m, y0 + 0.12, ox1 - m, y1 - 0.12)]
    for r in rows:
        cut_array(cell, "licon", 0.17, 0.19, *r)
        if met1:
            cut_array(cell, "mcon", 0.17, 0.19, *r)
    return {"B": ("met1" if met1 else "li1", db.DBox(snap(ox0), snap(y0), snap(x0), snap(y1))),
            "ring": db.DBox(snap(ox0), snap(oy0), snap(ox1), snap(oy1))}


# MOS
MOS_KINDS = {  # name: (diff implant, lvt, in nwell)
    "nfet_01v8": ("nsdm", False, False), "nfet_01v8_lvt": ("nsdm", True, False),
    "pfet_01v8": ("psdm", False, True), "pfet_01v8_lvt": ("psdm", True, True),
}
SD = 0.29  # source/drain diffusion length: licon 0.17 with 0.06 on both sides (ad = 0.29 w/nf)


def mos(cell, kind, w, l, nf=1, x=0.0, y=0.0, ring=True, ring_met1=True):
    """A MOS transistor of total width W (each of the NF fingers W/NF), length L, lower-left
    diffusion corner at (x, y). Vertical poly fingers; source/drain strips alternate S D S ..
    from the left, each with licon + li1 + mcon + met1 (0.26 wide) over the finger's height.
      S: met1 strips joined by a met1 bus 0.30 tall below the diffusion.
      D: via1 on each drain strip, joined by a met2 bus 0.50 tall across the fingers' middle.
      G: poly fingers joined by a poly bar above the diffusion with licon (npc), li1, mcon,
         met1 bar.
      B: a guard ring (p+ tap for nfets, n+ tap in the nwell for pfets) when ring.
    lvt kinds get lvtn over the diffusion grown by 0.18; pfets get an nwell (0.18 past pdiff,
    or the ring's). Returns {"S","D","G"[,"B"]: (layer, DBox)} and "bbox"."""
    imp, lvt, pmos = MOS_KINDS[kind]
    fw = w / nf
    assert abs(fw / GRID - round(fw / GRID)) < 1e-6, "w/nf must be on the 5 nm grid"
    fw = snap(fw)
    pitch = SD + l
    xd1 = x + nf * pitch + SD
    box(cell, "diff", x, y, xd1, y + fw)
    box(cell, imp, x - 0.125, y - 0.125, xd1 + 0.125, y + fw + 0.125)
    if lvt:
        box(cell, "lvtn", x - 0.18, y - 0.18, xd1 + 0.18, y + fw + 0.18)
    # contacts along a strip: 0.04 from the diffusion's ends, pitch 0.36 (mcon spacing 0.19)
    n = int(math.floor((fw - 0.08 - 0.17) / 0.36 + 1e-6)) + 1
    cy0 = snap(y + (fw - (n - 1) * 0.36 - 0.17) / 2)
    cy1 = cy0 + (n - 1) * 0.36 + 0.17
    strips = []
    for i in range(nf + 1):
        sx = x + i * pitch + (SD - 0.17) / 2
        for j in range(n):
            box(cell, "licon", sx, cy0 + j * 0.36, sx + 0.17, cy0 + j * 0.36 + 0.17)
            box(cell, "mcon", sx, cy0 + j * 0.36, sx + 0.17, cy0 + j * 0.36 + 0.17)
        box(cell, "li1", sx, cy0 - 0.08, sx + 0.17, cy1 + 0.08)
        strips.append(sx + 0.085)  # centre
    m1_top = max(cy1 + 0.06, cy0 - 0.06 + 0.37)  # met1 area >= 0.083 with 0.26 width
    # source: even strips, met1 down to the bus
    sb = (y - 0.20 - 0.30, y - 0.20)
    for i in range(0, nf + 1, 2):
        box(cell, "met1", strips[i] - 0.13, sb[0], strips[i] + 0.13, m1_top)
    s_bus = box(cell, "met1", strips[0] - 0.13, sb[0], strips[-1 if nf % 2 == 0 else -2] + 0.13, sb[1])
    # drain: odd strips, via1 + met2 bus
    ym = y + fw / 2
    vb = (snap(ym - 0.25), snap(ym + 0.25))
    for i in range(1, nf + 1, 2):
        box(cell, "met1", strips[i] - 0.13, cy0 - 0.06, strips[i] + 0.13, m1_top)
        box(cell, "via", strips[i] - 0.075, ym - 0.075, strips[i] + 0.075, ym + 0.075)
    dl = strips[1] - 0.13
    dr = strips[nf if nf % 2 == 1 else nf - 1] + 0.13
    d_bus = box(cell, "met2", dl, vb[0], dr, vb[1])
    # the drain strips' met1 must hold the via with 0.085 at its ends
    for i in range(1, nf + 1, 2):
        box(cell, "met1", strips[i] - 0.13, ym - 0.16, strips[i] + 0.13, ym + 0.16)
    # gate: fingers from 0.13 below the diffusion to a poly bar 0.16 above it (poly licon
    # 0.24 from the diffusion: Magic wants 0.235 to pdiff, licon.9 + psdm.5a)
    gy0 = y + fw + 0.16
    gx0, gx1 = x + SD, x + nf * pitch
    for i in range(nf):
        box(cell, "poly", x + SD + i * pitch, y - 0.13, x + SD + i * pitch + l, gy0)
    bx0, bx1 = gx0, gx1
    if bx1 - bx0 < 0.27:
        c = (bx0 + bx1) / 2
        bx0, bx1 = c - 0.135, c + 0.135
    box(cell, "poly", bx0, gy0, bx1, gy0 + 0.33)
    cut_array(cell, "licon", 0.17, 0.19, bx0 + 0.05, gy0 + 0.08, bx1 - 0.05, gy0 + 0.25)
    cut_array(cell, "mcon", 0.17, 0.19, bx0 + 0.05, gy0 + 0.08, bx1 - 0.05, gy0 + 0.25)
    box(cell, "npc", bx0 - 0.05, gy0 - 0.02, bx1 + 0.05, gy0 + 0.35)
    box(cell, "li1", bx0 - 0.03, gy0 + 0.08, bx1 + 0.03, gy0 + 0.25)
    g_bar = box(cell, "met1", bx0 - 0.01, gy0 + 0.05, bx1 + 0.01, gy0 + 0.28)
    if (g_bar.width()) * g_bar.height() < 0.083:
        c = g_bar.center().x
        g_bar = box(cell, "met1", c - 0.185, gy0 + 0.05, c + 0.185, gy0 + 0.28)
    # everything of the device but the ring lies in this box
    inner = db.DBox(x - 0.125, sb[0], xd1 + 0.125, gy0 + 0.35)
    inner = inner + db.DBox(bx0 - 0.05, gy0, bx1 + 0.05, gy0 + 0.35) + db.DBox(g_bar.left, gy0, g_bar.right, gy0 + 0.35)
    out = {"S": ("met1", s_bus), "D": ("met2", d_bus), "G": ("met1", g_bar)}
    bbox = inner
    if ring:
        # ring inner edge: 0.34 from the diffusion (implants abut), 0.25 from poly/li1/met1
        rx0 = min(x - 0.34, inner.left - 0.25 + 0.125)
        rx1 = max(xd1 + 0.34, inner.right + 0.25 - 0.125)
        ry0 = min(y - 0.34, sb[0] - 0.25)
        ry1 = max(y + fw + 0.34, gy0 + 0.35 + 0.25)
        r = guard_ring(cell, snap(rx0), snap(ry0), snap(rx1), snap(ry1),
                       kind="n" if pmos else "p", met1=ring_met1)
        out.update(r)
        bbox = r["ring"].enlarged(0.18, 0.18) if pmos else r["ring"]
    elif pmos:
        box(cell, "nwell", x - 0.18, y - 0.18, xd1 + 0.18, y + fw + 0.18)
    out["bbox"] = bbox
    return out


# MIM
def mim(cell, side, x=0.0, y=0.0, bot_tab=False):
    """sky130_fd_pr__cap_mim_m3_1, square capm of SIDE um with its lower-left at (x, y), as
    the kit's cap_draw: met3 bottom plate 0.2 past capm; via3 array (0.2, pitch 0.4) 0.4
    inside capm; met4 top plate 0.195 inside capm. bot_tab: the kit's bottom contact, met3
    extended right with a via3 column under a met4 strip 1.16 from capm (reach the bottom
    plate on met4). Returns {"top": ("met4", box), "bot": ("met3" or "met4", box)}."""
    s = side
    box(cell, "capm", x, y, x + s, y + s)
    m3 = box(cell, "met3", x - 0.2, y - 0.2, x + s + (1.66 if bot_tab else 0.2), y + s + 0.2)
    top = box(cell, "met4", x + 0.195, y + 0.195, x + s - 0.195, y + s - 0.195)
    cut_array(cell, "via3", 0.2, 0.2, x + 0.4, y + 0.4, x + s - 0.4, y + s - 0.4)
    out = {"top": ("met4", top), "bot": ("met3", m3)}
    if bot_tab:
        t = box(cell, "met4", x + s + 1.16, y - 0.14, x + s + 1.64, y + s + 0.14)
        cut_array(cell, "via3", 0.2, 0.2, x + s + 1.30, y - 0.05, x + s + 1.50, y + s + 0.05)
        out["bot"] = ("met4", t)
    return out


# res_high_po
def res_high_po(cell, l, x=0.0, y=0.0, w=0.35):
    """sky130_fd_pr__res_high_po (0.35 um, the kit's res_high_po_0p35 with guard 0): a straight
    vertical poly body of length L (66/13 poly.res marks it) with the kit's heads: one
    0.19 x 2.0 licon, li1 and met1 at each end; rpm, psdm and npc over all. The body's
    lower-left at (x, y). Returns {"a": bottom met1, "b": top met1}."""
    assert abs(w - 0.35) < 1e-9, "only w=0.35 (the kit's 0p35 heads)"
    cx = x + w / 2
    y0, y1 = y, y + l
    box(cell, "polyres", cx - 0.175, y0, cx + 0.175, y1)
    box(cell, "poly", cx - 0.175, y0 - 2.08, cx + 0.175, y1 + 2.08)
    box(cell, "rpm", cx - 0.635, y0 - 2.28, cx + 0.635, y1 + 2.28)
    box(cell, "psdm", cx - 0.285, y0 - 2.19, cx + 0.285, y1 + 2.19)
    box(cell, "npc", cx - 0.27, y0 - 2.175, cx + 0.27, y1 + 2.175)
    out = {}
    for name, sgn, edge in (("a", -1, y0), ("b", 1, y1)):
        # head: licon 0.19 x 2.0 from the body's end outwards; li1 0.08 past it; a column of
        # mcon from 0.01 past the body's end at pitch 0.36; met1 0.055 / 0.05 past them
        def span(d0, d1):
            return (edge + sgn * d0, edge + sgn * d1)
        a, b = span(0.0, 2.0)
        box(cell, "licon", cx - 0.095, a, cx + 0.095, b)
        a, b = span(-0.08, 2.08)
        box(cell, "li1", cx - 0.175, a, cx + 0.175, b)
        for j in range(6):
            a, b = span(0.01 + j * 0.36, 0.18 + j * 0.36)
            box(cell, "mcon", cx - 0.085, a, cx + 0.085, b)
        a, b = span(-0.055, 2.05)
        out[name] = ("met1", box(cell, "met1", cx - 0.125, a, cx + 0.125, b))
    return out


def write_gds(draw, path):
    """Draw one top cell into a new layout and write it to PATH."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    size = cell.dbbox()
    print(f"{cell.name}: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
