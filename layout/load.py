import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, device, um  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "fagel_load.sp")

# c bar on TopMetal1 along the left edge of the output capacitor, out bar on Metal5 along its right edge
C_BAR = 5.0
OUT_BAR = 5.0
# Metal5 of a resistor head keeps this far from the capacitor's bottom plate
PLATE_SPACE = 0.9
HEAD = 3.67
PAD = 1.9


def sizes():
    found = {name: device(SCHEMATIC, "fagel_load", name) for name in ("xrdeq", "xcout", "xrbleed")}
    for name, model in (("xrdeq", "rppd"), ("xcout", "cap_cmim"), ("xrbleed", "rppd")):
        if found[name]["model"] != model:
            raise ValueError(f"{name} is {found[name]['model']}, drawn as {model}")
    return found


# rppd lying along x with its body from x to x + l, centred on y; each head is stacked to Metal5 over
# HEAD um outwards, and the head given in pads ends in a TopMetal1 pad
def resistor(drawing, x, y, size, pads):
    w, l = size["w"], size["l"]
    bottom = y - w / 2
    drawing.place(drawing.pcell("rppd", w=um(w), l=um(l), b=str(size["b"])), x + l, bottom, 1)
    heads = {"left": (x - 0.13 - HEAD, x - 0.13), "right": (x + l + 0.13, x + l + 0.13 + HEAD)}
    for side, (a, b) in heads.items():
        drawing.stack("M1", "M5", a, bottom + 0.02, b, bottom + w - 0.02)
        if side in pads:
            pad = (a, a + PAD) if side == "left" else (b - PAD, b)
            drawing.rect("TM1", pad[0], bottom + 0.02, pad[1], bottom + w - 0.02)
            drawing.vias("M5", pad[0], bottom + 0.02, pad[1], bottom + w - 0.02, 0.42)
    return heads


def main(out):
    found = sizes()
    deq, cap, bleed = found["xrdeq"], found["xcout"], found["xrbleed"]
    width, height = cap["w"], cap["l"]
    middle = height / 2

    drawing = Drawing("fagel_load")

    # output capacitor, c on the top plate
    drawing.place(drawing.pcell("cmim", w=um(width), l=um(height)), 0.0, 0.0)
    drawing.rect("TM1", -C_BAR, 0.0, 0.5, height)

    # de-q resistor straight off the c bar, vcc at its far end
    head_end = -0.6 - PLATE_SPACE
    deq_x = head_end - HEAD - 0.13 - deq["l"]
    heads = resistor(drawing, deq_x, middle, deq, ("left", "right"))
    if heads["right"][1] - PAD < -C_BAR:
        raise ValueError("de-q pad misses the c bar")
    drawing.label("TM1", "c", -C_BAR / 2, middle + 4.0)
    drawing.label("TM1", "vcc", heads["left"][0] + PAD / 2, middle)

    # out bar on the bottom plate, with a TopMetal1 pad clear of the top plate
    out_right = width + OUT_BAR
    drawing.rect("M5", width, -0.6, out_right, height + 0.6)
    drawing.rect("TM1", width + 2.0, 0.0, out_right, height)
    drawing.vias("M5", width + 2.0, 0.0, out_right, height, 0.42)
    drawing.label("TM1", "out", width + 2.0 + (OUT_BAR - 2.0) / 2, middle + 4.0)

    # bleed resistor off the out bar, gndv at its far end
    bleed_x = out_right - 1.5 + HEAD + 0.13
    heads = resistor(drawing, bleed_x, middle, bleed, ("right",))
    drawing.label("TM1", "gndv", heads["right"][1] - PAD / 2, middle)

    # substrate tie under the cell, the resistors' body terminal
    left, right = deq_x - 0.13 - HEAD, bleed_x + bleed["l"] + 0.13 + HEAD
    tap = (-3.0, -2.0)
    length = round(right - left, 1)
    drawing.place(drawing.pcell("ptap1", w=um(length), l=um(tap[1] - tap[0])), left, tap[0])
    drawing.rect("M1", left + 0.08, tap[0] + 0.18, left + length - 0.08, tap[1] - 0.18)
    drawing.rect("M2", left + 0.08, tap[0] + 0.18, left + length - 0.08, tap[1] - 0.18)
    drawing.vias("M1", left + 0.08, tap[0] + 0.18, left + length - 0.08, tap[1] - 0.18, 0.05)
    drawing.label("M2", "vss", (left + right) / 2, sum(tap) / 2)

    drawing.write(out)
    print(f"fagel_load: {drawing.area():.1f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/fagel_load.gds")
