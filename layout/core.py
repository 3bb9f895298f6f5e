import math
import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path[0:0] = [kit + "/libs.tech/klayout/python", kit + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# passives, (w, l) in um as in the schematic
CDC = (57.7, 57.7)  # xinput.xcdc
CBE = (18.3, 18.3)  # xinput.xcbe
CPIN = (57.0, 57.0)  # xbias.xfeed.xcpin
CBYP_REF = (115.0, 115.0)  # xbias.xfeed.xcbyp
CBYP_VB = (82.0, 82.0)  # xcbias.xcbyp
CBYP_VCC = (115.0, 115.0)  # xdecap.xcbyp
RBASE = (80.0, 0.5)  # xcascode.xrbase
RISO = (3.3, 1.0)  # xbias.xfeed.xriso
RPIN = (10.0, 0.5)  # xbias.xfeed.xrpin
RB = (3.0, 9.0)  # xbias.xfeed.xrb
RREF = (3.0, 9.0)  # xbias.xreplica.xrref1 to xrref10
RFEED = (4.0, 4.0)  # xcbias.xrfeed
RDAMP = (20.0, 0.5)  # xdecap.xrdamp

# the deck allows 5625 um2 a MIM, so larger capacitors are drawn as parallel strips
MIM_MAX = 5000.0

# unit array
PX, PY = 6.7, 7.11
COLS = 21
INPUT_ROWS = 11
CASCODE_ROWS = 10
# replica units, one in each column, point-symmetric about the centre unit
REPLICAS = [(0, 0), (0, 11), (1, 2), (1, 13), (2, 4), (2, 15), (3, 6), (3, 17), (4, 8), (4, 19), (5, 10)]
REPLICAS += [(10 - r, 20 - c) for r, c in REPLICAS[:-1]]
B_COLS = [4, 10, 16]
E_COLS = [2, 6, 14, 18]
C2_COLS = [2, 6, 14, 18]
CENTRE = 10
VB_COLS = [7, 10, 13]
ROW_CASCODE = INPUT_ROWS + 1
# input base row, from the unit centre
B_ROW = (-1.725, -1.425)

# straps, um
E_STRAP = (-12.0, -5.0)
B_STRAP = (-46.0, -38.0)
C2_STRAP = (161.0, 167.0)

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("fagel_core")

METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
LAYER = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0)}
CUT = {"M1": ((19, 0), 0.19, 0.29, 0.06), "M2": ((29, 0), 0.19, 0.29, 0.06), "M3": ((49, 0), 0.19, 0.29, 0.06),
       "M4": ((66, 0), 0.19, 0.29, 0.06), "M5": ((125, 0), 0.42, 0.42, 0.42), "TM1": ((133, 0), 0.9, 1.06, 0.5)}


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


def vias(lower, x1, y1, x2, y2, enclosure=None):
    (cut, size, space, default) = CUT[lower]
    pitch = size + space
    nx, ny = via_grid(lower, x1, y1, x2, y2, enclosure)
    x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
    y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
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


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def um(value):
    return f"{value:g}u"


def pcell(name, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} {params} failed")
    return cell


# kit cells
kit_cells = pya.Layout()
kit_cells.read(kit + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = ly.create_cell("npn13G2")
npn.copy_tree(kit_cells.cell("npn13G2"))


def unit_xy(row, col):
    return col * PX, row * PY


# unit terminals, relative to the cell origin: collector strip, base strip, emitter on Metal2
def unit(row, col, kind):
    x, y = unit_xy(row, col)
    place(npn, x, y)
    if kind.startswith("dummy"):
        rect("M1", x - 0.35, y - 3.0, x + 0.35, y + 1.25)
        rect("M1", x - 3.35, y - 3.0, x + 3.35, y - 2.6)
        if kind == "dummy_column":
            rect("M1", x - 0.35, y - 3.33, x + 0.35, y + 3.78)
    elif kind == "replica":
        rect("M1", x - 0.45, y + 1.01, x + 0.45, y + 3.15)
        rect("M1", x - 0.45, y - 3.55, x + 0.45, y - 1.02)
        stack("M1", "M3", x - 0.45, y + 2.7, x + 0.45, y + 3.1)
        stack("M1", "M3", x - 0.45, y - 3.55, x + 0.45, y - 3.15)
    elif kind == "input":
        # base straight down to its Metal2 row, collector up to its Metal5 column
        rect("M1", x - 0.975, y - 1.9, x + 0.975, y - 1.02)
        vias("M1", x - 0.975, y - 1.9, x + 0.975, y - 1.25)
        rect("M1", x + 0.5, y + 1.01, x + 2.95, y + 2.4)
        stack("M1", "M5", x + 1.5, y + 1.3, x + 2.9, y + 2.35)
        vias("M2", x - 0.8, y - 0.7, x + 0.8, y + 0.7)
    else:
        rect("M1", x - 2.95, y - 2.4, x - 0.5, y - 1.02)
        stack("M1", "M3", x - 2.9, y - 2.35, x - 1.5, y - 1.3)
        rect("M1", x - 2.95, y + 1.01, x - 0.5, y + 2.4)
        stack("M1", "M3", x - 2.9, y + 1.3, x - 1.5, y + 2.35)
        stack("M2", "M5", x + 1.5, y - 0.7, x + 2.9, y + 0.7)


def row_bus(name, row, y1, y2):
    y = row * PY
    rect(name, -PX / 2, y + y1, (COLS - 1) * PX + PX / 2, y + y2)


# base stack up to TopMetal2, a micron right of the base strip to keep it off the c1 column on its left
def base_stack(x, y, low):
    x += 1.0
    stack(low, "M4", x - 3.2, y - 2.6, x - 1.2, y - 1.3)
    rect("M5", x - 2.9, y - 2.35, x - 1.5, y - 1.3)
    vias("M4", x - 2.9, y - 2.35, x - 1.5, y - 1.3)
    rect("TM1", x - 3.15, y - 2.8, x - 1.25, y - 0.85)
    vias("M5", x - 2.9, y - 2.35, x - 1.5, y - 1.3, 0.1)
    rect("TM2", x - 3.2, y - 2.8, x - 1.2, y - 0.85)
    vias("TM1", x - 3.15, y - 2.8, x - 1.25, y - 0.85)


# input array with its replica units
replicas = set(REPLICAS)
for row in range(INPUT_ROWS):
    for col in range(COLS):
        unit(row, col, "replica" if (row, col) in replicas else "input")
    row_bus("M2", row, -0.785, 0.77)
    row_bus("M3", row, -0.785, 0.77)
    rect("M2", -1.0, row * PY + B_ROW[0], (COLS - 1) * PX + 1.0, row * PY + B_ROW[1])
    reach = max(col for r, col in REPLICAS if r == row) * PX + 0.45
    rect("M3", -16.0, row * PY - 3.55, reach, row * PY - 3.15)
    rect("M3", -13.5, row * PY + 2.7, reach, row * PY + 3.1)
    stack("M3", "M4", -13.5, row * PY + 2.6, -12.5, row * PY + 3.2)
    # TopVia1 needs 0.42 um of TopMetal1 round it but only 0.1 um of Metal5, and the spine gives the former
    for col in E_COLS:
        x, y = unit_xy(row, col)
        stack("M3", "M5", x - 0.8, y - 0.77, x + 0.8, y + 0.77)
        vias("M5", x - 0.8, y - 0.77, x + 0.8, y + 0.77, 0.1)
    for col in B_COLS:
        base_stack(*unit_xy(row, col), "M2")

# cascode array
for row in range(ROW_CASCODE, ROW_CASCODE + CASCODE_ROWS):
    for col in range(COLS):
        unit(row, col, "cascode")
    row_bus("M2", row, -0.785, 0.77)
    row_bus("M3", row, -2.35, -1.3)
    row_bus("M3", row, 1.3, 2.35)
    for col in VB_COLS:
        base_stack(*unit_xy(row, col), "M3")
    for col in C2_COLS:
        x, y = unit_xy(row, col)
        stack("M3", "M5", x - 2.9, y + 1.3, x - 1.5, y + 2.35)
        vias("M5", x - 2.9, y + 1.3, x - 1.5, y + 2.35, 0.1)

# dummy ring, shared row between the arrays
top_row = ROW_CASCODE + CASCODE_ROWS
for row in range(-1, top_row + 1):
    for col in range(-1, COLS + 1):
        if row in (-1, INPUT_ROWS, top_row) or col in (-1, COLS):
            unit(row, col, "dummy_column" if col in (-1, COLS) else "dummy")

# substrate ties beside the dummy columns, tied to the dummies and up to Metal5
y_low, y_high = -PY - 3.33, top_row * PY + 3.78
for x in (-PX - 4.9, COLS * PX + 3.9):
    tap = pcell("ptap1", w="1u", l=um(round(y_high - y_low - 1.0, 2)))
    place(tap, x, y_low + 0.5)
    rect("M1", x, y_low + 0.5, x + 1.0, y_high - 0.5)
    rect("M5", x - 0.3, y_low + 0.5, x + 1.3, y_high - 0.5)
    for row in range(-1, top_row + 1):
        stack("M1", "M5", x - 0.05, row * PY - 0.6, x + 1.05, row * PY + 0.6)
for row in range(-1, top_row + 1):
    rect("M1", -PX - 4.9, row * PY - 3.0, -PX, row * PY - 2.6)
    rect("M1", COLS * PX, row * PY - 3.0, COLS * PX + 4.9, row * PY - 2.6)

# c1 from each input collector straight up to the cascode emitters
for col in range(COLS):
    x = col * PX
    rect("M5", x + 1.5, 1.3, x + 2.9, (top_row - 1) * PY + 0.7)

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

# c2 spines up to the c2 strap
for col in C2_COLS:
    x = col * PX
    rect("TM1", x - 3.2, ROW_CASCODE * PY + 1.0, x - 1.2, C2_STRAP[1])
rect("TM1", C2_COLS[0] * PX - 3.2, C2_STRAP[0], COLS * PX + 12.0, C2_STRAP[1])
label("TM1", "c2", COLS * PX + 9.0, sum(C2_STRAP) / 2)


def capacitor_strips(size):
    w, l = size
    strips = max(1, math.ceil(w * l / MIM_MAX))
    return strips, round(w / strips, 2)


def capacitor_width(size):
    strips, strip_w = capacitor_strips(size)
    return strips * (strip_w + 3.2) - 3.2


# capacitor of w x l um as parallel strips; the top plate is joined on TopMetal1 at one side
# and the bottom plate on Metal5 at the other, so both can be strapped from outside
def capacitor(x, y, size, top_side="top"):
    l = size[1]
    strips, strip_w = capacitor_strips(size)
    cell = pcell("cmim", w=um(strip_w), l=um(l))
    pitch = strip_w + 3.2
    right = x + capacitor_width(size)
    for i in range(strips):
        place(cell, x + i * pitch, y)
        plate = (x + i * pitch + 0.05, x + i * pitch + strip_w - 0.05)
        if top_side == "top":
            rect("TM1", plate[0], y + l - 1.0, plate[1], y + l + 3.0)
        else:
            rect("TM1", plate[0], y - 3.0, plate[1], y + 1.0)
    if top_side == "top":
        rect("TM1", x + 0.05, y + l + 1.0, right - 0.05, y + l + 3.0)
        rect("M5", x - 0.6, y - 6.0, right + 0.6, y - 0.6)
    else:
        rect("TM1", x + 0.05, y - 3.0, right - 0.05, y - 1.0)
        rect("M5", x - 0.6, y + l + 0.6, right + 0.6, y + l + 6.0)
    return right


# base-emitter capacitor between the emitter strap and the base strap
cbe_x = CENTRE * PX - CBE[0] / 2
capacitor(cbe_x, -35.0, CBE, "bottom")
rect("M5", cbe_x - 0.6, -35.0 + CBE[1], cbe_x + CBE[0] + 0.6, E_STRAP[1])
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

# dc block below the middle of the array, b on its top plate and rfin on the bottom plate,
# tied with the base-emitter capacitor to the base strap
cdc_x = CENTRE * PX - capacitor_width(CDC) / 2
cdc_y = -58.0 - CDC[1] - 3.0
capacitor(cdc_x, cdc_y, CDC, "top")
tab = (CENTRE * PX - 10.0, CENTRE * PX + 10.0)
rect("TM1", tab[0], -58.0, tab[1], -36.0)
vias("TM1", tab[0], B_STRAP[0], tab[1], B_STRAP[1])
label("M5", "rfin", CENTRE * PX, cdc_y - 3.0)

# r_b in the middle of the ten r_ref segments, all the same way up
bank_x, bank_y, bank_pitch = 2.0, -58.0, 5.0
rhigh = pcell("rhigh", w=um(RREF[0]), l=um(RREF[1]), b="0")
rb_cell = pcell("rhigh", w=um(RB[0]), l=um(RB[1]), b="0")
bar_low, bar_high = bank_y - 0.41, bank_y + RREF[1] + 0.41
for index in range(11):
    x = bank_x + index * bank_pitch
    place(rb_cell if index == 5 else rhigh, x, bank_y)
    rect("M1", x + 0.02, bar_low - 1.0, x + RREF[0] - 0.02, bar_low + 0.26)
    rect("M1", x + 0.02, bar_high - 0.26, x + RREF[0] - 0.02, bar_high + 1.0)
chain_top = [(0, 1), (2, 3), (7, 8), (9, 10)]
chain_bottom = [(1, 2), (3, 4), (6, 7), (8, 9)]
for a, b in chain_top:
    rect("M1", bank_x + a * bank_pitch + 2.9, bar_high + 0.2, bank_x + b * bank_pitch + 0.1, bar_high + 1.0)
for a, b in chain_bottom:
    rect("M1", bank_x + a * bank_pitch + 2.9, bar_low - 1.0, bank_x + b * bank_pitch + 0.1, bar_low - 0.2)
# n5 hops over r_b on Metal2
rect("M2", bank_x + 4 * bank_pitch + 0.02, bar_high + 0.2, bank_x + 6 * bank_pitch + 2.98, bar_high + 1.0)
for index in (4, 6):
    vias("M1", bank_x + index * bank_pitch + 0.02, bar_high + 0.2, bank_x + index * bank_pitch + 2.98, bar_high + 1.0)
# b from the top of r_b
rb_x = bank_x + 5 * bank_pitch
rect("M1", rb_x + 0.02, bar_high, rb_x + 2.98, bar_high + 4.0)
stack("M1", "TM2", rb_x + 0.02, bar_high + 2.0, rb_x + 2.98, bar_high + 4.0)
rect("TM2", rb_x + 0.02, bar_high + 2.0, rb_x + 2.98, B_STRAP[0] + 1.0)
# ref to the bottoms of r_ref1 and r_b
rect("M2", -13.5, bar_low - 1.0, bank_x + 5 * bank_pitch + 2.98, bar_low - 0.2)
for index in (0, 5):
    vias("M1", bank_x + index * bank_pitch + 0.02, bar_low - 1.0, bank_x + index * bank_pitch + 2.98, bar_low - 0.2)
stack("M2", "M4", -13.5, bar_low - 1.0, -12.5, bar_low - 0.2)
rect("M4", -13.5, bar_low - 1.0, -12.5, ref_top + 2.0)
# rbase from the bottom of r_ref10
rbase_x = bank_x + 10 * bank_pitch
rect("M1", rbase_x + 0.02, bar_low - 3.0, rbase_x + 2.98, bar_low)
stack("M1", "M3", rbase_x + 0.02, bar_low - 3.0, rbase_x + 2.98, bar_low - 1.6)
rect("M3", -16.0, bar_low - 3.0, rbase_x + 2.98, bar_low - 1.6)
rect("M3", -16.0, bar_low - 3.0, -15.0, (INPUT_ROWS - 1) * PY - 2.95)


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


# cascode base resistor and bypass, fed from the middle of the cascode array
rbase_y = C2_STRAP[1] + 1.64 + 3.9
rbase_left = CENTRE * PX - RBASE[0] / 2
low, high = wide_resistor(rbase_left, rbase_y, RBASE)
base_bar, vb_bar = low, high
rect("TM2", rbase_left + 0.02, low[0], rbase_left + RBASE[0] - 0.02, low[0] + 2.0)
vias("TM1", rbase_left + 0.02, low[0], rbase_left + RBASE[0] - 0.02, low[0] + 1.9)
for col in VB_COLS:
    x = col * PX
    rect("TM2", x - 2.2, ROW_CASCODE * PY - 2.8, x - 0.2, low[0] + 2.0)
rect("TM2", VB_COLS[0] * PX - 2.2, low[0], rbase_left + RBASE[0] - 0.02, low[0] + 2.0)
vb_width = capacitor_width(CBYP_VB)
vb_x, vb_y = CENTRE * PX - vb_width / 2, high[1] + 2.0
capacitor(vb_x, vb_y, CBYP_VB, "bottom")
rect("TM1", rbase_left + 0.02, high[1] - 1.9, rbase_left + RBASE[0] - 0.02, vb_y - 1.0)
label("M5", "gndc", CENTRE * PX, vb_y + CBYP_VB[1] + 3.0)

# vb feed from vcc, right of the bypass
feed_x = vb_x + vb_width + 3.0
rect("M1", rbase_left + RBASE[0] - 0.02, high[0], feed_x + RFEED[0] - 0.02, high[0] + 0.3)
place(pcell("rppd", w=um(RFEED[0]), l=um(RFEED[1]), b="0"), feed_x, high[0] + 0.43)
feed_high = high[0] + 0.43 + RFEED[1] + 0.13
rect("M1", feed_x + 0.02, feed_high, feed_x + RFEED[0] - 0.02, feed_high + 4.0)
stack("M1", "TM2", feed_x + 0.02, feed_high + 2.0, feed_x + RFEED[0] - 0.02, feed_high + 4.0)

# supply bypass with its damping resistor in the lower left corner, vss from the left tie
vcc_width = capacitor_width(CBYP_VCC)
vcc_x, vcc_top = -21.0 - vcc_width, -18.0
capacitor(vcc_x, vcc_top - CBYP_VCC[1], CBYP_VCC, "bottom")
rect("M5", vcc_x - 0.6, vcc_top + 0.6, -PX - 3.6, vcc_top + 6.0)
rect("M5", -PX - 5.2, vcc_top + 0.6, -PX - 3.6, y_low + 1.0)
damp_x, damp_y = vcc_x + vcc_width / 2 - RDAMP[0] / 2, vcc_top - CBYP_VCC[1] - 9.0
low, high = wide_resistor(damp_x, damp_y, RDAMP)
rect("TM1", damp_x + 0.02, high[1] - 1.9, damp_x + RDAMP[0] - 0.02, vcc_top - CBYP_VCC[1] - 1.0)
rect("TM2", damp_x + 0.02, low[0], damp_x + RDAMP[0] - 0.02, low[0] + 2.0)
vias("TM1", damp_x + 0.02, low[0], damp_x + RDAMP[0] - 0.02, low[0] + 1.9)
label("TM2", "vcc", damp_x + RDAMP[0] / 2, low[0] + 1.0)

# vcc round the right of the core to the cascode feed
vcc_y, vcc_right = feed_high + 2.0, COLS * PX + 14.0
vcc_bottom = cdc_y - 9.0
rect("TM2", damp_x + RDAMP[0] - 2.5, vcc_bottom, damp_x + RDAMP[0] - 0.02, low[0] + 1.0)
rect("TM2", damp_x + RDAMP[0] - 2.5, vcc_bottom, vcc_right + 2.0, vcc_bottom + 2.0)
rect("TM2", vcc_right, vcc_bottom, vcc_right + 2.0, vcc_y + 2.0)
rect("TM2", feed_x + 0.02, vcc_y, vcc_right + 2.0, vcc_y + 2.0)

# isolation resistor from ref up to iref, then the damping resistor and the pin bypass above it
iso_x, iso_y = -22.0 - RISO[0], ref_top + 7.0
place(pcell("rppd", w=um(RISO[0]), l=um(RISO[1]), b="0"), iso_x, iso_y)
rect("M1", iso_x + 0.02, iso_y - 3.0, iso_x + RISO[0] - 0.02, iso_y - 0.13)
stack("M1", "M4", iso_x + 0.02, iso_y - 3.0, iso_x + RISO[0] - 0.02, iso_y - 1.5)
rect("M4", iso_x, iso_y - 3.0, -12.5, iso_y - 1.5)
rect("M4", -13.5, ref_top, -12.5, iso_y - 1.5)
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
label("M5", "vss", -PX - 4.4, y_high + 2.0)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fagel_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)


# strap segments of the three paths, read by scripts/straps.py
# a row or spine that collects current along its length is entered at the mean distance that current travels
def mean_distance(columns, spines):
    return PX * sum(min(abs(col - spine) for spine in spines) for col in columns) / len(columns)


def stack_vias(low, high, box, top_enclosure=None):
    names = METALS[METALS.index(low):METALS.index(high)]
    return [(name, math.prod(via_grid(name, *box, top_enclosure if name == "M5" else None))) for name in names]


segments = []


def segment(path, name, metal, width, length, parallel=1):
    segments.append((path, name, metal, width, length, parallel))


def via_segments(path, name, counts, parallel):
    for lower, count in counts:
        segment(path, name, "via_" + lower, 0, 0, count * parallel)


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

cascode_mid = (ROW_CASCODE + (CASCODE_ROWS - 1) / 2) * PY
segment("vb", "row", "M3", 1.05, mean_distance(range(COLS), VB_COLS), CASCODE_ROWS)
via_segments("vb", "spine stack", stack_vias("M3", "M4", (-3.2, -2.6, -1.2, -1.3))
             + stack_vias("M4", "TM1", (-2.9, -2.35, -1.5, -1.3), 0.1) + [("TM1", 1)], CASCODE_ROWS * len(VB_COLS))
segment("vb", "spine", "TM2", 2.0, base_bar[0] + 1.0 - (cascode_mid - 1.825), len(VB_COLS))
segment("vb", "base bar", "TM2", 2.0, RBASE[0] / 4, 2)
segment("vb", "vb bar", "TM1", 1.9, RBASE[0] / 4, 2)
segment("vb", "vb to bypass", "TM1", RBASE[0], vb_y - vb_bar[1] + 1.0)
segment("vb", "bypass top plate", "TM1", CBYP_VB[0], CBYP_VB[1] / 2)
segment("vb", "bypass bottom plate", "M5", CBYP_VB[0], CBYP_VB[1] / 2)

with open(os.path.splitext(out)[0] + ".straps.csv", "w") as table:
    table.write("path,segment,layer,width_um,length_um,parallel\n")
    for path, name, metal, width, length, parallel in segments:
        table.write(f"{path},{name},{metal},{width:.3f},{length:.3f},{parallel}\n")
