import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core  # noqa: E402  layers, cuts and the grid snap; it draws nothing on import

LAYER = core.LAYER
METALS = core.METALS
GRID = core.GRID
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
VIA1_LAYER = core.CUT["M1"][0]

# contact and Via1 as size and space, and the Metal1 and Metal2 strips over each source and drain
CONTACT = (0.16, 0.18)
VIA1 = (0.19, 0.22)
STRIP = 0.21
STRIP_M2 = 0.26

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def subcircuit(text, name):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            body = {}
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None and keyword.startswith("x"):
            first = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
            if first < 3:
                raise ValueError(f"no nets or model in: {line}")
            params = {}
            for field in fields[first:]:
                key, _, value = field.partition("=")
                if not key or not value:
                    raise ValueError(f"garbled parameter {field!r} in: {line}")
                params[key.lower()] = value
            body[fields[0].lower()] = {"nets": fields[1:first - 1], "model": fields[first - 1], "params": params}
    raise KeyError(f"subcircuit {name} not found or not closed")


# w and l in um, and the finger count, of one instance in a schematic file
def device(path, cell, instance):
    with open(path) as deck:
        found = subcircuit(deck.read(), cell).get(instance.lower())
    if found is None:
        raise KeyError(f"{instance} not in {cell} of {path}")
    params = found["params"]
    for key in ("w", "l"):
        if key not in params:
            raise KeyError(f"{instance} of {cell} has no {key}")
    size = {"model": found["model"], "nets": found["nets"],
            "w": round(number(params["w"]) * 1e6, 4), "l": round(number(params["l"]) * 1e6, 4)}
    if "ng" in params:
        size["ng"] = int(params["ng"])
    if "b" in params:
        size["b"] = int(params["b"])
    return size


# lower-left corners of a cut array in a box, centred on the 5 nm grid; across and along are the
# least enclosures in x and y
def cut_array(size, space, x1, y1, x2, y2, across, along):
    pitch = size + space
    spans = []
    for low, high, enclosure in ((x1, x2, across), (y1, y2, along)):
        room = high - low - 2 * enclosure
        if room < size - 1e-6:
            raise ValueError(f"no room for a {size} um cut between {low:.3f} and {high:.3f}")
        count = int((room - size) / pitch + 1e-6) + 1
        span = (count - 1) * pitch + size
        start = core.on_grid((low + high) / 2 - span / 2, low + enclosure, high - enclosure - span)
        spans.append([round(start + k * pitch, 3) for k in range(count)])
    return [(x, y) for x in spans[0] for y in spans[1]]


# source and drain strip centres of the kit's mos PCell, left to right from its origin; the pitch is a contact,
# the gate and a 0.11 um contact-to-gate space on either side
def mos_strips(l, ng):
    pitch = CONTACT[0] + 2 * 0.11 + l
    return [round(0.15 + k * pitch, 3) for k in range(ng + 1)]


def mos_width(l, ng):
    return round(mos_strips(l, ng)[-1] + 0.15, 3)


def um(value):
    return f"{value:g}u"


class Drawing:
    def __init__(self, name):
        kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
        sys.path[0:0] = [kit + "/libs.tech/klayout/python",
                         kit + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        self.pya = pya
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.ly.layer(*layer)).insert(
            self.pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def rect(self, metal, x1, y1, x2, y2):
        self.box(LAYER[metal], x1, y1, x2, y2)

    def cuts(self, layer, size, space, x1, y1, x2, y2, across, along=None):
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        for x, y in cut_array(size, space, x1, y1, x2, y2, across, across if along is None else along):
            self.box(layer, x, y, x + size, y + size)

    def vias(self, lower, x1, y1, x2, y2, enclosure=None):
        layer, size, space, default = core.CUT[lower]
        self.cuts(layer, size, space, x1, y1, x2, y2, default if enclosure is None else enclosure)

    def stack(self, low, high, x1, y1, x2, y2):
        names = METALS[METALS.index(low):METALS.index(high) + 1]
        for name in names:
            self.rect(name, x1, y1, x2, y2)
        for name in names[:-1]:
            # TopVia1 needs 0.42 um of TopMetal1 round it but only 0.1 um of Metal5
            self.vias(name, x1, y1, x2, y2, 0.42 if name == "M5" else None)

    def label(self, metal, text, x, y):
        self.top.shapes(self.ly.layer(LAYER[metal][0], 25)).insert(
            self.pya.DText(text, self.pya.DTrans(self.pya.DVector(x, y))))

    def pcell(self, name, **params):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} {params} failed")
        return cell

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(self.pya.DCellInstArray(
            cell.cell_index(), self.pya.DTrans(rotation, mirror, self.pya.DVector(x, y))))

    def area(self):
        box = self.top.dbbox()
        return box.width() * box.height()

    def write(self, out):
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        self.ly.write(out)


# a row of devices whose local y grows away from the row's source side; mirrored rows face each other
# across their shared source buses
class Row:
    def __init__(self, drawing, origin, sign=1):
        self.drawing, self.origin, self.sign = drawing, origin, sign

    def y(self, value):
        return self.origin + self.sign * value

    def box(self, layer, x1, a, x2, b):
        self.drawing.box(layer, x1, self.y(a), x2, self.y(b))

    def rect(self, metal, x1, a, x2, b):
        self.drawing.rect(metal, x1, self.y(a), x2, self.y(b))

    def vias(self, lower, x1, a, x2, b, enclosure=None):
        self.drawing.vias(lower, x1, self.y(a), x2, self.y(b), enclosure)

    def stack(self, low, high, x1, a, x2, b):
        self.drawing.stack(low, high, x1, self.y(a), x2, self.y(b))

    def label(self, metal, text, x, a):
        self.drawing.label(metal, text, x, self.y(a))

    # a kit mos with its active from top - finger up to top; sources (even strips) rise on Metal2 to
    # source_to, drains fall to drain_to, and the fingers meet on a poly bar below the active with a
    # Metal1 gate bar over it
    def mos(self, kind, x, size, top, source_to, drain_to):
        w, l, ng = size["w"], size["l"], size["ng"]
        finger = w / ng
        # the PCell drops the contacts of a finger under 0.3 um or off the 10 nm grid
        if finger < 0.3 or abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
            raise ValueError(f"finger {finger} um of {kind} would be drawn without contacts")
        bottom = top - finger
        cell = self.drawing.pcell(kind, w=um(w), l=um(l), ng=str(ng))
        self.drawing.place(cell, x, self.y(bottom), 0, self.sign < 0)
        width = mos_width(l, ng)
        for k, centre in enumerate(mos_strips(l, ng)):
            c = x + centre
            self.rect("M1", c - STRIP / 2, bottom, c + STRIP / 2, top)
            self.drawing.cuts(VIA1_LAYER, VIA1[0], VIA1[1], c - STRIP / 2, self.y(bottom), c + STRIP / 2,
                              self.y(top), 0.01, 0.05)
            reach = (bottom, source_to) if k % 2 == 0 else (drain_to, top)
            self.rect("M2", c - STRIP_M2 / 2, reach[0], c + STRIP_M2 / 2, reach[1])
        gate = (bottom - 0.61, bottom - 0.31)
        self.box(POLY, x, bottom - 0.74, x + width, bottom - 0.18)
        self.drawing.cuts(CONT, CONTACT[0], CONTACT[1], x, self.y(bottom - 0.74), x + width, self.y(bottom - 0.18),
                          0.07, 0.2)
        self.rect("M1", x, gate[0], x + width, gate[1])
        return {"x": x, "width": width, "bottom": bottom, "gate": gate}

    # a tap PCell whose active spans a to b along y, joined to Metal2 above it
    def tap(self, kind, x, a, b, length):
        low, high = sorted((self.y(a), self.y(b)))
        cell = self.drawing.pcell(kind, w=um(length), l=um(round(high - low, 3)))
        self.drawing.place(cell, x, low)
        self.drawing.rect("M1", x + 0.08, low + 0.18, x + length - 0.08, high - 0.18)
        self.drawing.cuts(VIA1_LAYER, VIA1[0], VIA1[1], x + 0.08, low + 0.18, x + length - 0.08, high - 0.18,
                          0.05, 0.05)

