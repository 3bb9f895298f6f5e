import sys
from pathlib import Path

import pytest

from model.budget import device_totals, read_raw, shares

CASES = Path(__file__).resolve().parent / "cases"


def test_raw_file_read_by_name_with_spaces():
    vectors = read_raw(CASES / "budget.raw")

    assert vectors["frequency"] == 1.8e9
    assert vectors["onoise_n.xboard.xdut.xcore.xbias.xfeed.xrb.nr1_body thermal noise"] == 4e-9


def test_device_totals_leave_out_their_sources():
    totals = device_totals(read_raw(CASES / "budget.raw"))

    assert sorted(totals) == ["n.xboard.xdut.xcore.xbias.xfeed.xrb.nr1", "q.xboard.xdut.xcore.xinput.xq1.qnpn13g2",
                              "r.xboard.xfixture.xlb.rseries"]


def test_shares_are_power_fractions():
    found = shares(device_totals(read_raw(CASES / "budget.raw")))

    # 3, 4 and 1 nV/rtHz give 9, 16 and 1 parts of 26
    assert found["r_b"] == pytest.approx(16 / 26)
    assert found["input array"] == pytest.approx(9 / 26)
    assert found["LB"] == pytest.approx(1 / 26)
    assert list(found) == ["r_b", "input array", "LB"]


def test_largest_first_in_either_order():
    first = shares({"q.xboard.xdut.xcore.xinput.xq1.qnpn13g2": 2.0, "r.xboard.xfixture.xlb.rseries": 1.0})
    second = shares({"r.xboard.xfixture.xlb.rseries": 2.0, "q.xboard.xdut.xcore.xinput.xq1.qnpn13g2": 1.0})

    assert list(first) == ["input array", "LB"]
    assert list(second) == ["LB", "input array"]
    assert first["input array"] == pytest.approx(0.8)


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="no contributor"):
        shares({"r.xboard.xmystery.r1": 1.0})


def test_garbled_file_fails(tmp_path):
    text = (CASES / "budget.raw").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(text[:-2]) + "\n")
    (tmp_path / "bad.raw").write_text("\n".join(text[:-1] + ["\tnot-a-number"]) + "\n")

    with pytest.raises(ValueError):
        read_raw(tmp_path / "short.raw")
    with pytest.raises(ValueError):
        read_raw(tmp_path / "bad.raw")
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "missing.raw")


# rows of make budget

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import budget  # noqa: E402

MODELLED = (0.97, 0.97, {"input array": 0.4, "LB": 0.35, "switch cell": 0.25})


@pytest.mark.parametrize("found, first", [({"input array": 0.6, "LB": 0.3, "r_b": 0.1}, "input array"),
                                          ({"input array": 0.3, "LB": 0.6, "r_b": 0.1}, "LB")])
def test_budget_rows_largest_transistor_share_first(found, first):
    table = budget.rows("typical", "low", 5.94, found, MODELLED)

    assert [row[5] for row in table][:2] == [first, "LB" if first == "input array" else "input array"]
    assert all(row[:2] == ("typical", "low") for row in table)
    assert table[0][2:5] == ("5.940", "0.970", "0.970")


def test_budget_rows_leave_a_side_without_the_contributor_empty():
    table = {row[5]: row for row in budget.rows("slow_hot", "high", 1.33, {"input array": 0.9, "r_b": 0.1},
                                                MODELLED)}

    assert table["r_b"][6:] == ("10.0", "")
    assert table["switch cell"][6:] == ("", "25.0")
    assert table["input array"][6:] == ("90.0", "40.0")
    assert len(table) == 4
