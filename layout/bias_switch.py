import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NWELL, Drawing, Row, device, mos_width  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "fagel_bias_switch.sp")

ORDER = [("xnpull", "nmos"), ("xpchain", "pmos")]
GAP = 2.0
TOP = 5.0
SOURCE_BUS = (TOP + 0.3, TOP + 2.7)
DRAIN_BUS = (-2.2, -1.0)
MARGIN = 0.2


def sizes():
    found = {}
    for instance, kind in ORDER:
        size = device(SCHEMATIC, "fagel_bias_switch", instance)
        if size["model"] != f"sg13_lv_{kind}":
            raise ValueError(f"{instance} is {size['model']}, drawn as {kind}")
        found[instance] = size
    return found


def main(out):
    found = sizes()
    width = {name: mos_width(size["l"], size["ng"]) for name, size in found.items()}
    x = {"xnpull": 0.0, "xpchain": width["xnpull"] + GAP}

    drawing = Drawing("fagel_bias_switch")
    row = Row(drawing, 0.0, 1)
    devices = {}
    for instance, kind in ORDER:
        devices[instance] = row.mos(kind, x[instance], found[instance], TOP, SOURCE_BUS[0] + 0.1, DRAIN_BUS[1])
    npull, pchain = devices["xnpull"], devices["xpchain"]

    # sources: e over the pull-down, ref over the chain switch with the well tie under it
    for instance, net in (("xnpull", "e"), ("xpchain", "ref")):
        left, right = x[instance] - MARGIN, x[instance] + width[instance] + MARGIN
        row.stack("M2", "M3", left, SOURCE_BUS[0], right, SOURCE_BUS[1])
        row.label("M3", net, (left + right) / 2, sum(SOURCE_BUS) / 2)
    row.tap("ntap1", x["xpchain"] + width["xpchain"] / 2 - 0.5, TOP + 1.0, TOP + 2.0, 1.0)
    drawing.box(NWELL, x["xpchain"] - 0.31, -0.31, x["xpchain"] + width["xpchain"] + 0.31, TOP + 2.35)

    # drains on one bus below both
    left, right = x["xnpull"] + 0.4, x["xpchain"] + width["xpchain"] + MARGIN
    row.stack("M2", "M3", left, DRAIN_BUS[0], right, DRAIN_BUS[1])
    row.label("M3", "top", (left + right) / 2, sum(DRAIN_BUS) / 2)

    # both gates on lin, joined in the gap
    link = (width["xnpull"] + 0.5, width["xnpull"] + 0.8)
    row.rect("M1", x["xnpull"], npull["gate"][0], link[1], npull["gate"][1])
    row.rect("M1", link[0], pchain["gate"][0], x["xpchain"] + width["xpchain"], pchain["gate"][1])
    row.rect("M1", link[0], pchain["gate"][0], link[1], npull["gate"][1])
    pad = (link[0] - 0.1, link[1] + 0.1, TOP / 2 - 0.6, TOP / 2 - 0.1)
    row.rect("M1", pad[0], pad[2], pad[1], pad[3])
    row.rect("M2", pad[0], pad[2], pad[1], pad[3])
    row.vias("M1", pad[0], pad[2], pad[1], pad[3], 0.05)
    row.label("M2", "lin", sum(pad[:2]) / 2, sum(pad[2:]) / 2)

    # substrate tie left of the pull-down, on vss alone
    tap_x = x["xnpull"] - 2.4
    row.tap("ptap1", tap_x, TOP - 1.0, TOP, 1.0)
    row.rect("M2", tap_x + 0.08, TOP - 0.82, tap_x + 0.92, TOP - 0.18)
    row.label("M2", "vss", tap_x + 0.5, TOP - 0.5)

    drawing.write(out)
    print(f"fagel_bias_switch: {drawing.area():.1f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/fagel_bias_switch.gds")
