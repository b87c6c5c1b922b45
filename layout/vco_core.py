import os

import klayout.db as db

# RULES
# SKY130 values in um, from the kit's KLayout deck (sky130A_mr.drc) and Magic's rules (sky130A.tech)
GRID = 0.005
GATE_EXTENSION = 0.13      # poly past diffusion
POLY_SPACE = 0.21
LICON = 0.17
LICON_SPACE = 0.17
LICON_TO_GATE = 0.055
LICON_END = 0.12           # diffusion and tap around the last contact
POLY_AROUND_LICON = 0.08
PAD_GAP = 0.155            # diffusion edge to gate pad
NPC_AROUND = 0.10
LI_AROUND = 0.08
MCON = 0.17
MCON_SPACE = 0.19
MET1_AROUND_MCON = 0.06
COLUMN = 0.29              # met1 over a strip: holds a via1 with 0.07 a side
VIA1 = 0.15
VIA1_SPACE = 0.17
VIA1_AROUND = 0.085
VIA2 = 0.20
VIA2_SPACE = 0.20
VIA2_AROUND = 0.085
VIA3 = 0.20
VIA3_SPACE = 0.20
VIA3_AROUND = 0.09
VIA4 = 0.80
VIA4_SPACE = 0.80
MET5_AROUND_VIA4 = 0.31
IMPLANT_AROUND = 0.125
LVTN_AROUND = 0.18
NWELL_AROUND = 0.18
TAP = 0.29
TAP_GAP = 0.50             # diffusion to its tap ring, sideways
RING_GAP = 0.80            # diffusion to its tap ring, past the gate pads
BUS_GAP = 0.30
PLATE_AROUND = 0.20        # bottom plate around the cap layer
TOP_CONTACT_INSET = 0.40   # via3 inside the cap layer
LIP_GAP = 0.50             # bottom plate's via2 clear of the cap layer
LIP = 1.00
PLATE_INSET = 0.195        # a MIM's own met4 top plate inside the cap layer
RESISTOR_W = 0.35          # res_high_po body
RESISTOR_HEAD = 2.08       # contact head at each end of the body
RESISTOR_LICON = (0.19, 2.00)
RPM_W = 1.27
RPM_END = 0.20
RESISTOR_PSDM_AROUND = 0.11
RESISTOR_NPC_AROUND = 0.095
RESISTOR_PITCH = 0.83

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUTS = {
    "li": ("mcon", MCON, MCON_SPACE, MET1_AROUND_MCON),
    "met1": ("via1", VIA1, VIA1_SPACE, VIA1_AROUND),
    "met2": ("via2", VIA2, VIA2_SPACE, VIA2_AROUND),
    "met3": ("via3", VIA3, VIA3_SPACE, VIA3_AROUND),
    "met4": ("via4", VIA4, VIA4_SPACE, MET5_AROUND_VIA4),
}

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
TOP = LAYOUT.create_cell("vco_core")


# DRAWING

def nanometres(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


def box(layer, x0, y0, x1, y1):
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    # the corner snaps to the grid and the size is kept, so cuts keep their exact size
    left, bottom = nanometres(x0), nanometres(y0)
    TOP.shapes(LAYOUT.layer(*LAYERS[layer])).insert(
        db.Box(left, bottom, left + nanometres(x1 - x0), bottom + nanometres(y1 - y0)))
    return (x0, y0, x1, y1)


def label(layer, x, y, text):
    TOP.shapes(LAYOUT.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(nanometres(x), nanometres(y))))


def centres(low, high, size, space):
    count = max(1, int((high - low - size + space + 1e-9) // (size + space)))
    start = (low + high) / 2 - (count * size + (count - 1) * space) / 2
    start = round(start / GRID) * GRID
    return [start + k * (size + space) + size / 2 for k in range(count)]


def cuts(layer, x0, y0, x1, y1, size, space):
    for x in centres(x0, x1, size, space):
        for y in centres(y0, y1, size, space):
            box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(lower, upper, x0, y0, x1, y1):
    first, last = METALS.index(lower), METALS.index(upper)
    for k in range(first, last + 1):
        box(METALS[k], x0, y0, x1, y1)
    for k in range(first, last):
        layer, size, space, around = CUTS[METALS[k]]
        cuts(layer, x0 + around, y0 + around, x1 - around, y1 - around, size, space)


def stack(x, y, lower, upper, w=0.6, h=0.6):
    return via(lower, upper, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def wire(layer, xa, xb, y, h=0.5):
    return box(layer, xa, y - h / 2, xb, y + h / 2)


def upright(layer, x, ya, yb, w):
    return box(layer, x - w / 2, ya, x + w / 2, yb)


def via1_at(x, y):
    box("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)


# DEVICES

def strip_width(l):
    pad = max(l, LICON + 2 * POLY_AROUND_LICON)
    return pad, max(2 * LICON_TO_GATE + LICON + 0.005, pad + POLY_SPACE - l)


def diffusion(x0, y0, w, l, strips, kind):
    """A diffusion for len(strips) - 1 fingers, with its strips contacted up to met1 columns."""
    strip = strip_width(l)[1]
    pitch = strip + l
    x1 = x0 + (len(strips) - 1) * pitch + strip
    y1 = y0 + w
    box("diff", x0, y0, x1, y1)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    box(implant, x0 - IMPLANT_AROUND, y0 - IMPLANT_AROUND, x1 + IMPLANT_AROUND, y1 + IMPLANT_AROUND)
    if kind.endswith("lvt"):
        box("lvtn", x0 - LVTN_AROUND, y0 - LVTN_AROUND, x1 + LVTN_AROUND, y1 + LVTN_AROUND)
    # strips
    strip_x = [x0 + k * pitch + strip / 2 for k in range(len(strips))]
    licons = centres(y0 + LICON_END, y1 - LICON_END, LICON, LICON_SPACE)
    li = (licons[0] - LICON / 2 - LI_AROUND, licons[-1] + LICON / 2 + LI_AROUND)
    if li[1] - li[0] > w:
        li = (y0 + w / 2 - LICON / 2, y0 + w / 2 + LICON / 2)
    mcons = centres(li[0], li[1], MCON, MCON_SPACE)
    column = (mcons[0] - MCON / 2 - MET1_AROUND_MCON, mcons[-1] + MCON / 2 + MET1_AROUND_MCON)
    if column[1] - column[0] < 0.45:
        middle = (column[0] + column[1]) / 2
        column = (middle - 0.225, middle + 0.225)
    for x in strip_x:
        for y in licons:
            box("licon", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
        box("li", x - LICON / 2, li[0], x + LICON / 2, li[1])
        for y in mcons:
            box("mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
        box("met1", x - COLUMN / 2, column[0], x + COLUMN / 2, column[1])
    return {"x0": x0, "x1": x1, "y0": y0, "y1": y1, "strip_x": strip_x, "strips": strips, "column": column,
            "li": li, "strip": strip, "pitch": pitch}


def mos_row(x0, y0, w, l, gates, strips, kind):
    """Fingers on one diffusion: gates[k] is (net, 'top' or 'bottom'), or ('dummy', side) for a
    finger shorted to its outer strip; strips[k] is the net left of finger k."""
    row = diffusion(x0, y0, w, l, strips, kind)
    pad = strip_width(l)[0]
    strip, pitch, x1, y1, strip_x, li = (row[key] for key in ("strip", "pitch", "x1", "y1", "strip_x", "li"))
    # gates
    pad_low, pad_high = PAD_GAP, PAD_GAP + LICON + 2 * POLY_AROUND_LICON
    rails, npc = {}, set()
    for k, (net, side) in enumerate(gates):
        gate = x0 + strip + k * pitch
        middle = gate + l / 2
        if side == "top":
            pad_y = (y1 + pad_low, y1 + pad_high)
            box("poly", gate, y0 - GATE_EXTENSION, gate + l, pad_y[0])
        else:
            pad_y = (y0 - pad_high, y0 - pad_low)
            box("poly", gate, pad_y[1], gate + l, y1 + GATE_EXTENSION)
        box("poly", middle - pad / 2, pad_y[0], middle + pad / 2, pad_y[1])
        contact = (pad_y[0] + POLY_AROUND_LICON, pad_y[1] - POLY_AROUND_LICON)
        box("licon", middle - LICON / 2, contact[0], middle + LICON / 2, contact[1])
        box("li", middle - LICON / 2 - LI_AROUND, contact[0], middle + LICON / 2 + LI_AROUND, contact[1])
        npc.add((contact[0] - NPC_AROUND, contact[1] + NPC_AROUND))
        if net == "dummy":
            # li from the gate pad to the outer strip
            outer = strip_x[0] if k == 0 else strip_x[-1]
            box("li", outer - LICON / 2, min(li[0], contact[0]), outer + LICON / 2, max(li[1], contact[1]))
            box("li", min(outer, middle) - LICON / 2, contact[0], max(outer, middle) + LICON / 2, contact[1])
            continue
        box("mcon", middle - MCON / 2, contact[0], middle + MCON / 2, contact[1])
        rail = rails.setdefault((net, side), [middle, middle, contact[0] - MET1_AROUND_MCON,
                                             contact[1] + MET1_AROUND_MCON])
        rail[0], rail[1] = min(rail[0], middle), max(rail[1], middle)
    for low, high in npc:
        box("npc", x0, low, x1, high)
    for (left, right, low, high) in rails.values():
        box("met1", left - COLUMN / 2, low, right + COLUMN / 2, high)
    row["rails"] = {key: (v[2], v[3]) for key, v in rails.items()}
    row["rail_x"] = {key: (v[0] - COLUMN / 2, v[1] + COLUMN / 2) for key, v in rails.items()}
    return row


def bus_bands(row, count):
    low, high = row["column"][0] + 0.15, row["column"][1] - 0.15
    h = (high - low - (count - 1) * BUS_GAP) / count
    return [(low + k * (h + BUS_GAP), low + k * (h + BUS_GAP) + h) for k in range(count)]


def buses(row, order, wider=None):
    """met2 buses across the row, one a net in order from the bottom, via1 on that net's strips;
    wider[net] carries a bus out to (x_left, x_right)."""
    out = {}
    for net, (y0, y1) in zip(order, bus_bands(row, len(order))):
        left, right = row["x0"], row["x1"]
        if wider and net in wider:
            left, right = min(left, wider[net][0]), max(right, wider[net][1])
        box("met2", left, y0, right, y1)
        for x, strip in zip(row["strip_x"], row["strips"]):
            if strip == net:
                cuts("via1", x - VIA1 / 2, y0 + VIA1_AROUND - 0.03, x + VIA1 / 2, y1 - VIA1_AROUND + 0.03,
                     VIA1, VIA1_SPACE)
        out[net] = (y0, y1)
    return out


def tap_ring(x0, y0, x1, y1, kind, metal_sides=("top", "bottom")):
    """A tap ring whose inner edge is the box: li all round, met1 on the named sides; an n-tap ring
    ('n') brings its n-well. Returns the outer box."""
    implant = "nsdm" if kind == "n" else "psdm"
    outer = (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)
    sides = {"bottom": (outer[0], outer[1], outer[2], y0), "top": (outer[0], y1, outer[2], outer[3]),
             "left": (outer[0], y0, x0, y1), "right": (x1, y0, outer[2], y1)}
    for name, (left, bottom, right, top) in sides.items():
        box("tap", left, bottom, right, top)
        if name in ("top", "bottom"):
            middle = (bottom + top) / 2
            for x in centres(left + LICON_END, right - LICON_END, LICON, LICON_SPACE):
                box("licon", x - LICON / 2, middle - LICON / 2, x + LICON / 2, middle + LICON / 2)
            box("li", left + 0.06, middle - LICON / 2, right - 0.06, middle + LICON / 2)
            if name in metal_sides:
                for x in centres(left + 0.3, right - 0.3, MCON, MCON_SPACE):
                    box("mcon", x - MCON / 2, middle - MCON / 2, x + MCON / 2, middle + MCON / 2)
                box("met1", left + 0.15, middle - COLUMN / 2, right - 0.15, middle + COLUMN / 2)
        else:
            middle = (left + right) / 2
            for y in centres(bottom + 0.4, top - 0.4, LICON, LICON_SPACE):
                box("licon", middle - LICON / 2, y - LICON / 2, middle + LICON / 2, y + LICON / 2)
            box("li", middle - LICON / 2, bottom - 0.1, middle + LICON / 2, top + 0.1)
    box(implant, outer[0] - IMPLANT_AROUND, outer[1] - IMPLANT_AROUND, outer[2] + IMPLANT_AROUND, y0 + IMPLANT_AROUND)
    box(implant, outer[0] - IMPLANT_AROUND, y1 - IMPLANT_AROUND, outer[2] + IMPLANT_AROUND, outer[3] + IMPLANT_AROUND)
    box(implant, outer[0] - IMPLANT_AROUND, y0, x0 + IMPLANT_AROUND, y1)
    box(implant, x1 - IMPLANT_AROUND, y0, outer[2] + IMPLANT_AROUND, y1)
    if kind == "n":
        box("nwell", outer[0] - NWELL_AROUND, outer[1] - NWELL_AROUND, outer[2] + NWELL_AROUND,
            outer[3] + NWELL_AROUND)
    return outer


def ring_middle(ring, side):
    return ring[1] + TAP / 2 if side == "bottom" else ring[3] - TAP / 2


def mim(x0, y0, w, l, lip="left", top_plate=True, contacts=0, finger=None):
    """cap_mim_m3_1 with its cap layer's corner at (x0, y0): via3 up to the met4 over it (its own
    plate, or a finger over a strip at the left (-1) or right (+1) edge, as tall as finger), and a met3
    lip on one side for the bottom plate. Returns the lip."""
    x1, y1 = x0 + w, y0 + l
    box("capm", x0, y0, x1, y1)
    plate = [x0 - PLATE_AROUND, y0 - PLATE_AROUND, x1 + PLATE_AROUND, y1 + PLATE_AROUND]
    if lip == "left":
        plate[0] = x0 - LIP
        lip_box = (plate[0], y0, x0 - LIP_GAP, y1)
    else:
        plate[2] = x1 + LIP
        lip_box = (x1 + LIP_GAP, y0, plate[2], y1)
    box("met3", *plate)
    left, right = x0 + TOP_CONTACT_INSET, x1 - TOP_CONTACT_INSET
    if contacts < 0:
        right = left + CONTACT_STRIP
    elif contacts > 0:
        left = right - CONTACT_STRIP
    low, high = y0 + TOP_CONTACT_INSET, y1 - TOP_CONTACT_INSET
    if finger:
        low, high = (y0 + y1 - finger) / 2 + 0.2, (y0 + y1 + finger) / 2 - 0.2
    cuts("via3", left, low, right, high, VIA3, VIA3_SPACE)
    if top_plate:
        box("met4", x0 + PLATE_INSET, y0 + PLATE_INSET, x1 - PLATE_INSET, y1 - PLATE_INSET)
    return lip_box


def tank_mim(sign, y0, size, finger):
    """A MIM hung on the tank outside its strap (TANKP side -1, TANKN side +1): via3 in a strip
    along the inner edge under a met4 finger from the strap, and the bottom plate's lip on the same
    inner edge, the plate's full height. Returns the lip."""
    x0 = sign * CAP_INNER if sign > 0 else -CAP_INNER - size
    lip = mim(x0, y0, size, size, lip="left" if sign > 0 else "right", top_plate=False, contacts=-sign,
              finger=finger)
    # Magic counts met4 over the cap layer and over the lip as plate-to-plate capacitance, so the
    # finger is no taller than its via3 need.
    edge = sign * (CAP_INNER + TOP_CONTACT_INSET + CONTACT_STRIP)
    middle = y0 + size / 2
    box("met4", sign * (STRAP[1] - 0.5), middle - finger / 2, edge, middle + finger / 2)
    return lip


def lip_down(lip):
    x0, y0, x1, y1 = lip
    box("met2", x0, y0, x1, y1)
    cuts("via2", x0 + VIA2_AROUND, y0 + VIA2_AROUND, x1 - VIA2_AROUND, y1 - VIA2_AROUND, VIA2, VIA2_SPACE)


def lip_up(lip):
    x0, y0, x1, y1 = lip
    cuts("via3", x0 + VIA3_AROUND, y0 + VIA3_AROUND, x1 - VIA3_AROUND, y1 - VIA3_AROUND, VIA3, VIA3_SPACE)


def resistor_row(x0, y0, length, count):
    """count res_high_po of 0.35 um by length, lying along x, stacked at RESISTOR_PITCH under one
    rpm, psdm and npc. Returns each resistor's (left, right) head met1."""
    total = length + 2 * RESISTOR_HEAD
    heads = []
    for k in range(count):
        y = y0 + k * RESISTOR_PITCH
        middle = y + RESISTOR_W / 2
        box("poly", x0, y, x0 + total, y + RESISTOR_W)
        box("polyres", x0 + RESISTOR_HEAD, y, x0 + RESISTOR_HEAD + length, y + RESISTOR_W)
        pair = []
        for left in (x0, x0 + total - RESISTOR_HEAD - 0.08):
            contact = left + 0.08 if left == x0 else left + RESISTOR_HEAD - RESISTOR_LICON[1]
            box("licon", contact, middle - RESISTOR_LICON[0] / 2, contact + RESISTOR_LICON[1],
                middle + RESISTOR_LICON[0] / 2)
            box("li", left, y, left + RESISTOR_HEAD + 0.08, y + RESISTOR_W)
            for x in centres(left + 0.05, left + RESISTOR_HEAD + 0.03, MCON, MCON_SPACE):
                box("mcon", x - MCON / 2, middle - MCON / 2, x + MCON / 2, middle + MCON / 2)
            pair.append(box("met1", left + 0.03, y, left + RESISTOR_HEAD + 0.05, y + RESISTOR_W))
        heads.append(pair)
    top = y0 + (count - 1) * RESISTOR_PITCH + RESISTOR_W
    side = (RPM_W - RESISTOR_W) / 2
    box("rpm", x0 - RPM_END, y0 - side, x0 + total + RPM_END, top + side)
    box("psdm", x0 - RESISTOR_PSDM_AROUND, y0 - RESISTOR_PSDM_AROUND, x0 + total + RESISTOR_PSDM_AROUND,
        top + RESISTOR_PSDM_AROUND)
    box("npc", x0 - RESISTOR_NPC_AROUND, y0 - RESISTOR_NPC_AROUND, x0 + total + RESISTOR_NPC_AROUND,
        top + RESISTOR_NPC_AROUND)
    return heads


def head_up(head):
    x0, y0, x1, y1 = head
    box("met2", x0, y0, x1, y1)
    cuts("via1", x0 + VIA1_AROUND, y0 + 0.1, x1 - VIA1_AROUND, y1 - 0.1, VIA1, VIA1_SPACE)
    return (y0 + y1) / 2


# FLOOR PLAN
# x = 0 is the mirror axis, TANKP at -x and TANKN at +x; y grows towards the inductor's pads.
STRAP = (24.5, 31.0)       # 6.5 um of met4 and met5: 0.49 ohm end to end, against 7 ohm in the coil
PAD = (23.0, 36.0)         # the inductor's landing, 12 um tall at the top edge
PAD_HEIGHT = 12.0
CAP_INNER = 32.5           # inner edge of every MIM hung on the tank, clear of the strap
CONTACT_STRIP = 1.0        # via3 along a tank MIM's inner edge, under a met4 finger from the strap
RESISTOR_X = 44.5          # the bank's bias resistors, outside the MIMs
VB_LINE = 70.0             # met3: VB up both sides of the bank
LINE = 1.0
NARROW = 0.4               # EN's trunk, and the trunks' met4 over the bank: away from their neighbours
# met3 trunks (EN's on met4) from the ports above the reservoirs: x centres and width
TRUNKS = {
    "VSS": ([-20.0, 20.0], 2.0), "VDD": ([-17.2, 17.2], 1.6), "VTUNE": ([-14.8], LINE),
    "EN": ([-13.0], NARROW), "VBP": ([14.8], LINE), "BAND2": ([13.0], LINE),
    "BAND1": ([11.4], LINE), "BAND0": ([9.8], LINE), "VRB": ([-11.4], LINE), "EN_BUF": ([-9.8], LINE),
    "EN_CMP": ([8.2], LINE),
}
# port stubs: net, bottom and height of its met4
# VDD's and VSS's carry the tail's current from either side alone.
PORT_STUBS = [("VSS", 63.0, 3.0), ("VDD", 66.5, 3.0), ("VTUNE", 70.0, 1.0), ("EN", 78.0, 1.0),
              ("VBP", 70.0, 1.0), ("BAND2", 71.5, 1.0), ("BAND1", 73.0, 1.0), ("BAND0", 74.5, 1.0)]
TRUNK_BASE = 59.5          # 2.3 um over the reservoirs' cap layer
TRUNK_TOP = {}
TRUNK_BOTTOM = {}
PS_RISER = 7.0             # met3: tail drains to the PMOS sources
PS_WIDTH = (0.8, 3.2)      # riser, and its via2 stacks on the PS buses
PAIR_GATES = 16.0          # met1 spines
PAIR_DRAINS = 17.5         # met2 spines
DRAIN_SPINE = 1.1
PMOS_BUSES = (1.2, 0.79, 1.2)
TAIL_GATES = 16.0          # met1 spines
VARACTOR_GATES = 19.6      # met1 spines
VARACTOR_FINGERS = 43      # XMVP's m, and XMVN's
GATE_RESISTOR = 4.7        # XRGP's and XRGN's length
HEAD_LICONS = 2            # licon rows along a varactor gate bar
VARACTOR_RAIL = 2.5        # a varactor gate rail's reach past the diffusion
VARACTOR_ROWS_GAP = 2.0    # GP's and GN's rails apart, against their coupling
VARACTOR_FEED = 7.7        # the gate band's height under the strap
UNIT_PITCH = 13.0
TAIL_COPIES = 41           # XMTAIL's m, and XMTD's
TAIL_ROWS = 2
BANK_MIM = 10.3            # cap_bank's XCP and XCN side
FIXED_MIM = 10.9           # XCFP and XCFN side
CHARGE_MIMS = (20.3, 20.2)  # XCQP and XCQB side
BANK_SWITCH = (5, 6.0)     # cap_bank's XMS: fingers (odd) and finger width
FINGER = (5.0, 10.0)       # met4 from the strap to a tank MIM's via3: bank and Cc, varactor coupling
FIXED_PLATE = (5.0, 2.5)   # XCFP's and XCFN's plate node: across the axis, under the straps
UNDER_STRAP = 2.5          # plate-node met2 under the strap, under the trunks, and where they end
OVER_TRUNKS = 3.5
TRUNK_EDGE = 8.8
# The signal trunks that pass the bank rise to narrow met4 over it, against their coupling to the
# plate nodes, and EN stops under it: a VSS strip takes its place there, so SP and SN still load alike.
NARROWED = ("EN_BUF", "VRB", "BAND0", "BAND1", "BAND2")
BANK_SPAN = []


def reach(net, y):
    TRUNK_TOP[net] = max(TRUNK_TOP.get(net, 0.0), y + 1.0)


def to_trunk(net, y, start=None, sides=(-1, 1), h=0.5):
    xs, w = TRUNKS[net]
    for x in xs:
        if (x < 0 and -1 in sides) or (x > 0 and 1 in sides):
            if start is not None:
                wire("met2", start, x + (w / 2 if x > start else -w / 2), y, h)
            stack(x, y, "met2", "met3", w - 0.1, max(h, 0.45))
    reach(net, y)


def rail_out(row, key, x):
    low, high = row["rails"][key]
    left, right = row["rail_x"][key]
    box("met1", min(left, x - COLUMN / 2), low, max(right, x + COLUMN / 2), high)
    return (low + high) / 2


def centred_row(y, w, l, gates, strips, kind):
    strip = strip_width(l)[1]
    width = len(gates) * (strip + l) + strip
    return mos_row(round(-width / 2 / GRID) * GRID, y, w, l, gates, strips, kind)


def ring_around(rows, kind, sides=("top", "bottom")):
    return tap_ring(min(r["x0"] for r in rows) - TAP_GAP, min(r["y0"] for r in rows) - RING_GAP,
                    max(r["x1"] for r in rows) + TAP_GAP, max(r["y1"] for r in rows) + RING_GAP, kind, sides)


def with_dummies(gates, strips, outer):
    return [("dummy", "top")] + gates + [("dummy", "top")], [outer] + strips + [outer]


# RESERVOIRS
# XCB (VB) and XCRB (VRB to VBP) under the port ends of the trunks, away from the tank.

def reservoirs():
    """XCB on the left: its bottom plate meets the VSS trunk, its top plate rises on a met4 finger
    to the left VB line. XCRB on the right: its bottom plate meets the VBP trunk, its top plate
    reaches the VRB trunk over a met4 bridge."""
    base = 1.0
    mim(-70.0, base, 56.0, 56.0, lip="right", top_plate=True)
    box("met3", -21.0, base + 55.0, -19.0, TRUNK_BASE)
    box("met4", -VB_LINE - LINE / 2, base + 50.0, -VB_LINE + LINE / 2, TRUNK_BASE + 1.5)
    cuts("via3", -VB_LINE - LINE / 2 + VIA3_AROUND, TRUNK_BASE + 0.2, -VB_LINE + LINE / 2 - VIA3_AROUND,
         TRUNK_BASE + 1.3, VIA3, VIA3_SPACE)
    mim(14.0, base, 32.0, 32.0, lip="right", top_plate=True)
    vbp = TRUNKS["VBP"][0][0]
    box("met3", vbp - LINE / 2, base + 31.0, vbp + LINE / 2, TRUNK_BASE)
    vrb = TRUNKS["VRB"][0][0]
    box("met4", vrb - LINE / 2, base + 9.0, 14.5, base + 11.0)
    box("met3", vrb - LINE / 2, base + 8.5, vrb + LINE / 2, TRUNK_BASE)
    cuts("via3", vrb - LINE / 2 + VIA3_AROUND, base + 9.1, vrb + LINE / 2 - VIA3_AROUND, base + 10.9, VIA3,
         VIA3_SPACE)
    # VB across to the right line
    level = TRUNK_BASE + 0.6
    wire("met2", -VB_LINE - LINE / 2, VB_LINE + LINE / 2, level, 0.5)
    for sign in (-1, 1):
        stack(sign * VB_LINE, level, "met2", "met3", LINE - 0.1, 0.5)


def charge_return():
    """XCQP and XCQB right of XCRB, their bottom plates on EN_CMP: XCQP's top plate meets VBP at XCRB's
    lip over a met4 bridge, XCQB's the right VB line, run down to it."""
    base = 2.0
    x0 = 48.5
    vbp_y, vb_y = base, base + CHARGE_MIMS[0] + 2.7
    for size, y0 in zip(CHARGE_MIMS, (vbp_y, vb_y)):
        lip = mim(x0, y0, size, size, lip="left", top_plate=True)
        lip_down(lip)
    box("met2", x0 - LIP, vbp_y, x0 - LIP_GAP, vb_y + CHARGE_MIMS[1])
    # XCRB's lip is VBP
    box("met4", 46.5, vbp_y + 6.0, x0 + 1.0, vbp_y + 10.0)
    cuts("via3", 46.5 + VIA3_AROUND, vbp_y + 6.1, 47.0 - VIA3_AROUND, vbp_y + 9.9, VIA3, VIA3_SPACE)
    # VB: met4 up from the plate to the right VB line's foot, under the port stubs
    right = x0 + CHARGE_MIMS[1] - 0.3
    box("met4", right - 2.0, vb_y + CHARGE_MIMS[1] - 3.0, right, TRUNK_BASE + 2.0)
    box("met4", right - 2.0, TRUNK_BASE, VB_LINE + LINE / 2, TRUNK_BASE + 2.0)
    cuts("via3", VB_LINE - LINE / 2 + VIA3_AROUND, TRUNK_BASE + 1.0, VB_LINE + LINE / 2 - VIA3_AROUND,
         TRUNK_BASE + 2.0 - VIA3_AROUND, VIA3, VIA3_SPACE)
    # EN_CMP over to its trunk above XCRB
    trunk = TRUNKS["EN_CMP"][0][0]
    level = vb_y + CHARGE_MIMS[1] - 1.0
    wire("met2", trunk - LINE / 2, x0 - LIP_GAP, level, 0.5)
    stack(trunk, level, "met2", "met3", LINE - 0.1, 0.5)
    TRUNK_BOTTOM["EN_CMP"] = level - 0.5


# CONTROL
# The VB string, EN's buffer and EN's switch, one slice each at the foot of the bank column: the
# small control devices, kept together and away from the tank.

def series(heads, inner):
    """Joins a resistor_row into one chain, from the outer head (0 left, 1 right) of its top row to
    the inner head of its bottom row."""
    count = len(heads)
    for k in range(count - 1):
        side = inner if (count - 2 - k) % 2 == 0 else 1 - inner
        low, high = heads[k][side], heads[k + 1][side]
        box("met1", low[0], low[1], low[2], high[3])


def vb_string(y):
    """XRS1 to XRS10 in one res_high_po row: VBP at the bottom row's left head, VSS at the top
    row's left head, VB at the joint between the fifth and sixth."""
    length = 8.4
    total = length + 2 * RESISTOR_HEAD
    heads = resistor_row(-total / 2, y, length, 10)
    for k in range(9):
        side = 1 if k % 2 == 0 else 0
        box("met1", heads[k][side][0], heads[k][side][1], heads[k][side][2], heads[k + 1][side][3])
    level = head_up(heads[0][0])
    to_trunk("VBP", level, heads[0][0][0], sides=(1,), h=0.5)
    level = head_up(heads[9][0])
    to_trunk("VSS", level, heads[9][0][2], sides=(-1,), h=0.5)
    level = head_up(heads[5][1])
    wire("met2", heads[5][1][0], VB_LINE + LINE / 2, level, RESISTOR_W)
    stack(VB_LINE, level, "met2", "met3", LINE - 0.1, 0.5)
    return heads[9][0][3]


def inverter(y, gate, out, p_width, n_width):
    """pfet_01v8 from VDD on the left, nfet_01v8 to VSS on the right, gates on one met1 rail.
    Returns the rail's level and the output's met2 join."""
    pmos = mos_row(-3.0, y, p_width, 0.15, [(gate, "bottom")], ["VDD", out], "p")
    nmos = mos_row(2.0, y, n_width, 0.15, [(gate, "bottom")], [out, "VSS"], "n")
    well = ring_around([pmos], "n", ("top",))
    substrate = ring_around([nmos], "p", ("top",))
    low, high = pmos["rails"][(gate, "bottom")]
    box("met1", pmos["rail_x"][(gate, "bottom")][0], low, nmos["rail_x"][(gate, "bottom")][1], high)
    for row, ring, k in ((pmos, well, 0), (nmos, substrate, 1)):
        x = row["strip_x"][k]
        box("met1", x - COLUMN / 2, row["column"][1] - 0.1, x + COLUMN / 2, ring_middle(ring, "top") + COLUMN / 2)
    stack(well[0] + 0.6, ring_middle(well, "top"), "met1", "met2", 0.6, 0.45)
    to_trunk("VDD", ring_middle(well, "top"), well[0] + 0.6, sides=(-1,), h=0.3)
    stack(substrate[2] - 0.6, ring_middle(substrate, "top"), "met1", "met2", 0.6, 0.45)
    to_trunk("VSS", ring_middle(substrate, "top"), substrate[2] - 0.6, sides=(1,), h=0.3)
    p_out, n_out = (pmos["strip_x"][1], y + 0.5), (nmos["strip_x"][0], sum(nmos["column"]) / 2)
    via1_at(*p_out)
    via1_at(*n_out)
    box("met2", p_out[0] - 0.2, min(p_out[1], n_out[1]) - 0.16, n_out[0] + 0.2, max(p_out[1], n_out[1]) + 0.16)
    return (low + high) / 2, (p_out[0], n_out[0], (p_out[1] + n_out[1]) / 2), well


def en_buffer(y):
    """Two inverters, EN to EN_INV to EN_BUF; EN_BUF leaves on its own trunk for the varactors'
    gate dividers."""
    rail, first, well = inverter(y, "EN", "EN_INV", 1.0, 0.5)
    trunk = TRUNKS["EN"][0][0]
    box("met1", trunk - 0.3, rail - COLUMN / 2, -2.5, rail + COLUMN / 2)
    stack(trunk, rail, "met1", "met4", 0.6, 0.45)
    # EN's trunk starts here, on met4, against its coupling to VTUNE and VRB
    TRUNK_BOTTOM["EN"] = rail - 0.3
    y2 = well[3] + NWELL_AROUND + 1.4 + NWELL_AROUND + TAP + RING_GAP
    rail2, second, well2 = inverter(y2, "EN_INV", "EN_BUF", 4.0, 1.0)
    # EN_INV up the axis to the second rail
    upright("met2", 0.0, first[2] - 0.16, rail2 + 0.2, 0.32)
    via1_at(0.0, rail2)
    to_trunk("EN_BUF", second[2], second[0] - 0.2, sides=(-1,), h=0.32)
    TRUNK_BOTTOM["EN_BUF"] = second[2] - 0.5
    label("met3", TRUNKS["EN_BUF"][0][0], second[2] + 1.0, "en_buf")
    return well2[3] + NWELL_AROUND


def en_switch(y):
    """EN's switch at Rb's far end: VRB to VBP through an LVT NMOS (3 x 4/0.15) while EN is high, to
    VDD through a PMOS (2/0.15) while EN is low; gates on one met1 rail from the EN trunk."""
    pmos = mos_row(-3.0, y, 2.0, 0.15, [("EN", "bottom")], ["VDD", "VRB"], "p")
    nmos = mos_row(2.0, y, 4.0, 0.15, [("EN", "bottom")] * 3, ["VRB", "VBP", "VRB", "VBP"], "nlvt")
    well = ring_around([pmos], "n", ("top",))
    substrate = ring_around([nmos], "p", ("top",))
    # gates
    low, high = nmos["rails"][("EN", "bottom")]
    trunk = TRUNKS["EN"][0][0]
    box("met1", trunk - 0.3, low, nmos["rail_x"][("EN", "bottom")][1], high)
    stack(trunk, (low + high) / 2, "met1", "met4", 0.6, 0.45)
    reach("EN", y)
    # supplies
    x = pmos["strip_x"][0]
    box("met1", x - COLUMN / 2, pmos["column"][1] - 0.1, x + COLUMN / 2, ring_middle(well, "top") + COLUMN / 2)
    stack(well[0] + 0.6, ring_middle(well, "top"), "met1", "met2", 0.6, 0.45)
    to_trunk("VDD", ring_middle(well, "top"), well[0] + 0.6, sides=(-1,), h=0.3)
    stack(substrate[2] - 0.6, ring_middle(substrate, "top"), "met1", "met2", 0.6, 0.45)
    to_trunk("VSS", ring_middle(substrate, "top"), substrate[2] - 0.6, sides=(1,), h=0.3)
    # VRB on the lower bus with the PMOS drain, VBP on the upper
    vrb, vbp = TRUNKS["VRB"][0][0], TRUNKS["VBP"][0][0]
    middle = {net: sum(band) / 2 for net, band in
              buses(nmos, ["VRB", "VBP"], wider={"VRB": (vrb - LINE / 2, 0.0), "VBP": (0.0, vbp + LINE / 2)}).items()}
    via1_at(pmos["strip_x"][1], middle["VRB"])
    stack(vrb, middle["VRB"], "met2", "met3", LINE - 0.1, 0.45)
    stack(vbp, middle["VBP"], "met2", "met3", LINE - 0.1, 0.45)
    reach("VBP", middle["VBP"])
    label("met3", vrb, TRUNK_BASE + 2.0, "vrb")
    return max(well[3] + NWELL_AROUND, substrate[3])


def en_complement(y):
    """EN_CMP, EN inverted for XCQP and XCQB, on its own trunk down to them."""
    rail, out, well = inverter(y, "EN", "EN_CMP", 1.0, 0.5)
    trunk = TRUNKS["EN"][0][0]
    box("met1", trunk - 0.3, rail - COLUMN / 2, -2.5, rail + COLUMN / 2)
    stack(trunk, rail, "met1", "met4", 0.6, 0.45)
    reach("EN", rail)
    to_trunk("EN_CMP", out[2], out[1] - 0.2, sides=(1,), h=0.32)
    label("met3", TRUNKS["EN_CMP"][0][0], TRUNK_BASE + 2.0, "en_cmp")
    return well[3] + NWELL_AROUND


# BANK

def bank_unit(y, bit, name=None):
    """One unit: its TANKP MIM left of the TANKP strap, the switch on the axis, its TANKN MIM right of
    the TANKN strap and a bias resistor outside each MIM, from its plate node to VB."""
    cap_y = y + 1.6
    middle = cap_y + BANK_MIM / 2
    gate = "BAND%d" % bit
    # switch: an odd finger count, so SP and SN strips mirror each other about the axis
    fingers = BANK_SWITCH[0]
    switch = centred_row(middle - BANK_SWITCH[1] / 2, BANK_SWITCH[1], 0.15, [(gate, "top")] * fingers,
                         ["SP", "SN"] * ((fingers + 1) // 2), "n")
    ring = ring_around([switch], "p")
    # Each plate node runs on met2, narrow under the strap and the trunks, which it couples to, and
    # the row's height beside the switch.
    for sign in (-1, 1):
        lip_down(tank_mim(sign, cap_y, BANK_MIM, FINGER[0]))
    buses(switch, ["SP", "SN"], wider={"SP": (switch["x0"] - 0.6, switch["x1"]),
                                       "SN": (switch["x0"], switch["x1"] + 0.6)})
    low, high = switch["column"][0] + 0.15, switch["column"][1] - 0.15
    for sign in (-1, 1):
        inner = switch["x1"] + 0.4 if sign > 0 else -switch["x0"] + 0.4
        box("met2", sign * inner, low, sign * TRUNK_EDGE, high)
        box("met2", sign * TRUNK_EDGE, middle - OVER_TRUNKS / 2, sign * STRAP[0], middle + OVER_TRUNKS / 2)
        box("met2", sign * STRAP[0], middle - UNDER_STRAP / 2, sign * (RESISTOR_X + 2.0), middle + UNDER_STRAP / 2)
    if name:
        label("met2", -10.0, middle, name + "_sp")
        label("met2", 10.0, middle, name + "_sn")
    # bias resistors: 20 kohm from each plate node to VB
    length = 21.0
    total = length + 2 * RESISTOR_HEAD
    left_heads = resistor_row(-RESISTOR_X - total, middle - RESISTOR_W / 2, length, 1)[0]
    right_heads = resistor_row(RESISTOR_X, middle - RESISTOR_W / 2, length, 1)[0]
    head_up(left_heads[1])
    head_up(right_heads[0])
    for head, side in ((left_heads[0], -1), (right_heads[1], 1)):
        level = head_up(head)
        x = side * VB_LINE
        wire("met2", head[0] if side < 0 else head[2], x + side * 0.5, level, RESISTOR_W)
        stack(x, level, "met2", "met3", LINE - 0.1, 0.5)
    trunk = TRUNKS[gate][0][0]
    # The rail runs as far to the left, open there, so SP and SN see it alike
    rail_out(switch, (gate, "top"), -trunk)
    level = rail_out(switch, (gate, "top"), trunk)
    stack(trunk, level, "met1", "met4", 0.6, 0.45)
    reach(gate, level)
    # substrate ring
    level = ring_middle(ring, "bottom")
    stack(0.0, level, "met1", "met2", 1.0, 0.45)
    to_trunk("VSS", level, 0.0, h=0.45)
    stack(TRUNKS["EN"][0][0], level, "met2", "met4", 0.6, 0.45)


def fixed_caps(y):
    """XCFP and XCFN in the bank's middle slot, hung on the straps like a unit's MIMs; their bottom
    plates meet on met2 across the axis, where the tank's current returns, and are tied to both VSS
    trunks."""
    cap_y = y + 1.6 + (BANK_MIM - FIXED_MIM) / 2
    middle = cap_y + FIXED_MIM / 2
    for sign in (-1, 1):
        lip_down(tank_mim(sign, cap_y, FIXED_MIM, FINGER[0]))
        box("met2", sign * STRAP[0], middle - FIXED_PLATE[1] / 2, sign * (CAP_INNER - LIP_GAP), middle + FIXED_PLATE[1] / 2)
        stack(sign * TRUNKS["VSS"][0][1], middle, "met2", "met3", 1.9, FIXED_PLATE[0])
    box("met2", -STRAP[0], middle - FIXED_PLATE[0] / 2, STRAP[0], middle + FIXED_PLATE[0] / 2)


# VARACTORS

def varactor_row(y, net, sign):
    """VARACTOR_FINGERS fingers of one net between two dummies, every gate joined at both ends by a poly bar
    under a met1 and met2 rail, with HEAD_LICONS rows of licons along it; the rails run out to the
    net's spine (sign -1 left, +1 right). The GN row is the GP row turned through 180 degrees.
    Returns the row and its rails' (low, high)."""
    l = 0.5
    fingers = VARACTOR_FINGERS
    strip = strip_width(l)[1]
    width = (fingers + 2) * (strip + l) + strip
    row = diffusion(round(-width / 2 / GRID) * GRID, y, 5.0, l, ["VTUNE"] * (fingers + 3), "p")
    x0, y0, y1, pitch = row["x0"], row["y0"], row["y1"], row["pitch"]
    first, last = x0 + strip + pitch, x0 + strip + fingers * pitch + l
    bar = HEAD_LICONS * (LICON + LICON_SPACE) - LICON_SPACE + 2 * POLY_AROUND_LICON
    for k in range(fingers):
        box("poly", first + k * pitch, y0 - PAD_GAP - bar, first + k * pitch + l, y1 + PAD_GAP + bar)
    # dummies: a pad at the net's far end, li to the outer strip
    for x, outer in ((x0 + strip, row["strip_x"][0]), (last + strip, row["strip_x"][-1])):
        middle = x + l / 2
        if sign < 0:
            contact = (y1 + PAD_GAP + POLY_AROUND_LICON, y1 + PAD_GAP + POLY_AROUND_LICON + LICON)
            box("poly", x, y0 - GATE_EXTENSION, x + l, contact[1] + POLY_AROUND_LICON)
            box("li", outer - LICON / 2, row["li"][0], outer + LICON / 2, contact[1])
        else:
            contact = (y0 - PAD_GAP - POLY_AROUND_LICON - LICON, y0 - PAD_GAP - POLY_AROUND_LICON)
            box("poly", x, contact[0] - POLY_AROUND_LICON, x + l, y1 + GATE_EXTENSION)
            box("li", outer - LICON / 2, contact[0], outer + LICON / 2, row["li"][1])
        box("licon", middle - LICON / 2, contact[0], middle + LICON / 2, contact[1])
        box("li", middle - LICON / 2 - LI_AROUND, contact[0], middle + LICON / 2 + LI_AROUND, contact[1])
        box("li", min(outer, middle) - LICON / 2, contact[0], max(outer, middle) + LICON / 2, contact[1])
    rails = []
    for outward, edge in ((1, y1), (-1, y0)):
        pad = sorted((edge + outward * PAD_GAP, edge + outward * (PAD_GAP + bar)))
        rail = sorted((edge + outward * PAD_GAP, edge + outward * VARACTOR_RAIL))
        box("poly", first, pad[0], last, pad[1])
        box("npc", x0, pad[0] + POLY_AROUND_LICON - NPC_AROUND, row["x1"], pad[1] - POLY_AROUND_LICON + NPC_AROUND)
        middle = (pad[0] + pad[1]) / 2
        for k in range(HEAD_LICONS):
            y_licon = middle + (k - (HEAD_LICONS - 1) / 2) * (LICON + LICON_SPACE)
            cuts("licon", first + POLY_AROUND_LICON, y_licon - LICON / 2, last - POLY_AROUND_LICON, y_licon + LICON / 2,
                 LICON, LICON_SPACE)
        box("li", first, pad[0], last, pad[1])
        mcon_rows = int((bar + MCON_SPACE) // (MCON + MCON_SPACE))
        for k in range(mcon_rows):
            y_mcon = middle + (k - (mcon_rows - 1) / 2) * (MCON + MCON_SPACE)
            cuts("mcon", first + 0.1, y_mcon - MCON / 2, last - 0.1, y_mcon + MCON / 2, MCON, MCON_SPACE)
        left, right = (-(VARACTOR_GATES + COLUMN / 2), last) if sign < 0 else (first, VARACTOR_GATES + COLUMN / 2)
        box("met1", left, rail[0], right, rail[1])
        box("met2", left, rail[0], right, rail[1])
        cuts("via1", first, rail[0] + VIA1_AROUND, last, rail[1] - VIA1_AROUND, VIA1, VIA1_SPACE)
        rails.append(tuple(rail))
    return row, rails


def varactors(y):
    """43 + 43 pfet_01v8 of 5/0.5 um in two rows of one n-well at VDD, GP above and GN below;
    coupling MIMs outside the straps, the dividers' resistors under the rows."""
    # the well ring clears the outer rails and the VDD stacks on it
    gap = VARACTOR_RAIL + 0.2
    low_row = y + 0.71 + TAP + gap
    high_row = low_row + 5.0 + 2 * VARACTOR_RAIL + VARACTOR_ROWS_GAP
    rows, rails = [], {}
    for net, sign, row_y in (("GP", -1, high_row), ("GN", 1, low_row)):
        row, rails[net] = varactor_row(row_y, net, sign)
        rows.append(row)
    ring = tap_ring(rows[0]["x0"] - TAP_GAP, rows[1]["y0"] - gap, rows[0]["x1"] + TAP_GAP, rows[0]["y1"] + gap, "n")
    for row in rows:
        stack(TRUNKS["VTUNE"][0][0], sum(buses(row, ["VTUNE"])["VTUNE"]) / 2, "met2", "met3", LINE - 0.1, 1.0)
    # over both rows' rails alike
    TRUNK_TOP["VTUNE"] = rows[0]["y1"] + VARACTOR_RAIL
    # well ring up to a VDD trunk on each side
    for side, sign in (("top", 1), ("bottom", -1)):
        stack(sign * TRUNKS["VDD"][0][1], ring_middle(ring, side) + sign * 0.055, "met1", "met3", 0.6, 0.45)
        reach("VDD", ring_middle(ring, side))
    # gate spines, lower resistors to VSS, upper resistors to EN_BUF, coupling MIMs
    resistor_y = ring[1] - 2.0
    length = GATE_RESISTOR
    total = length + 2 * RESISTOR_HEAD
    upper = 16.0           # XRUP and XRUN as five 16 um bars in series
    upper_total = upper + 2 * RESISTOR_HEAD
    upper_y = resistor_y - 2.0 - 4 * RESISTOR_PITCH - RESISTOR_W
    supply = []
    spine_top = max(rail[1] for rail in rails["GP"] + rails["GN"])
    for net, sign in (("GP", -1), ("GN", 1)):
        low = min(rail[0] for rail in rails[net])
        high = max(rail[1] for rail in rails[net])
        # the met2 band from the coupling MIM's lip to the spine runs under the strap no taller than it must
        feed = ((low + high - VARACTOR_FEED) / 2, (low + high + VARACTOR_FEED) / 2)
        heads = resistor_row(-17.4 if sign < 0 else 17.4 - total, resistor_y, length, 1)[0]
        gate_head, ground_head = (heads[0], heads[1]) if sign < 0 else (heads[1], heads[0])
        chain = resistor_row(-21.5 if sign < 0 else 21.5 - upper_total, upper_y, upper, 5)
        outer, inner = (0, 1) if sign < 0 else (1, 0)
        series(chain, inner)
        top_head = chain[-1][outer]
        # both spines as tall as GP's, so that the two gate nodes see the same trunks
        upright("met1", sign * VARACTOR_GATES, top_head[1], spine_top, COLUMN)
        box("met1", sign * VARACTOR_GATES, gate_head[1], gate_head[0] if sign < 0 else gate_head[2], gate_head[3])
        supply.append(chain[0][inner])
        level = head_up(ground_head)
        wire("met2", ground_head[0] if sign < 0 else ground_head[2], sign * TRUNKS["VSS"][0][1], level, RESISTOR_W)
        stack(sign * TRUNKS["VSS"][0][1], level, "met2", "met3", 1.9, 0.5)
        box("met2", sign * (VARACTOR_GATES - COLUMN / 2 - 0.1), low, sign * (STRAP[0] - 0.5), high)
        box("met2", sign * (STRAP[0] - 0.5), feed[0], sign * (CAP_INNER - LIP_GAP), feed[1])
        cuts("via1", sign * VARACTOR_GATES - VIA1 / 2, low + 0.1, sign * VARACTOR_GATES + VIA1 / 2, high - 0.1,
             VIA1, VIA1_SPACE)
        label("met1", sign * VARACTOR_GATES, resistor_y + 1.0, "xvar_" + net.lower())
    # both dividers' top ends to EN_BUF
    for head in supply:
        level = head_up(head)
    trunk = TRUNKS["EN_BUF"][0][0]
    wire("met2", trunk - LINE / 2, supply[1][2], level, RESISTOR_W)
    stack(trunk, level, "met2", "met3", LINE - 0.1, 0.5)
    reach("EN_BUF", level)
    cap_y = y - 0.5
    lip_down(tank_mim(-1, cap_y, 28.0, FINGER[1]))
    lip_down(tank_mim(1, cap_y, 28.0, FINGER[1]))
    return cap_y + 28.0


# PAIR

def pair_row(y, w, l, units, kind, source):
    """An ABBA row: A drains TANKP with its gates on TANKN (top rail), B the mirror (bottom rail)."""
    gates, strips = [], [source]
    for unit in units:
        if unit == "A":
            gates += [("TANKN", "top")] * 2
            strips += ["TANKP", source]
        else:
            gates += [("TANKP", "bottom")] * 2
            strips += ["TANKN", source]
    gates, strips = with_dummies(gates, strips, source)
    return centred_row(y, w, l, gates, strips, kind)


def pair(y):
    """NMOS halves over one P-tap ring, sources on VSS; PMOS halves in one n-well on PS. Gate rails meet
    on met1 spines, drains on met2 spines, and one via1 a side joins the two (the cross-connection).
    Each NMOS strip carries two fingers' share of the tail's current, more than a bus band's via1 can
    take, so every strip has via1 its full length: VSS strips reach over both gate rails to met2 buses
    on the tap ring, joined past the row's ends, and drain strips reach up through via2 to a met3 bus
    each."""
    nmos = pair_row(y + 1.0 + TAP + RING_GAP, 3.75, 0.15, "ABBA", "nlvt", "VSS")
    substrate = ring_around([nmos], "p")
    low, high = nmos["column"]
    middle = (low + high) / 2
    # each drain's met3 reaches over its gate rail, for four via2 a strip
    halves = {"TANKP": (low - 0.35, middle - 0.15), "TANKN": (middle + 0.15, high + 0.35)}
    ground = (nmos["y0"] - 1.95, nmos["y0"] - 0.75)
    roof = (nmos["y1"] + 0.75, nmos["y1"] + 1.6)
    for x, net in zip(nmos["strip_x"], nmos["strips"]):
        cuts("via1", x - VIA1 / 2, low + VIA1_AROUND, x + VIA1 / 2, high - VIA1_AROUND, VIA1, VIA1_SPACE)
        if net == "VSS":
            box("met2", x - COLUMN / 2, ground[1] - 0.1, x + COLUMN / 2, roof[0] + 0.1)
        else:
            box("met2", x - COLUMN / 2, min(low, halves[net][0]), x + COLUMN / 2, max(high, halves[net][1]))
            cuts("via2", x - VIA2 / 2, halves[net][0] + VIA1_AROUND, x + VIA2 / 2, halves[net][1] - VIA1_AROUND,
                 VIA2, VIA2_SPACE)
    edge = nmos["x1"]
    box("met2", -(edge + 1.2), roof[0], edge + 1.2, roof[1])
    for sign in (-1, 1):
        box("met2", sign * (edge + 0.2), ground[0], sign * (edge + 1.2), roof[1])
    box("met2", -TRUNKS["VSS"][0][1], ground[0], TRUNKS["VSS"][0][1], ground[1])
    for sign in (-1, 1):
        stack(sign * TRUNKS["VSS"][0][1], sum(ground) / 2, "met2", "met3", 1.9, ground[1] - ground[0])
    reach("VSS", ground[1])
    stack(0.0, ring_middle(substrate, "bottom"), "met1", "met2", 1.0, 0.45)
    pmos = pair_row(substrate[3] + 1.8 + RING_GAP + TAP, 4.375, 0.35, "ABBA" * 5, "plvt", "PS")
    well = ring_around([pmos], "n")
    # PS narrower than the drains, whose buses carry their side's whole current to the spines
    p_bands = {}
    low = pmos["column"][0] + 0.15
    for net, h in zip(("TANKP", "PS", "TANKN"), PMOS_BUSES):
        p_bands[net] = (low, low + h)
        box("met2", pmos["x0"], low, pmos["x1"], low + h)
        for x, strip in zip(pmos["strip_x"], pmos["strips"]):
            if strip == net:
                cuts("via1", x - VIA1 / 2, low + 0.055, x + VIA1 / 2, low + h - 0.055, VIA1, VIA1_SPACE)
        low += h + 0.2
    for sign in (-1, 1):
        stack(sign * PS_RISER, sum(p_bands["PS"]) / 2, "met2", "met3", PS_WIDTH[1], p_bands["PS"][1] - p_bands["PS"][0])
        stack(sign * PS_RISER, ring_middle(well, "top"), "met1", "met3", PS_WIDTH[0], 0.45)
    crossing = (substrate[3] + well[1]) / 2
    for net, side, sign in (("TANKP", "bottom", -1), ("TANKN", "top", 1)):
        # gate spine
        p_rail = rail_out(pmos, (net, side), sign * PAIR_GATES)
        n_rail = rail_out(nmos, (net, side), sign * PAIR_GATES)
        upright("met1", sign * PAIR_GATES, min(p_rail, n_rail) - COLUMN / 2, max(p_rail, n_rail) + COLUMN / 2, COLUMN)
        # NMOS drains: met3 over the row, down to met2 past its end
        n_low, n_high = halves[net]
        box("met3", sign * (edge + 3.8), n_low, -sign * edge, n_high)
        via("met2", "met3", min(sign * (edge + 1.6), sign * (edge + 3.8)), n_low,
            max(sign * (edge + 1.6), sign * (edge + 3.8)), n_high)
        # drain spine
        p_low, p_high = p_bands[net]
        box("met2", sign * (PAIR_DRAINS + DRAIN_SPINE / 2), p_low, pmos["x1"] if sign > 0 else pmos["x0"], p_high)
        path = ((n_low + n_high) / 2 - DRAIN_SPINE / 2, (n_low + n_high) / 2 + DRAIN_SPINE / 2)
        box("met2", sign * (PAIR_DRAINS + DRAIN_SPINE / 2), path[0], sign * (edge + 1.6), path[1])
        upright("met2", sign * PAIR_DRAINS, path[0], p_high, DRAIN_SPINE)
        # cross-connection: a met2 stub from the drain spine over the gate spine
        wire("met2", sign * PAIR_DRAINS, sign * (PAIR_GATES - 0.25), crossing, 0.45)
        via1_at(sign * PAIR_GATES, crossing)
        upright("met1", sign * PAIR_GATES, crossing - 0.3, crossing + 0.3, COLUMN)
        # riser to the strap
        inner = sign * (STRAP[0] + 0.2)
        wire("met2", sign * PAIR_DRAINS, inner + sign * 1.4, sum(path) / 2, DRAIN_SPINE)
        via("met2", "met4", min(inner, inner + sign * 1.4), path[0], max(inner, inner + sign * 1.4), path[1])
    # the PS risers start under the TANKP bus, so that both drain buses lie under them alike
    return well, (p_bands["TANKP"][0], p_bands["PS"][1])


# TAIL

def tail(y, ps_band):
    """The tail (A: TG on the top rails, drains on PS) and its balancing copy (B: TGD on the bottom
    rails, shorted to VDD) as two interleaved arrays in one n-well at VDD; Rb and its copy in one
    res_high_po row with a dummy at each end; Cc and its copy beside them under the straps."""
    length = 8.4
    heads = resistor_row(-(length + 2 * RESISTOR_HEAD) / 2, y, length, 4)
    low_dummy, rb, rbd, high_dummy = heads
    # dummies on VRB, each joined to its neighbour's VRB head
    for dummy in (low_dummy, high_dummy):
        box("met1", dummy[0][0], dummy[0][1], dummy[1][2], dummy[0][3])
    box("met1", low_dummy[0][0], low_dummy[0][1], low_dummy[0][2], rb[0][3])
    box("met1", rbd[1][0], rbd[1][1], rbd[1][2], high_dummy[1][3])
    level = {}
    for name, head in (("low", low_dummy[0]), ("TG", rb[1]), ("TGD", rbd[0]), ("high", high_dummy[0])):
        level[name] = head_up(head)
    trunk = TRUNKS["VRB"][0][0]
    for name, head in (("low", low_dummy[0]), ("high", high_dummy[0])):
        wire("met2", head[0], trunk - LINE / 2, level[name], RESISTOR_W)
        stack(trunk, level[name], "met2", "met3", LINE - 0.1, 0.45)
    reach("VRB", level["high"])
    wire("met2", rb[1][2], TAIL_GATES + 0.15, level["TG"], RESISTOR_W)
    wire("met2", rbd[0][0], -TAIL_GATES - 0.15, level["TGD"], RESISTOR_W)
    for sign, name in ((1, "TG"), (-1, "TGD")):
        via1_at(sign * TAIL_GATES, level[name])
        upright("met1", sign * TAIL_GATES, level[name] - 0.25, level[name] + 0.25, COLUMN)
    # arrays
    rows = []
    units = TAIL_COPIES // (2 * TAIL_ROWS)
    extra = TAIL_COPIES - 2 * TAIL_ROWS * units
    for k in range(TAIL_ROWS):
        fingers = ("AABB" if k % 2 == 0 else "BBAA") * units + ("A" if k == 0 else "B") * extra
        gates, strips = [], ["VDD"]
        for finger in fingers:
            if finger == "A":
                gates.append(("TG", "top"))
                strips.append("PS" if strips[-1] == "VDD" else "VDD")
            else:
                gates.append(("TGD", "bottom"))
                strips.append("VDD")
        # An odd count ends the first row on a tail finger's drain, and the dummy beside it on PS.
        gates = [("dummy", "top")] + gates + [("dummy", "top")]
        strips = ["VDD"] + strips + [strips[-1]]
        rows.append(centred_row(y + 5.8 + 4.4 * (TAIL_ROWS - 1 - k), 3.0, 0.35, gates, strips, "plvt"))
    ring = ring_around(rows, "n")
    for row in rows:
        bands = buses(row, ["VDD", "PS"])
        # past the row's ends the VDD wires widen, for nine via2 at each trunk
        supply = bands["VDD"][0] + 0.85
        box("met2", row["x0"] - 0.5, bands["VDD"][0], row["x1"] + 0.5, bands["VDD"][1])
        to_trunk("VDD", supply, row["x0"] - 0.4, sides=(-1,), h=1.7)
        to_trunk("VDD", supply, row["x1"] + 0.4, sides=(1,), h=1.7)
        for sign in (-1, 1):
            stack(sign * PS_RISER, sum(bands["PS"]) / 2, "met2", "met3", PS_WIDTH[1], bands["PS"][1] - bands["PS"][0])
    top = bus_bands(rows[0], 2)[1][1]
    for sign in (-1, 1):
        upright("met3", sign * PS_RISER, ps_band[0], top, PS_WIDTH[0])
    label("met3", -PS_RISER, (ps_band[0] + top) / 2, "ps")
    for side in ("top", "bottom"):
        for sign in (-1, 1):
            stack(sign * (ring[2] - 0.8), ring_middle(ring, side), "met1", "met2", 0.6, 0.45)
            to_trunk("VDD", ring_middle(ring, side), sign * (ring[2] - 0.8), sides=(sign,), h=0.45)
    # gate spines down to Rb's heads and out to Cc's lips
    cap_y = rows[-1]["y0"] - 1.5
    for net, side, sign in (("TG", "top", 1), ("TGD", "bottom", -1)):
        rails = [rail_out(row, (net, side), sign * TAIL_GATES) for row in rows]
        upright("met1", sign * TAIL_GATES, level[net] - 0.25, max(rails) + COLUMN / 2, COLUMN)
        across = min(rails, key=lambda rail: abs(rail - cap_y - 5.5))
        stack(sign * TAIL_GATES, across, "met1", "met2", COLUMN + 0.1, 0.45)
        wire("met2", sign * TAIL_GATES, sign * (CAP_INNER - LIP_GAP), across, 0.45)
        label("met1", sign * TAIL_GATES, level[net], net.lower())
    lip_down(tank_mim(-1, cap_y, 11.0, FINGER[0]))
    lip_down(tank_mim(1, cap_y, 11.0, FINGER[0]))
    return max(ring[3], cap_y + 11.0)


# TANK STRAPS

def tank_straps(y0, y1):
    """met4 and met5 straps the height of the core, ending in the inductor's pads."""
    for sign in (-1, 1):
        for (inner, outer), bottom, top in ((STRAP, y0, y1 - PAD_HEIGHT), (PAD, y1 - PAD_HEIGHT, y1)):
            left, right = sorted((sign * inner, sign * outer))
            box("met5", left, bottom, right, top)
            box("met4", left, bottom, right, top)
            cuts("via4", left + MET5_AROUND_VIA4, bottom + MET5_AROUND_VIA4, right - MET5_AROUND_VIA4,
                 top - MET5_AROUND_VIA4, VIA4, VIA4_SPACE)


# PORTS

def ports(pad_y, vb_top):
    low, high = BANK_SPAN
    for net, (xs, w) in TRUNKS.items():
        for x in xs:
            bottom, top = TRUNK_BOTTOM.get(net, TRUNK_BASE), TRUNK_TOP[net]
            if net not in NARROWED:
                box("met4" if net == "EN" else "met3", x - w / 2, bottom, x + w / 2, top)
                continue
            box("met3", x - w / 2, bottom, x + w / 2, low + 0.3)
            stack(x, low, "met3", "met4", w - 0.1, 0.6)
            box("met4", x - NARROW / 2, low, x + NARROW / 2, min(top, high))
            if top > high:
                stack(x, high, "met3", "met4", w - 0.1, 0.6)
                box("met3", x - w / 2, high - 0.3, x + w / 2, top)
    box("met4", TRUNKS["EN"][0][0] - NARROW / 2, low, TRUNKS["EN"][0][0] + NARROW / 2, high)
    for sign in (-1, 1):
        box("met3", sign * VB_LINE - LINE / 2, TRUNK_BASE, sign * VB_LINE + LINE / 2, vb_top)
    label("met3", -VB_LINE, TRUNK_BASE + 2.0, "vb")
    # each port on met4 from its trunk out to the cell's side, over the control slices
    edge = VB_LINE + LINE / 2
    for net, bottom, h in PORT_STUBS:
        for x in TRUNKS[net][0]:
            sign = 1 if x > 0 else -1
            w = TRUNKS[net][1]
            box("met4", x - sign * w / 2, bottom, sign * edge, bottom + h)
            if net != "EN":
                cuts("via3", x - w / 2 + VIA3_AROUND, bottom + VIA3_AROUND, x + w / 2 - VIA3_AROUND,
                     bottom + h - VIA3_AROUND, VIA3, VIA3_SPACE)
            label("met4", sign * (edge - 0.5), bottom + h / 2, net)
    label("met4", -(PAD[0] + PAD[1]) / 2, pad_y + PAD_HEIGHT / 2 - 1.0, "TANKP")
    label("met4", (PAD[0] + PAD[1]) / 2, pad_y + PAD_HEIGHT / 2 - 1.0, "TANKN")


def build():
    reservoirs()
    charge_return()
    y = vb_string(TRUNK_BASE + 2.0) + 2.5
    y = en_buffer(y + TAP + RING_GAP + NWELL_AROUND) + 1.4
    y = en_switch(y + NWELL_AROUND + TAP + RING_GAP)
    y = en_complement(y + 1.4 + NWELL_AROUND + TAP + RING_GAP)
    bank_y = y + 2.0
    # bank, from the top: 2 1 2 0 F 2 1 2, each bit's centroid on the column's, the fixed caps amid
    order = [2, 1, 2, 0, "F", 2, 1, 2]
    names = {0: "xbank_xu00", 2: "xbank_xu20"}
    for k, bit in enumerate(order):
        if bit == "F":
            fixed_caps(bank_y + UNIT_PITCH * (len(order) - 1 - k))
        else:
            bank_unit(bank_y + UNIT_PITCH * (len(order) - 1 - k), bit, names.pop(bit, None))
    y = bank_y + UNIT_PITCH * len(order)
    vb_top = y - 2.0
    BANK_SPAN[:] = [bank_y, vb_top]
    # Four trunks a side cross every unit's plate nodes, so SP and SN load alike.
    for net in ("VBP", "BAND2", "BAND1", "BAND0"):
        reach(net, vb_top)
    y = varactors(y + 9.5) + 2.0
    well, ps_band = pair(y + 1.0)
    y = tail(well[3] + 2.0, ps_band) + 2.0
    tank_straps(bank_y - 1.0, y + PAD_HEIGHT)
    ports(y + PAD_HEIGHT / 2, vb_top)


if __name__ == "__main__":
    build()
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(folder, exist_ok=True)
    LAYOUT.write(os.path.join(folder, "vco_core.gds"))
