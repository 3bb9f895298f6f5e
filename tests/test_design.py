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


def test_replica_base_resistor_scaled_by_the_mirror_ratio():
    text = (ROOT / "spice" / "fagel_bias.sp").read_text()
    unit = re.search(r"(?m)^xrb ref b vss (rhigh w=\S+ l=\S+)", text)[1]
    segments = re.findall(r"(?m)^xrref\d+ \S+ \S+ vss (rhigh w=\S+ l=\S+)", text)

    assert segments == [unit] * (len(units("fagel_input")) // REPLICA_UNITS)


def test_design_density_on_the_floor(sweep):
    best_density, _ = optimum_density(sweep["density_ma_um2"], sweep["nfmin_db"])
    row = sweep_row(sweep, DESIGN_UA)

    assert best_density < row["density_ma_um2"]
    check_design_density(sweep["density_ma_um2"], sweep["nfmin_db"], row["density_ma_um2"], 0.05)
