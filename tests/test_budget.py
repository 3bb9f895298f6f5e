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
