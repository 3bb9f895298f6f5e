import sys

from findings import CORNERS, ROOT, main

OUTPUT = ROOT / "runs" / "findings_gain_step.csv"
UNITS = 210

# wire loads expected of the drawn core with the split cascode: the 210-unit drawing's extraction, with the
# cascode's share scaled by the taller array (18 rows of 21 against 10)
CASCODE_SCALE = 1.72


def estimated_loads(group_a=60):
    b = UNITS - group_a
    on = UNITS / (UNITS + b)
    k = CASCODE_SCALE
    caps = [("b", "c1", 26), ("b", "e", 193), ("b", "vss", 126), ("b", "rfin", 7),
            ("c1", "c2", 174 * k * on), ("c1", "cs", 174 * k * (1 - on)), ("c1", "e", 207), ("c1", "vss", 297 * k),
            ("c1", "vb", 168 * k * group_a / (UNITS + b)), ("c1", "vbb", 168 * k * b / (UNITS + b)),
            ("c1", "vbs", 168 * k * b / (UNITS + b)), ("c2", "vss", 163 * k * on), ("cs", "vss", 163 * k * (1 - on)),
            ("c2", "vb", 85 * group_a / UNITS), ("c2", "vbb", 85 * b / UNITS), ("cs", "vbs", 85 * b / UNITS),
            ("e", "vss", 288), ("gndc", "vss", 62 * k)]
    lines = "".join(f"cwire{index} {x} {y} {value:.1f}f\n" for index, (x, y, value) in enumerate(caps))
    return [("spice/fagel_core.sp", "xdecap vcc vss fagel_decap\n", "xdecap vcc vss fagel_decap\n" + lines)]


LOADS = estimated_loads()


def added_capacitance(side):
    return [("spice/fagel_input.sp", "xcbe b e cap_cmim w=23.2u l=23.2u", f"xcbe b e cap_cmim w={side} l={side}")]


def emitter_coil(henry):
    return [("spice/fagel.sp", "xle e gnde fagel_coil l=0.3n q=6 srf=40g", f"xle e gnde fagel_coil l={henry} q=6 srf=40g")]


def lb(henry):
    return [("benches/board.sp", ".param lb=3.9n", f".param lb={henry}")]


def cascode_bypasses(scale):
    edits = []
    for line, size in (("xcbypa vb gndc cap_cmim", 43.8), ("xcbypb vbb gndc cap_cmim", 69.2), ("xcbyps vbs gndc cap_cmim", 69.2)):
        side = round(size * scale ** 0.5, 1)
        edits.append(("spice/fagel_cbias.sp", f"{line} w={size}u l={size}u", f"{line} w={side}u l={side}u"))
    return edits


def group_a(count):
    """group A of count units, B and S of 210 - count, feeds, bypasses and base resistors scaled by share"""
    b = UNITS - count
    lines = (ROOT / "spice" / "fagel_cascode.sp").read_text().splitlines()
    edits = []
    for name, collector, units in (("a", "c", count), ("b", "c", b), ("s", "cs", b)):
        old = "\n".join(line for line in lines if line.startswith(f"xq{name}"))
        new = "\n".join(f"xq{name}{i} {collector} base{name} e vss npn13G2 Nx=1 selft=0" for i in range(1, units + 1))
        edits.append(("spice/fagel_cascode.sp", old, new))
    # rppd 4 um wide: 64.2 ohm an um of length and 20 ohm of heads; the switch's 16 ohm comes off the switched feeds
    feed_a = (280 * UNITS / count - 20) / 64.2
    feed_b = (280 * UNITS / b - 16 - 20) / 64.2
    bypass = lambda units: (10e-12 * units / UNITS / 1.49e-15) ** 0.5
    return edits + [
            ("spice/fagel_cascode.sp", "xrbasea vb basea vss rppd w=22.9u", f"xrbasea vb basea vss rppd w={80 * count / UNITS:.1f}u"),
            ("spice/fagel_cascode.sp", "xrbaseb vbb baseb vss rppd w=57.1u", f"xrbaseb vbb baseb vss rppd w={80 * b / UNITS:.1f}u"),
            ("spice/fagel_cascode.sp", "xrbases vbs bases vss rppd w=57.1u", f"xrbases vbs bases vss rppd w={80 * b / UNITS:.1f}u"),
            ("spice/fagel_cbias.sp", "xrfeeda vcc vb vss rppd w=4u l=14.95u", f"xrfeeda vcc vb vss rppd w=4u l={feed_a:.2f}u"),
            ("spice/fagel_cbias.sp", "xrfeedb feedb vbb vss rppd w=4u l=5.55u", f"xrfeedb feedb vbb vss rppd w=4u l={feed_b:.2f}u"),
            ("spice/fagel_cbias.sp", "xrfeeds feeds vbs vss rppd w=4u l=5.55u", f"xrfeeds feeds vbs vss rppd w=4u l={feed_b:.2f}u"),
            ("spice/fagel_cbias.sp", "xcbypa vb gndc cap_cmim w=43.8u l=43.8u", f"xcbypa vb gndc cap_cmim w={bypass(count):.1f}u l={bypass(count):.1f}u"),
            ("spice/fagel_cbias.sp", "xcbypb vbb gndc cap_cmim w=69.2u l=69.2u", f"xcbypb vbb gndc cap_cmim w={bypass(b):.1f}u l={bypass(b):.1f}u"),
            ("spice/fagel_cbias.sp", "xcbyps vbs gndc cap_cmim w=69.2u l=69.2u", f"xcbyps vbs gndc cap_cmim w={bypass(b):.1f}u l={bypass(b):.1f}u")]


DC_BLOCK_5P = [("spice/fagel_input.sp", "xcdc b in cap_cmim w=68.5u l=68.5u", "xcdc b in cap_cmim w=57.7u l=57.7u"),
               ("layout/core.py", "CDC = (68.5, 68.5)", "CDC = (57.7, 57.7)")]
ONE_GNDC_DOWNBOND = [("benches/board.sp", "xdowngndc gndc 0 fagel_coil l=0.1n q=20 srf=60g",
                      "xdowngndc gndc 0 fagel_coil l=0.15n q=20 srf=60g")]
IDEAL_CASCODE_BASES = [("spice/fagel_cbias.sp", "xcbyps vbs gndc cap_cmim w=69.2u l=69.2u\n",
                        "xcbyps vbs gndc cap_cmim w=69.2u l=69.2u\ncidealvb vb 0 1n\ncidealvbb vbb 0 1n\ncidealvbs vbs 0 1n\n")]

CASES = [
    ("G4", "bare schematic (as built)", "gainstep", CORNERS, []),
    ("G4", "estimated loads (as built)", "gainstep", CORNERS, LOADS),
    ("G4", "estimated loads (as built)", "sparam", CORNERS, LOADS),
    ("G4", "estimated loads (as built)", "noise", CORNERS, LOADS),
    ("G4", "estimated loads, group A of 53 units (the area ratio alone)", "gainstep", CORNERS, LOADS + group_a(53)),
    ("G4", "what-if: estimated loads, 1 nF from each cascode base to ground", "gainstep", CORNERS, LOADS + IDEAL_CASCODE_BASES),
    ("R1", "estimated loads, gndc on one downbond", "sparam", CORNERS, LOADS + ONE_GNDC_DOWNBOND),
    ("R1", "estimated loads, cascode bypasses doubled, gndc on one downbond", "sparam", CORNERS,
     LOADS + ONE_GNDC_DOWNBOND + cascode_bypasses(2)),
    ("G1", "estimated loads, base-emitter MIM 0.5 pF", "gainstep", CORNERS, LOADS + added_capacitance("18.3u")),
    ("G1", "estimated loads, base-emitter MIM 0.5 pF", "sparam", ["typical"], LOADS + added_capacitance("18.3u")),
    ("G1", "estimated loads, base-emitter MIM 1 pF", "gainstep", CORNERS, LOADS + added_capacitance("25.9u")),
    ("G1", "estimated loads, base-emitter MIM 1 pF", "sparam", ["typical"], LOADS + added_capacitance("25.9u")),
    ("G1", "estimated loads, base-emitter MIM 2 pF, emitter coil 0.6 nH, LB 4.2 nH", "gainstep", CORNERS,
     LOADS + added_capacitance("36.6u") + emitter_coil("0.6n") + lb("4.2n")),
    ("G1", "estimated loads, base-emitter MIM 2 pF, emitter coil 0.6 nH, LB 4.2 nH", "sparam", ["typical"],
     LOADS + added_capacitance("36.6u") + emitter_coil("0.6n") + lb("4.2n")),
    ("G1", "estimated loads, emitter coil 0.35 nH, LB 4.9 nH", "gainstep", CORNERS,
     LOADS + emitter_coil("0.35n") + lb("4.9n")),
]

# input retunes on the extracted core, with what lies outside it: LB on the board and the emitter coil
EXTRACTED_OUTPUT = ROOT / "runs" / "findings_gain_step_drawn.csv"
EXTRACTED_CASES = [
    ("G1", "extracted (as built, LB 3.9 nH, emitter coil 0.3 nH)", "gainstep", CORNERS, []),
    ("G1", "extracted, LB 3.8 nH", "gainstep", CORNERS, lb("3.8n")),
    ("G1", "extracted, LB 4.0 nH", "gainstep", CORNERS, lb("4n")),
    ("G1", "extracted, emitter coil 0.35 nH, LB 4.2 nH", "gainstep", CORNERS, emitter_coil("0.35n") + lb("4.2n")),
    ("G1", "extracted, emitter coil 0.25 nH, LB 3.6 nH", "gainstep", CORNERS, emitter_coil("0.25n") + lb("3.6n")),
    ("G1", "extracted, dc block 5 pF drawn, LB 4.3 nH", "gainstep", CORNERS, DC_BLOCK_5P + lb("4.3n")),
    ("R1", "extracted, gndc on one downbond", "sparam", CORNERS, ONE_GNDC_DOWNBOND),
    ("R1", "extracted, gndc on one downbond", "gainstep", CORNERS, ONE_GNDC_DOWNBOND),
]

if __name__ == "__main__":
    if sys.argv[1:] == ["--extracted"]:
        sys.exit(main(EXTRACTED_CASES, EXTRACTED_OUTPUT,
                      "make findings-gain-step-extracted (python3 scripts/findings_gain_step.py --extracted)", False))
    sys.exit(main(CASES, OUTPUT, "make findings-gain-step (python3 scripts/findings_gain_step.py)"))
