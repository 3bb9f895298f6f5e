import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import crossings  # noqa: E402

BOUNDS = [("noise.nf_db", None, 2.8), ("sparam.s21_db", 12, None), ("sparam.s11_db", None, -10)]


def test_upper_bound_in_both_orders():
    assert crossings.judge("noise", {"nf_db": 2.7}, BOUNDS) == ["nf_db 2.7 <= 2.8 met"]
    assert crossings.judge("noise", {"nf_db": 2.9}, BOUNDS) == ["nf_db 2.9 <= 2.8 MISSED"]


def test_lower_bound_in_both_orders():
    assert crossings.judge("sparam", {"s21_db": 12.5, "s11_db": -10.5}, BOUNDS) == [
        "s21_db 12.5 >= 12 met", "s11_db -10.5 <= -10 met"]
    assert crossings.judge("sparam", {"s21_db": 11.5, "s11_db": -9.5}, BOUNDS) == [
        "s21_db 11.5 >= 12 MISSED", "s11_db -9.5 <= -10 MISSED"]


def test_other_benches_left_alone():
    assert crossings.judge("powerup", {"nf_db": 9.0}, BOUNDS) == []


def test_missing_figure_is_reported():
    assert crossings.judge("sparam", {"s21_db": 15.0}, BOUNDS) == ["s21_db 15 >= 12 met", "s11_db missing"]


def test_limits_come_from_the_project_and_the_lock():
    bounds = crossings.limits(crossings.write_config())

    assert ("noise.nf_db", None, 2.8) in bounds
    assert ("powerup.vce_max_v", None, 1.5) in bounds
    assert ("replica_loop.phase_margin_deg", 45, None) in bounds
    assert not any(figure == "powerup.idd_ma" for figure, _, _ in bounds)
