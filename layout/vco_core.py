import os
import sys

import klayout.db as db

# RULES
# SKY130 values in um, from the kit's KLayout deck (sky130A_mr.drc) and Magic's rules (sky130A.tech)
GRID = 0.005
GATE_EXT = 0.13            # poly past diffusion
POLY_SPACE = 0.21
LICON = 0.17
LICON_SPACE = 0.17
LICON_GATE = 0.055         # diffusion contact to gate
LICON_END = 0.12           # diffusion and tap around the last contact
POLY_ENC_LICON = 0.08
PAD_GAP = 0.155            # diffusion edge to gate pad
NPC_ENC = 0.10
LI_ENC = 0.08
MCON = 0.17
MCON_SPACE = 0.19
M1_ENC_MCON = 0.06
COLUMN_W = 0.29            # met1 over a strip: holds a via1 with 0.07 a side
VIA1 = 0.15
VIA1_SPACE = 0.17
VIA1_ENC = 0.085
VIA2 = 0.20
VIA2_SPACE = 0.20
VIA2_ENC = 0.085
VIA3 = 0.20
VIA3_SPACE = 0.20
VIA3_ENC = 0.09
VIA4 = 0.80
VIA4_SPACE = 0.80
VIA4_ENC_M4 = 0.19
VIA4_ENC_M5 = 0.31
IMPLANT_ENC = 0.125
LVTN_ENC = 0.18
NWELL_ENC = 0.18
TAP_W = 0.29
TAP_GAP = 0.50             # device diffusion to its tap ring
CAPM_M3_ENC = 0.20         # bottom plate around the cap layer
CAPM_VIA3_ENC = 0.40       # top plate contacts inside the cap layer
CAPM_VIA_GAP = 0.50        # bottom plate contacts clear of the cap layer
PLATE_LIP = 1.00           # bottom plate's contact strip
RES_W = 0.35               # res_high_po body width
RES_HEAD = 2.08            # contact head at each end of the body
RES_LICON = (0.19, 2.00)   # res_high_po's slotted contact
RES_RPM_W = 1.27
RES_PSDM_ENC = 0.11
RES_NPC_ENC = 0.095
RES_RPM_END = 0.20
RES_PITCH = 0.83

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUTS = {  # cut between METALS[i] and METALS[i + 1]: layer, size, space, lower and upper enclosure
    "li": ("mcon", MCON, MCON_SPACE, 0.0, M1_ENC_MCON),
    "met1": ("via1", VIA1, VIA1_SPACE, VIA1_ENC, VIA1_ENC),
    "met2": ("via2", VIA2, VIA2_SPACE, VIA2_ENC, VIA2_ENC),
    "met3": ("via3", VIA3, VIA3_SPACE, VIA3_ENC, VIA3_ENC),
    "met4": ("via4", VIA4, VIA4_SPACE, VIA4_ENC_M4, VIA4_ENC_M5),
}

LY = db.Layout()
LY.dbu = 0.001
TOP = LY.create_cell("vco_core")


def nm(v):
    return int(round(v / GRID)) * int(round(GRID * 1000))


def box(layer, x0, y0, x1, y1, cell=None):
    cell = cell or TOP
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    # the corner snaps to the grid and the size is kept, so cuts keep their exact size
    a, b = nm(x0), nm(y0)
    cell.shapes(LY.layer(*LAYERS[layer])).insert(db.Box(a, b, a + nm(x1 - x0), b + nm(y1 - y0)))
    return (x0, y0, x1, y1)


def label(layer, x, y, text):
    TOP.shapes(LY.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def array(x0, x1, size, space, lo=0.0):
    """Centres of as many cuts as fit between x0 and x1."""
    n = max(1, int((x1 - x0 - size + space + 1e-9) // (size + space)))
    start = (x0 + x1) / 2 - (n * size + (n - 1) * space) / 2
    start = round(start / GRID) * GRID
    return [start + i * (size + space) + size / 2 for i in range(n)]


def cuts(layer, x0, y0, x1, y1, size, space):
    for cx in array(x0, x1, size, space):
        for cy in array(y0, y1, size, space):
            box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def via(lower, upper, x0, y0, x1, y1):
    """Metal from lower to upper over the box, with every cut between them."""
    i, j = METALS.index(lower), METALS.index(upper)
    for k in range(i, j + 1):
        box(METALS[k], x0, y0, x1, y1)
    for k in range(i, j):
        cut, size, space, enc_lo, enc_hi = CUTS[METALS[k]]
        enc = max(enc_lo, enc_hi)
        cuts(cut, x0 + enc, y0 + enc, x1 - enc, y1 - enc, size, space)


# DEVICES

def mos_row(x0, y0, w, l, gates, strips, kind):
    """One row of fingers on one diffusion. gates[i] is (net, 'top' or 'bottom') or ('dummy', side),
    strips[i] the net of the diffusion strip left of finger i. Returns the row's geometry."""
    pad = max(l, LICON + 2 * POLY_ENC_LICON)
    strip = max(2 * LICON_GATE + LICON + 0.005, pad + POLY_SPACE - l)
    pitch = strip + l
    n = len(gates)
    x1 = x0 + n * pitch + strip
    y1 = y0 + w
    box("diff", x0, y0, x1, y1)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    box(implant, x0 - IMPLANT_ENC, y0 - IMPLANT_ENC, x1 + IMPLANT_ENC, y1 + IMPLANT_ENC)
    if kind.endswith("lvt"):
        box("lvtn", x0 - LVTN_ENC, y0 - LVTN_ENC, x1 + LVTN_ENC, y1 + LVTN_ENC)
    # diffusion strips: contacts, li, met1 column
    centres = [x0 + i * pitch + strip / 2 for i in range(n + 1)]
    licons = array(y0 + LICON_END, y1 - LICON_END, LICON, LICON_SPACE)
    li_y = (licons[0] - LICON / 2 - LI_ENC, licons[-1] + LICON / 2 + LI_ENC)
    if li_y[1] - li_y[0] > w:
        li_y = (y0 + w / 2 - LICON / 2, y0 + w / 2 + LICON / 2)
    mcons = array(li_y[0], li_y[1], MCON, MCON_SPACE)
    col = (mcons[0] - MCON / 2 - M1_ENC_MCON, mcons[-1] + MCON / 2 + M1_ENC_MCON)
    if col[1] - col[0] < 0.45:
        col = ((col[0] + col[1]) / 2 - 0.225, (col[0] + col[1]) / 2 + 0.225)
    for cx in centres:
        for cy in licons:
            box("licon", cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
        box("li", cx - LICON / 2, li_y[0], cx + LICON / 2, li_y[1])
        for cy in mcons:
            box("mcon", cx - MCON / 2, cy - MCON / 2, cx + MCON / 2, cy + MCON / 2)
        box("met1", cx - COLUMN_W / 2, col[0], cx + COLUMN_W / 2, col[1])
    # gates: fingers, pads and rails
    pad_lo = PAD_GAP
    pad_hi = PAD_GAP + LICON + 2 * POLY_ENC_LICON
    rails = {}
    sides = set()
    for i, (net, side) in enumerate(gates):
        gx = x0 + strip + i * pitch
        gc = gx + l / 2
        if side == "top":
            py0, py1 = y1 + pad_lo, y1 + pad_hi
            box("poly", gx, y0 - GATE_EXT, gx + l, py0)
        else:
            py0, py1 = y0 - pad_hi, y0 - pad_lo
            box("poly", gx, py0 + (pad_hi - pad_lo), gx + l, y1 + GATE_EXT)
        box("poly", gc - pad / 2, py0, gc + pad / 2, py1)
        ly0, ly1 = py0 + POLY_ENC_LICON, py1 - POLY_ENC_LICON
        box("licon", gc - LICON / 2, ly0, gc + LICON / 2, ly1)
        box("li", gc - LICON / 2 - LI_ENC, ly0, gc + LICON / 2 + LI_ENC, ly1)
        sides.add((side, ly0 - NPC_ENC, ly1 + NPC_ENC))
        if net == "dummy":
            # a dummy finger: gate tied through li to its outer strip, shorted to it
            sx = centres[0] if i == 0 else centres[-1]
            box("li", sx - LICON / 2, min(li_y[0], ly0), sx + LICON / 2, max(li_y[1], ly1))
            box("li", min(sx, gc) - LICON / 2, ly0, max(sx, gc) + LICON / 2, ly1)
            continue
        box("mcon", gc - MCON / 2, ly0, gc + MCON / 2, ly1)
        r = rails.setdefault((net, side), [gc, gc, ly0 - M1_ENC_MCON, ly1 + M1_ENC_MCON])
        r[0], r[1] = min(r[0], gc), max(r[1], gc)
    for side, a, b in sides:
        box("npc", x0, a, x1, b)
    for (net, side), (a, b, c0, c1) in rails.items():
        box("met1", a - COLUMN_W / 2, c0, b + COLUMN_W / 2, c1)
    return {"x0": x0, "x1": x1, "y0": y0, "y1": y1, "centres": centres, "strips": strips,
            "column": col, "rails": {k: (v[2], v[3]) for k, v in rails.items()},
            "rail_x": {k: (v[0] - COLUMN_W / 2, v[1] + COLUMN_W / 2) for k, v in rails.items()},
            "pitch": pitch, "strip": strip}


def buses(row, order, extend=None):
    """met2 buses over the row, one a net in order, each with via1 on its net's strips.
    extend[net] = (x_left, x_right) widens a bus beyond the row. Returns each bus's (y0, y1)."""
    a, b = row["column"][0] + 0.15, row["column"][1] - 0.15
    n = len(order)
    gap = 0.3
    h = (b - a - (n - 1) * gap) / n
    out = {}
    for k, net in enumerate(order):
        y0 = a + k * (h + gap)
        y1 = y0 + h
        xl, xr = row["x0"], row["x1"]
        if extend and net in extend:
            xl, xr = min(xl, extend[net][0]), max(xr, extend[net][1])
        box("met2", xl, y0, xr, y1)
        for cx, s in zip(row["centres"], row["strips"]):
            if s == net:
                cuts("via1", cx - VIA1 / 2, y0 + VIA1_ENC - 0.03, cx + VIA1 / 2, y1 - VIA1_ENC + 0.03,
                     VIA1, VIA1_SPACE)
        out[net] = (y0, y1)
    return out


def tap_ring(x0, y0, x1, y1, kind, metal_sides=("top", "bottom")):
    """Tap ring whose inner edge is the box; li all round, met1 on the named sides.
    kind 'n' is an n-tap in its own n-well, 'p' a p-tap. Returns the outer box."""
    implant = "nsdm" if kind == "n" else "psdm"
    ox0, oy0, ox1, oy1 = x0 - TAP_W, y0 - TAP_W, x1 + TAP_W, y1 + TAP_W
    sides = {"bottom": (ox0, oy0, ox1, y0), "top": (ox0, y1, ox1, oy1),
             "left": (ox0, y0, x0, y1), "right": (x1, y0, ox1, y1)}
    for name, (a, b, c, d) in sides.items():
        box("tap", a, b, c, d)
        horizontal = name in ("top", "bottom")
        mid = (b + d) / 2 if horizontal else (a + c) / 2
        if horizontal:
            for cx in array(a + LICON_END, c - LICON_END, LICON, LICON_SPACE):
                box("licon", cx - LICON / 2, mid - LICON / 2, cx + LICON / 2, mid + LICON / 2)
            box("li", a + 0.06, mid - LICON / 2, c - 0.06, mid + LICON / 2)
        else:
            for cy in array(b + 0.4, d - 0.4, LICON, LICON_SPACE):
                box("licon", mid - LICON / 2, cy - LICON / 2, mid + LICON / 2, cy + LICON / 2)
            box("li", mid - LICON / 2, b - 0.1, mid + LICON / 2, d + 0.1)
        if name in metal_sides:
            for cx in array(a + 0.3, c - 0.3, MCON, MCON_SPACE):
                box("mcon", cx - MCON / 2, mid - MCON / 2, cx + MCON / 2, mid + MCON / 2)
            box("met1", a + 0.15, mid - COLUMN_W / 2, c - 0.15, mid + COLUMN_W / 2)
    box(implant, ox0 - IMPLANT_ENC, oy0 - IMPLANT_ENC, ox1 + IMPLANT_ENC, y0 + IMPLANT_ENC)
    box(implant, ox0 - IMPLANT_ENC, y1 - IMPLANT_ENC, ox1 + IMPLANT_ENC, oy1 + IMPLANT_ENC)
    box(implant, ox0 - IMPLANT_ENC, y0, x0 + IMPLANT_ENC, y1)
    box(implant, x1 - IMPLANT_ENC, y0, ox1 + IMPLANT_ENC, y1)
    if kind == "n":
        box("nwell", ox0 - NWELL_ENC, oy0 - NWELL_ENC, ox1 + NWELL_ENC, oy1 + NWELL_ENC)
    return (ox0, oy0, ox1, oy1)


def ring_rail(ring, side):
    """The met1 band of a ring's side: (x0, y0, x1, y1)."""
    ox0, oy0, ox1, oy1 = ring
    y = oy0 + TAP_W / 2 if side == "bottom" else oy1 - TAP_W / 2
    return (ox0 + 0.15, y - COLUMN_W / 2, ox1 - 0.15, y + COLUMN_W / 2)


def mim(x0, y0, w, l, lip="left", top_plate=True):
    """cap_mim_m3_1 of w x l um with its cap layer's corner at (x0, y0): via3 to the met4 above it
    (the strap, or a plate of its own when top_plate), and a met3 lip on one side for the bottom
    plate's via2. Returns the lip's box."""
    x1, y1 = x0 + w, y0 + l
    box("capm", x0, y0, x1, y1)
    px0, py0, px1, py1 = x0 - CAPM_M3_ENC, y0 - CAPM_M3_ENC, x1 + CAPM_M3_ENC, y1 + CAPM_M3_ENC
    if lip == "left":
        px0 = x0 - PLATE_LIP
        lip_box = (px0, y0, x0 - CAPM_VIA_GAP, y1)
    elif lip == "right":
        px1 = x1 + PLATE_LIP
        lip_box = (x1 + CAPM_VIA_GAP, y0, px1, y1)
    else:
        py0 = y0 - PLATE_LIP
        lip_box = (x0, py0, x1, y0 - CAPM_VIA_GAP)
    box("met3", px0, py0, px1, py1)
    cuts("via3", x0 + CAPM_VIA3_ENC, y0 + CAPM_VIA3_ENC, x1 - CAPM_VIA3_ENC, y1 - CAPM_VIA3_ENC,
         VIA3, VIA3_SPACE)
    if top_plate:
        box("met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
    return lip_box


def plate_via2(lip):
    """via2 from a bottom plate's lip down to a met2 pad under it."""
    a, b, c, d = lip
    box("met2", a, b, c, d)
    cuts("via2", a + VIA2_ENC, b + VIA2_ENC, c - VIA2_ENC, d - VIA2_ENC, VIA2, VIA2_SPACE)


def resistor_row(x0, y0, length, count):
    """count horizontal res_high_po of 0.35 x length um, stacked at RES_PITCH from (x0, y0), under
    one rpm, psdm and npc. Returns the heads' met1 boxes, (left, right) per resistor."""
    total = length + 2 * RES_HEAD
    heads = []
    for k in range(count):
        y = y0 + k * RES_PITCH
        box("poly", x0, y, x0 + total, y + RES_W)
        box("polyres", x0 + RES_HEAD, y, x0 + RES_HEAD + length, y + RES_W)
        pair = []
        for hx in (x0, x0 + total - RES_HEAD):
            cx0 = hx + (0.08 if hx == x0 else RES_HEAD - 0.08 - RES_LICON[1])
            cy = y + RES_W / 2
            box("licon", cx0, cy - RES_LICON[0] / 2, cx0 + RES_LICON[1], cy + RES_LICON[0] / 2)
            lx0 = hx if hx == x0 else hx - 0.08
            box("li", lx0, y, lx0 + RES_HEAD + 0.08, y + RES_W)
            for mx in array(lx0 + 0.05, lx0 + RES_HEAD + 0.03, MCON, MCON_SPACE):
                box("mcon", mx - MCON / 2, cy - MCON / 2, mx + MCON / 2, cy + MCON / 2)
            pair.append(box("met1", lx0 + 0.03, y, lx0 + RES_HEAD + 0.05, y + RES_W))
        heads.append(pair)
    ytop = y0 + (count - 1) * RES_PITCH + RES_W
    mid = (RES_RPM_W - RES_W) / 2
    box("rpm", x0 - RES_RPM_END, y0 - mid, x0 + total + RES_RPM_END, ytop + mid)
    box("psdm", x0 - RES_PSDM_ENC, y0 - RES_PSDM_ENC, x0 + total + RES_PSDM_ENC, ytop + RES_PSDM_ENC)
    box("npc", x0 - RES_NPC_ENC, y0 - RES_NPC_ENC, x0 + total + RES_NPC_ENC, ytop + RES_NPC_ENC)
    return heads


def head_via(head, side="in"):
    """via1 on a resistor head's met1, with its met2 pad."""
    a, b, c, d = head
    box("met2", a, b - 0.0, c, d)
    cuts("via1", a + VIA1_ENC, b + 0.1, c - VIA1_ENC, d - 0.1, VIA1, VIA1_SPACE)


def hbar(layer, x0, x1, y, h):
    return box(layer, x0, y - h / 2, x1, y + h / 2)


def vbar(layer, x, y0, y1, w):
    return box(layer, x - w / 2, y0, x + w / 2, y1)


if __name__ == "__main__":
    sys.exit("layout/vco_core.py: the floor plan below is not written yet")
