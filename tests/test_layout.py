import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the script imports KLayout only when it draws, so its constants load without it
spec = importlib.util.spec_from_file_location("core", ROOT / "layout" / "core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)

# layout constant, schematic file and instances
PASSIVES = {
    "CDC": ("fagel_input", ["xcdc"]),
    "CBE": ("fagel_input", ["xcbe"]),
    "CBESW": ("fagel_input", ["xcbesw"]),
    "RGATE": ("fagel_input", ["xrgate"]),
    "CPIN": ("fagel_bias", ["xcpin"]),
    "CBYP_REF": ("fagel_bias", ["xcbyp"]),
    "RISO": ("fagel_bias", ["xriso"]),
    "RPIN": ("fagel_bias", ["xrpin"]),
    "RB": ("fagel_bias", ["xrb"]),
    "RCHAIN": ("fagel_bias", [f"xrone{index}" for index in range(1, 7)] + [f"xrtwo{index}" for index in range(1, 9)]),
    "CBYP_A": ("fagel_cbias", ["xcbypa"]),
    "CBYP_B": ("fagel_cbias", ["xcbypb"]),
    "CBYP_S": ("fagel_cbias", ["xcbyps"]),
    "RFEED_A": ("fagel_cbias", ["xrfeeda"]),
    "RFEED_B": ("fagel_cbias", ["xrfeedb"]),
    "RFEED_S": ("fagel_cbias", ["xrfeeds"]),
    "RBASE_A": ("fagel_cascode", ["xrbasea"]),
    "RBASE_B": ("fagel_cascode", ["xrbaseb"]),
    "RBASE_S": ("fagel_cascode", ["xrbases"]),
    "CBYP_CS": ("fagel_steer_node", ["xcbyp"]),
    "RFEED_CS": ("fagel_steer_node", ["xrfeed"]),
    "CBYP_VCC": ("fagel_decap", ["xcbyp"]),
    "RDAMP": ("fagel_decap", ["xrdamp"]),
}


def schematic_line(cell, instance):
    for line in (ROOT / "spice" / f"{cell}.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == instance:
            return line
    raise KeyError(f"{instance} not in {cell}.sp")


def schematic_size(cell, instance):
    sizes = dict(re.findall(r"\b([wl])=([\d.]+)u\b", schematic_line(cell, instance)))
    return float(sizes["w"]), float(sizes["l"])


@pytest.mark.parametrize("name", PASSIVES)
def test_passive_sizes_follow_the_schematic(name):
    cell, instances = PASSIVES[name]
    for instance in instances:
        assert schematic_size(cell, instance) == pytest.approx(getattr(core, name)), instance


def test_switch_follows_the_schematic():
    line = schematic_line("fagel_input", "xnbesw")
    assert "sg13_lv_nmos" in line.split()
    fingers = int(re.search(r"\bng=(\d+)\b", line).group(1))
    assert (*schematic_size("fagel_input", "xnbesw"), fingers) == pytest.approx(core.NBESW)


def replica_units():
    text = (ROOT / "spice" / "fagel_bias.sp").read_text()
    body = text[text.index(".subckt fagel_replica"):]
    body = body[:body.index(".ends")]
    return {group: len(re.findall(rf"^xq\d+ c rbase{group[-1]} e vss npn13G2\b", body, re.M)) for group in ("R1", "R2")}


def test_replica_groups_follow_the_schematic():
    assert replica_units() == {group: len(core.replica_places(group)) for group in core.REPLICA_ROWS}
    assert sorted(row for rows in core.REPLICA_ROWS.values() for row in rows) == list(range(core.INPUT_ROWS))


@pytest.mark.parametrize("group", ["R1", "R2"])
def test_replica_common_centroid(group):
    assert math.hypot(*core.replica_offset(group)) < min(core.PX, core.PY) / 10


def test_chains_follow_the_schematic():
    text = (ROOT / "spice" / "fagel_bias.sp").read_text()
    assert len(core.CHAIN_ONE) == len(re.findall(r"^xrone\d+ ", text, re.M))
    assert len(core.CHAIN_TWO) == len(re.findall(r"^xrtwo\d+ ", text, re.M))
    places = core.CHAIN_ONE + core.CHAIN_TWO
    assert len(set(places)) == len(places)


def test_chains_share_a_centroid():
    def centroid(chain):
        return sum(col for _, col in chain) / len(chain), sum(tier for tier, _ in chain) / len(chain)

    assert centroid(core.CHAIN_ONE) == pytest.approx(centroid(core.CHAIN_TWO))


def test_chain_sides_alternate():
    assert core.chain_sides([(0, 1), (0, 3), (1, 3)]) == [("top", "bottom"), ("bottom", "top"), ("top", "bottom")]
    assert core.chain_sides([(0, 0), (1, 0)]) == [("top", "bottom"), ("top", "bottom")]


def test_group_counts_match_the_schematic():
    text = (ROOT / "spice" / "fagel_cascode.sp").read_text()
    counts = {group: len(re.findall(rf"^xq{group.lower()}\d+ ", text, re.M)) for group in "ABS"}
    placed = "".join(core.PATTERN)
    assert len(core.PATTERN) == core.CASCODE_ROWS
    assert all(len(row) == core.COLS for row in core.PATTERN)
    assert {group: placed.count(group) for group in "ABS"} == counts
    assert placed.count("D") == core.CASCODE_ROWS * core.COLS - sum(counts.values())


def test_pattern_is_point_symmetric():
    rows = core.PATTERN
    for k, row in enumerate(rows):
        assert row == rows[len(rows) - 1 - k][::-1]


@pytest.mark.parametrize("group", "ABS")
def test_common_centroid(group):
    assert math.hypot(*core.centroid_offset(group)) < min(core.PX, core.PY) / 10


@pytest.mark.parametrize("on", ["AB", "AS"])
def test_every_column_carries_the_same_current(on):
    per_column = {sum(row[col] in on for row in core.PATTERN) for col in range(core.COLS)}
    assert len(per_column) == 1


def test_every_segment_has_its_spine():
    for row in core.PATTERN:
        for group, first, last in core.base_segments(row):
            assert any(first <= col <= last for col in core.BASE_COLS[group]), (row, group)
        for net, first, last in core.collector_segments(row):
            spines = core.CS_COLS if net == "cs" else core.C2_COLS
            assert any(first <= col <= last for col in spines), (row, net)


def test_spine_columns_do_not_share():
    columns = [col for cols in core.BASE_COLS.values() for col in cols] + core.CS_COLS + core.C2_COLS
    assert len(columns) == len(set(columns))
