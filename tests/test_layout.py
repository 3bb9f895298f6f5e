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
    "RBIAS": ("fagel_input", ["xrbias"]),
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
    "RSNUB_C2": ("fagel_snubber", ["xrc2"]),
    "CSNUB_C2": ("fagel_snubber", ["xcc2"]),
    "RSNUB_CS": ("fagel_snubber", ["xrcs"]),
    "CSNUB_CS": ("fagel_snubber", ["xccs"]),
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


def subcircuit_ports(cell, name):
    for line in (ROOT / "spice" / f"{cell}.sp").read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise KeyError(f"{name} not in {cell}.sp")


# the layout ties the drain bias resistor to the core's vcc wiring and to the switch's drain
def test_drain_bias_runs_from_the_core_supply():
    ports = subcircuit_ports("fagel_input", "fagel_input")
    nets = dict(zip(ports, schematic_line("fagel_core", "xinput").split()[1:]))
    assert nets["vcc"] == "vcc"
    assert "vcc" in subcircuit_ports("fagel_core", "fagel_core")
    fields = schematic_line("fagel_input", "xrbias").split()
    assert fields[1:5] == ["vcc", "besw", "vss", "rhigh"]
    assert schematic_line("fagel_input", "xnbesw").split()[1] == "besw"
    assert schematic_line("fagel_input", "xcbesw").split()[1:3] == ["b", "besw"]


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


# the switch cells and the output network, whose scripts read their sizes from the schematics
def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


draw = load_script("draw")

DECK = """* two cells, one with a continued line
.subckt cell_ab a b vss
xr a b vss rppd w=2u
+ l=3.2u b=0
xm b a vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; a trailing note
.ends cell_ab
.subckt cell_a a vss
xm a a vss vss sg13_lv_pmos w=4u l=0.13u ng=2
.ends cell_a
"""


@pytest.mark.parametrize("text, value", [("0.13u", 0.13e-6), ("1.7p", 1.7e-12), ("2meg", 2e6), ("450", 450.0),
                                         ("3m", 3e-3), ("1e-6", 1e-6), ("5K", 5e3)])
def test_number_reads_spice_suffixes(text, value):
    assert draw.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2.3u", "3x", "w=2u"])
def test_number_refuses_garbled_values(text):
    with pytest.raises(ValueError):
        draw.number(text)


def test_subcircuit_reads_nets_model_and_parameters():
    body = draw.subcircuit(DECK, "cell_ab")
    assert sorted(body) == ["xm", "xr"]
    assert body["xr"] == {"nets": ["a", "b", "vss"], "model": "rppd", "params": {"w": "2u", "l": "3.2u", "b": "0"}}
    assert body["xm"]["nets"] == ["b", "a", "vss", "vss"]
    assert body["xm"]["params"]["ng"] == "2"
    assert draw.subcircuit(DECK, "cell_a")["xm"]["model"] == "sg13_lv_pmos"


@pytest.mark.parametrize("text, name", [(DECK, "cell_b"), (DECK.replace(".ends cell_a", ""), "cell_a"),
                                        (DECK.replace("ng=2 ;", "ng= ;"), "cell_ab"),
                                        (DECK.replace("xr a b vss rppd", "xr rppd"), "cell_ab")])
def test_subcircuit_refuses_missing_or_garbled_cells(text, name):
    with pytest.raises((KeyError, ValueError)):
        draw.subcircuit(text, name)


def test_device_gives_sizes_in_um(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(DECK)
    assert draw.device(path, "cell_ab", "xr") == {"model": "rppd", "nets": ["a", "b", "vss"], "w": 2.0, "l": 3.2,
                                                  "b": 0}
    assert draw.device(path, "cell_ab", "xm")["ng"] == 2
    with pytest.raises(KeyError):
        draw.device(path, "cell_ab", "xq")
    path.write_text(DECK.replace(" w=2u", ""))
    with pytest.raises(KeyError):
        draw.device(path, "cell_ab", "xr")


@pytest.mark.parametrize("script, cell", [("steer", "fagel_switch"), ("load", "fagel_load"),
                                          ("bias_switch", "fagel_bias_switch")])
def test_every_schematic_device_is_drawn(script, cell):
    module = load_script(script)
    body = draw.subcircuit(Path(module.SCHEMATIC).read_text(), cell)
    assert sorted(module.sizes()) == sorted(body)


def test_steer_draws_each_switch_of_the_schematic():
    steer = load_script("steer")
    body = draw.subcircuit((ROOT / "spice" / "fagel_steer.sp").read_text(), "fagel_steer")
    assert [instance["model"] for instance in body.values()] == ["fagel_switch"] * len(steer.SWITCHES)
    assert sorted("xswitch" + suffix for suffix, _ in steer.SWITCHES) == sorted(body)


# strip centres and widths of the kit's mos PCell, read off the cells that KLayout drew
@pytest.mark.parametrize("l, ng, strips, width", [(0.13, 1, [0.15, 0.66], 0.81), (0.13, 2, [0.15, 0.66, 1.17], 1.32),
                                                  (0.2, 2, [0.15, 0.73, 1.31], 1.46)])
def test_mos_strips_follow_the_pcell(l, ng, strips, width):
    assert draw.mos_strips(l, ng) == pytest.approx(strips)
    assert draw.mos_width(l, ng) == pytest.approx(width)
    assert draw.mos_width(0.13, 20) == pytest.approx(10.5)


def test_cut_array_counts_and_encloses():
    cuts = draw.cut_array(0.19, 0.22, 1.0, 0.0, 1.21, 5.0, 0.01, 0.05)
    assert len({x for x, _ in cuts}) == 1 and len({y for _, y in cuts}) == 12
    turned = draw.cut_array(0.19, 0.22, 0.0, 1.0, 5.0, 1.21, 0.05, 0.01)
    assert len({x for x, _ in turned}) == 12 and len({y for _, y in turned}) == 1
    for x, y in cuts:
        assert 1.01 - 1e-9 <= x and x + 0.19 <= 1.2 + 1e-9
        assert 0.05 - 1e-9 <= y and y + 0.19 <= 4.95 + 1e-9
        assert round(x / draw.GRID, 6).is_integer() and round(y / draw.GRID, 6).is_integer()
    with pytest.raises(ValueError):
        draw.cut_array(0.19, 0.22, 0.0, 0.0, 0.2, 5.0, 0.01, 0.05)


class Recorder:
    def __init__(self):
        self.boxes = []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def rect(self, metal, *corners):
        self.box(draw.LAYER[metal], *corners)


def test_mirrored_row_faces_its_twin():
    recorder = Recorder()
    below, above = draw.Row(recorder, 0.0, 1), draw.Row(recorder, 13.0, -1)
    below.rect("M2", 0.0, 5.3, 1.0, 6.5)
    above.rect("M2", 0.0, 5.3, 1.0, 6.5)
    assert recorder.boxes == [((10, 0), 0.0, 5.3, 1.0, 6.5), ((10, 0), 0.0, 6.5, 1.0, 7.7)]
    assert above.y(0.0) == 13.0 and above.y(5.0) == 8.0


def test_steer_columns_keep_their_gaps():
    steer = load_script("steer")
    found = steer.sizes()
    x = steer.columns(found)
    names = [instance for instance, _, _ in steer.ORDER]
    for (name, _, gap), following in zip(steer.ORDER, names[1:]):
        size = found[name]
        assert x[following] - x[name] == pytest.approx(draw.mos_width(size["l"], size["ng"]) + gap)
