#==============================================================================
# array.py   the Cavrix 16 x 16 bitcell array, drawn
#==============================================================================
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/array.py -rd out=build/layout/cavrix_array.gds [-rd png=FILE]
import os
import sys

import pya

#------------------------------------------------------------------------------
# Kit and output
#------------------------------------------------------------------------------
KIT_LIB   = globals().get("lib", "SG13_dev")
TOP       = "cavrix_array"
ROWS      = 16
COLS      = 16


def stop(reason):
    """Stops with the reason, before any GDS is written."""
    sys.stderr.write(f"array.py: {reason}; no GDS written\n")
    sys.exit(1)


OUT = globals().get("out")
PNG = globals().get("png")
if not OUT:
    stop("no output path (-rd out=FILE)")
if os.path.exists(OUT):
    os.remove(OUT)
pya.Library.library_names()
LIB = pya.Library.library_by_name(KIT_LIB)
if LIB is None:
    stop(f"the kit's PCell library {KIT_LIB} is not loaded (set KLAYOUT_PATH to "
         "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)")

ly = pya.Layout()
ly.dbu = 0.001

#------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
#------------------------------------------------------------------------------
L = {name: ly.layer(num, dt) for name, (num, dt) in {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "pSD":     (14, 0),
    "NWell":   (31, 0),
    "Metal1":  (8, 0),
    "Via1":    (19, 0),
    "Metal2":  (10, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "M2pin":   (10, 2),
    "M3pin":   (30, 2),
}.items()}


def device(name, **params):
    """One PCell of the kit; stops if it cannot be made."""
    if LIB.layout().pcell_declaration(name) is None:
        stop(f"PCell {name} not found in {KIT_LIB}")
    ci = ly.add_pcell_variant(LIB, LIB.layout().pcell_id(name), {k: str(v) for k, v in params.items()})
    cell = ly.cell(ci)
    if cell is None or cell.bbox().empty():
        stop(f"PCell {name} {params} drew nothing")
    return cell


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(parent, child, x, y, mirror_x=False, mirror_y=False):
    """Child at (x, y); mirror_x flips it about its own y axis, mirror_y about its x axis."""
    if mirror_x and mirror_y:
        t = pya.Trans(pya.Trans.R180, x, y)
    elif mirror_x:
        t = pya.Trans(pya.Trans.M90, x, y)
    elif mirror_y:
        t = pya.Trans(pya.Trans.M0, x, y)
    else:
        t = pya.Trans(x, y)
    parent.insert(pya.CellInstArray(child.cell_index(), t))


#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------
# Sizes of ip/cavrix_bitcell.spice; LVS holds the two equal.
PD = device("nmos", w="0.30u", l="0.13u", ng=1)   # pull-down
PG = device("nmos", w="0.15u", l="0.13u", ng=1)   # pass gate
PU = device("pmos", w="0.15u", l="0.13u", ng=1)   # pull-up

#------------------------------------------------------------------------------
# Cell plan (nm): one half, mirrored about x = C
#------------------------------------------------------------------------------
X0     = 110                # pass gate's bitline diffusion from the cell edge
PG_X   = X0                 # pass gate, bitline contact outboard
PD_X   = X0 + 570           # pull-down shares the pass gate's Q contact
PU_X   = X0 + 540           # pull-up gate on the pull-down's gate line
C      = X0 + 1520          # mirror axis
W      = 2 * C              # cell width
H      = 3100               # cell height
Y_WL   = 400                # wordline poly, 0.30 tall
Y_N    = 1060               # NMOS row
Y_P    = 2240               # PMOS row
Y_A    = 1470               # Q crossing in Metal2
Y_G    = 1935               # gate contacts of both inverters
Y_B    = 2400               # QB crossing in Metal2
Y_WL3  = 450                # Metal3 wordline, 0.20 tall
Y_EDGE = 1700               # an edge row keeps the cell above this
NW_Y   = Y_P - 310          # NWell and pSD from here up
CUT    = (1700, 1900)       # edge cell: storage strip cut between the rows


def half(cell, kind, top_only=False):
    """The left half of a cell (right half: its mirror about x = C). An edge
    half is drawn alike, its strips tied to the rails so that each device has
    drain on source; top_only keeps its PMOS part."""
    active = kind == "active"
    y0 = Y_EDGE if top_only else 0

    # devices
    if not top_only:
        place(cell, PG, PG_X, Y_N)
        place(cell, PD, PD_X, Y_N)
    place(cell, PU, PU_X, Y_P)

    # wordline poly: pass gate down to a strip cut at the cell edge
    if not top_only:
        box(cell, "GatPoly", PG_X + 370, Y_N - 105, PG_X + 500, Y_WL + 300)
        box(cell, "GatPoly", 90, Y_WL, C, Y_WL + 300)
        box(cell, "Cont", X0 + 640, Y_WL + 70, X0 + 800, Y_WL + 230)
        box(cell, "Metal1", X0 + 615, Y_WL + 5, X0 + 825, Y_WL + 445)  # 0.09 um2 (M1.d)

    # inverter gate line and its contact toward the axis
    box(cell, "GatPoly", PD_X + 340, Y_G if top_only else Y_N + 480, PD_X + 470, Y_P - 105)
    box(cell, "GatPoly", PD_X + 470, Y_G - 150, X0 + 1400, Y_G + 150)
    box(cell, "Cont", X0 + 1170, Y_G - 80, X0 + 1330, Y_G + 80)
    box(cell, "Metal1", X0 + 1100, Y_G - 165, X0 + 1400, Y_G + 145)
    if not active:
        box(cell, "Metal1", X0 + 1180, Y_G, X0 + 1340, Y_P + 20)      # gate to VVDD

    # storage node strip: pass gate, pull-down and pull-up drains
    if active:
        box(cell, "Metal1", X0 + 610, Y_N + 20, X0 + 800, Y_P + 280)
    else:
        if not top_only:
            box(cell, "Metal1", X0 + 610, Y_N + 20, X0 + 800, CUT[0])
            box(cell, "Metal1", X0 + 640, 0, X0 + 800, Y_N + 20)      # Q side to VSS
        box(cell, "Metal1", X0 + 610, CUT[1], X0 + 800, Y_P + 280)
        box(cell, "Metal1", X0 + 610, Y_P + 280, X0 + 770, H)         # PMOS drain to VVDD

    # bitline contact; an edge column's bitline is tied to VSS
    if not top_only:
        box(cell, "Metal1", X0 + 45, Y_N - 95, X0 + 255, Y_N + 395)
        if kind != "edge_row":
            box(cell, "Via1", X0 + 55, Y_N + 55, X0 + 245, Y_N + 245)
        if not active:
            box(cell, "Metal1", X0 + 70, 0, X0 + 230, Y_N)             # bitline side to VSS
    box(cell, "Metal2", X0 + 50, y0, X0 + 250, H)

    # wordline stack to Metal3
    if active:
        box(cell, "Via1", X0 + 625, Y_WL + 55, X0 + 815, Y_WL + 245)
        box(cell, "Metal2", X0 + 530, Y_WL - 40, X0 + 910, Y_WL + 340)  # 0.144 um2 (M2.d)
        box(cell, "Via2", X0 + 625, Y_WL + 55, X0 + 815, Y_WL + 245)
    if not top_only:
        box(cell, "Metal3", 0, Y_WL3, C, Y_WL3 + 200)

    # rails: VSS at the bottom edge, VVDD at the top, each shared with the mirrored row
    if not top_only:
        box(cell, "Metal1", 0, -150, C, 150)
        box(cell, "Metal1", PD_X + 580, 0, PD_X + 740, Y_N + 280)     # pull-down source
    box(cell, "Metal1", 0, H - 150, C, H + 150)
    box(cell, "Metal1", PU_X + 640, Y_P + 20, PU_X + 800, H)          # pull-up source

    # wells and implants
    box(cell, "NWell", 0, NW_Y, C if active else C + 450, H + 390)  # an edge cell's well tie at the axis
    box(cell, "pSD", 0, Y_P - 225, C, Y_P + 525)


def ties(cell, top_only=False):
    """Substrate tie under VSS and well tie under VVDD, on the axis."""
    if not top_only:
        box(cell, "Activ", C - 180, -180, C + 180, 180)             # 0.122 um2 (Act.d)
        box(cell, "pSD", C - 260, -260, C + 260, 260)               # 0.25 um2 (pSD.k)
        box(cell, "Cont", C - 80, -80, C + 80, 80)
    box(cell, "Activ", C - 180, H - 180, C + 180, H + 180)
    box(cell, "Cont", C - 80, H - 80, C + 80, H + 80)


def crossing(cell, q_low=True):
    """Cross-coupling in Metal2, one node low at Y_A, the other high at Y_B. A
    crossing cannot be its own mirror: the low wire passes the NMOS row and the
    high one the PMOS row and its well, which tilts the cell toward the high
    node (1 to 2% of a node's wiring capacitance, extracted). q_low chooses
    which node crosses low; the array alternates it in a checkerboard."""
    left, right = (X0 + 705, X0 + 1250), (W - X0 - 705, W - X0 - 1250)
    (xq, xg), (xqb, xgr) = (left, right) if q_low else (right, left)
    sign = 1 if q_low else -1               # direction from strip to gate
    # low node: its strip to the far gate
    box(cell, "Metal1", xq - 105, Y_A - 145, xq + 105, Y_A + 145)
    box(cell, "Via1", xq - 95, Y_A - 95, xq + 95, Y_A + 95)
    box(cell, "Metal2", xq - sign * 145, Y_A - 100, xgr + sign * 100, Y_A + 100)
    box(cell, "Metal2", xgr - 100, Y_A - 100, xgr + 100, Y_G + 145)
    box(cell, "Via1", xgr - 95, Y_G - 95, xgr + 95, Y_G + 95)
    # high node: its strip to the other gate
    box(cell, "Metal1", xqb - 105, Y_B - 145, xqb + 105, Y_B + 145)
    box(cell, "Via1", xqb - 95, Y_B - 95, xqb + 95, Y_B + 95)
    box(cell, "Metal2", xg - sign * 100, Y_B - 100, xqb + sign * 145, Y_B + 100)
    box(cell, "Metal2", xg - 100, Y_G - 145, xg + 100, Y_B + 100)
    box(cell, "Via1", xg - 95, Y_G - 95, xg + 95, Y_G + 95)


def bitcell(name, q_low=True):
    """The active cell: two halves and the crossing."""
    cell = ly.create_cell(name)
    left = ly.create_cell(name + "_half")
    half(left, "active")
    place(cell, left, 0, 0)
    place(cell, left, W, 0, mirror_x=True)
    ties(cell)
    crossing(cell, q_low)
    return cell


def edge(name, kind, halves, top_only):
    """An edge cell: the halves of a cell that face the array, with no crossing."""
    cell = ly.create_cell(name)
    part = ly.create_cell(name + "_half")
    half(part, kind, top_only)
    if "left" in halves:
        place(cell, part, 0, 0)
    if "right" in halves:
        place(cell, part, W, 0, mirror_x=True)
    ties(cell, top_only)
    return cell


#------------------------------------------------------------------------------
# Array: 16 x 16 active cells in a ring of edge cells, mirrored in x and y
#------------------------------------------------------------------------------
# Each edge cell is the part of a dummy cell that an edge cell sees within
# half a cell: the facing half of an edge column, the PMOS part of an edge
# row. It gives every active cell the same drawn surroundings for 164 MOS
# instead of the 408 of whole dummies.
ACTIVE     = bitcell("cavrix_bitcell")
ACTIVE_QB  = bitcell("cavrix_bitcell_qb_low", q_low=False)
EDGE_COL   = edge("cavrix_edge_col", "edge_col", ["right"], False)
EDGE_ROW   = edge("cavrix_edge_row", "edge_row", ["left", "right"], True)
EDGE_CORNER = edge("cavrix_edge_corner", "edge_row", ["right"], True)

top = ly.create_cell(TOP)
NJ, NK = COLS + 2, ROWS + 2
for k in range(NK):
    for j in range(NJ):
        side, end = j in (0, NJ - 1), k in (0, NK - 1)
        active = ACTIVE if (j + k) % 2 == 0 else ACTIVE_QB
        cell = EDGE_CORNER if side and end else EDGE_COL if side else EDGE_ROW if end else active
        mx, my = j % 2 == 1, k % 2 == 1
        place(top, cell, (j + mx) * W, (k + my) * H, mirror_x=mx, mirror_y=my)

#------------------------------------------------------------------------------
# Supply straps and ports
#------------------------------------------------------------------------------
XL, XR = C, (NJ - 1) * W + C                # array extent
YB, YT = Y_EDGE, NK * H - Y_EDGE
STRAP  = 1000


def label(pin, text, x, y, half_w=100, half_h=100):
    box(top, pin, x - half_w, y - half_h, x + half_w, y + half_h)
    top.shapes(L[pin]).insert(pya.Text(text, x, y))


# VSS rails at even row boundaries run to a Metal2 strap on the left, VVDD rails
# at odd boundaries to one on the right.
SL, SR = XL - 400 - STRAP, XR + 400
box(top, "Metal2", SL, YB, SL + STRAP, YT)
box(top, "Metal2", SR, YB, SR + STRAP, YT)
for k in range(1, NK):
    y = k * H
    if k % 2 == 0:
        box(top, "Metal1", SL, y - 150, XL, y + 150)
        box(top, "Via1", SL + STRAP // 2 - 95, y - 95, SL + STRAP // 2 + 95, y + 95)
    else:
        box(top, "Metal1", XR, y - 150, SR + STRAP, y + 150)
        box(top, "Via1", SR + STRAP // 2 - 95, y - 95, SR + STRAP // 2 + 95, y + 95)
# The ties at the outer edges of the edge columns need their rails' Metal1.
for k in range(1, NK):
    if k % 2 == 0:
        box(top, "Metal1", XR, k * H - 150, XR + 300, k * H + 150)
    else:
        box(top, "Metal1", XL - 300, k * H - 150, XL, k * H + 150)
label("M2pin", "VSS", SL + STRAP // 2, (YB + YT) // 2, 400, 400)
label("M2pin", "VVDD", SR + STRAP // 2, (YB + YT) // 2, 400, 400)

# Bitlines: labelled at the bottom edge; column c sits at j = c + 1, mirrored when j is odd.
for c in range(COLS):
    j = c + 1
    x_bl, x_blb = j * W + X0 + 150, (j + 1) * W - X0 - 150
    if j % 2 == 1:
        x_bl, x_blb = x_blb, x_bl
    label("M2pin", f"BL{c}", x_bl, YB + 100)
    label("M2pin", f"BLB{c}", x_blb, YB + 100)

# Wordlines: labelled on Metal3 at the left edge; row r sits at k = r + 1, mirrored when k is odd.
for r in range(ROWS):
    k = r + 1
    y = k * H + Y_WL3 + 100 if k % 2 == 0 else (k + 1) * H - Y_WL3 - 100
    label("M3pin", f"WL{r}", XL + 100, y)

#------------------------------------------------------------------------------
# Write
#------------------------------------------------------------------------------
os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
ly.write(OUT)
if PNG:
    view = pya.LayoutView()
    view.load_layout(OUT, True)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_box(pya.DBox(SL / 1000, YB / 1000, (SL + 4 * W) / 1000, YB / 1000 + 4 * H / 1000))  # a corner
    view.save_image(PNG, 600, 570)
print(f"{OUT}: {(XR - XL) / 1000:.2f} x {(YT - YB) / 1000:.2f} um array, "
      f"{(SR + STRAP - SL) / 1000:.2f} x {(YT - YB) / 1000:.2f} um with straps")
