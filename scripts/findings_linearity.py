import sys

from findings import ROOT, main

OUTPUT = ROOT / "runs" / "findings_linearity.csv"

LINEARITY = ["lin=1"]
IIP3_CORNERS = ["typical", "fast_cold"]
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]


def dc_block(side, henry):
    return [("spice/fagel_input.sp", "xcdc b in cap_cmim w=68.5u l=68.5u", f"xcdc b in cap_cmim w={side}u l={side}u"),
            ("layout/core.py", "CDC = (68.5, 68.5)", f"CDC = ({side}, {side})"),
            ("benches/board.sp", ".param lb=3.85n", f".param lb={henry}")]


def switched_capacitance(side):
    return [("spice/fagel_input.sp", "xcbesw b besw cap_cmim w=22.4u l=22.4u", f"xcbesw b besw cap_cmim w={side}u l={side}u"),
            ("layout/core.py", "CBESW = (22.4, 22.4)", f"CBESW = ({side}, {side})")]


# the raised current of a replica R1 of 11 units (ratio 19.1 against 17.5), taken by the reference in its place
RATIO_19 = ["lin=1", "iref=1.462m"]

# IIP3 in the linearity mode against the own row's +2 dBm, and what each attempt does to the input match
CASES = [
    ("M5", "extracted (as built: 7 pF dc block, LB 3.85 nH, 0.75 pF switched)", "twotone", IIP3_CORNERS, [], LINEARITY),
    ("M5", "extracted, 14 pF dc block and LB 3.4 nH", "twotone", IIP3_CORNERS, dc_block(97, "3.4n"), LINEARITY),
    ("M5", "extracted, 14 pF dc block and LB 3.4 nH", "sparam", CORNERS, dc_block(97, "3.4n"), LINEARITY),
    ("M5", "extracted, 14 pF dc block and LB 3.4 nH, normal mode", "sparam", CORNERS, dc_block(97, "3.4n")),
    ("M5", "extracted, 14 pF dc block and LB 3.4 nH, normal mode", "gainstep", CORNERS, dc_block(97, "3.4n")),
    ("M5", "extracted, 20 pF dc block and LB 3.25 nH", "twotone", IIP3_CORNERS, dc_block(115.5, "3.25n"), LINEARITY),
    ("M5", "extracted, 20 pF dc block and LB 3.25 nH", "sparam", CORNERS, dc_block(115.5, "3.25n"), LINEARITY),
    ("M5", "extracted, 20 pF dc block and LB 3.25 nH, normal mode", "sparam", CORNERS, dc_block(115.5, "3.25n")),
    ("M5", "extracted, 20 pF dc block and LB 3.25 nH, normal mode", "gainstep", CORNERS, dc_block(115.5, "3.25n")),
    ("M5", "extracted, switched MIM 1.5 pF", "twotone", IIP3_CORNERS, switched_capacitance(31.6), LINEARITY),
    ("M5", "extracted, switched MIM 1.5 pF", "noise", CORNERS, switched_capacitance(31.6), LINEARITY),
    ("M5", "extracted, array current of a ratio of 19.1 (reference raised by 9 %)", "twotone", IIP3_CORNERS, [],
     RATIO_19),
]

if __name__ == "__main__":
    sys.exit(main(CASES, OUTPUT, "make findings-linearity (python3 scripts/findings_linearity.py)", False))
