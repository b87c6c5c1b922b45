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

MIMS = []                  # every cap layer drawn, kept clear of via4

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
    MIMS.append((x0, y0, x1, y1))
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


def stack(x, y, lower, upper, w=0.6, h=0.6):
    return via(lower, upper, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def wire(layer, xa, xb, y, h=0.5):
    return hbar(layer, min(xa, xb), max(xa, xb), y, h)


# FLOOR PLAN
# x = 0 is the mirror axis: TANKP on the left, TANKN on the right; y grows towards the inductor pads.
STRAP = (23.0, 53.0)       # tank straps, met4 and met5, at -x and +x
CAPM_IN = 24.0             # inner edge of every MIM hung on the tank
LIP_X = (23.0, 23.5)       # bottom plates' via2 lips, towards the axis
RES_OUT = 55.0             # bank bias resistors start outside the straps
BITB_X = {"B2B": 83.0, "B1B": 85.0, "B0B": 87.0}
TRUNK_W = 1.0
# met3 trunks from the ports at the bottom edge: net, x centres, width
TRUNKS = {
    "VSS": ([-20.0, 20.0], 2.0), "VDD": ([-17.2, 17.2], 1.6), "VTUNE": ([-14.8], TRUNK_W),
    "EN": ([-13.0], TRUNK_W), "VBP": ([14.8], TRUNK_W), "BAND2": ([13.0], TRUNK_W),
    "BAND1": ([11.4], TRUNK_W), "BAND0": ([9.8], TRUNK_W),
}
TRUNK_TOP = {}
PS_X = 7.0                 # met3 risers: tail drains to the PMOS sources
NS_X = 5.0                 # met3 risers: NMOS sources to the footer
GATE_SPINE = 16.0          # met1: the pair's gate rails
DRAIN_SPINE = 17.5         # met2: the pair's drain buses
TAIL_SPINE = 15.2          # met1: the tail's and its copy's gate rails
VAR_SPINE = 19.6           # met1: the varactors' gate rails


def to_trunk(net, y, xa=None, sides=(-1, 1), h=0.5):
    """A met2 wire at y from xa to the net's trunks on the given sides, with via2 on each."""
    xs, w = TRUNKS[net]
    for x in xs:
        if (x < 0 and -1 in sides) or (x > 0 and 1 in sides):
            if xa is not None:
                wire("met2", xa, x + (w / 2 if x > xa else -w / 2), y, h)
            stack(x, y, "met2", "met3", w - 0.1, max(h, 0.45))
    TRUNK_TOP[net] = max(TRUNK_TOP.get(net, 0.0), y + 1.0)


def extend_rail(row, key, x):
    """A gate rail's met1 carried sideways to x."""
    a, b = row["rails"][key]
    xa, xb = row["rail_x"][key]
    box("met1", min(xa, x - COLUMN_W / 2), a, max(xb, x + COLUMN_W / 2), b)
    return (a + b) / 2


def centred_row(yc, w, l, gates, strips, kind):
    """A mos_row centred on the axis, with its diffusion's bottom at yc."""
    pad = max(l, LICON + 2 * POLY_ENC_LICON)
    strip = max(2 * LICON_GATE + LICON + 0.005, pad + POLY_SPACE - l)
    width = len(gates) * (strip + l) + strip
    x0 = round(-width / 2 / GRID) * GRID
    return mos_row(x0, yc, w, l, gates, strips, kind)


def ring_around(rows, kind, sides=("top", "bottom"), above=0.8, below=0.8):
    x0 = min(r["x0"] for r in rows) - TAP_GAP
    x1 = max(r["x1"] for r in rows) + TAP_GAP
    y0 = min(r["y0"] for r in rows) - below
    y1 = max(r["y1"] for r in rows) + above
    return tap_ring(x0, y0, x1, y1, kind, sides)


def rail_mid(ring, side):
    a, b, c, d = ring_rail(ring, side)
    return (b + d) / 2


def dummies(gates, strips, outer):
    """A dummy finger at each end of a row, shorted to the outer strip's net."""
    return [("dummy", "top")] + gates + [("dummy", "top")], [outer] + strips + [outer]


# CONTROL
# The bank's bias inverters and the small switches around Rb live here, one slice each, so that
# a change of the disabled state redraws only this group.

def bank_inverter(y, band, bitb):
    """bank_inv: LVT PMOS from VBP (left), NMOS to VSS (right), gates on one met1 rail."""
    p = mos_row(-3.0, y, 1.0, 0.35, [(band, "bottom")], ["VBP", bitb], "plvt")
    n = mos_row(2.0, y, 0.42, 0.15, [(band, "bottom")], [bitb, "VSS"], "n")
    pr = ring_around([p], "n", ("top",))
    nr = ring_around([n], "p", ("top",))
    # gate: one rail from the PMOS to the NMOS and on to the band's trunk
    a, b = p["rails"][(band, "bottom")]
    x_band = TRUNKS[band.upper()][0][0]
    box("met1", p["rail_x"][(band, "bottom")][0], a, x_band + 0.3, b)
    stack(x_band, (a + b) / 2, "met1", "met3", 0.6, 0.45)
    TRUNK_TOP[band.upper()] = max(TRUNK_TOP.get(band.upper(), 0), y + 1)
    # supplies: each source column up to its ring's met1
    for row, ring, k in ((p, pr, 0), (n, nr, 1)):
        cx = row["centres"][k]
        top = ring_rail(ring, "top")
        box("met1", cx - COLUMN_W / 2, row["column"][1] - 0.1, cx + COLUMN_W / 2, top[3])
    stack(pr[2] - 0.6, rail_mid(pr, "top"), "met1", "met2", 0.6, 0.45)
    to_trunk("VBP", rail_mid(pr, "top"), pr[2] - 0.6, sides=(1,), h=0.3)
    stack(nr[2] - 0.6, rail_mid(nr, "top"), "met1", "met2", 0.6, 0.45)
    to_trunk("VSS", rail_mid(nr, "top"), nr[2] - 0.6, sides=(1,), h=0.3)
    # output: via1 on both output columns, one met2 band out to the bit's bias lines
    xo_p, xo_n = p["centres"][1], n["centres"][0]
    yp, yn = y + 0.5, sum(n["column"]) / 2
    for x, yy in ((xo_p, yp), (xo_n, yn)):
        box("via1", x - VIA1 / 2, yy - VIA1 / 2, x + VIA1 / 2, yy + VIA1 / 2)
    ym = (yp + yn) / 2
    box("met2", xo_p - 0.2, min(yp, yn) - 0.16, xo_n + 0.2, max(yp, yn) + 0.16)
    xb = BITB_X[bitb]
    wire("met2", -xb - 0.5, xb + 0.5, ym, 0.5)
    for side in (-1, 1):
        stack(side * xb, ym, "met2", "met3", TRUNK_W - 0.1, 0.5)
    return ym


# BANK

def bank_unit(y, bit):
    """One unit row: its TANKP MIM on the left, the switch on the axis, its TANKN MIM on the right,
    a bias resistor outside each strap. bit is 0, 1, 2 or None for the dummy unit."""
    dummy = bit is None
    cap_y = y + 1.6
    sp, sn, gate = ("VSS", "VSS", "VSS") if dummy else ("SP", "SN", "BAND%d" % bit)
    sw = centred_row(y + 1.75, 9.5, 0.15, [(gate, "top")] * 2, [sp, sn, sp], "n")
    ring = ring_around([sw], "p")
    # bottom plates: left and right MIMs, each lip's via2 on the switch's side bus
    left = mim(-CAPM_IN - 9.8, cap_y, 9.8, 9.8, lip="right", top_plate=dummy)
    right = mim(CAPM_IN, cap_y, 9.8, 9.8, lip="left", top_plate=dummy)
    plate_via2(left)
    plate_via2(right)
    if dummy:
        # the dummy's plates are tied together and to VSS, off the tank
        yb = sum(buses(sw, ["VSS"])["VSS"]) / 2
        wire("met2", -LIP_X[1], LIP_X[1], yb, 1.0)
        to_trunk("VSS", yb, None)
        for lip in (left, right):
            cuts("via3", lip[0] + VIA3_ENC, lip[1] + VIA3_ENC, lip[2] - VIA3_ENC, lip[3] - VIA3_ENC, VIA3, VIA3_SPACE)
        box("met4", -CAPM_IN - 9.8 + 0.195, cap_y, -LIP_X[0], cap_y + 9.8)
        box("met4", LIP_X[0], cap_y, CAPM_IN + 9.8 - 0.195, cap_y + 9.8)
        a, bb = sw["rails"][(gate, "top")]
        top = ring_rail(ring, "top")
        xa, xb = sw["rail_x"][(gate, "top")]
        box("met1", xa, a, xa + COLUMN_W, top[3])
    else:
        b = buses(sw, ["SP", "SN"])
        ysp, ysn = sum(b["SP"]) / 2, sum(b["SN"]) / 2
        wire("met2", -RES_OUT - 2.0, sw["x0"], ysp, 1.0)
        wire("met2", sw["x1"], RES_OUT + 2.0, ysn, 1.0)
        # bias resistors: 20 kohm from each side's plate node to the bit's inverse
        length = 21.0
        total = length + 2 * RES_HEAD
        bitb = "B%dB" % bit
        lh = resistor_row(-RES_OUT - total, ysp - RES_W / 2, length, 1)[0]
        rh = resistor_row(RES_OUT, ysn - RES_W / 2, length, 1)[0]
        head_via(lh[1])
        head_via(rh[0])
        for head, side in ((lh[0], -1), (rh[1], 1)):
            head_via(head)
            xb = side * BITB_X[bitb]
            yy = (head[1] + head[3]) / 2
            wire("met2", head[0] if side < 0 else head[2], xb + side * 0.5, yy, RES_W)
            stack(xb, yy, "met2", "met3", TRUNK_W - 0.1, 0.5)
        # gate rail to the bit's trunk
        yg = extend_rail(sw, (gate, "top"), TRUNKS[gate][0][0])
        stack(TRUNKS[gate][0][0], yg, "met1", "met3", 0.6, 0.45)
        TRUNK_TOP[gate] = max(TRUNK_TOP.get(gate, 0), yg + 1)
    # substrate ring to VSS
    yr = rail_mid(ring, "bottom")
    stack(0.0, yr, "met1", "met2", 1.0, 0.45)
    to_trunk("VSS", yr, 0.0, h=0.45)
    return (cap_y, cap_y + 9.8)


# VARACTORS

def varactors(y):
    """43 + 43 pfet_01v8 of 5/0.5 um in two rows, A = GP (gates on top rails), B = GN (bottom),
    ABBA by column and swapped between the rows; coupling MIMs beside, under the straps."""
    first = "ABBA" * 10 + "ABB"
    second = first.translate(str.maketrans("AB", "BA"))
    rows = []
    for k, seq in enumerate((first, second)):
        gates = [("GP", "top") if c == "A" else ("GN", "bottom") for c in seq]
        strips = ["VTUNE"] * (len(seq) + 1)
        g, s = dummies(gates, strips, "VTUNE")
        rows.append(centred_row(y + 8.2 - k * 6.4, 5.0, 0.5, g, s, "p"))
    ring = ring_around(rows, "n")
    for r in rows:
        yv = sum(buses(r, ["VTUNE"])["VTUNE"]) / 2
        stack(TRUNKS["VTUNE"][0][0], yv, "met2", "met3", TRUNK_W - 0.1, 1.0)
    TRUNK_TOP["VTUNE"] = rows[0]["y1"]
    for side in ("top", "bottom"):
        for s in (-1, 1):
            stack(s * TRUNKS["VDD"][0][1], rail_mid(ring, side), "met1", "met2", 0.6, 0.45)
        to_trunk("VDD", rail_mid(ring, side), -TRUNKS["VDD"][0][1])
    # gate spines, gate resistors to VSS and the coupling MIMs' lips
    res_y = ring[1] - 2.0
    length = 4.4
    total = length + 2 * RES_HEAD
    spans = {}
    for net, side, s in (("GP", "top", -1), ("GN", "bottom", 1)):
        ys = [extend_rail(r, (net, side), s * VAR_SPINE) for r in rows]
        heads = resistor_row(-17.4 if s < 0 else 17.4 - total, res_y, length, 1)[0]
        gp_head, vss_head = (heads[0], heads[1]) if s < 0 else (heads[1], heads[0])
        yh = res_y + RES_W / 2
        vbar("met1", s * VAR_SPINE, yh - RES_W / 2, max(ys) + 0.145, COLUMN_W)
        box("met1", s * VAR_SPINE, gp_head[1], gp_head[0] if s < 0 else gp_head[2], gp_head[3])
        head_via(vss_head)
        wire("met2", vss_head[0] if s < 0 else vss_head[2], s * TRUNKS["VSS"][0][1], yh, RES_W)
        stack(s * TRUNKS["VSS"][0][1], yh, "met2", "met3", 1.9, 0.5)
        stack(s * VAR_SPINE, max(ys), "met1", "met2", COLUMN_W + 0.1, 0.45)
        wire("met2", s * VAR_SPINE, s * LIP_X[1], max(ys), 0.45)
        spans[net] = ys
    cap_y = y - 0.5
    plate_via2(mim(-CAPM_IN - 28.0, cap_y, 28.0, 28.0, lip="right", top_plate=False))
    plate_via2(mim(CAPM_IN, cap_y, 28.0, 28.0, lip="left", top_plate=False))
    return cap_y + 28.0


# FIXED CAPACITOR

def fixed_cap(y):
    """XCFIX on the axis: its top plate's met4 bridges to the TANKP strap, its bottom plate's lip
    lifts through via3 to a met4 island on the TANKN strap."""
    lip = mim(-5.5, y, 11.0, 11.0, lip="right", top_plate=True)
    box("met4", -STRAP[0], y + 2.0, -5.305, y + 9.0)
    cuts("via3", lip[0] + VIA3_ENC, lip[1] + VIA3_ENC, lip[2] - VIA3_ENC, lip[3] - VIA3_ENC, VIA3, VIA3_SPACE)
    box("met4", lip[0], lip[1], STRAP[0] + 1.0, lip[3])
    return y + 11.0


# PAIR

def pair_row(y, w, l, units, kind, source):
    """An ABBA row of the pair: A drains TANKP with gates on TANKN (top rail), B the mirror."""
    gates, strips = [], [source]
    for u in units:
        if u == "A":
            gates += [("TANKN", "top")] * 2
            strips += ["TANKP", source]
        else:
            gates += [("TANKP", "bottom")] * 2
            strips += ["TANKN", source]
    g, s = dummies(gates, strips, source)
    return centred_row(y, w, l, g, s, kind)


def footer(y):
    """XMF: 20 fingers of 5/0.15 um between NS and VSS, gates on EN."""
    strips = ["VSS" if k % 2 == 0 else "NS" for k in range(21)]
    g, s = dummies([("EN", "bottom")] * 20, strips, "VSS")
    row = centred_row(y, 5.0, 0.15, g, s, "nlvt")
    ring = ring_around([row], "p")
    b = buses(row, ["VSS", "NS"])
    to_trunk("VSS", sum(b["VSS"]) / 2, 0.0, h=0.6)
    for s_ in (-1, 1):
        stack(s_ * NS_X, sum(b["NS"]) / 2, "met2", "met3", 0.6, 0.6)
    ye = extend_rail(row, ("EN", "bottom"), TRUNKS["EN"][0][0])
    stack(TRUNKS["EN"][0][0], ye, "met1", "met3", 0.6, 0.45)
    TRUNK_TOP["EN"] = ye + 1.0
    for side in ("top", "bottom"):
        stack(0.0, rail_mid(ring, side), "met1", "met2", 1.0, 0.45)
    to_trunk("VSS", rail_mid(ring, "bottom"), 0.0, h=0.45)
    return sum(b["NS"]) / 2, ring


def pair(y):
    """The NMOS halves over one P-tap ring, the PMOS halves in one n-well on PS; gate rails meet on
    met1 spines, drains on met2 spines; one via1 a side joins them (the cross-connection)."""
    ns_low, fring = footer(y)
    n = pair_row(fring[3] + 0.7 + 0.29 + 0.8, 3.75, 0.15, "ABBA", "nlvt", "NS")
    nring = ring_around([n], "p")
    nb = buses(n, ["TANKP", "NS", "TANKN"], {"NS": (-NS_X - 0.3, NS_X + 0.3)})
    for s in (-1, 1):
        stack(s * NS_X, sum(nb["NS"]) / 2, "met2", "met3", 0.6, 0.6)
        vbar("met3", s * NS_X, ns_low, sum(nb["NS"]) / 2, 0.6)
    stack(0.0, rail_mid(nring, "bottom"), "met1", "met2", 1.0, 0.45)
    to_trunk("VSS", rail_mid(nring, "bottom"), 0.0, h=0.45)
    p = pair_row(nring[3] + 1.8 + 0.8 + 0.29, 4.375, 0.35, "ABBA" * 5, "plvt", "PS")
    pring = ring_around([p], "n")
    pb = buses(p, ["TANKP", "PS", "TANKN"])
    for s in (-1, 1):
        stack(s * PS_X, sum(pb["PS"]) / 2, "met2", "met3", 0.6, 0.6)
        stack(s * PS_X, rail_mid(pring, "top"), "met1", "met3", 0.6, 0.45)
    # gate spines: TANKP rails on the left, TANKN rails on the right
    y_cross = (nring[3] + pring[1]) / 2
    for net, side, s in (("TANKP", "bottom", -1), ("TANKN", "top", 1)):
        yp = extend_rail(p, (net, side), s * GATE_SPINE)
        yn = extend_rail(n, (net, side), s * GATE_SPINE)
        vbar("met1", s * GATE_SPINE, min(yp, yn) - 0.145, max(yp, yn) + 0.145, COLUMN_W)
        # drain spine from the PMOS bus to the NMOS bus
        a, b = pb[net]
        c, d = nb[net]
        box("met2", s * DRAIN_SPINE, a, s * p["x1"] if s > 0 else p["x0"], b)
        box("met2", s * DRAIN_SPINE, c, s * n["x1"] if s > 0 else n["x0"], d)
        vbar("met2", s * DRAIN_SPINE, min(a, c), max(b, d), 0.5)
        # the cross-connection: a met2 stub from the drain spine over the gate spine, one via1
        wire("met2", s * DRAIN_SPINE, s * (GATE_SPINE - 0.25), y_cross, 0.45)
        box("via1", s * GATE_SPINE - VIA1 / 2, y_cross - VIA1 / 2, s * GATE_SPINE + VIA1 / 2, y_cross + VIA1 / 2)
        box("met1", s * GATE_SPINE - COLUMN_W / 2, y_cross - 0.3, s * GATE_SPINE + COLUMN_W / 2, y_cross + 0.3)
        # riser to the tank strap
        yr = (c + d) / 2
        x_in = s * (STRAP[0] + 0.2)
        wire("met2", s * DRAIN_SPINE, x_in + s * 1.4, yr, 0.6)
        via("met2", "met4", min(x_in, x_in + s * 1.4), yr - 0.5, max(x_in, x_in + s * 1.4), yr + 0.5)
    return pring, sum(pb["PS"]) / 2


# TAIL

def tail(y, ps_low):
    """The tail (A: TG on the top rails, drains PS) and its balancing copy (B: TGD on the bottom
    rails, shorted to VDD) as two interleaved arrays in one n-well at VDD; Rb and its copy in one
    res_high_po row with a dummy at each end; Cc and its copy beside them under the straps."""
    rb_y = y
    heads = resistor_row(-(16.8 + 2 * RES_HEAD) / 2, rb_y, 16.8, 4)
    d0, rb, rbd, d1 = heads
    # dummies: both heads and body on VBP, each joined to its neighbour's VBP head
    for d in (d0, d1):
        box("met1", d[0][0], d[0][1], d[1][2], d[0][3])
    box("met1", d0[0][0], d0[0][1], d0[0][2], rb[0][3])
    box("met1", rbd[1][0], rbd[1][1], rbd[1][2], d1[1][3])
    for head in (d0[1], rb[1], rbd[0], rbd[1]):
        head_via(head)
    ym = lambda h: (h[1] + h[3]) / 2
    wire("met2", d0[1][2], TRUNKS["VBP"][0][0], ym(d0[1]), RES_W)
    stack(TRUNKS["VBP"][0][0], ym(d0[1]), "met2", "met3", 0.9, 0.45)
    wire("met2", rbd[1][2], TRUNKS["VBP"][0][0], ym(rbd[1]), RES_W)
    stack(TRUNKS["VBP"][0][0], ym(rbd[1]), "met2", "met3", 0.9, 0.45)
    TRUNK_TOP["VBP"] = ym(rbd[1]) + 1.0
    wire("met2", rb[1][2], TAIL_SPINE + 0.15, ym(rb[1]), RES_W)
    wire("met2", rbd[0][0], -TAIL_SPINE - 0.15, ym(rbd[0]), RES_W)
    for s, h in ((1, rb[1]), (-1, rbd[0])):
        box("via1", s * TAIL_SPINE - VIA1 / 2, ym(h) - VIA1 / 2, s * TAIL_SPINE + VIA1 / 2, ym(h) + VIA1 / 2)
        box("met1", s * TAIL_SPINE - COLUMN_W / 2, ym(h) - 0.25, s * TAIL_SPINE + COLUMN_W / 2, ym(h) + 0.25)
    # the arrays
    rows = []
    for k, seq in enumerate(("AB" * 10, "BA" * 10)):
        gates, strips = [], ["VDD"]
        for u in seq:
            if u == "A":
                gates += [("TG", "top")] * 2
                strips += ["PS", "VDD"]
            else:
                gates += [("TGD", "bottom")] * 2
                strips += ["VDD", "VDD"]
        g, s = dummies(gates, strips, "VDD")
        rows.append(centred_row(y + 5.8 + 4.4 * (1 - k), 3.0, 0.35, g, s, "plvt"))
    ring = ring_around(rows, "n")
    for r in rows:
        b = buses(r, ["VDD", "PS"])
        to_trunk("VDD", sum(b["VDD"]) / 2, r["x0"], sides=(-1,), h=0.6)
        to_trunk("VDD", sum(b["VDD"]) / 2, r["x1"], sides=(1,), h=0.6)
        for s_ in (-1, 1):
            stack(s_ * PS_X, sum(b["PS"]) / 2, "met2", "met3", 0.6, 0.6)
    for s_ in (-1, 1):
        vbar("met3", s_ * PS_X, ps_low, buses_y(rows[0], 2)[1][1], 0.6)
    for side in ("top", "bottom"):
        for s_ in (-1, 1):
            stack(s_ * (ring[2] - 0.8), rail_mid(ring, side), "met1", "met2", 0.6, 0.45)
            to_trunk("VDD", rail_mid(ring, side), s_ * (ring[2] - 0.8), sides=(s_,), h=0.45)
    # gate spines, down to Rb's heads, and on to Cc's lip
    cc_y = rows[1]["y0"] - 1.5
    for net, side, s_, h in (("TG", "top", 1, rb[1]), ("TGD", "bottom", -1, rbd[0])):
        ys = [extend_rail(r, (net, side), s_ * TAIL_SPINE) for r in rows]
        vbar("met1", s_ * TAIL_SPINE, ym(h) - 0.25, max(ys) + 0.145, COLUMN_W)
        stack(s_ * TAIL_SPINE, max(ys), "met1", "met2", COLUMN_W + 0.1, 0.45)
        wire("met2", s_ * TAIL_SPINE, s_ * LIP_X[1], max(ys), 0.45)
    plate_via2(mim(-CAPM_IN - 11.0, cc_y, 11.0, 11.0, lip="right", top_plate=False))
    plate_via2(mim(CAPM_IN, cc_y, 11.0, 11.0, lip="left", top_plate=False))
    return max(ring[3], cc_y + 11.0)


def buses_y(row, n):
    """The y bands that buses() gives a row with n buses."""
    a, b = row["column"][0] + 0.15, row["column"][1] - 0.15
    h = (b - a - (n - 1) * 0.3) / n
    return [(a + k * (h + 0.3), a + k * (h + 0.3) + h) for k in range(n)]


# TANK STRAPS

def tank_straps(y0, y1, holes):
    """met4 and met5 straps the height of the core, TANKP at -x and TANKN at +x, ending in the
    inductor's pads; met4 stops around the dummy unit's plates."""
    # Magic loses a MIM's top plate where via4 sits over its via3: via4 stays off the cap layer
    keep_out = db.Region()
    for m in MIMS:
        keep_out.insert(db.Box(nm(m[0]), nm(m[1]), nm(m[2]), nm(m[3])).enlarged(nm(0.5), nm(0.5)))
    for s in (-1, 1):
        xa, xb = sorted((s * STRAP[0], s * STRAP[1]))
        box("met5", xa, y0, xb, y1)
        edges = [y0] + [v for h in holes for v in (h[0] - 0.8, h[1] + 0.8)] + [y1]
        for k in range(0, len(edges), 2):
            box("met4", xa, edges[k], xb, edges[k + 1])
            enc = VIA4_ENC_M5
            for cx in array(xa + enc, xb - enc, VIA4, VIA4_SPACE):
                for cy in array(edges[k] + enc, edges[k + 1] - enc, VIA4, VIA4_SPACE):
                    cut = db.Box(nm(cx - VIA4 / 2), nm(cy - VIA4 / 2), nm(cx + VIA4 / 2), nm(cy + VIA4 / 2))
                    if not keep_out.interacting(db.Region(cut)).is_empty():
                        continue
                    box("via4", cx - VIA4 / 2, cy - VIA4 / 2, cx + VIA4 / 2, cy + VIA4 / 2)


# PORTS

def ports(y_pad):
    for net, (xs, w) in TRUNKS.items():
        for x in xs:
            box("met3", x - w / 2, 0.0, x + w / 2, TRUNK_TOP[net])
        label("met3", xs[0], 0.5, net)
    label("met5", -(STRAP[0] + STRAP[1]) / 2, y_pad, "TANKP")
    label("met5", (STRAP[0] + STRAP[1]) / 2, y_pad, "TANKN")


def build():
    y = 3.0
    tops = {}
    for k, (band, bitb) in enumerate((("band0", "B0B"), ("band1", "B1B"), ("band2", "B2B"))):
        tops[bitb] = bank_inverter(y + 5.0 * k, band, bitb)
    y_bank = y + 15.0
    holes = []
    order = [2, 1, 2, 0, None, 2, 1, 2]
    for k, bit in enumerate(order):
        span = bank_unit(y_bank + 13.0 * (len(order) - 1 - k), bit)
        if bit is None:
            holes.append(span)
    y = y_bank + 13.0 * len(order) + 2.0
    for bitb, x in BITB_X.items():
        for s in (-1, 1):
            box("met3", s * x - TRUNK_W / 2, tops[bitb] - 0.25, s * x + TRUNK_W / 2, y - 2.0)
    y = varactors(y + 0.5) + 2.0
    y = fixed_cap(y) + 2.0
    pring, ps_low = pair(y + 1.0)
    y = tail(pring[3] + 2.0, ps_low) + 2.0
    tank_straps(y_bank - 1.0, y + 12.0, holes)
    ports(y + 6.0)


if __name__ == "__main__":
    build()
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(out, exist_ok=True)
    LY.write(os.path.join(out, "vco_core.gds"))
