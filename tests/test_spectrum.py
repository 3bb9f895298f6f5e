import math
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from model import spectrum  # noqa: E402
from model.spectrum import DriftError, RecordError, measure_mode_change, measure_tone, measure_twotone  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

STEP = 5e-12
WINDOW = 25e-9
START = 300e-9
F1 = 1.80e9
F2 = 1.84e9
IM3_LOWER = 2 * F1 - F2
IM3_UPPER = 2 * F2 - F1


def grid(window=WINDOW, step=STEP):
    return START + step * np.arange(int(round(window / step)) + 1)


def amplitude_for(dbm):
    return math.sqrt(dbm_to_watts(dbm) * 8 * 50)


def dbm_to_watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def available_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / 400 / 1e-3)


def delivered_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / 100 / 1e-3)


def tones(time, components):
    total = np.zeros_like(time)
    for frequency, amplitude, phase in components:
        total += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return total


def ramp(time, drift):
    return 1 + drift * ((time - time[0]) / (time[-1] - time[0]) - 0.5)


def write_record(path, time, source, output, header="time v(src) v(out)", digits=8):
    rows = np.column_stack([time, source, output])
    np.savetxt(path, rows, fmt=f"% .{digits}e", header=header, comments="")
    return path


def write_cubic(directory, name, dbm, a1, a3, time=None):
    time = grid() if time is None else time
    amplitude = amplitude_for(dbm)
    source = tones(time, [(F1, amplitude, 0.3), (F2, amplitude, -1.1)])
    output = a1 * source - a3 * source**3
    return write_record(directory / name, time, source, output)


def write_two_tone(directory, name, dbm, gains=(5.0, 4.0), im3=(1e-4, 1e-4), drift=(0.0, 0.0), time=None):
    time = grid() if time is None else time
    amplitude = amplitude_for(dbm)
    source = tones(time, [(F1, amplitude, 0.3), (F2, amplitude, -1.1)])
    output = (
        gains[0] * amplitude * ramp(time, drift[0]) * np.cos(2 * np.pi * F1 * time + 0.7)
        + gains[1] * amplitude * ramp(time, drift[1]) * np.cos(2 * np.pi * F2 * time - 0.2)
        + tones(time, [(IM3_LOWER, im3[0], 1.9), (IM3_UPPER, im3[1], -2.5)])
        + tones(time, [(F2 - F1, 1e-3, 0.0), (2 * F1, 2e-3, 0.4)])
        + 0.01
    )
    return write_record(directory / name, time, source, output)


def write_tone(directory, dbm=-30.0, gain=6.0, drift=0.0, time=None):
    time = grid() if time is None else time
    amplitude = amplitude_for(dbm)
    source = tones(time, [(F1, amplitude, 0.5)])
    output = gain * amplitude * ramp(time, drift) * np.cos(2 * np.pi * F1 * time - 1.3)
    output += tones(time, [(2 * F1, 0.01 * gain * amplitude, 0.2), (3 * F1, 0.003 * gain * amplitude, 1.0)])
    return write_record(directory / "tone.dat", time, source, output)


def side_iip3(dbm, gain, im3):
    amplitude = amplitude_for(dbm)
    return dbm + (delivered_dbm(gain * amplitude) - delivered_dbm(im3)) / 2


def intercept_dbm(a1, a3):
    return available_dbm(math.sqrt(4 * a1 / (3 * a3)))


def cubic_for(iip3_dbm, a1):
    return 4 * a1 / (3 * amplitude_for(iip3_dbm) ** 2)


# known answers

def test_cubic_amplifier_known_iip3(tmp_path):
    a1 = 5.0
    a3 = cubic_for(-5.0, a1)
    assert intercept_dbm(a1, a3) == pytest.approx(-5.0)
    write_cubic(tmp_path, "twotone_lo.dat", -45.0, a1, a3)
    write_cubic(tmp_path, "twotone_hi.dat", -35.0, a1, a3)

    figures = measure_twotone(tmp_path)

    assert figures["pin_lo_dbm"] == pytest.approx(-45.0, abs=1e-4)
    assert figures["pin_hi_dbm"] == pytest.approx(-35.0, abs=1e-4)
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=0.1)
    assert figures["iip3_lo_dbm"] == pytest.approx(-5.0, abs=0.1)
    assert figures["iip3_hi_dbm"] == pytest.approx(-5.0, abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert figures["im3_slope_lower"] == pytest.approx(3.0, abs=0.05)
    assert figures["im3_slope_upper"] == pytest.approx(3.0, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * a1), abs=0.01)
    assert figures["drift_db"] < 1e-4


def test_cubic_amplifier_exact_at_level(tmp_path):
    # two tones compress each fundamental by 9/4 a3 A^3, while each IM3 is exactly 3/4 a3 A^3
    a1 = 3.0
    a3 = cubic_for(-8.0, a1)
    write_cubic(tmp_path, "twotone_lo.dat", -38.0, a1, a3)
    write_cubic(tmp_path, "twotone_hi.dat", -30.0, a1, a3)

    figures = measure_twotone(tmp_path)

    expected = {}
    for name, dbm in (("lo", -38.0), ("hi", -30.0)):
        amplitude = amplitude_for(dbm)
        fundamental = a1 * amplitude - 9 / 4 * a3 * amplitude**3
        im3 = 3 / 4 * a3 * amplitude**3
        expected[name] = dbm + (delivered_dbm(fundamental) - delivered_dbm(im3)) / 2
    low_amplitude = amplitude_for(-38.0)
    low_gain = 20 * math.log10(2 * (a1 - 9 / 4 * a3 * low_amplitude**2))

    assert figures["iip3_lo_dbm"] == pytest.approx(expected["lo"], abs=2e-3)
    assert figures["iip3_hi_dbm"] == pytest.approx(expected["hi"], abs=2e-3)
    assert figures["iip3_dbm"] == pytest.approx(min(expected.values()), abs=2e-3)
    assert figures["gain_db"] == pytest.approx(low_gain, abs=1e-3)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=1e-3)


def test_tone_gain(tmp_path):
    write_tone(tmp_path, dbm=-30.0, gain=6.0)

    figures = measure_tone(tmp_path)

    assert figures["gain_db"] == pytest.approx(20 * math.log10(12.0), abs=0.01)
    assert figures["drift_db"] < 1e-4


def test_record_without_closing_sample(tmp_path):
    time = grid(window=WINDOW - STEP)
    write_tone(tmp_path, gain=6.0, time=time)

    assert measure_tone(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(12.0), abs=0.01)


def test_longer_coherent_window(tmp_path):
    time = grid(window=2 * WINDOW)
    write_two_tone(tmp_path, "twotone_lo.dat", -40.0, time=time)
    write_two_tone(tmp_path, "twotone_hi.dat", -32.0, im3=(1e-4 * 10 ** 1.2, 1e-4 * 10 ** 1.2), time=time)

    figures = measure_twotone(tmp_path)

    assert figures["iip3_lo_dbm"] == pytest.approx(side_iip3(-40.0, 4.0, 1e-4), abs=2e-3)


# worst of unequal values, both orders

@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_worse_side_is_reported(tmp_path, worse):
    gains = (5.0, 3.5)
    im3 = (4e-4, 1e-4) if worse == "lower" else (1e-5, 4e-4)
    write_two_tone(tmp_path, "twotone_lo.dat", -40.0, gains=gains, im3=im3)
    write_two_tone(tmp_path, "twotone_hi.dat", -32.0, gains=gains, im3=tuple(value * 10 ** 1.2 for value in im3))

    figures = measure_twotone(tmp_path)

    lower = side_iip3(-40.0, gains[0], im3[0])
    upper = side_iip3(-40.0, gains[1], im3[1])
    assert abs(lower - upper) > 1.0
    expected = lower if worse == "lower" else upper
    assert expected == min(lower, upper)
    assert figures["iip3_lo_dbm"] == pytest.approx(expected, abs=2e-3)
    assert figures["iip3_hi_dbm"] == pytest.approx(expected, abs=2e-3)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("worse", ["lo", "hi"])
def test_worse_level_is_reported(tmp_path, worse):
    low_im3 = 1e-4
    high_im3 = low_im3 * 10 ** 1.2 * (10 ** 0.1 if worse == "hi" else 10 ** -0.1)
    write_two_tone(tmp_path, "twotone_lo.dat", -40.0, gains=(5.0, 5.0), im3=(low_im3, low_im3))
    write_two_tone(tmp_path, "twotone_hi.dat", -32.0, gains=(5.0, 5.0), im3=(high_im3, high_im3))

    figures = measure_twotone(tmp_path)

    low = side_iip3(-40.0, 5.0, low_im3)
    high = side_iip3(-32.0, 5.0, high_im3)
    assert figures["iip3_lo_dbm"] == pytest.approx(low, abs=2e-3)
    assert figures["iip3_hi_dbm"] == pytest.approx(high, abs=2e-3)
    assert figures["iip3_dbm"] == pytest.approx(min(low, high), abs=2e-3)
    assert (figures["iip3_dbm"] == figures["iip3_hi_dbm"]) == (worse == "hi")


@pytest.mark.parametrize("lower_slope, upper_slope", [(3.2, 2.9), (2.9, 3.2), (2.7, 3.1), (3.1, 2.7)])
def test_slope_farthest_from_three(tmp_path, lower_slope, upper_slope):
    im3 = (1e-4, 2e-4)
    high_im3 = (im3[0] * 10 ** (0.8 * lower_slope / 2), im3[1] * 10 ** (0.8 * upper_slope / 2))
    write_two_tone(tmp_path, "twotone_lo.dat", -40.0, im3=im3)
    write_two_tone(tmp_path, "twotone_hi.dat", -32.0, im3=high_im3)

    figures = measure_twotone(tmp_path)

    assert figures["im3_slope_lower"] == pytest.approx(lower_slope, abs=1e-3)
    assert figures["im3_slope_upper"] == pytest.approx(upper_slope, abs=1e-3)
    expected = lower_slope if abs(lower_slope - 3) > abs(upper_slope - 3) else upper_slope
    assert figures["im3_slope"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("gains", [(5.0, 4.0), (4.0, 5.0)])
def test_gain_is_the_lesser_tone(tmp_path, gains):
    write_two_tone(tmp_path, "twotone_lo.dat", -40.0, gains=gains)
    write_two_tone(tmp_path, "twotone_hi.dat", -32.0, gains=(6.0, 6.0), im3=(2e-3, 2e-3))

    figures = measure_twotone(tmp_path)

    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * 4.0), abs=1e-3)


def test_window_cut_from_a_longer_record(tmp_path):
    # a power-up record: a settling tone first, then the window; only the window may count
    early = START + STEP * np.arange(int(round(50e-9 / STEP)))
    late = grid()
    late = late + early[-1] + STEP - late[0]
    time = np.concatenate([early, late])
    amplitude = amplitude_for(-30.0)
    source = tones(time, [(F1, amplitude, 0.5)])
    gain = np.where(time < late[0], 3.0, 6.0)
    output = gain * amplitude * np.cos(2 * np.pi * F1 * time - 1.3)
    write_record(tmp_path / "tone.dat", time, source, output)

    figures = measure_tone(tmp_path, start=late[0])

    assert figures["gain_db"] == pytest.approx(20 * math.log10(12.0), abs=0.01)
    with pytest.raises(DriftError):
        measure_tone(tmp_path, start=late[0] - 10e-9)


def test_window_past_the_record_refused(tmp_path):
    write_tone(tmp_path)

    with pytest.raises(RecordError, match="before the window closes"):
        measure_tone(tmp_path, start=START + 5e-9)


# drift across the window

@pytest.mark.parametrize("drift", [-0.01, 0.01])
def test_tone_drift_refused(tmp_path, drift):
    write_tone(tmp_path, drift=drift)

    with pytest.raises(DriftError) as caught:
        measure_tone(tmp_path)

    expected = abs(20 * math.log10((1 + drift / 4) / (1 - drift / 4)))
    assert caught.value.drift_db == pytest.approx(expected, rel=0.05)


def test_tone_small_drift_passes(tmp_path):
    write_tone(tmp_path, drift=-0.0005)

    figures = measure_tone(tmp_path)

    assert 0.001 < figures["drift_db"] < 0.01


@pytest.mark.parametrize("level", ["lo", "hi"])
@pytest.mark.parametrize("tone", [0, 1])
def test_two_tone_drift_refused(tmp_path, level, tone):
    drift = [0.0, 0.0]
    drift[tone] = -0.01
    write_two_tone(tmp_path, "twotone_lo.dat", -40.0, drift=drift if level == "lo" else (0.0, 0.0))
    write_two_tone(tmp_path, "twotone_hi.dat", -32.0, im3=(2e-3, 2e-3), drift=drift if level == "hi" else (0.0, 0.0))

    with pytest.raises(DriftError) as caught:
        measure_twotone(tmp_path)

    assert caught.value.drift_db == pytest.approx(20 * math.log10(1.0025 / 0.9975), rel=0.05)


def test_two_tone_small_drift_passes(tmp_path):
    write_two_tone(tmp_path, "twotone_lo.dat", -40.0, drift=(-0.0005, 0.0))
    write_two_tone(tmp_path, "twotone_hi.dat", -32.0, im3=(2e-3, 2e-3), drift=(0.0, 0.0005))

    figures = measure_twotone(tmp_path)

    assert 0.001 < figures["drift_db"] < 0.01


# refused records

def test_incoherent_window_refused(tmp_path):
    time = grid(window=24.9e-9)
    write_cubic(tmp_path, "twotone_lo.dat", -45.0, 5.0, 50.0, time=time)
    write_cubic(tmp_path, "twotone_hi.dat", -35.0, 5.0, 50.0, time=time)

    with pytest.raises(RecordError, match="whole number of cycles"):
        measure_twotone(tmp_path)


def test_incoherent_tone_refused(tmp_path):
    write_tone(tmp_path, time=grid(window=24.9e-9))

    with pytest.raises(RecordError, match="whole number of cycles"):
        measure_tone(tmp_path)


def test_short_tone_window_refused(tmp_path):
    write_tone(tmp_path, time=grid(window=20e-9))

    with pytest.raises(RecordError, match="short record"):
        measure_tone(tmp_path)


def raw_grid(start, stop, step, seed):
    # the simulator's own time points: steps of 0.3 to 1 of step, both ends included
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * (stop - start) / step))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def test_raw_record_known_iip3(tmp_path):
    a1 = 3.0
    a3 = cubic_for(-8.0, a1)
    write_cubic(tmp_path, "twotone_lo.dat", -38.0, a1, a3, time=raw_grid(START - 0.1e-9, START + WINDOW, 10e-12, 1))
    write_cubic(tmp_path, "twotone_hi.dat", -30.0, a1, a3, time=raw_grid(START - 0.1e-9, START + WINDOW, 10e-12, 2))
    uniform = tmp_path / "uniform"
    uniform.mkdir()
    write_cubic(uniform, "twotone_lo.dat", -38.0, a1, a3)
    write_cubic(uniform, "twotone_hi.dat", -30.0, a1, a3)

    raw, reference = measure_twotone(tmp_path), measure_twotone(uniform)

    for name in ("iip3_lo_dbm", "iip3_hi_dbm", "gain_db"):
        assert raw[name] == pytest.approx(reference[name], abs=0.01)


def test_raw_tone_window_from_start(tmp_path):
    time = raw_grid(0.0, START + WINDOW + 1e-9, 20e-12, 3)
    write_tone(tmp_path, gain=6.0, time=time)

    figures = measure_tone(tmp_path, start=START)

    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * 6.0), abs=0.01)


def test_raw_record_short_of_the_window_refused(tmp_path):
    write_tone(tmp_path, time=raw_grid(START + 1e-9, START + WINDOW, 10e-12, 4))

    with pytest.raises(RecordError, match="does not hold the window"):
        measure_tone(tmp_path, start=START)


def test_raw_record_time_backwards_refused(tmp_path):
    time = raw_grid(START, START + WINDOW, 10e-12, 5)
    time[100], time[101] = time[101], time[100]
    write_tone(tmp_path, time=time)

    with pytest.raises(RecordError, match="time does not increase"):
        measure_tone(tmp_path)


def test_missing_file_refused(tmp_path):
    write_cubic(tmp_path, "twotone_lo.dat", -45.0, 5.0, 50.0)

    with pytest.raises(RecordError, match="no such record"):
        measure_twotone(tmp_path)


@pytest.mark.parametrize("field", ["abc", "1.0e-3x", "--"])
def test_garbled_field_refused(tmp_path, field):
    path = write_tone(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[2000].split()
    fields[2] = field
    lines[2000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(RecordError, match=":2001: not a number"):
        measure_tone(tmp_path)


def test_truncated_row_refused(tmp_path):
    path = write_tone(tmp_path)
    text = path.read_text().rstrip("\n")
    path.write_text(text[: text.rfind(" ")] + "\n")

    with pytest.raises(RecordError, match="2 fields where the header has 3"):
        measure_tone(tmp_path)


@pytest.mark.parametrize("field", ["nan", "inf"])
def test_not_finite_refused(tmp_path, field):
    path = write_tone(tmp_path)
    lines = path.read_text().splitlines()
    lines[10] = lines[10].rsplit(maxsplit=1)[0] + " " + field
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(RecordError, match="nan or inf"):
        measure_tone(tmp_path)


@pytest.mark.parametrize("header", ["time v(src)", "time v(in) v(out)", "v(src) v(out)", "time time v(out)"])
def test_missing_column_refused(tmp_path, header):
    time = grid()
    columns = len(header.split())
    rows = np.column_stack([time, np.sin(2 * np.pi * F1 * time), np.cos(2 * np.pi * F1 * time)][:columns])
    np.savetxt(tmp_path / "tone.dat", rows, fmt="% .8e", header=header, comments="")

    with pytest.raises(RecordError, match="header"):
        measure_tone(tmp_path)


@pytest.mark.parametrize("text", ["", "time v(src) v(out)\n", "time v(src) v(out)\n 0 0 0\n 5e-12 0 0\n"])
def test_short_record_refused(tmp_path, text):
    (tmp_path / "tone.dat").write_text(text)

    with pytest.raises(RecordError):
        measure_tone(tmp_path)


def test_linear_amplifier_refused(tmp_path):
    write_cubic(tmp_path, "twotone_lo.dat", -45.0, 5.0, 0.0)
    write_cubic(tmp_path, "twotone_hi.dat", -35.0, 5.0, 0.0)

    with pytest.raises(RecordError, match="IM3 not resolved"):
        measure_twotone(tmp_path)


@pytest.mark.parametrize("iip3, resolved", [(20.0, False), (-10.0, True)])
def test_im3_against_record_floor(tmp_path, iip3, resolved):
    a1 = 5.0
    a3 = cubic_for(iip3, a1)
    noise = np.random.default_rng(7)
    for name, dbm in (("twotone_lo.dat", -45.0), ("twotone_hi.dat", -35.0)):
        time = grid()
        amplitude = amplitude_for(dbm)
        source = tones(time, [(F1, amplitude, 0.3), (F2, amplitude, -1.1)])
        output = a1 * source - a3 * source**3 + 1e-6 * noise.standard_normal(len(time))
        write_record(tmp_path / name, time, source, output)

    if resolved:
        assert measure_twotone(tmp_path)["iip3_dbm"] == pytest.approx(iip3, abs=0.1)
    else:
        with pytest.raises(RecordError, match="IM3 not resolved"):
            measure_twotone(tmp_path)


def test_im3_below_fundamental_floor_refused(tmp_path):
    # full precision keeps the record floor far below the IM3, so only the ratio to the fundamental refuses it
    for name, dbm in (("twotone_lo.dat", -45.0), ("twotone_hi.dat", -35.0)):
        time = grid()
        amplitude = amplitude_for(dbm)
        source = tones(time, [(F1, amplitude, 0.3), (F2, amplitude, -1.1)])
        output = 5 * source + tones(time, [(IM3_LOWER, 2e-10 * 5 * amplitude, 0.0), (IM3_UPPER, 1e-3, 0.0)])
        write_record(tmp_path / name, time, source, output, digits=17)

    with pytest.raises(RecordError, match="lower IM3 not resolved"):
        measure_twotone(tmp_path)


def test_unequal_source_tones_refused(tmp_path):
    time = grid()
    for name, dbm in (("twotone_lo.dat", -45.0), ("twotone_hi.dat", -35.0)):
        amplitude = amplitude_for(dbm)
        source = tones(time, [(F1, amplitude, 0.3), (F2, 0.9 * amplitude, -1.1)])
        write_record(tmp_path / name, time, source, 5 * source - 50 * source**3)

    with pytest.raises(RecordError, match="source tones differ"):
        measure_twotone(tmp_path)


def test_wrong_tone_frequency_refused(tmp_path):
    time = grid()
    for name, dbm in (("twotone_lo.dat", -45.0), ("twotone_hi.dat", -35.0)):
        amplitude = amplitude_for(dbm)
        source = tones(time, [(F1, amplitude, 0.3), (1.88e9, amplitude, -1.1)])
        write_record(tmp_path / name, time, source, 5 * source - 50 * source**3)

    with pytest.raises(RecordError, match="v\\(src\\)"):
        measure_twotone(tmp_path)


def test_extra_source_tone_refused(tmp_path):
    time = grid()
    for name, dbm in (("twotone_lo.dat", -45.0), ("twotone_hi.dat", -35.0)):
        amplitude = amplitude_for(dbm)
        source = tones(time, [(F1, amplitude, 0.3), (F2, amplitude, -1.1), (1.85e9, 0.05 * amplitude, 0.0)])
        write_record(tmp_path / name, time, source, 5 * source - 50 * source**3)

    with pytest.raises(RecordError, match="not made of the expected tones"):
        measure_twotone(tmp_path)


def test_single_tone_into_two_tone_refused(tmp_path):
    time = grid()
    for name, dbm in (("twotone_lo.dat", -45.0), ("twotone_hi.dat", -35.0)):
        source = tones(time, [(F1, amplitude_for(dbm), 0.3)])
        write_record(tmp_path / name, time, source, 5 * source - 50 * source**3)

    with pytest.raises(RecordError, match="lacks a fundamental"):
        measure_twotone(tmp_path)


@pytest.mark.parametrize("levels", [(-35.0, -35.0), (-35.0, -45.0)])
def test_levels_not_apart_refused(tmp_path, levels):
    write_cubic(tmp_path, "twotone_lo.dat", levels[0], 5.0, 50.0)
    write_cubic(tmp_path, "twotone_hi.dat", levels[1], 5.0, 50.0)

    with pytest.raises(RecordError, match="high level"):
        measure_twotone(tmp_path)


# mode change: a tone whose gain steps after one request edge at the gain_low pin

MODE_STEP = 10e-12
MODE_STOP = 250e-9
REQUEST = 52.3e-9
REQUEST_RAMP = 2e-9
LATENCY = 60e-9
PIN_VOLTS = 1.5


def mode_change_record(directory, step_db=12.0, tau=4e-9, rising=True, start=0.0, stop=MODE_STOP,
                       request=REQUEST, edges=None, header="time v(src) v(out) request", time=None, dip=None):
    if time is None:
        time = start + MODE_STEP * np.arange(int(round((stop - start) / MODE_STEP)) + 1)
    amplitude = amplitude_for(-35.0)
    source = tones(time, [(F1, amplitude, 0.5)])

    # gain from 6 before the change to its final value, reached exponentially from LATENCY after the request
    before = 6.0
    final = before * 10 ** (-step_db / 20)
    elapsed = np.maximum(time - request - LATENCY, 0.0)
    gain = np.where(time < request + LATENCY, before, final + (before - final) * np.exp(-elapsed / tau))
    if dip is not None:
        # depth in dB for a length in s, from LATENCY after the request
        depth, length = dip
        inside = (time >= request + LATENCY) & (time < request + LATENCY + length)
        gain = np.where(inside, gain * 10 ** (-depth / 20), gain)
    output = gain * amplitude * np.cos(2 * np.pi * F1 * time - 1.3)
    output += tones(time, [(2 * F1, 0.01 * before * amplitude, 0.2), (3 * F1, 0.003 * before * amplitude, 1.0)])

    # the pad: linear edges, up and down in turn, with some ringing after each
    pin = np.zeros_like(time)
    for number, edge in enumerate((request,) if edges is None else edges):
        share = np.clip((time - edge) / REQUEST_RAMP + 0.5, 0.0, 1.0)
        after = np.maximum(time - edge - REQUEST_RAMP / 2, 0.0)
        ringing = 0.1 * np.sin(2 * np.pi * 16e9 * after) * np.exp(-after / 0.5e-9)
        pin += (-1) ** number * (share + ringing)
    if not rising:
        pin = 1.0 - pin
    pin *= PIN_VOLTS

    rows = np.column_stack([time, source, output, pin])
    path = directory / "modechange.dat"
    np.savetxt(path, rows, fmt="% .10e", header=header, comments="")
    return path


def expected_settle_ns(step_db, tau):
    # each 9-cycle window reads the mean gain over its samples, taken at its centre
    count = 9 / F1 / MODE_STEP
    spread = math.sinh(count * MODE_STEP / (2 * tau)) / (count * math.sinh(MODE_STEP / (2 * tau)))
    ratio = 10 ** (step_db / 20)
    bound = 10 ** (0.2 / 20) - 1 if step_db > 0 else 1 - 10 ** (-0.2 / 20)
    excess = (ratio - 1) * spread / bound if step_db > 0 else (1 - ratio) * spread / bound
    return (LATENCY + tau * math.log(excess)) * 1e9


@pytest.mark.parametrize("tau", [3e-9, 6e-9])
def test_mode_change_step_down(tmp_path, tau):
    mode_change_record(tmp_path, step_db=12.0, tau=tau)

    figures = measure_mode_change(tmp_path)

    assert figures["gain_before_db"] == pytest.approx(20 * math.log10(12.0), abs=1e-3)
    assert figures["step_db"] == pytest.approx(12.0, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(expected_settle_ns(12.0, tau), abs=0.2)
    assert figures["least_gain_db"] == pytest.approx(figures["gain_end_db"], abs=0.01)
    assert figures["dip_ns"] == 0.0
    assert figures["drift_db"] < 1e-4


def test_mode_change_dip(tmp_path):
    # 25 dB down for 20 ns with no step, as a change that is no make-before-break: each 5 ns window that
    # overlaps the dip by more than a few samples reads under the tolerance, so the dip reads about 5 ns longer
    # and settles about 2.5 ns after the dip ends
    mode_change_record(tmp_path, step_db=0.0, dip=(25.0, 20e-9))

    figures = measure_mode_change(tmp_path)

    assert figures["step_db"] == pytest.approx(0.0, abs=1e-4)
    assert figures["least_gain_db"] == pytest.approx(20 * math.log10(12.0) - 25.0, abs=0.05)
    assert figures["dip_ns"] == pytest.approx(25.0, abs=0.5)
    assert figures["settle_ns"] == pytest.approx(LATENCY * 1e9 + 22.5, abs=0.5)


def test_mode_change_raw_record(tmp_path):
    mode_change_record(tmp_path, step_db=12.0, tau=4e-9, time=raw_grid(0.0, MODE_STOP, 20e-12, 6))

    figures = measure_mode_change(tmp_path)

    assert figures["step_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(expected_settle_ns(12.0, 4e-9), abs=0.3)


@pytest.mark.parametrize("tau", [3e-9, 6e-9])
def test_mode_change_step_up(tmp_path, tau):
    mode_change_record(tmp_path, step_db=-12.0, tau=tau, rising=False)

    figures = measure_mode_change(tmp_path)

    assert figures["step_db"] == pytest.approx(-12.0, abs=1e-3)
    assert figures["gain_end_db"] == pytest.approx(20 * math.log10(12.0) + 12.0, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(expected_settle_ns(-12.0, tau), abs=0.2)
    assert figures["least_gain_db"] == pytest.approx(figures["gain_before_db"], abs=0.01)
    assert figures["dip_ns"] == 0.0


def test_mode_change_settles_from_the_request(tmp_path):
    # the same change after a later request is the same settling time
    mode_change_record(tmp_path, request=REQUEST + 20e-9, stop=MODE_STOP + 20e-9)

    figures = measure_mode_change(tmp_path)

    assert figures["settle_ns"] == pytest.approx(expected_settle_ns(12.0, 4e-9), abs=0.2)


def test_mode_change_without_a_step(tmp_path):
    mode_change_record(tmp_path, step_db=0.0)

    figures = measure_mode_change(tmp_path)

    assert figures["step_db"] == pytest.approx(0.0, abs=1e-4)
    assert figures["settle_ns"] == 0.0


def test_mode_change_unsettled_refused(tmp_path):
    mode_change_record(tmp_path, tau=60e-9)

    with pytest.raises(RecordError):
        measure_mode_change(tmp_path)


def test_mode_change_missing_record(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        measure_mode_change(tmp_path)


def test_mode_change_garbled_record(tmp_path):
    path = mode_change_record(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[9000].split()
    fields[2] = "0.1e-3q"
    lines[9000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(RecordError, match=":9001: not a number"):
        measure_mode_change(tmp_path)


def test_mode_change_without_request_column(tmp_path):
    path = mode_change_record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["time v(src) v(out)"] + [line.rsplit(maxsplit=1)[0] for line in lines[1:]]) + "\n")

    with pytest.raises(RecordError, match="lacks request"):
        measure_mode_change(tmp_path)


@pytest.mark.parametrize("start, stop", [(40e-9, MODE_STOP), (0.0, REQUEST + 15e-9)])
def test_mode_change_short_record_refused(tmp_path, start, stop):
    mode_change_record(tmp_path, start=start, stop=stop)

    with pytest.raises(RecordError, match="short record"):
        measure_mode_change(tmp_path)


@pytest.mark.parametrize("edges", [(), (REQUEST, REQUEST + 30e-9)])
def test_mode_change_needs_one_edge(tmp_path, edges):
    mode_change_record(tmp_path, edges=edges)

    with pytest.raises(RecordError, match="edge"):
        measure_mode_change(tmp_path)


# command line

def run_command(*arguments, environment=None):
    return subprocess.run(
        [sys.executable, "-m", "model.spectrum", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env=environment,
        timeout=60,
    )


def printed_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line)
        assert match, f"unexpected line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_command_line_twotone(tmp_path):
    a1 = 5.0
    write_cubic(tmp_path, "twotone_lo.dat", -45.0, a1, cubic_for(-5.0, a1))
    write_cubic(tmp_path, "twotone_hi.dat", -35.0, a1, cubic_for(-5.0, a1))

    result = run_command("twotone", str(tmp_path))

    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert set(figures) == {
        "pin_lo_dbm", "pin_hi_dbm", "gain_db", "iip3_lo_dbm", "iip3_hi_dbm", "iip3_dbm",
        "im3_slope_lower", "im3_slope_upper", "im3_slope", "drift_db",
    }
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)


def test_command_line_refuses_drift(tmp_path):
    write_two_tone(tmp_path, "twotone_lo.dat", -40.0, drift=(-0.01, 0.0))
    write_two_tone(tmp_path, "twotone_hi.dat", -32.0, im3=(2e-3, 2e-3))

    result = run_command("twotone", str(tmp_path))

    assert result.returncode != 0
    figures = printed_figures(result.stdout)
    assert set(figures) == {"drift_db"}
    assert figures["drift_db"] > 0.01
    assert "drift" in result.stderr


def test_command_line_uses_signoff_dir(tmp_path, monkeypatch):
    write_tone(tmp_path, gain=6.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    result = run_command("tone", environment=dict(os.environ))

    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["gain_db"] == pytest.approx(20 * math.log10(12.0), abs=0.01)


def test_command_line_missing_record(tmp_path):
    result = run_command("tone", str(tmp_path))

    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such record" in result.stderr


def test_command_line_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert run_command("tone", environment=dict(os.environ)).returncode != 0
    with pytest.raises(SystemExit):
        spectrum.main(["nokind", "."])


def test_command_line_mode_change(tmp_path):
    mode_change_record(tmp_path)

    result = run_command("modechange", str(tmp_path))

    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert set(figures) == {"gain_before_db", "gain_end_db", "step_db", "settle_ns", "least_gain_db", "dip_ns",
                            "drift_db"}
    assert figures["step_db"] == pytest.approx(12.0, abs=1e-3)


def test_command_line_mode_change_missing_record(tmp_path):
    result = run_command("modechange", str(tmp_path))

    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such record" in result.stderr
