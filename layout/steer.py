import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NWELL, Drawing, Row, device, mos_width  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "fagel_steer.sp")

# devices left to right, with the gap to the next one's active; the wider gap keeps the TopMetal1 buses of
# the pull-down and the feed switch 1.64 um apart
ORDER = [("xndrive", "nmos", 2.0), ("xpdrive", "pmos", 2.0), ("xnpull", "nmos", 2.4), ("xpfeed", "pmos", 0.0)]

# source side of every active on one line, the mirrored row's GAP beyond it, and the shared source buses
# between them
TOP = 5.0
GAP = 3.0
MIDDLE = TOP + GAP / 2
BUS = (TOP + 0.3, TOP + GAP - 0.3)
DRAIN_BUS = (-3.4, -1.0)
MARGIN = 0.2

# group B's switch below the middle and group S's mirrored above it, by the suffix of their pins
SWITCHES = [("b", 1), ("s", -1)]


def sizes():
    found = {}
    for instance, kind, _ in ORDER:
        size = device(SCHEMATIC, "fagel_switch", instance)
        if size["model"] != f"sg13_lv_{kind}":
            raise ValueError(f"{instance} is {size['model']}, drawn as {kind}")
        found[instance] = size
    return found


def columns(found):
    x, placed = 0.0, {}
    for instance, _, gap in ORDER:
        size = found[instance]
        placed[instance] = x
        x += mos_width(size["l"], size["ng"]) + gap
    return placed


def main(out):
    found = sizes()
    x = columns(found)
    width = {name: mos_width(size["l"], size["ng"]) for name, size in found.items()}
    finger = {name: size["w"] / size["ng"] for name, size in found.items()}
    if max(finger.values()) > TOP:
        raise ValueError("a finger is longer than the row")

    drawing = Drawing("fagel_steer")
    for suffix, sign in SWITCHES:
        row = Row(drawing, 0.0 if sign > 0 else 2 * TOP + GAP, sign)
        devices = {}
        for instance, kind, _ in ORDER:
            bottom = TOP - finger[instance]
            drain_to = bottom - 1.1 if finger[instance] < TOP else DRAIN_BUS[1]
            devices[instance] = row.mos(kind, x[instance], found[instance], TOP, BUS[0] + 0.1, drain_to)

        # inverter: en on the joined gate bars, its output on a Metal2 bus below them and over to the
        # gate bar of the feed switch and the pull-down
        ndrive, pdrive, npull, pfeed = (devices[name] for name in ("xndrive", "xpdrive", "xnpull", "xpfeed"))
        gate = ndrive["gate"]
        pad = (-1.6, -0.9)
        row.rect("M1", pad[0], gate[0], pdrive["x"] + pdrive["width"], gate[1])
        row.rect("M1", pad[0], gate[0] - 0.1, pad[1], gate[1] + 0.1)
        row.rect("M2", pad[0], gate[0] - 0.1, pad[1], gate[1] + 0.1)
        row.vias("M1", pad[0], gate[0] - 0.1, pad[1], gate[1] + 0.1, 0.05)
        row.label("M2", "en_" + suffix, sum(pad) / 2, sum(gate) / 2)
        inverter_bus = (ndrive["bottom"] - 2.0, ndrive["bottom"] - 1.0)
        link = (npull["x"] - 1.3, npull["x"] - 0.8)
        row.rect("M2", x["xndrive"] + 0.4, inverter_bus[0], link[1], inverter_bus[1])
        switch_gate = npull["gate"]
        row.rect("M2", link[0], switch_gate[0], link[1], inverter_bus[1])
        row.rect("M1", link[0], switch_gate[0], pfeed["x"] + pfeed["width"], switch_gate[1])
        row.vias("M1", link[0], switch_gate[0], link[1], switch_gate[1], 0.05)

        # drains of the pull-down and the feed switch on buses at the outer edge
        left, right = x["xnpull"] - MARGIN, x["xnpull"] + width["xnpull"] + MARGIN
        row.stack("M2", "TM1", left, DRAIN_BUS[0], right, DRAIN_BUS[1])
        row.label("TM1", "vb" + suffix, (left + right) / 2, sum(DRAIN_BUS) / 2)
        left, right = x["xpfeed"] - MARGIN, x["xpfeed"] + width["xpfeed"] + MARGIN
        row.stack("M2", "TM2", left, DRAIN_BUS[0], right, DRAIN_BUS[1])
        row.label("TM2", "feed" + suffix, (left + right) / 2, sum(DRAIN_BUS) / 2)

    # source buses, taps and wells in the middle, shared by the two rows
    row = Row(drawing, 0.0, 1)
    for instance in x:
        left, right = x[instance] - MARGIN, x[instance] + width[instance] + MARGIN
        if instance == "xndrive":
            left, right = left - 0.15, right + 0.15
        high = {"xnpull": "TM1", "xpfeed": "TM2"}.get(instance, "M2")
        drawing.stack("M2", high, left, BUS[0], right, BUS[1])
    tap = (TOP + 1.0, TOP + 2.0)
    row.tap("ptap1", x["xndrive"] - 0.1, tap[0], tap[1], 1.0)
    row.tap("ntap1", x["xpdrive"] + width["xpdrive"] / 2 - 0.5, tap[0], tap[1], 1.0)
    length = round(width["xpfeed"] - 0.5, 1)
    row.tap("ntap1", x["xpfeed"] + (width["xpfeed"] - length) / 2, tap[0], tap[1], length)
    for instance in ("xpdrive", "xpfeed"):
        bottom = TOP - finger[instance] - 0.31
        drawing.box(NWELL, x[instance] - 0.31, bottom, x[instance] + width[instance] + 0.31, 2 * TOP + GAP - bottom)

    drawing.label("M2", "vss", x["xndrive"] + width["xndrive"] / 2, MIDDLE)
    drawing.label("M2", "vccd", x["xpdrive"] + width["xpdrive"] / 2, MIDDLE)
    drawing.label("TM1", "gndc", x["xnpull"] + width["xnpull"] / 2, MIDDLE)
    drawing.label("TM2", "vcc", x["xpfeed"] + width["xpfeed"] / 2, MIDDLE)

    drawing.write(out)
    print(f"fagel_steer: {drawing.area():.1f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/fagel_steer.gds")
