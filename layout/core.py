import os
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401
from rules import measure  # noqa: E402

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(layer, x1, x2, y, width):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
        pcells[key] = layout.create_cell(name, "SG13_dev", values)
    return pcells[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def via(x, y, bottom, upper, columns=1, rows=1):
    cell = pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows,
                 vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    place(cell, x, y)
    # intermediate pads grown to the minimum metal area
    lower, upper_index = METALS.index(bottom) if bottom in METALS else -1, METALS.index(upper)
    for layer in METALS[lower + 1:upper_index]:
        rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def middle_x(box):
    return (box[0] + box[2]) / 2


def pin(layer, name, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    shapes = top.shapes(layout.layer(number, 2))
    shapes.insert(db.DBox(x1, y1, x2, y2))
    shapes.insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


# TRANSISTORS
# Gate contacts sit on a poly strap at one end of the fingers, and the drains are
# strapped in Metal1 at the other end. Sources go up to a Metal2 strap over the channel.
def fingers(x, l, ng):
    pitch = 0.51 if l == 0.13 else 0.64
    strips = [(x + 0.07 + i * pitch, x + 0.23 + i * pitch) for i in range(ng + 1)]
    polys = [(x + 0.34 + i * pitch, x + 0.34 + l + i * pitch) for i in range(ng)]
    width = 0.34 * 2 + ng * l + (ng - 1) * (pitch - l)
    return strips, polys, width


def gate_strap(polys, edge, sign):
    if len(polys) > 1:
        contacts = [(polys[i][1] + polys[i + 1][0]) / 2 for i in range(len(polys) - 1)]
        rect("GatPoly", polys[0][0], edge + sign * 0.10, polys[-1][1], edge + sign * 0.55)
    else:
        contacts = [(polys[0][0] + polys[0][1]) / 2]
        rect("GatPoly", contacts[0] - 0.21, edge + sign * 0.10, contacts[0] + 0.21, edge + sign * 0.55)
    for cx in contacts:
        rect("Cont", cx - 0.08, edge + sign * 0.25, cx + 0.08, edge + sign * 0.41)
    gate_bar = (contacts[0] - 0.13, edge + sign * 0.22, contacts[-1] + 0.13, edge + sign * 0.44)
    rect("Metal1", *gate_bar)
    return gate_bar


def mos(x, y, w, l, ng, gate="top"):
    cell = pcell("nmos", w=f"{w}u", l=f"{l}u", ng=ng)
    place(cell, x, y)
    finger = w / ng
    strips, polys, width = fingers(x, l, ng)
    bottom, upper = y, y + finger
    sign = 1 if gate == "top" else -1
    edge = upper if gate == "top" else bottom
    far = bottom if gate == "top" else upper

    # gate strap
    gate_bar = gate_strap(polys, edge, sign)

    # drain strap
    drains = strips[1::2]
    for sx0, sx1 in drains:
        rect("Metal1", sx0, far, sx1, far - sign * 0.5)
    drain_bar = (drains[0][0], far - sign * 0.3, drains[-1][1], far - sign * 0.5)
    rect("Metal1", *drain_bar)

    # source vias
    rows = max(1, int((finger - 0.3 + 0.22) // 0.41))
    middle = (bottom + upper) / 2
    for sx0, sx1 in strips[0::2]:
        via((sx0 + sx1) / 2, middle, "Metal1", "Metal2", rows=rows)
    half = (rows * 0.41 - 0.22 + 0.1) / 2
    source_strap = (strips[0][0] - 0.025, middle - half, strips[-1][1] + 0.025, middle + half)
    rect("Metal2", *source_strap)
    return {
        "x0": x, "x1": x + width, "y0": bottom, "y1": upper, "strips": strips,
        "gate": gate_bar, "drain": drain_bar, "source": source_strap, "rows": rows,
        "gate_y": edge + sign * 0.33, "drain_y": far - sign * 0.4, "middle": middle,
    }


def stripes(x, y, w, l, ng, gate="top"):
    # A unit's gate fingers and strap with no active area under them. The end units keep the poly around them
    # that they would have inside the array, and extraction finds no device here.
    finger = w / ng
    _, polys, width = fingers(x, l, ng)
    for px0, px1 in polys:
        rect("GatPoly", px0, y - 0.18, px1, y + finger + 0.18)
    sign = 1 if gate == "top" else -1
    edge = y + finger if gate == "top" else y
    gate_bar = gate_strap(polys, edge, sign)
    return {"x0": x, "x1": x + width, "gate": gate_bar}


def ring(x1, y1, x2, y2, width=0.6):
    # substrate tie ring, Activ with pSD and a contact row under Metal1
    for bx1, by1, bx2, by2 in [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                               (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]:
        rect("Activ", bx1, by1, bx2, by2)
        rect("Metal1", bx1, by1, bx2, by2)
        rect("pSD", bx1 - 0.03, by1 - 0.03, bx2 + 0.03, by2 + 0.03)
    pitch = 0.36
    for bx1, by1, bx2, by2, horizontal in [(x1 + width, y1, x2 - width, y1 + width, True),
                                           (x1 + width, y2 - width, x2 - width, y2, True),
                                           (x1, y1, x1 + width, y2, False),
                                           (x2 - width, y1, x2, y2, False)]:
        length = (bx2 - bx1) if horizontal else (by2 - by1)
        count = int((length - 0.3) // pitch) + 1
        start = ((bx1 + bx2) / 2 if horizontal else (by1 + by2) / 2) - (count - 1) * pitch / 2
        for i in range(count):
            c = start + i * pitch
            if horizontal:
                rect("Cont", c - 0.08, (by1 + by2) / 2 - 0.08, c + 0.08, (by1 + by2) / 2 + 0.08)
            else:
                rect("Cont", (bx1 + bx2) / 2 - 0.08, c - 0.08, (bx1 + bx2) / 2 + 0.08, c + 0.08)


def resistor(x, y, w, l):
    # straight rppd segment centred on x with its body from y to y + l
    cell = pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)
    place(cell, x - w / 2, y)
    return (x, y - 0.28), (x, y + l + 0.28)


def resistor_chain(xs, y, w, l_parts, free="top"):
    # series segments joined alternately at either end, with both free heads returned
    heads = [resistor(x, y, w, length) for x, length in zip(xs, l_parts)]
    start = 1 if free == "top" else 0
    for i in range(len(heads) - 1):
        end = 1 - start if i % 2 == 0 else start
        (ax, ay), (bx, _) = heads[i][end], heads[i + 1][end]
        hline("Metal1", ax, bx, ay, 0.3)
    last_end = start if len(heads) % 2 == 0 else 1 - start
    return heads[0][start], heads[-1][last_end]


def capacitor(x, y, side):
    # Metal5 is the bottom plate and TopMetal1 the top plate
    place(pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)


def shield(x1, x2, y1, y2):
    rect("Metal5", x1, y1, x2, y2)
    rect("TopMetal1", x1, y1, x2, y2)


# FLOORPLAN (um)
EDGE = 54.0
Y_IF = 12.0
Y_LO = 30.0
Y_QUAD = 72.0
Y_OUT = 112.0
TOP = 138.0
SPINE = -EDGE + 1.5

# IF PAIR
# Two rows of dummy, A, B, dummy (row 1) and dummy, B, A, dummy (row 2), drains facing the middle. The dummies
# are gate stripes over field, since every unit has its own active area and A and B take one row end each.
IF_W, IF_L, IF_NG = 20.0, 0.26, 4
unit = 2.86
columns = [-6.62 + i * (unit + 0.6) for i in range(4)]
row1 = Y_IF - 1.6 - 5.0
row2 = Y_IF + 1.6
units = {}
for row, y, gate, order in [(1, row1, "bottom", "DABD"), (2, row2, "top", "DBAD")]:
    for i, kind in enumerate(order):
        draw = stripes if kind == "D" else mos
        units[(row, i)] = (kind, draw(columns[i], y, IF_W, IF_L, IF_NG, gate))
OUTP_Y, OUTN_Y = Y_IF + 0.4, Y_IF - 0.4

# drain tracks
for (row, i), (kind, m) in units.items():
    if kind == "D":
        continue
    track = OUTP_Y if kind == "A" else OUTN_Y
    strip = m["strips"][1] if row == 1 else m["strips"][3]
    sx = (strip[0] + strip[1]) / 2
    vline("Metal1", sx, m["drain_y"], track, 0.21)
    via(sx, track, "Metal1", "Metal3")
hline("Metal3", -50.15, 15.0, OUTP_Y, 0.3)
hline("Metal3", -15.0, 50.15, OUTN_Y, 0.3)

# dummies and sources to the ring
# IFN runs along the left gate bars on Metal2, so the dummy ties drop straight to the ring and the sources leave
# the strap on Metal1 rather than on a longer Metal2 strap beside it.
for row in (1, 2):
    left, right = units[(row, 0)][1], units[(row, 3)][1]
    ring_y = Y_IF - 8.9 if row == 1 else Y_IF + 8.9
    rect("Metal1", left["gate"][0], left["gate"][1], left["gate"][0] + 0.21, ring_y)
    rect("Metal1", right["gate"][2] - 0.21, right["gate"][1], right["gate"][2], ring_y)
    inner = units[(row, 1)][1]
    strap_y = (inner["source"][1], inner["source"][3])
    rect("Metal2", columns[0], strap_y[0], columns[3] + unit, strap_y[1])
    for sign in (-1, 1):
        via(sign * 6.4, inner["middle"], "Metal1", "Metal2", rows=inner["rows"])
        rect("Metal1", sign * 8.8, strap_y[0], sign * 6.2, strap_y[1])

# gates: IFN on Metal2 to the left, IFP on Metal3 to the right
GATE_LEFT, GATE_RIGHT = -10.0, 10.0
for (row, i), (kind, m) in units.items():
    if kind == "D":
        continue
    gx = middle_x(m["gate"])
    if kind == "B":
        via(gx, m["gate_y"], "Metal1", "Metal2")
        hline("Metal2", GATE_LEFT, gx, m["gate_y"], 0.2)
    else:
        outer = m["gate_y"] + (1.0 if row == 2 else -1.0)
        vline("Metal1", gx, m["gate_y"], outer, 0.21)
        via(gx, outer, "Metal1", "Metal3")
        hline("Metal3", gx, GATE_RIGHT, outer, 0.3)
        via(GATE_RIGHT, outer, "Metal3", "Metal4")
ifn_top = units[(2, 1)][1]["gate_y"]
ifp_top = units[(2, 2)][1]["gate_y"] + 1.0
vline("Metal2", GATE_LEFT, 0.0, ifn_top + 0.1, 0.3)
vline("Metal4", GATE_RIGHT, 0.0, ifp_top, 0.4)
ring(-8.8, Y_IF - 9.5, 8.8, Y_IF + 9.5)

# loads and feedback resistors, interleaved R1 Rf2 | pair | Rf1 R2
R_BOTTOM = Y_IF - 5.7
VDD_Y = Y_IF + 10.8
for sign, out_track, fb_name in [(-1, OUTN_Y, "FBN"), (1, OUTP_Y, "FBP")]:
    load_bottom, load_top = resistor(sign * 20.0, R_BOTTOM, 2.0, 11.4)
    own_track = OUTP_Y if sign < 0 else OUTN_Y
    via(sign * 20.0, load_bottom[1], "Metal1", "Metal2")
    vline("Metal2", sign * 20.0, load_bottom[1], own_track, 0.3)
    via(sign * 20.0, own_track, "Metal2", "Metal3")
    via(sign * 20.0, load_top[1], "Metal1", "Metal2")
    vline("Metal2", sign * 20.0, load_top[1], VDD_Y, 0.3)
    via(sign * 20.0, VDD_Y, "Metal2", "Metal4")
    fb_bottom, fb_top = resistor(sign * 15.0, R_BOTTOM, 1.0, 11.4)
    via(sign * 15.0, fb_top[1], "Metal1", "Metal2")
    vline("Metal2", sign * 15.0, out_track, fb_top[1], 0.3)
    via(sign * 15.0, out_track, "Metal2", "Metal3")
    via(sign * 15.0, fb_bottom[1], "Metal1", "Metal2")
    vline("Metal2", sign * 15.0, 0.0, fb_bottom[1], 0.3)
    pin("Metal2", fb_name, sign * 15.0 - 0.15, 0.0, sign * 15.0 + 0.15, 0.5)
hline("Metal4", -21.0, 21.0, VDD_Y, 2.0)
pin("Metal4", "VDD", -21.0, VDD_Y - 1.0, -19.0, VDD_Y + 1.0)
pin("Metal2", "IFN", GATE_LEFT - 0.15, 0.0, GATE_LEFT + 0.15, 0.5)
pin("Metal4", "IFP", GATE_RIGHT - 0.2, 0.0, GATE_RIGHT + 0.2, 0.5)

# LO GROUP
# LO caps outermost, then the three-segment gate resistors, the VBS cap on the axis.
CAP = 25.8
capacitor(-46.0, Y_LO, CAP)
capacitor(46.0 - CAP, Y_LO, CAP)
capacitor(-9.15, Y_LO + CAP - 18.3, 18.3)
RB_PARTS = [25.665, 25.665, 25.67]
LG_Y = {-1: Y_LO + CAP + 2.0, 1: Y_LO + CAP + 3.0}
for sign in (-1, 1):
    xs = [sign * 17.5, sign * 15.5, sign * 13.5]
    lg_head, ibs_head = resistor_chain(xs, Y_LO, 1.0, RB_PARTS)
    lg_y = LG_Y[sign]
    # gate end and the bottom plate tab
    via(lg_head[0], lg_head[1], "Metal1", "Metal2")
    vline("Metal2", lg_head[0], lg_head[1], lg_y, 0.3)
    tab_x = sign * 20.6
    rect("Metal5", tab_x - 1.0, Y_LO + CAP + 0.6, tab_x + 1.0, lg_y + 0.7)
    via(tab_x, lg_y, "Metal2", "Metal5")
    rise_x = -sign * 1.0
    hline("Metal2", tab_x, rise_x, lg_y, 0.3)
    via(rise_x, lg_y, "Metal2", "Metal3")
    # bias end
    via(ibs_head[0], ibs_head[1], "Metal1", "Metal3")
    # LO pin on the top plate
    outer = sign * 45.0
    rect("TopMetal1", outer, Y_LO + 10.0, sign * EDGE, Y_LO + 15.0)
    pin("TopMetal1", "LON" if sign > 0 else "LOP", min(outer, sign * EDGE), Y_LO + 10.0,
        max(outer, sign * EDGE), Y_LO + 15.0)
IBS_Y = Y_LO - 0.28
hline("Metal3", -13.5, 13.5, IBS_Y, 0.4)
pin("Metal3", "IBS", -13.0, IBS_Y - 0.2, -12.0, IBS_Y + 0.2)

# VBS replica: XMSR (IBS IBS MID) and XMIR (MID MID VSS)
msr = mos(-4.23, Y_LO - 3.5, 128.0, 0.13, 16, "top")
msr_x = sum(msr["strips"][7]) / 2
via(msr_x, msr["gate_y"], "Metal1", "Metal3")
via(msr_x, msr["drain_y"], "Metal1", "Metal3")
vline("Metal3", msr_x, msr["drain_y"], Y_LO + CAP - 18.3 - 2.2, 0.6)
hline("Metal3", msr_x, 0.0, Y_LO + CAP - 18.3 - 2.2, 0.6)
# VBS cap top plate comes down past its bottom plate to the bias node
VBS_VIA_Y = Y_LO + CAP - 18.3 - 2.2
via(0.0, VBS_VIA_Y, "Metal3", "TopMetal1")
rect("TopMetal1", -0.82, VBS_VIA_Y - 0.63, 0.82, Y_LO + CAP - 18.3 + 1.0)
mir = mos(6.0, Y_LO - 0.5, 0.4, 0.26, 1, "top")
# MID: XMSR sources, XMIR drain and gate
rect("Metal2", msr["source"][2], msr["middle"] - 0.2, 7.5, msr["middle"] + 0.2)
via(7.2, msr["middle"], "Metal1", "Metal2")
rect("Metal1", mir["drain"][0], mir["drain"][1], 7.2, mir["drain"][3])
vline("Metal1", 7.2, mir["drain"][3], msr["middle"] + 0.15, 0.3)
rect("Metal1", mir["gate"][0], mir["gate"][1], 7.2, mir["gate"][3])
# XMIR source down to the ring
rect("Metal1", mir["strips"][0][0], Y_LO - 4.6, mir["strips"][0][1], mir["y0"])
ring(-5.5, Y_LO - 5.2, 9.0, Y_LO + 6.2)

# QUAD
# M3 (QP LGP INP) M5 (QN LGN INP) over M6 (QP LGN INN) M4 (QN LGP INN). The rows face each other with
# their drains, so QP and QN leave along the middle and the LO gates enter at the outer edges. Each column
# then sees LGP and LGN as mirror images, which keeps their couplings to QP and QN equal.
Q_GAP = 10.0
Q_W = 2.34
quad = {}
for name, x, y, gate in [("M3", -Q_GAP - Q_W, Y_QUAD + 0.5, "top"), ("M5", Q_GAP, Y_QUAD + 0.5, "top"),
                         ("M6", -Q_GAP - Q_W, Y_QUAD - 2.5, "bottom"), ("M4", Q_GAP, Y_QUAD - 2.5, "bottom")]:
    quad[name] = mos(x, y, 8.0, 0.13, 4, gate)
ring(-14.5, Y_QUAD - 4.5, 14.5, Y_QUAD + 4.5)
RISE = 24.0
for sign, upper in [(-1, "M3"), (1, "M5")]:
    inner = quad[upper]["drain"][2] if sign < 0 else quad[upper]["drain"][0]
    hline("Metal1", inner, sign * 13.3, Y_QUAD, 0.4)
    via(sign * 13.3, Y_QUAD, "Metal1", "Metal2")
    hline("Metal2", sign * 13.3, sign * RISE, Y_QUAD, 0.3)
    via(sign * RISE, Y_QUAD, "Metal2", "Metal4")
# IF inputs: a Metal2 strap over each row, carried out symmetrically on both sides
for name in ("M3", "M6"):
    strap = quad[name]["source"]
    rect("Metal2", -25.5, strap[1], 25.5, strap[3])
INP_Y = quad["M3"]["middle"]
INN_Y = quad["M6"]["middle"]
# LO gates: LGP rises at x = +1, LGN at x = -1
LG_TOP = quad["M3"]["gate_y"]
LG_BOTTOM = quad["M6"]["gate_y"]
for name in ("M3", "M5", "M6", "M4"):
    m = quad[name]
    gx = middle_x(m["gate"])
    via(gx, m["gate_y"], "Metal1", "Metal2")
vline("Metal3", 1.0, LG_Y[-1], LG_TOP, 0.3)
vline("Metal3", -1.0, LG_Y[1], LG_TOP, 0.3)
hline("Metal2", middle_x(quad["M3"]["gate"]), 1.0, LG_TOP, 0.22)
via(1.0, LG_TOP, "Metal2", "Metal3")
# LGN crosses over LGP on Metal4 near the axis, more than the 8 um extraction halo from QP and QN
hline("Metal2", 3.0, middle_x(quad["M5"]["gate"]), LG_TOP, 0.22)
via(3.0, LG_TOP, "Metal2", "Metal4")
via(-1.0, LG_TOP, "Metal3", "Metal4")
hline("Metal4", -1.0, 3.0, LG_TOP, 0.3)
hline("Metal2", middle_x(quad["M6"]["gate"]), -1.0, LG_BOTTOM, 0.22)
via(-1.0, LG_BOTTOM, "Metal2", "Metal3")
hline("Metal2", 1.0, middle_x(quad["M4"]["gate"]), LG_BOTTOM, 0.22)
via(1.0, LG_BOTTOM, "Metal2", "Metal3")

# DC returns: five straight segments each, IF end at the bottom, switch end at the top
RD_PARTS = [38.4] * 5
RD_BOTTOM = Y_QUAD - 12.0
for sign, in_y in [(-1, INP_Y), (1, INN_Y)]:
    xs = [sign * (34.0 - 1.5 * i) for i in range(5)]
    in_head, q_head = resistor_chain(xs, RD_BOTTOM, 0.5, RD_PARTS, free="bottom")
    drop_x = sign * 25.0
    via(drop_x, in_y, "Metal2", "Metal3")
    vline("Metal3", drop_x, Y_LO + CAP + 0.7, in_y, 0.3)
    hline("Metal3", sign * 50.0, drop_x, Y_LO + CAP + 0.7, 0.3)
    via(in_head[0], in_head[1], "Metal1", "Metal3")
    vline("Metal3", in_head[0], Y_LO + CAP + 0.7, in_head[1], 0.3)
    vline("Metal3", sign * 50.0, OUTP_Y if sign < 0 else OUTN_Y, Y_LO + CAP + 0.85, 0.3)
    via(q_head[0], q_head[1], "Metal1", "Metal4")
    hline("Metal4", q_head[0], sign * RISE, q_head[1], 0.4)
    pin("Metal3", "IF_OUTN" if sign > 0 else "IF_OUTP", sign * 50.0 - 0.15, Y_IF + 2.0,
        sign * 50.0 + 0.15, Y_IF + 3.0)

# OUTPUT GROUP
# D A B B A D, gates from the caps' bottom plates at the bottom, drains out of the top edge.
OUT_UNITS = "DABBAD"
out = []
for i, kind in enumerate(OUT_UNITS):
    draw = stripes if kind == "D" else mos
    out.append((kind, draw(-8.52 + i * 2.94, Y_OUT, 8.0, 0.13, 4, "bottom")))
# dummies and sources to the ring, kept off the GP line as in the IF pair
left, right = out[0][1]["gate"], out[-1][1]["gate"]
rect("Metal1", left[0], Y_OUT - 2.8, left[0] + 0.21, left[1])
rect("Metal1", right[2] - 0.21, Y_OUT - 2.8, right[2], right[1])
inner = out[1][1]
strap_y = (inner["source"][1], inner["source"][3])
rect("Metal2", -8.52, strap_y[0], 8.52, strap_y[1])
for sign in (-1, 1):
    via(sign * 8.3, inner["middle"], "Metal1", "Metal2", rows=inner["rows"])
    rect("Metal1", sign * 10.2, strap_y[0], sign * 8.1, strap_y[1])
ring(-10.8, Y_OUT - 3.4, 10.8, Y_OUT + 5.2)
GP_Y = out[1][1]["gate_y"]
GN_Y = GP_Y - 1.2
RFP_Y = out[1][1]["drain_y"]
RFN_Y = RFP_Y + 1.2
for kind, m in out:
    if kind == "D":
        continue
    gx = middle_x(m["gate"])
    dx = middle_x(m["drain"])
    if kind == "A":
        via(gx, GP_Y, "Metal1", "Metal2")
        via(dx, RFP_Y, "Metal1", "Metal3")
    else:
        vline("Metal1", gx, GN_Y, GP_Y, 0.21)
        via(gx, GN_Y, "Metal1", "Metal3")
        vline("Metal1", dx, RFP_Y, RFN_Y, 0.21)
        via(dx, RFN_Y, "Metal1", "Metal4")
OUT_CAP_Y = Y_OUT - 6.0
capacitor(-48.0, OUT_CAP_Y, CAP)
capacitor(48.0 - CAP, OUT_CAP_Y, CAP)
hline("Metal2", -21.0, out[4][1]["gate"][2], GP_Y, 0.22)
hline("Metal3", out[2][1]["gate"][0], 21.0, GN_Y, 0.3)
hline("Metal3", out[1][1]["drain"][0], out[4][1]["drain"][2], RFP_Y, 0.3)
hline("Metal4", out[2][1]["drain"][0], out[3][1]["drain"][2], RFN_Y, 0.3)
RF_VIA_Y = RFN_Y + 1.6
rfp_x = middle_x(out[1][1]["drain"])
rfn_x = middle_x(out[3][1]["drain"])
vline("Metal3", rfp_x, RFP_Y, RF_VIA_Y, 0.3)
via(rfp_x, RF_VIA_Y, "Metal3", "Metal5", columns=2, rows=2)
vline("Metal4", rfn_x, RFN_Y, RF_VIA_Y, 0.3)
via(rfn_x, RF_VIA_Y, "Metal4", "Metal5", columns=2, rows=2)
rect("Metal5", rfp_x - 0.5, RF_VIA_Y - 0.5, -1.0, RF_VIA_Y + 0.5)
vline("Metal5", -2.0, RF_VIA_Y - 0.5, TOP, 2.0)
vline("Metal5", 2.0, RF_VIA_Y - 0.5, TOP, 2.0)
pin("Metal5", "RFP", -3.0, TOP - 1.0, -1.0, TOP)
pin("Metal5", "RFN", 1.0, TOP - 1.0, 3.0, TOP)
RB_OUT_Y = OUT_CAP_Y
VB7_Y = RB_OUT_Y + 25.67 + 1.5
for sign, name_y in [(-1, GP_Y), (1, GN_Y)]:
    xs = [sign * 19.5, sign * 17.5, sign * 15.5]
    vb7_head, g_head = resistor_chain(xs, RB_OUT_Y, 1.0, RB_PARTS)
    layer = "Metal2" if sign < 0 else "Metal3"
    via(g_head[0], g_head[1], "Metal1", layer)
    vline(layer, g_head[0], g_head[1], name_y, 0.3)
    tab_x = sign * 21.0
    rect("Metal5", sign * 21.6, name_y - 1.0, sign * 20.4, name_y + 1.0)
    via(tab_x, name_y, layer, "Metal5")
    via(vb7_head[0], vb7_head[1], "Metal1", "Metal3")
    vline("Metal3", vb7_head[0], vb7_head[1], VB7_Y, 0.3)
    # switch end of the quad to the output cap's top plate
    q_via_y = OUT_CAP_Y - 3.5
    vline("Metal4", sign * RISE, Y_QUAD, q_via_y, 1.0)
    via(sign * RISE, q_via_y, "Metal4", "TopMetal1")
    rect("TopMetal1", sign * RISE - 0.82, q_via_y - 0.63, sign * RISE + 0.82, OUT_CAP_Y + 1.5)
hline("Metal3", -19.5, 19.5, VB7_Y, 0.4)
pin("Metal3", "VB7", -10.0, VB7_Y - 0.2, -9.0, VB7_Y + 0.2)

# SHIELDS AND GROUND
SHIELDS = [(Y_LO + CAP + 4.5, Y_LO + CAP + 7.5), (OUT_CAP_Y - 10.5, OUT_CAP_Y - 7.5)]
for y1, y2 in SHIELDS:
    shield(SPINE - 1.0, -SPINE + 1.0, y1, y2)
    via(SPINE, (y1 + y2) / 2, "Metal2", "TopMetal1", rows=2)
# VBS cap bottom plate into the lower shield
rect("Metal5", -9.0, Y_LO + CAP + 0.6, -7.0, SHIELDS[0][0] + 0.5)
vline("Metal2", SPINE, 0.0, TOP, 2.0)
pin("Metal2", "VSS", SPINE - 1.0, 0.0, SPINE + 1.0, 1.0)
for ring_x, ring_y in [(-8.8, Y_IF - 9.2), (-5.5, Y_LO - 4.9), (-14.5, Y_QUAD - 4.2), (-10.8, Y_OUT - 3.1)]:
    via(ring_x + 0.3, ring_y, "Metal1", "Metal4")
    hline("Metal4", SPINE, ring_x + 0.3, ring_y, 0.4)
    via(SPINE, ring_y, "Metal2", "Metal4")

# OUTPUT
target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
layout.write(target)
box = top.dbbox()
print(f"core area = {box.width():.2f} x {box.height():.2f} um")

# RULE MEASUREMENTS
for name, value in measure(layout, top).items():
    print(f"{name} = {'none' if value is None else f'{value:.3f}'}")
