import math
import os
import sys

# passives, (w, l) in um as in the schematic
CDC = (68.5, 68.5)  # xinput.xcdc
CBE = (22.4, 22.4)  # xinput.xcbe
CBESW = (22.4, 22.4)  # xinput.xcbesw
CPIN = (57.0, 57.0)  # xbias.xfeed.xcpin
CBYP_REF = (115.0, 115.0)  # xbias.xfeed.xcbyp
CBYP_A = (43.8, 43.8)  # xcbias.xcbypa
CBYP_B = (69.2, 69.2)  # xcbias.xcbypb
CBYP_S = (69.2, 69.2)  # xcbias.xcbyps
CBYP_CS = (115.0, 115.0)  # xsteer.xcbyp
CBYP_VCC = (115.0, 115.0)  # xdecap.xcbyp
RBASE_A = (22.9, 0.5)  # xcascode.xrbasea
RBASE_B = (57.1, 0.5)  # xcascode.xrbaseb
RBASE_S = (57.1, 0.5)  # xcascode.xrbases
RISO = (3.3, 1.0)  # xbias.xfeed.xriso
RPIN = (10.0, 0.5)  # xbias.xfeed.xrpin
RB = (3.0, 6.75)  # xbias.xfeed.xrb
RCHAIN = (3.0, 19.91)  # xbias.xreplica.xrone1 to xrone6 and xrtwo1 to xrtwo8
RGATE = (1.0, 14.0)  # xinput.xrgate
RBIAS = (1.0, 35.0)  # xinput.xrbias
RFEED_A = (4.0, 14.95)  # xcbias.xrfeeda
RFEED_B = (4.0, 5.55)  # xcbias.xrfeedb
RFEED_S = (4.0, 5.55)  # xcbias.xrfeeds
RFEED_CS = (30.0, 2.1)  # xsteer.xrfeed
RDAMP = (20.0, 0.5)  # xdecap.xrdamp
RSNUB_C2 = (10.0, 0.5)  # xsnubber.xrc2
CSNUB_C2 = (18.26, 18.26)  # xsnubber.xcc2
RSNUB_CS = (20.0, 0.5)  # xsnubber.xrcs
CSNUB_CS = (25.8, 25.8)  # xsnubber.xccs

# base-emitter switch, xinput.xnbesw: total width and length in um, fingers
NBESW = (160.0, 0.13, 32)

BYPASS = {"A": CBYP_A, "B": CBYP_B, "S": CBYP_S}
BASE_RESISTOR = {"A": RBASE_A, "B": RBASE_B, "S": RBASE_S}
FEED = {"A": RFEED_A, "B": RFEED_B, "S": RFEED_S}
BASE_NET = {"A": "vb", "B": "vbb", "S": "vbs"}

# the deck allows 5625 um2 a MIM, so larger capacitors are drawn as parallel strips
MIM_MAX = 5000.0

GRID = 0.005

# unit array
PX, PY = 6.7, 7.11
COLS = 21
CENTRE = 10
INPUT_ROWS = 11
CASCODE_ROWS = 18
ROW_CASCODE = INPUT_ROWS + 1
TOP_ROW = ROW_CASCODE + CASCODE_ROWS
# replica units, one in each column, point-symmetric about the centre unit
REPLICAS = [(0, 0), (0, 11), (1, 2), (1, 13), (2, 4), (2, 15), (3, 6), (3, 17), (4, 8), (4, 19), (5, 10)]
REPLICAS += [(10 - r, 20 - c) for r, c in REPLICAS[:-1]]
# replica groups by rows, R1 always on and R2 switched
REPLICA_ROWS = {"R1": [0, 2, 4, 6, 8, 10], "R2": [1, 3, 5, 7, 9]}
# left ends of the groups' base rows, at their buses down to the chains
RBASE_X = {"R1": -18.0, "R2": -15.8}
B_COLS = [4, 10, 16]
E_COLS = [2, 6, 14, 18]
# input base row, from the unit centre
B_ROW = (-1.725, -1.425)
# Metal1 vss rail under the dummies, from the unit centre; in the mixed rows it runs 0.25 um below the
# cascode base pads, and M1.e asks 0.22 um beside a line wider than 0.3 um
RAIL = (-3.0, -2.65)

# cascode rows from the middle outwards, the lower half being the upper half turned about the centre
# X and Y rows each hold two groups; the outer six units at each end are B in X and S in Y, so that
# every column carries ten on units in either mode, and the dummies fill the middle of Y
SIDE = 6
CASCODE_HALF = "SBSBAYXBS"
ROW_UNITS = {
    "A": "A" * COLS,
    "B": "B" * COLS,
    "S": "S" * COLS,
    "X": "B" * SIDE + "A" * (COLS - 2 * SIDE) + "B" * SIDE,
    "Y": "S" * SIDE + "D" * (COLS - 2 * SIDE) + "S" * SIDE,
}
PATTERN = [ROW_UNITS[kind][::-1] for kind in reversed(CASCODE_HALF)] + [ROW_UNITS[kind] for kind in CASCODE_HALF]
COLLECTOR = {"A": "c2", "B": "c2", "S": "cs"}

# spine columns: each group's base spines lie under its own part of the feed above the array, S outermost;
# the cs spines run down to the steer strap and the c2 spines up to the c2 strap
BASE_COLS = {"A": [6, 8, 10, 12, 14], "B": [3, 5, 15, 17], "S": [0, 2, 18, 20]}
CS_COLS = [1, 4, 16, 19]
C2_COLS = [7, 9, 11, 13]
# cascode rows whose Metal5 emitter row joins the c1 columns; the columns carry equal currents, so two
# rows are enough, and every other emitter has only its own stub
C1_JOIN = [8, 9]
# bypasses and base resistors above the array, left to right, each of B and S in halves
FEED_ORDER = "SBABS"
FEED_GAP = 3.2

# straps, um
E_STRAP = (-12.0, -5.0)
B_STRAP = (-46.0, -38.0)
C2_STRAP = (TOP_ROW * PY - 2.3, TOP_ROW * PY + 2.2)
CS_STRAP = (INPUT_ROWS * PY - 5.2, INPUT_ROWS * PY + 1.8)
# top of the base-emitter capacitor, which grows downwards from there
CBE_TOP = -16.7
# switched base-emitter capacitor and its nmos, right of the fixed capacitor
SWITCH_GAP = 4.4
# top of the nmos's source bar, clear of the dummy row's Metal1
SOURCE_TOP = -11.6
LIN_X = 150.0

# replica chains in two tiers of seven, R2 in the even and R1 in the odd columns so both share a centroid;
# segments in series from the top of each chain, as (tier, column), tier 0 the upper
CHAIN_ONE = [(0, 1), (0, 3), (0, 5), (1, 5), (1, 3), (1, 1)]
CHAIN_TWO = [(0, 0), (0, 2), (0, 4), (0, 6), (1, 6), (1, 4), (1, 2), (1, 0)]
CHAIN_COLS = 7
CHAIN_X, CHAIN_PITCH = -9.0, 5.0
# top bar of the upper tier, channel between the tiers
CHAIN_TOP = -60.0
CHAIN_GAP = 7.0
# ref track above the bank, r_b right of the upper tier
REF_TRACK = (-56.41, -55.61)
RB_Y = -55.0
# chain2 and ref down the left of the bank
CHAIN2_X = -12.0
REF_X = -13.5
# widths of the steer bypass's top-plate bar, left of its strips, and its gnds bar, right of them
CS_BAR = 10.0
GNDS_BAR = 12.0
# collector snubbers, right of the end of the c2 strap
SNUB_GAP = 17.3

POLY, CONT = (5, 0), (6, 0)
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
LAYER = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0)}
CUT = {"M1": ((19, 0), 0.19, 0.29, 0.06), "M2": ((29, 0), 0.19, 0.29, 0.06), "M3": ((49, 0), 0.19, 0.29, 0.06),
       "M4": ((66, 0), 0.19, 0.29, 0.06), "M5": ((125, 0), 0.42, 0.42, 0.42), "TM1": ((133, 0), 0.9, 1.06, 0.5)}


# runs of neighbouring units on one net, as (net, first column, last column)
def net_runs(row, net):
    runs = []
    for col, letter in enumerate(row):
        key = net(letter)
        if runs and runs[-1][0] == key and runs[-1][2] == col - 1:
            runs[-1][2] = col
        else:
            runs.append([key, col, col])
    return [tuple(run) for run in runs if run[0]]


def base_segments(row):
    return net_runs(row, lambda letter: letter if letter in BASE_NET else None)


def collector_segments(row):
    return net_runs(row, COLLECTOR.get)


def group_places(group):
    return [(col * PX, (ROW_CASCODE + k) * PY) for k, row in enumerate(PATTERN)
            for col, letter in enumerate(row) if letter == group]


def array_centre():
    return CENTRE * PX, (ROW_CASCODE + (CASCODE_ROWS - 1) / 2) * PY


def centroid_offset(group):
    places = group_places(group)
    x0, y0 = array_centre()
    return sum(x for x, _ in places) / len(places) - x0, sum(y for _, y in places) / len(places) - y0


def replica_places(group):
    return [(col * PX, row * PY) for row, col in REPLICAS if row in REPLICA_ROWS[group]]


def replica_offset(group):
    places = replica_places(group)
    x0, y0 = CENTRE * PX, (INPUT_ROWS - 1) / 2 * PY
    return sum(x for x, _ in places) / len(places) - x0, sum(y for _, y in places) / len(places) - y0


def chain_x(col):
    return CHAIN_X + col * CHAIN_PITCH


# top and bottom bars of each tier's segments
def tier_bars(tier):
    high = CHAIN_TOP - tier * (RCHAIN[1] + 0.82 + CHAIN_GAP)
    return high - RCHAIN[1] - 0.82, high


# sides at which each segment is entered and left; the lower tier is entered from the channel above it
def chain_sides(chain):
    sides = []
    enter = "top"
    for index, (tier, col) in enumerate(chain):
        if index and tier != chain[index - 1][0]:
            enter = "top"
        leave = "bottom" if enter == "top" else "top"
        sides.append((enter, leave))
        enter = leave
    return sides


def half(width, parts):
    return round(width / parts / 0.005) * 0.005


def capacitor_strips(size):
    w, l = size
    strips = max(1, math.ceil(w * l / MIM_MAX))
    return strips, round(w / strips, 2)


def capacitor_width(size):
    strips, strip_w = capacitor_strips(size)
    return strips * (strip_w + 3.2) - 3.2


def um(value):
    return f"{value:g}u"


def layer(name):
    return ly.layer(*LAYER[name])


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_grid(lower, x1, y1, x2, y2, enclosure=None):
    (cut, size, space, default) = CUT[lower]
    enclosure = default if enclosure is None else enclosure
    pitch = size + space
    width, height = x2 - x1 - 2 * enclosure, y2 - y1 - 2 * enclosure
    if width < size - 1e-6 or height < size - 1e-6:
        raise ValueError(f"no room for a via above {lower} at {x1:.3f},{y1:.3f}")
    return int((width - size) / pitch + 1e-6) + 1, int((height - size) / pitch + 1e-6) + 1


# the deck wants every cut on the 5 nm grid, so a centred array is moved to the nearest grid point that keeps its enclosure
def on_grid(value, lowest, highest):
    for step in sorted(range(-2, 3), key=abs):
        snapped = round(round(value / GRID) * GRID + step * GRID, 3)
        if lowest - 1e-6 <= snapped <= highest + 1e-6:
            return snapped
    raise ValueError(f"no grid point for a via array between {lowest:.3f} and {highest:.3f}")


def vias(lower, x1, y1, x2, y2, enclosure=None):
    (cut, size, space, default) = CUT[lower]
    pitch = size + space
    enclosure = default if enclosure is None else enclosure
    nx, ny = via_grid(lower, x1, y1, x2, y2, enclosure)
    x0 = on_grid((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2, x1 + enclosure, x2 - enclosure - (nx - 1) * pitch - size)
    y0 = on_grid((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2, y1 + enclosure, y2 - enclosure - (ny - 1) * pitch - size)
    shapes = top.shapes(ly.layer(*cut))
    for i in range(nx):
        for j in range(ny):
            x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
            shapes.insert(pya.DBox(x, y, x + size, y + size))


def stack(low, high, x1, y1, x2, y2):
    names = METALS[METALS.index(low):METALS.index(high) + 1]
    for name in names:
        rect(name, x1, y1, x2, y2)
    for name in names[:-1]:
        vias(name, x1, y1, x2, y2)


def label(name, text, x, y):
    top.shapes(ly.layer(LAYER[name][0], 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, pya.DVector(x, y))))


def pcell(name, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} {params} failed")
    return cell


def unit_xy(row, col):
    return col * PX, row * PY


# unit terminals, relative to the cell origin: collector strip, base strip, emitter on Metal2
def unit(row, col, kind):
    x, y = unit_xy(row, col)
    place(npn, x, y)
    if kind.startswith("dummy"):
        rect("M1", x - 0.35, y - 3.0, x + 0.35, y + 1.25)
        rect("M1", x - 3.35, y + RAIL[0], x + 3.35, y + RAIL[1])
        if kind == "dummy_column":
            rect("M1", x - 0.35, y - 3.33, x + 0.35, y + 3.78)
    elif kind == "replica":
        rect("M1", x - 0.45, y + 1.01, x + 0.45, y + 3.15)
        rect("M1", x - 0.45, y - 3.55, x + 0.45, y - 1.02)
        stack("M1", "M3", x - 0.45, y + 2.7, x + 0.45, y + 3.1)
        stack("M1", "M3", x - 0.45, y - 3.55, x + 0.45, y - 3.15)
    elif kind == "input":
        # base straight down to its Metal2 row, collector up and across to its Metal5 column on a small stack,
        # which keeps c1 off the substrate
        rect("M1", x - 0.975, y - 1.9, x + 0.975, y - 1.02)
        vias("M1", x - 0.975, y - 1.9, x + 0.975, y - 1.25)
        rect("M1", x + 0.7, y + 1.01, x + 1.7, y + 1.95)
        stack("M1", "M5", x + 0.7, y + 1.3, x + 1.7, y + 1.95)
        rect("M5", x + 0.7, y + 1.3, x + 2.9, y + 1.95)
        vias("M2", x - 0.8, y - 0.7, x + 0.8, y + 0.7)
    else:
        rect("M1", x - 2.95, y - 2.4, x - 0.5, y - 1.02)
        stack("M1", "M2", x - 2.9, y - 2.35, x - 1.5, y - 1.3)
        rect("M1", x - 2.95, y + 1.01, x - 0.5, y + 2.4)
        stack("M1", "M2", x - 2.9, y + 1.3, x - 1.5, y + 2.35)
        # emitter straight up from the cell's pad and across to the c1 column on Metal5
        stack("M2", "M5", x - 0.7, y - 0.7, x + 0.7, y + 0.7)
        rect("M5", x - 0.7, y - 0.7, x + 2.9, y + 0.7)


def row_bus(name, row, y1, y2):
    y = row * PY
    rect(name, -PX / 2, y + y1, (COLS - 1) * PX + PX / 2, y + y2)


def segment_bus(name, row, first, last, y1, y2):
    y = row * PY
    rect(name, first * PX - 3.05, y + y1, last * PX + 0.3, y + y2)


# stack up to TopMetal2, a micron right of the unit's own stack to keep it off the c1 column on its left;
# side -1 lands on the base row below the unit centre, side 1 on the collector row above it, and wide
# widens the Metal5 and TopMetal1 pads for two TopVia1 cuts
def spine_stack(x, y, low, side=-1, wide=False):
    x += 1.0
    grow = 0.1 if wide else 0.0

    def box(name, x1, a, x2, b):
        rect(name, x1, y + side * a, x2, y + side * b)

    def cuts(lower, x1, a, x2, b, enclosure=None):
        y1, y2 = sorted((y + side * a, y + side * b))
        vias(lower, x1, y1, x2, y2, enclosure)

    for name in METALS[METALS.index(low):METALS.index("M4") + 1]:
        box(name, x - 3.2, 2.6, x - 1.2, 1.3)
    for name in METALS[METALS.index(low):METALS.index("M4")]:
        cuts(name, x - 3.2, 2.6, x - 1.2, 1.3)
    box("M5", x - 2.9 - grow, 2.35, x - 1.5, 1.3)
    cuts("M4", x - 2.9, 2.35, x - 1.5, 1.3)
    box("TM1", x - 3.15 - 2 * grow, 2.8, x - 1.25 + grow, 0.85)
    cuts("M5", x - 2.9 - grow, 2.35, x - 1.5, 1.3, 0.1)
    box("TM2", x - 3.2, 2.8, x - 1.2, 0.85)
    cuts("TM1", x - 3.15 - 2 * grow, 2.8, x - 1.25 + grow, 0.85)


def base_stack(x, y, low):
    spine_stack(x, y, low, -1)


# capacitor of w x l um as parallel strips; the top plate is joined on TopMetal1 at top_side and the bottom
# plate on Metal5 at the opposite side, so both can be strapped from outside; strips joined at the left
# or right lie along x
def capacitor(x, y, size, top_side="top"):
    l = size[1]
    strips, strip_w = capacitor_strips(size)
    cell = pcell("cmim", w=um(strip_w), l=um(l))
    pitch = strip_w + 3.2
    span = capacitor_width(size)
    sideways = top_side in ("left", "right")

    def box(name, u1, v1, u2, v2):
        if sideways:
            rect(name, x + v1, y + u1, x + v2, y + u2)
        else:
            rect(name, x + u1, y + v1, x + u2, y + v2)

    near = top_side in ("bottom", "left")
    for i in range(strips):
        u = i * pitch
        if sideways:
            place(cell, x + l, y + u, 1)
        else:
            place(cell, x + u, y)
        if near:
            box("TM1", u + 0.05, -3.0, u + strip_w - 0.05, 1.0)
        else:
            box("TM1", u + 0.05, l - 1.0, u + strip_w - 0.05, l + 3.0)
    if near:
        box("TM1", 0.05, -3.0, span - 0.05, -1.0)
        box("M5", -0.6, l + 0.6, span + 0.6, l + 6.0)
    else:
        box("TM1", 0.05, l + 1.0, span - 0.05, l + 3.0)
        box("M5", -0.6, -6.0, span + 0.6, -0.6)
    return x + span


# wide resistor with stacked bars; the low bar reaches TopMetal1 below, the high bar above
def wide_resistor(x, y, size):
    w, l = size
    place(pcell("rppd", w=um(w), l=um(l), b="0"), x, y)
    low, high = (y - 3.8, y - 0.13), (y + l + 0.13, y + l + 3.5)
    stack("M1", "M5", x + 0.02, low[0], x + w - 0.02, low[1])
    stack("M1", "M5", x + 0.02, high[0], x + w - 0.02, high[1])
    rect("TM1", x + 0.02, low[0], x + w - 0.02, low[0] + 1.9)
    vias("M5", x + 0.02, low[0], x + w - 0.02, low[0] + 1.9)
    rect("TM1", x + 0.02, high[1] - 1.9, x + w - 0.02, high[1])
    vias("M5", x + 0.02, high[1] - 1.9, x + w - 0.02, high[1])
    return low, high


def main(out):
    global pya, ly, top, npn
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
    sys.path[0:0] = [kit + "/libs.tech/klayout/python",
                     kit + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    for group in "ABS":
        dx, dy = centroid_offset(group)
        offset = math.hypot(dx, dy)
        print(f"cascode group {group}: {len(group_places(group))} units, centroid {offset:.4f} um "
              f"from the array centre (x {dx:+.4f}, y {dy:+.4f})")
        if offset >= min(PX, PY) / 10:
            raise ValueError(f"group {group} is off the common centroid by {offset:.3f} um")
    for group in REPLICA_ROWS:
        dx, dy = replica_offset(group)
        offset = math.hypot(dx, dy)
        print(f"replica group {group}: {len(replica_places(group))} units, centroid {offset:.4f} um "
              f"from the array centre (x {dx:+.4f}, y {dy:+.4f})")
        if offset >= min(PX, PY) / 10:
            raise ValueError(f"replica group {group} is off the common centroid by {offset:.3f} um")

    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("fagel_core")

    # kit cells
    kit_cells = pya.Layout()
    kit_cells.read(kit + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    npn = ly.create_cell("npn13G2")
    npn.copy_tree(kit_cells.cell("npn13G2"))

    # input array with its replica units
    replicas = set(REPLICAS)
    for row in range(INPUT_ROWS):
        for col in range(COLS):
            unit(row, col, "replica" if (row, col) in replicas else "input")
        row_bus("M2", row, -0.785, 0.77)
        row_bus("M3", row, -0.785, 0.77)
        rect("M2", -1.0, row * PY + B_ROW[0], (COLS - 1) * PX + 1.0, row * PY + B_ROW[1])
        reach = max(col for r, col in REPLICAS if r == row) * PX + 0.45
        group = next(group for group, rows in REPLICA_ROWS.items() if row in rows)
        rect("M3", RBASE_X[group], row * PY - 3.55, reach, row * PY - 3.15)
        if group == "R2":
            stack("M3", "M4", RBASE_X[group], row * PY - 3.65, RBASE_X[group] + 1.0, row * PY - 3.05)
        rect("M3", -13.5, row * PY + 2.7, reach, row * PY + 3.1)
        stack("M3", "M4", -13.5, row * PY + 2.6, -12.5, row * PY + 3.2)
        # TopVia1 needs 0.42 um of TopMetal1 round it but only 0.1 um of Metal5, and the spine gives the former
        for col in E_COLS:
            x, y = unit_xy(row, col)
            stack("M3", "M5", x - 0.8, y - 0.77, x + 0.8, y + 0.77)
            vias("M5", x - 0.8, y - 0.77, x + 0.8, y + 0.77, 0.1)
        for col in B_COLS:
            base_stack(*unit_xy(row, col), "M2")

    # cascode array, base and collector rows on Metal2, cut where the group or the collector net changes
    base_taps = {col: [] for cols in BASE_COLS.values() for col in cols}
    cs_taps = {col: [] for col in CS_COLS}
    c2_taps = {col: [] for col in C2_COLS}
    for k, units in enumerate(PATTERN):
        row = ROW_CASCODE + k
        for col, letter in enumerate(units):
            unit(row, col, "dummy" if letter == "D" else "cascode")
        for group, first, last in base_segments(units):
            segment_bus("M2", row, first, last, -2.35, -1.3)
        for net, first, last in collector_segments(units):
            segment_bus("M2", row, first, last, 1.3, 2.35)
        if k in C1_JOIN:
            row_bus("M5", row, -0.7, 0.7)
        if "D" in units:
            row_bus("M1", row, *RAIL)
        for group, cols in BASE_COLS.items():
            for col in cols:
                if units[col] == group:
                    spine_stack(*unit_xy(row, col), "M2", -1, True)
                    base_taps[col].append(row)
        for col in CS_COLS:
            if units[col] == "S":
                spine_stack(*unit_xy(row, col), "M2", 1, True)
                cs_taps[col].append(row)
        for col in C2_COLS:
            if COLLECTOR.get(units[col]) == "c2":
                x, y = unit_xy(row, col)
                stack("M2", "M5", x - 2.9, y + 1.3, x - 1.5, y + 2.35)
                vias("M5", x - 2.9, y + 1.3, x - 1.5, y + 2.35, 0.1)
                c2_taps[col].append(row)

    # dummy ring, shared row between the arrays
    for row in range(-1, TOP_ROW + 1):
        for col in range(-1, COLS + 1):
            if row in (-1, INPUT_ROWS, TOP_ROW) or col in (-1, COLS):
                unit(row, col, "dummy_column" if col in (-1, COLS) else "dummy")

    # substrate ties beside the dummy columns, tied to the dummies and up to Metal5
    y_low, y_high = -PY - 3.33, TOP_ROW * PY + 3.78
    for x in (-PX - 4.9, COLS * PX + 3.9):
        tap = pcell("ptap1", w="1u", l=um(round(y_high - y_low - 1.0, 2)))
        place(tap, x, y_low + 0.5)
        rect("M1", x, y_low + 0.5, x + 1.0, y_high - 0.5)
        rect("M5", x - 0.3, y_low + 0.5, x + 1.3, y_high - 0.5)
        for row in range(-1, TOP_ROW + 1):
            stack("M1", "M5", x - 0.05, row * PY - 0.6, x + 1.05, row * PY + 0.6)
    for row in range(-1, TOP_ROW + 1):
        rect("M1", -PX - 4.9, row * PY + RAIL[0], -PX, row * PY + RAIL[1])
        rect("M1", COLS * PX, row * PY + RAIL[0], COLS * PX + 4.9, row * PY + RAIL[1])

    # c1 from each input collector straight up to the cascode emitters
    for col in range(COLS):
        x = col * PX
        rect("M5", x + 1.5, 1.3, x + 2.9, (TOP_ROW - 1) * PY + 0.7)

    # emitter spines down to the emitter strap
    for col in E_COLS:
        x = col * PX
        rect("TM1", x - 1.2, E_STRAP[0], x + 1.2, (INPUT_ROWS - 1) * PY + 1.2)
    rect("TM1", E_COLS[0] * PX - 1.2, E_STRAP[0], E_COLS[-1] * PX + 1.2, E_STRAP[1])

    # base spines down to the base strap, away from c1
    for col in B_COLS:
        x = col * PX
        rect("TM2", x - 2.2, B_STRAP[0], x - 0.2, (INPUT_ROWS - 1) * PY - 0.85)
    rect("TM2", B_COLS[0] * PX - 2.2, B_STRAP[0], B_COLS[-1] * PX - 0.2, B_STRAP[1])

    # c2 spines up to the c2 strap, which leaves on the right
    for col, rows in c2_taps.items():
        x = col * PX
        rect("TM1", x - 3.2, min(rows) * PY + 1.0, x - 1.2, C2_STRAP[1])
    c2_right = COLS * PX + 12.0
    rect("TM1", min(C2_COLS) * PX - 3.2, C2_STRAP[0], c2_right, C2_STRAP[1])
    label("TM1", "c2", c2_right - 3.0, sum(C2_STRAP) / 2)

    # base-emitter capacitor between the emitter strap and the base strap
    cbe_x, cbe_y = CENTRE * PX - CBE[0] / 2, CBE_TOP - CBE[1]
    capacitor(cbe_x, cbe_y, CBE, "bottom")
    rect("M5", cbe_x - 0.6, CBE_TOP, cbe_x + CBE[0] + 0.6, E_STRAP[1])
    vias("M5", cbe_x, E_STRAP[0] + 0.5, cbe_x + CBE[0], E_STRAP[1])

    # replica bypass, ref on its top plate, e under it
    cbyp_x = -21.0 - capacitor_width(CBYP_REF)
    capacitor(cbyp_x, 0.0, CBYP_REF, "top")
    rect("M5", cbyp_x - 0.6, -11.0, -21.0 + 0.6, -0.6)
    rect("TM1", cbyp_x, E_STRAP[0], E_COLS[0] * PX, E_STRAP[1])
    vias("M5", cbyp_x, -11.0, -21.0, E_STRAP[1])
    label("TM1", "e", CENTRE * PX, sum(E_STRAP) / 2)
    ref_top = CBYP_REF[1] + 1.0
    rect("TM1", -22.0, ref_top, -12.0, ref_top + 2.0)
    stack("M4", "M5", -13.5, ref_top, -12.5, ref_top + 2.0)
    vias("M5", -13.5, ref_top + 0.4, -12.5, ref_top + 1.6, 0.1)

    # dc block below the array, b on its top plate and rfin on the bottom plate, tied with the base-emitter
    # capacitor to the base strap; it is moved right as far as it must to clear the replica chains and r_b
    cdc_x = max(CENTRE * PX - capacitor_width(CDC) / 2, chain_x(CHAIN_COLS) + RB[0] + 1.0)
    cdc_y = -58.0 - CDC[1] - 3.0
    capacitor(cdc_x, cdc_y, CDC, "top")
    tab = (CENTRE * PX - 10.0, CENTRE * PX + 10.0)
    rect("TM1", tab[0], -58.0, tab[1], -36.0)
    vias("TM1", tab[0], B_STRAP[0], tab[1], B_STRAP[1])
    label("M5", "rfin", CENTRE * PX, cdc_y - 3.0)

    # replica chains below the left of the array, every segment the same way up
    chain_cell = pcell("rhigh", w=um(RCHAIN[0]), l=um(RCHAIN[1]), b="0")
    for tier, col in CHAIN_ONE + CHAIN_TWO:
        low, high = tier_bars(tier)
        x = chain_x(col)
        place(chain_cell, x, low + 0.41)
        rect("M1", x + 0.02, low - 1.0, x + RCHAIN[0] - 0.02, low + 0.26)
        rect("M1", x + 0.02, high - 0.26, x + RCHAIN[0] - 0.02, high + 1.0)

    def pad_band(tier, side):
        low, high = tier_bars(tier)
        return (high + 0.2, high + 1.0) if side == "top" else (low - 1.0, low - 0.2)

    # R1 is linked on Metal3 off the bars, over R2's Metal2 links at the bars
    def riser(tier, col, side):
        low, high = tier_bars(tier)
        band = (high + 2.2, high + 3.0) if side == "top" else (low - 3.0, low - 2.2)
        pad = pad_band(tier, side)
        x = chain_x(col)
        rect("M1", x + 0.9, min(band[0], pad[0]), x + 2.1, max(band[1], pad[1]))
        stack("M1", "M3", x + 0.9, band[0], x + 2.1, band[1])
        return band

    for chain in (CHAIN_ONE, CHAIN_TWO):
        sides = chain_sides(chain)
        for index in range(1, len(chain)):
            (tier_a, col_a), (tier_b, col_b) = chain[index - 1], chain[index]
            leave, enter = sides[index - 1][1], sides[index][0]
            x = chain_x(col_a)
            if tier_a == tier_b:
                left, right = sorted((col_a, col_b))
                if chain is CHAIN_ONE:
                    band = riser(tier_a, col_a, leave)
                    riser(tier_b, col_b, enter)
                    rect("M3", chain_x(left) + 0.9, band[0], chain_x(right) + 2.1, band[1])
                else:
                    band = pad_band(tier_a, leave)
                    rect("M2", chain_x(left) + 0.02, band[0], chain_x(right) + RCHAIN[0] - 0.02, band[1])
                    for col in (col_a, col_b):
                        vias("M1", chain_x(col) + 0.02, band[0], chain_x(col) + RCHAIN[0] - 0.02, band[1])
            elif leave == "bottom" and col_a == col_b:
                rect("M1", x + 0.9, tier_bars(tier_b)[1] - 0.26, x + 2.1, tier_bars(tier_a)[0] + 0.26)
            elif col_a == col_b == CHAIN_COLS - 1:
                # round the right end of the upper tier
                upper, lower = pad_band(tier_a, "top"), pad_band(tier_b, "top")
                rect("M1", x + 2.9, upper[0], x + 4.5, upper[1])
                rect("M1", x + 3.5, lower[0], x + 4.5, upper[1])
                rect("M1", x + 2.9, lower[0], x + 4.5, lower[1])
            else:
                raise ValueError(f"no route between chain segments {chain[index - 1]} and {chain[index]}")

    # chain entries
    (tier, col), x = CHAIN_ONE[0], chain_x(CHAIN_ONE[0][1])
    band = pad_band(tier, "top")
    rect("M2", x + 0.9, band[0], x + 2.1, REF_TRACK[1])
    vias("M1", x + 0.9, band[0], x + 2.1, band[1])
    tier, col = CHAIN_TWO[0]
    if col != 0:
        raise ValueError("chain2 enters R2's chain from the left, so its first segment must be in column 0")
    band = pad_band(tier, "top")
    rect("M1", CHAIN2_X, band[0], chain_x(col) + 0.02, band[1])
    stack("M1", "M2", CHAIN2_X, band[0], CHAIN2_X + 1.0, band[1])
    chain2_top = band[1]

    # rbase1 and rbase2 up the left of the array to their base rows
    (tier, col), leave = CHAIN_ONE[-1], chain_sides(CHAIN_ONE)[-1][1]
    band = riser(tier, col, leave)
    rect("M3", RBASE_X["R1"], band[0], chain_x(col) + 2.1, band[1])
    rect("M3", RBASE_X["R1"], band[0], RBASE_X["R1"] + 1.0, max(REPLICA_ROWS["R1"]) * PY - 3.15)
    (tier, col), leave = CHAIN_TWO[-1], chain_sides(CHAIN_TWO)[-1][1]
    if col != 0:
        raise ValueError("rbase2 leaves R2's chain to the left, so its last segment must be in column 0")
    band = pad_band(tier, leave)
    rect("M1", RBASE_X["R2"], band[0], chain_x(col) + 0.02, band[1])
    stack("M1", "M4", RBASE_X["R2"], band[0], RBASE_X["R2"] + 1.0, band[1])
    rect("M4", RBASE_X["R2"], band[0], RBASE_X["R2"] + 1.0, max(REPLICA_ROWS["R2"]) * PY - 3.05)

    # r_b, ref at its bottom, b at its top
    rb_x = chain_x(CHAIN_COLS)
    place(pcell("rhigh", w=um(RB[0]), l=um(RB[1]), b="0"), rb_x, RB_Y)
    rb_low, rb_high = RB_Y - 0.41, RB_Y + RB[1] + 0.41
    rect("M1", rb_x + 0.02, rb_low - 1.0, rb_x + RB[0] - 0.02, rb_low + 0.26)
    vias("M1", rb_x + 0.02, REF_TRACK[0], rb_x + RB[0] - 0.02, REF_TRACK[1])
    rect("M1", rb_x + 0.02, rb_high - 0.26, rb_x + RB[0] - 0.02, rb_high + 4.0)
    stack("M1", "TM2", rb_x + 0.02, rb_high + 2.0, rb_x + RB[0] - 0.02, rb_high + 4.0)
    rect("TM2", rb_x + 0.02, rb_high + 2.0, rb_x + RB[0] - 0.02, max(rb_high + 4.0, B_STRAP[0] + 1.0))
    rect("M2", REF_X, REF_TRACK[0], rb_x + RB[0] - 0.02, REF_TRACK[1])
    stack("M2", "M4", REF_X, REF_TRACK[0], REF_X + 1.0, REF_TRACK[1])

    # base-emitter switch: nmos under the emitter strap, sources up into it, drains down onto the bottom plate
    # of the switched capacitor, whose top plate meets the base strap
    switch_x = cbe_x + CBE[0] + SWITCH_GAP
    if NBESW[2] % 2:
        raise ValueError("the switch needs an even number of fingers, so that both outer strips are sources")
    nmos = pcell("nmos", w=um(NBESW[0]), l=um(NBESW[1]), ng=str(NBESW[2]))
    boxes = [shape.dbbox() for shape in nmos.each_shape(layer("M1"))]
    width = max(box.top for box in boxes)
    ny = round(SOURCE_TOP - 1.2 - width, 3)
    place(nmos, switch_x, ny)
    strips = sorted((box.left + switch_x, box.right + switch_x) for box in boxes)
    fingers = sorted(shape.dbbox().left + switch_x for shape in nmos.each_shape(ly.layer(*POLY)))
    active_right = switch_x + nmos.dbbox().right
    for index, (left, right) in enumerate(strips):
        if index % 2:
            rect("M1", left, ny - 1.6, right, ny)
        else:
            rect("M1", left, ny + width, right, SOURCE_TOP)
    source, drain = (strips[0][0], strips[-1][1]), (strips[1][0], strips[-2][1])
    if source[1] > E_COLS[-1] * PX + 1.2 - 0.42:
        raise ValueError("the switch's sources reach past the emitter strap")
    # the stack stops under the dummy row's emitter pads
    stack_top = -PY - 1.5
    rect("M1", source[0], SOURCE_TOP - 0.6, source[1], SOURCE_TOP)
    vias("M1", source[0], SOURCE_TOP - 0.6, source[1], SOURCE_TOP)
    stack("M2", "M5", source[0], SOURCE_TOP - 0.6, source[1], stack_top)
    vias("M5", source[0], E_STRAP[0], source[1], stack_top)
    stack("M1", "M5", drain[0], ny - 1.6, drain[1], ny - 1.0)

    # gate bar, gate resistor and lin
    top.shapes(ly.layer(*POLY)).insert(pya.DBox(fingers[0], ny - 0.5, active_right + 0.8, ny - 0.17))
    top.shapes(ly.layer(*CONT)).insert(pya.DBox(active_right + 0.4, ny - 0.415, active_right + 0.56, ny - 0.255))
    gate_x, gate_y = active_right + 2.5 + RGATE[1], ny - 0.83
    place(pcell("rhigh", w=um(RGATE[0]), l=um(RGATE[1]), b="0"), gate_x, gate_y, 1)
    rect("M1", active_right + 0.33, ny - 0.5, gate_x - RGATE[1] - 0.15, ny - 0.16)
    rect("M1", gate_x + 0.15, gate_y + 0.02, LIN_X + 1.0, gate_y + RGATE[0] - 0.02)
    stack("M1", "M2", LIN_X, gate_y + 0.02, LIN_X + 1.0, gate_y + RGATE[0] - 0.02)
    lin_top = gate_y + RGATE[0] - 0.02
    # own substrate tie, since the array's ties are more than the latch-up rule's 20 um away
    place(pcell("ptap1", w="1u", l=um(width)), switch_x - 2.0, ny)

    # switched capacitor
    if CBESW[0] * CBESW[1] > MIM_MAX:
        raise ValueError("the switched capacitor is drawn as one MIM")
    switch_top = ny - 2.2
    switch_bottom = switch_top - CBESW[1]
    place(pcell("cmim", w=um(CBESW[0]), l=um(CBESW[1])), switch_x, switch_bottom)
    join_x = max(switch_x + CBESW[0] + 1.0, drain[1])
    rect("M5", switch_x - 0.6, switch_top, join_x + 1.6, ny - 1.0)
    right = switch_x + CBESW[0] - 0.05
    rect("TM1", switch_x + 0.05, switch_bottom - 3.0, right, max(switch_bottom, B_STRAP[1]) + 1.0)
    rect("TM2", B_COLS[-1] * PX - 1.0, B_STRAP[0], max(B_COLS[-1] * PX - 0.2, right), B_STRAP[1])
    vias("TM1", switch_x + 0.05, max(B_STRAP[0], switch_bottom - 3.0), right, B_STRAP[1])

    # drain bias: besw drops on Metal5 beside the capacitor to the resistor, which runs right, away from b,
    # to the steer feed's vcc riser
    bias_y = switch_top - 3.0
    rect("M5", join_x, bias_y - 0.5, join_x + 1.6, ny - 1.0)
    stack("M1", "M5", join_x, bias_y - 0.5, join_x + 1.6, bias_y + 1.5)
    bias_x = join_x + 2.6 + RBIAS[1]
    place(pcell("rhigh", w=um(RBIAS[0]), l=um(RBIAS[1]), b="0"), bias_x, bias_y, 1)
    rect("M1", join_x, bias_y + 0.02, bias_x - RBIAS[1] - 0.15, bias_y + RBIAS[0] - 0.02)

    # cascode bases: each part of a group's feed takes the spines below it on a TopMetal2 strap,
    # with its resistor on the strap and its bypass straight above
    parts = []
    left = CENTRE * PX - (sum(capacitor_width((half(BYPASS[g][0], FEED_ORDER.count(g)), BYPASS[g][1]))
                                  for g in FEED_ORDER) + FEED_GAP * (len(FEED_ORDER) - 1)) / 2
    for index, group in enumerate(FEED_ORDER):
        count = FEED_ORDER.count(group)
        right_half = FEED_ORDER[:index].count(group) == 1
        cap = (half(BYPASS[group][0], count), BYPASS[group][1])
        resistor = (half(BASE_RESISTOR[group][0], count), BASE_RESISTOR[group][1])
        cols = [col for col in BASE_COLS[group] if count == 1 or (col > CENTRE) == right_half]
        width = capacitor_width(cap)
        middle = left + width / 2
        parts.append({"group": group, "cap": cap, "resistor": resistor, "cols": cols, "x": left, "width": width,
                      "piece": middle - resistor[0] / 2,
                      "spines": (min(cols) * PX - 2.2, max(cols) * PX - 0.2)})
        left += width + FEED_GAP
    feed_left, feed_right = parts[0]["x"], parts[-1]["x"] + parts[-1]["width"]
    for part in parts:
        part["strap"] = [min(part["spines"][0], part["piece"]), max(part["spines"][1], part["piece"] + part["resistor"][0])]
    for one, other in zip(parts, parts[1:]):
        one["strap"][1] = min(one["strap"][1], other["spines"][0] - 2.0)
        other["strap"][0] = max(other["strap"][0], one["spines"][1] + 2.0)
        if one["strap"][1] + 2.0 > other["strap"][0]:
            middle = (one["spines"][1] + other["spines"][0]) / 2
            one["strap"][1], other["strap"][0] = middle - 1.0, middle + 1.0

    res_y = C2_STRAP[1] + 1.9 + 3.8
    for col, rows in base_taps.items():
        x = col * PX
        rect("TM2", x - 2.2, min(rows) * PY - 2.8, x - 0.2, C2_STRAP[0] + 1.0)
    cap_y = res_y + max(part["resistor"][1] for part in parts) + 3.5 + 2.0
    for part in parts:
        piece, w = part["piece"], part["resistor"][0]
        low, high = wide_resistor(piece, res_y, part["resistor"])
        strap = part["strap"]
        reach = (max(strap[0], piece + 0.02), min(strap[1], piece + w - 0.02))
        if reach[1] - reach[0] < 4.0:
            raise ValueError(f"base strap of {part['group']} meets too little of its resistor")
        rect("TM2", strap[0], C2_STRAP[0], strap[1], low[0] + 2.0)
        vias("TM1", reach[0], low[0], reach[1], low[0] + 1.9)
        rect("TM1", piece + 0.02, high[1] - 1.9, piece + w - 0.02, cap_y - 1.0)
        capacitor(part["x"], cap_y, part["cap"], "bottom")
        part["low"], part["high"] = low, high

    # gndc: the bottom plates joined across the gaps and along the top, pin at the middle
    # Metal5 off the MIM may not be 30 um wide, so a shorter bypass reaches the top bar on two arms
    cap_top = cap_y + max(part["cap"][1] for part in parts)
    plane_top = cap_top + 6.0
    rect("M5", feed_left - 0.6, plane_top - 5.4, feed_right + 0.6, plane_top)
    for one, other in zip(parts, parts[1:]):
        rect("M5", one["x"] + one["width"] + 0.6, cap_y - 0.6, other["x"] - 0.6, plane_top)
    for part in parts:
        left, right, bottom = part["x"] - 0.6, part["x"] + part["width"] + 0.6, cap_y + part["cap"][1] + 0.6
        part["arms"] = None
        if bottom < plane_top - 5.4:
            arm = min(20.0, right - left)
            rect("M5", left, bottom, left + arm, plane_top)
            rect("M5", right - arm, bottom, right, plane_top)
            part["arms"] = (arm, plane_top - 5.4 - bottom)
    label("M5", "gndc", CENTRE * PX, plane_top - 2.7)

    # top plates: TopMetal1 fingers up to a TopMetal2 bar for each split group, vb straight up to its feed
    bars = [group for group in dict.fromkeys(FEED_ORDER) if FEED_ORDER.count(group) > 1]
    bar_y = {group: plane_top + 3.0 + 5.0 * index for index, group in enumerate(bars)}
    feed_top = plane_top + 3.0 + 5.0 * len(bars)
    feed_x = feed_right + 4.6
    feed_at = {}
    for group in reversed(bars):
        feed_at[group] = feed_x
        feed_x += FEED[group][0] + 6.0
    for part in parts:
        group = part["group"]
        middle = part["x"] + part["width"] / 2
        finger_top = bar_y[group] + 3.0 if group in bar_y else feed_top + 2.0
        rect("TM1", middle - 2.0, cap_y + part["cap"][1] - 1.0, middle + 2.0, finger_top)
        if group in bar_y:
            vias("TM1", middle - 2.0, bar_y[group], middle + 2.0, bar_y[group] + 3.0)
    for group in bars:
        x = feed_at[group]
        fingers = [part["x"] + part["width"] / 2 for part in parts if part["group"] == group]
        rect("TM2", min(fingers) - 2.0, bar_y[group], x + FEED[group][0], bar_y[group] + 3.0)
        label("TM2", BASE_NET[group], x - 3.0, bar_y[group] + 1.5)
        low, high = wide_resistor(x, bar_y[group] + 3.8, FEED[group])
        vias("TM1", x + 0.02, low[0], x + FEED[group][0] - 0.02, low[0] + 1.9)
        label("TM1", "feed" + BASE_NET[group][-1], x + FEED[group][0] / 2, high[1] - 0.95)
    a_x = CENTRE * PX - FEED["A"][0] / 2
    low, high = wide_resistor(a_x, feed_top + 3.8 + 0.1, FEED["A"])
    vcc_top = high[1] - 1.9
    rect("TM2", a_x + 0.02, vcc_top, a_x + FEED["A"][0] - 0.02, vcc_top + 2.0)
    vias("TM1", a_x + 0.02, vcc_top, a_x + FEED["A"][0] - 0.02, high[1])

    # steer node: cs spines down to a strap along the shared dummy row, the bypass right of the array
    # with its top plate on the strap, the 10 mA feed below it
    for col, rows in cs_taps.items():
        x = col * PX
        rect("TM2", x - 2.2, CS_STRAP[0] + 1.0, x - 0.2, max(rows) * PY + 2.8)
    cs_x = COLS * PX + 14.0
    cs_span = capacitor_width(CBYP_CS)
    cs_y = sum(CS_STRAP) / 2 - cs_span / 2
    capacitor(cs_x, cs_y, CBYP_CS, "left")
    rect("TM2", min(CS_COLS) * PX - 2.2, CS_STRAP[0], cs_x - 1.0, CS_STRAP[1])
    vias("TM1", cs_x - CS_BAR, CS_STRAP[0], cs_x - 1.0, CS_STRAP[1])
    steer_low, steer_high = wide_resistor(cs_x - 5.0, cs_y - 2.0 - RFEED_CS[1] - 3.5, RFEED_CS)
    rect("TM1", cs_x - CS_BAR, steer_high[1] - 1.9, cs_x + 1.0, cs_y + cs_span - 0.05)
    rect("TM2", cs_x - 4.98, steer_low[0], cs_x + RFEED_CS[0] - 5.02, steer_low[0] + 2.0)
    vias("TM1", cs_x - 4.98, steer_low[0], cs_x + RFEED_CS[0] - 5.02, steer_low[0] + 1.9)
    gnds_x = cs_x + CBYP_CS[1] + 0.6 + GNDS_BAR / 2
    rect("M5", cs_x + CBYP_CS[1] + 0.6, cs_y - 0.6, cs_x + CBYP_CS[1] + 0.6 + GNDS_BAR, cs_y + cs_span + 0.6)
    label("M5", "gnds", gnds_x, cs_y + cs_span / 2)

    # collector snubbers right of the array: c2's resistor hangs from the c2 strap with its capacitor below,
    # cs's resistor stands on the steer bypass's top plate with its capacitor above, and the two bottom plates
    # meet between them and are taken up to the bottom plate of the right bypass of S
    snub_x = c2_right + SNUB_GAP
    c2_low, c2_high = wide_resistor(snub_x, C2_STRAP[1] - 3.5 - RSNUB_C2[1], RSNUB_C2)
    rect("TM1", c2_right - 0.5, C2_STRAP[1] - 2.4, snub_x + RSNUB_C2[0] - 0.02, C2_STRAP[1])
    c2_cap_y = c2_low[0] - 5.0 - CSNUB_C2[1]
    capacitor(snub_x, c2_cap_y, CSNUB_C2, "top")
    rect("TM1", snub_x + 0.02, c2_cap_y + CSNUB_C2[1] + 1.0, snub_x + RSNUB_C2[0] - 0.02, c2_low[0] + 1.9)
    steer_top = cs_y + cs_span
    cs_low, cs_high = wide_resistor(snub_x, steer_top + 0.6 + 1.2 + 3.8, RSNUB_CS)
    rect("TM1", snub_x + 0.02, steer_top - 1.0, snub_x + RSNUB_CS[0] - 0.02, cs_low[0] + 1.9)
    cs_cap_y = cs_high[1] + 5.0
    capacitor(snub_x, cs_cap_y, CSNUB_CS, "bottom")
    rect("TM1", snub_x + 0.02, cs_high[1] - 1.9, snub_x + RSNUB_CS[0] - 0.02, cs_cap_y - 1.0)
    if cs_cap_y + CSNUB_CS[1] + 6.0 < c2_cap_y - 6.0 + 1.0:
        raise ValueError("the snubbers' bottom plates do not meet")
    riser = max(capacitor_width(CSNUB_C2), capacitor_width(CSNUB_CS)) + 2.0
    rect("M5", snub_x + riser, cs_cap_y + CSNUB_CS[1] + 0.6, snub_x + riser + 6.0, cap_y + 4.5)
    rect("M5", snub_x + capacitor_width(CSNUB_CS), cs_cap_y + CSNUB_CS[1] + 0.6, snub_x + riser + 6.0,
         cs_cap_y + CSNUB_CS[1] + 6.0)
    rect("M5", feed_right, cap_y, snub_x + riser + 6.0, cap_y + 4.5)

    # supply bypass with its damping resistor in the lower left corner, vss from the left tie
    vcc_width = capacitor_width(CBYP_VCC)
    vcc_x, vcc_bypass_top = -21.0 - vcc_width, -18.0
    capacitor(vcc_x, vcc_bypass_top - CBYP_VCC[1], CBYP_VCC, "bottom")
    rect("M5", vcc_x - 0.6, vcc_bypass_top + 0.6, -PX - 3.6, vcc_bypass_top + 6.0)
    rect("M5", -PX - 5.2, vcc_bypass_top + 0.6, -PX - 3.6, y_low + 1.0)
    damp_x, damp_y = vcc_x + vcc_width / 2 - RDAMP[0] / 2, vcc_bypass_top - CBYP_VCC[1] - 9.0
    low, high = wide_resistor(damp_x, damp_y, RDAMP)
    damp_bottom = low[0]
    rect("TM1", damp_x + 0.02, high[1] - 1.9, damp_x + RDAMP[0] - 0.02, vcc_bypass_top - CBYP_VCC[1] - 1.0)
    rect("TM2", damp_x + 0.02, low[0], damp_x + RDAMP[0] - 0.02, low[0] + 2.0)
    vias("TM1", damp_x + 0.02, low[0], damp_x + RDAMP[0] - 0.02, low[0] + 1.9)
    label("TM2", "vcc", damp_x + RDAMP[0] / 2, low[0] + 1.0)

    # vcc along the bottom to the steer feed, then up the right of the core to the vb feed
    vcc_bottom = cdc_y - 9.0
    vcc_right = max(gnds_x + GNDS_BAR / 2 + 4.0, feed_x)
    rect("TM2", damp_x + RDAMP[0] - 2.5, vcc_bottom, damp_x + RDAMP[0] - 0.02, low[0] + 1.0)
    rect("TM2", damp_x + RDAMP[0] - 2.5, vcc_bottom, vcc_right + 4.0, vcc_bottom + 4.0)
    rect("TM2", cs_x + 8.0, vcc_bottom, cs_x + 12.0, steer_low[0] + 2.0)
    if bias_x + 1.0 > cs_x + 8.0:
        raise ValueError("the drain bias resistor reaches the vcc riser")
    rect("M1", bias_x + 0.15, bias_y + 0.02, cs_x + 12.0, bias_y + RBIAS[0] - 0.02)
    stack("M1", "TM2", cs_x + 8.0, bias_y - 0.5, cs_x + 12.0, bias_y + 1.5)
    rect("TM2", vcc_right, vcc_bottom, vcc_right + 4.0, vcc_top + 2.0)
    rect("TM2", a_x + 0.02, vcc_top, vcc_right + 4.0, vcc_top + 2.0)

    # isolation resistor from ref up to iref, then the damping resistor and the pin bypass above it
    iso_x, iso_y = -22.0 - RISO[0], ref_top + 7.0
    place(pcell("rppd", w=um(RISO[0]), l=um(RISO[1]), b="0"), iso_x, iso_y)
    rect("M1", iso_x + 0.02, iso_y - 3.0, iso_x + RISO[0] - 0.02, iso_y - 0.13)
    stack("M1", "M4", iso_x + 0.02, iso_y - 3.0, iso_x + RISO[0] - 0.02, iso_y - 1.5)
    rect("M4", iso_x, iso_y - 3.0, -12.5, iso_y - 1.5)
    rect("M4", REF_X, ref_top, REF_X + 1.0, iso_y - 1.5)
    iso_high = iso_y + RISO[1] + 0.13
    rect("M1", iso_x + 0.02, iso_high, iso_x + RISO[0] - 0.02, iso_high + 4.0)
    stack("M1", "TM1", iso_x + 0.02, iso_high + 2.0, iso_x + RISO[0] - 0.02, iso_high + 4.0)
    pin_x, pin_y = iso_x + RISO[0] - RPIN[0], iso_high + 8.8
    low, high = wide_resistor(pin_x, pin_y, RPIN)
    rect("TM1", iso_x + 0.02, iso_high + 2.0, iso_x + RISO[0] - 0.02, low[0] + 1.9)
    label("TM1", "iref", iso_x + RISO[0] / 2, iso_high + 3.0)
    cpin_x = -21.0 - capacitor_width(CPIN)
    cpin_y = high[1] + 6.0
    capacitor(cpin_x, cpin_y, CPIN, "bottom")
    rect("TM1", pin_x + 0.02, high[1] - 1.9, pin_x + RPIN[0] - 0.02, cpin_y - 1.0)

    # vss up to the bottom plates of the pin and supply bypasses
    vss_top = cpin_y + CPIN[1] + 6.0
    rect("M5", -PX - 5.2, y_high - 1.0, -PX - 3.6, vss_top)
    rect("M5", cpin_x - 0.6, vss_top - 5.4, -PX - 3.6, vss_top)
    label("M5", "vss", -PX - 4.4, min(vss_top, y_high) - 2.0)

    # pins of the bias switch and the logic's buffer at the bottom edge
    bottom = min(damp_bottom, vcc_bottom)
    rect("M4", REF_X, bottom, REF_X + 1.0, ref_top + 2.0)
    rect("M2", CHAIN2_X, bottom, CHAIN2_X + 1.0, chain2_top)
    rect("M2", LIN_X, bottom, LIN_X + 1.0, lin_top)
    label("M4", "ref", REF_X + 0.5, bottom + 1.0)
    label("M2", "chain2", CHAIN2_X + 0.5, bottom + 1.0)
    label("M2", "lin", LIN_X + 0.5, bottom + 1.0)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)

    # strap segments of the loops, read by scripts/straps.py
    # a row or spine that collects current along its length is entered at the mean distance that current travels
    segments = []

    def segment(path, name, metal, width, length, parallel=1):
        segments.append((path, name, metal, width, length, parallel))

    def via_segments(path, name, counts, parallel):
        for lower, count in counts:
            segment(path, name, "via_" + lower, 0, 0, count * parallel)

    def stack_vias(low, high, box, top_enclosure=None):
        names = METALS[METALS.index(low):METALS.index(high)]
        return [(name, math.prod(via_grid(name, *box, top_enclosure if name == "M5" else None))) for name in names]

    def mean_distance(columns, spines):
        return PX * sum(min(abs(col - spine) for spine in spines) for col in columns) / len(columns)

    input_mid = (INPUT_ROWS - 1) / 2 * PY
    segment("e", "row", "M2", 1.555, mean_distance(range(COLS), E_COLS), INPUT_ROWS)
    segment("e", "row", "M3", 1.555, mean_distance(range(COLS), E_COLS), INPUT_ROWS)
    via_segments("e", "spine stack", stack_vias("M3", "TM1", (-0.8, -0.77, 0.8, 0.77), 0.1), INPUT_ROWS * len(E_COLS))
    segment("e", "spine", "TM1", 2.4, input_mid - E_STRAP[1], len(E_COLS))
    segment("e", "strap", "TM1", E_STRAP[1] - E_STRAP[0], mean_distance(E_COLS, [CENTRE]), 2)

    segment("b", "dc block tab", "TM1", tab[1] - tab[0], B_STRAP[0] - (-58.0))
    via_segments("b", "dc block tab", [("TM1", math.prod(via_grid("TM1", tab[0], B_STRAP[0], tab[1], B_STRAP[1])))], 1)
    segment("b", "strap", "TM2", B_STRAP[1] - B_STRAP[0], mean_distance(B_COLS, [CENTRE]), 2)
    segment("b", "spine", "TM2", 2.0, input_mid - 1.825 - B_STRAP[1], len(B_COLS))
    via_segments("b", "spine stack", stack_vias("M2", "M4", (-3.2, -2.6, -1.2, -1.3))
                 + stack_vias("M4", "TM1", (-2.9, -2.35, -1.5, -1.3), 0.1) + [("TM1", 1)], INPUT_ROWS * len(B_COLS))
    segment("b", "row", "M2", B_ROW[1] - B_ROW[0], mean_distance(range(COLS), B_COLS), INPUT_ROWS)
    via_segments("b", "unit", [("M1", via_grid("M1", -0.975, -1.9, 0.975, -1.25)[0])], INPUT_ROWS * COLS - len(REPLICAS))

    # cascode-base loop of each group, from its bases through its resistor halves and bypass halves to the gndc pin
    spine_vias = (stack_vias("M2", "M4", (-3.2, -2.6, -1.2, -1.3)) + stack_vias("M4", "M5", (-2.9, -2.35, -1.5, -1.3))
                  + stack_vias("M5", "TM1", (-3.0, -2.35, -1.5, -1.3), 0.1))
    for group, path in BASE_NET.items():
        own = [part for part in parts if part["group"] == group]
        runs = [(k, first, last) for k, units in enumerate(PATTERN) for g, first, last in base_segments(units) if g == group]
        distance = sum(PX * min(abs(col - spine) for spine in BASE_COLS[group] if first <= spine <= last)
                       for k, first, last in runs for col in range(first, last + 1)) / len(group_places(group))
        taps = sum(len(base_taps[col]) for col in BASE_COLS[group])
        tap_y = sum(row * PY for col in BASE_COLS[group] for row in base_taps[col]) / taps - 1.825
        strap_y = (C2_STRAP[0] + own[0]["low"][0] + 2.0) / 2
        segment(path, "row", "M2", 1.05, distance, len(runs))
        via_segments(path, "spine stack", spine_vias + [("TM1", 1)], taps)
        segment(path, "spine", "TM2", 2.0, strap_y - tap_y, len(BASE_COLS[group]))
        lateral = sum(abs(col * PX - 1.2 - (part["piece"] + part["resistor"][0] / 2)) for part in own for col in part["cols"])
        segment(path, "strap", "TM2", own[0]["low"][0] + 2.0 - C2_STRAP[0], lateral / len(BASE_COLS[group]), len(own))
        piece_w = own[0]["resistor"][0]
        segment(path, "resistor to bypass", "TM1", piece_w, cap_y - own[0]["high"][1] + 0.9, len(own))
        strip_w, l = own[0]["cap"]
        segment(path, "bypass top plate", "TM1", strip_w, l / 2, len(own))
        segment(path, "bypass bottom plate", "M5", strip_w, l / 2, len(own))
        if own[0]["arms"]:
            segment(path, "bottom plate arms", "M5", own[0]["arms"][0], own[0]["arms"][1], 2 * len(own))
        # the bottom plates and the fills between them are one Metal5 sheet as tall as the tallest bypass
        along = sum(abs(part["x"] + part["width"] / 2 - CENTRE * PX) for part in own) / len(own)
        if along > 0:
            segment(path, "gndc sheet", "M5", cap_top - cap_y, along, len(own))

    # steer-node loop, from the S collectors down the cs spines and along the cs strap to the bypass and gnds pin
    runs = [(k, first, last) for k, units in enumerate(PATTERN) for net, first, last in collector_segments(units) if net == "cs"]
    distance = sum(PX * min(abs(col - spine) for spine in CS_COLS if first <= spine <= last)
                   for k, first, last in runs for col in range(first, last + 1)) / len(group_places("S"))
    taps = sum(len(rows) for rows in cs_taps.values())
    tap_y = sum(row * PY for rows in cs_taps.values() for row in rows) / taps + 1.825
    segment("s", "row", "M2", 1.05, distance, len(runs))
    via_segments("s", "spine stack", [(lower, count) for lower, count in spine_vias] + [("TM1", 1)], taps)
    segment("s", "spine", "TM2", 2.0, tap_y - sum(CS_STRAP) / 2, len(CS_COLS))
    segment("s", "strap", "TM2", CS_STRAP[1] - CS_STRAP[0],
            sum(cs_x - 3.0 - (col * PX - 1.2) for col in CS_COLS) / len(CS_COLS))
    via_segments("s", "strap to bypass", [("TM1", math.prod(via_grid("TM1", cs_x - CS_BAR, CS_STRAP[0], cs_x - 1.0,
                                                                     CS_STRAP[1])))], 1)
    strips, strip_w = capacitor_strips(CBYP_CS)
    segment("s", "bypass bar", "TM1", CS_BAR + 1.0, cs_span / 4, 2)
    segment("s", "bypass top plate", "TM1", strip_w, CBYP_CS[1] / 2, strips)
    segment("s", "bypass bottom plate", "M5", strip_w, CBYP_CS[1] / 2, strips)
    segment("s", "gnds bar", "M5", GNDS_BAR, cs_span / 4, 2)

    with open(os.path.splitext(out)[0] + ".straps.csv", "w") as table:
        table.write("path,segment,layer,width_um,length_um,parallel\n")
        for path, name, metal, width, length, parallel in segments:
            table.write(f"{path},{name},{metal},{width:.3f},{length:.3f},{parallel}\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/fagel_core.gds")
