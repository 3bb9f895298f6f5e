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
    "CPIN": ("fagel_bias", ["xcpin"]),
    "CBYP_REF": ("fagel_bias", ["xcbyp"]),
    "RISO": ("fagel_bias", ["xriso"]),
    "RPIN": ("fagel_bias", ["xrpin"]),
    "RB": ("fagel_bias", ["xrb"]),
    "RREF": ("fagel_bias", [f"xrref{index}" for index in range(1, 11)]),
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


def schematic_size(cell, instance):
    for line in (ROOT / "spice" / f"{cell}.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == instance:
            sizes = dict(re.findall(r"\b([wl])=([\d.]+)u\b", line))
            return float(sizes["w"]), float(sizes["l"])
    raise KeyError(f"{instance} not in {cell}.sp")


@pytest.mark.parametrize("name", PASSIVES)
def test_passive_sizes_follow_the_schematic(name):
    cell, instances = PASSIVES[name]
    for instance in instances:
        assert schematic_size(cell, instance) == pytest.approx(getattr(core, name)), instance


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
