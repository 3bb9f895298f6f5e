import re
from pathlib import Path

import pytest

from model.noise import check_design_density, optimum_density, read_sweep

ROOT = Path(__file__).resolve().parents[1]
DESIGN_UA = 64.0
REPLICA_UNITS = 21


def units(cell):
    lines = (ROOT / "spice" / f"{cell}.sp").read_text().splitlines()
    return [line for line in lines if re.search(r"\bnpn13G2\b", line) and not line.startswith("*")]


def sweep_row(sweep, current_ua):
    index = int(abs(sweep["ic_ua"] - current_ua).argmin())
    assert sweep["ic_ua"][index] == pytest.approx(current_ua, rel=1e-3)
    return {name: column[index] for name, column in sweep.items()}


@pytest.fixture(scope="module")
def sweep():
    return read_sweep(ROOT / "runs" / "unit_sweep.csv")


def test_every_unit_is_its_own_line_without_self_heating():
    for cell in ("fagel_input", "fagel_cascode", "fagel_bias"):
        for line in units(cell):
            assert re.search(r"\bselft=0\b", line), line
            assert "Nx=1" in line, line
            assert not re.search(r"\bm\s*=", line), line


def test_array_sized_for_fifty_ohm(sweep):
    count = len(units("fagel_input"))
    row = sweep_row(sweep, DESIGN_UA)

    assert count == round(row["rs_opt_ohm"] / 50.0) or count == int(row["rs_opt_ohm"] / 50.0)
    assert row["rs_opt_ohm"] / count == pytest.approx(50.0, rel=0.01)


def group(name):
    return [line for line in units("fagel_cascode") if line.startswith(f"xq{name}")]


def test_cascode_and_replica_follow_the_array():
    count = len(units("fagel_input"))

    assert len(group("a")) + len(group("b")) == count
    assert len(group("s")) == len(group("b"))
    assert len(units("fagel_cascode")) == count + len(group("s"))
    assert len(units("fagel_bias")) == REPLICA_UNITS
    assert count % REPLICA_UNITS == 0


def test_cascode_groups_on_their_own_nets():
    for name, base, collector in (("a", "basea", "c"), ("b", "baseb", "c"), ("s", "bases", "cs")):
        for line in group(name):
            assert line.split()[1:4] == [collector, base, "e"], line


def replica_groups():
    lines = [line.split() for line in units("fagel_bias")]
    return {base: sum(1 for fields in lines if fields[2] == base) for base in ("rbase1", "rbase2")}


def resistor_path(text, start, end):
    """The rhigh segments from start to end of a chain, each as its size."""
    segments = {fields[1]: (fields[2], " ".join(fields[4:7])) for fields in
                (line.split() for line in text.splitlines() if re.match(r"xr(one|two)\d+ ", line))}
    path, node = [], start
    while node != end:
        node, size = segments.pop(node)
        path.append(size)
    return path


def test_replica_chains_scaled_by_their_groups():
    # each group's chain is 210 / n segments' worth of r_b, so every base drop equals the array's
    text = (ROOT / "spice" / "fagel_bias.sp").read_text()
    groups = replica_groups()
    one = resistor_path(text, "top1", "rbase1")
    two = resistor_path(text, "top2", "rbase2")

    assert groups == {"rbase1": 12, "rbase2": 9}
    assert len(set(one + two)) == 1
    assert len(one) * groups["rbase1"] == len(two) * groups["rbase2"]
    assert sum(groups.values()) == REPLICA_UNITS


def test_design_density_on_the_floor(sweep):
    best_density, _ = optimum_density(sweep["density_ma_um2"], sweep["nfmin_db"])
    row = sweep_row(sweep, DESIGN_UA)

    assert best_density < row["density_ma_um2"]
    check_design_density(sweep["density_ma_um2"], sweep["nfmin_db"], row["density_ma_um2"], 0.05)
