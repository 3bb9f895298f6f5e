import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

# the fits are small, and a BLAS thread per core only slows them on a shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.interpolate import CubicSpline  # noqa: E402

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0

LOWER_TONE_HZ = 1.80e9
UPPER_TONE_HZ = 1.84e9
SINGLE_TONE_HZ = 1.80e9
MIN_WINDOW_S = 25e-9

# a raw record, at the simulator's own time points, is sampled on these grids through a cubic spline:
# linear interpolation at 5 ps moved IIP3 by 0.45 dB, since the low-level IM3 lies about 80 dB below the tones
TWO_TONE_STEP_S = 2.5e-12
TONE_STEP_S = 10e-12

COLUMNS = ("time", "v(src)", "v(out)")
MIN_ROWS = 8

# tolerances, as fractions of one time step
STEP_TOLERANCE = 0.01
COHERENCE_TOLERANCE = 0.01

DRIFT_LIMIT_DB = 0.01
SOURCE_RESIDUAL_LIMIT = 1e-3
TONE_BALANCE_DB = 0.1
MIN_LEVEL_STEP_DB = 1.0
IM3_RATIO_FLOOR = 1e-9
IM3_FLOOR_MARGIN = 10.0

# two-tone products as (m, n) in m * f1 + n * f2, up to third order plus the in-band fifth
TWO_TONE_ORDERS = (
    (1, 0), (0, 1),
    (2, -1), (-1, 2),
    (3, -2), (-2, 3),
    (-1, 1), (2, 0), (1, 1), (0, 2),
    (3, 0), (2, 1), (1, 2), (0, 3),
)
LOWER = (1, 0)
UPPER = (0, 1)
IM3_LOWER = (2, -1)
IM3_UPPER = (-1, 2)

SINGLE_TONE_HARMONICS = (1, 2, 3)

# mode change: the record holds the requesting pad (gain_low, lin_high, or rst_n inverted) beside the tone
MODE_CHANGE_RECORD = "modechange.dat"
REQUEST_COLUMN = "request"
MIN_REQUEST_SWING_V = 0.5
# 36 cycles are 20 ns, two periods of the logic's 100 MHz clock, whose 18th harmonic lies on the tone:
# every window and every half of one then holds the same clock edges
MODE_WINDOW_CYCLES = 36
# sliding windows of 9 cycles (5 ns), each taken as the gain at its centre, 100 ps apart
SLIDING_CYCLES = 9
SLIDE_S = 100e-12
SETTLE_TOLERANCE_DB = 0.2


class RecordError(Exception):
    pass


class DriftError(RecordError):
    def __init__(self, drift_db, message):
        super().__init__(message)
        self.drift_db = drift_db


@dataclass
class Record:
    path: Path
    time: np.ndarray
    source: np.ndarray
    output: np.ndarray
    extra: dict = field(default_factory=dict)


@dataclass
class Window:
    count: int
    period: float


def read_record(path, extra_columns=()):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None

    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise RecordError(f"{path}: empty record")

    header_number, header = numbered[0]
    names = [name.lower() for name in header.split()]
    missing = [name for name in (*COLUMNS, *extra_columns) if name not in names]
    if missing:
        raise RecordError(f"{path}:{header_number}: header {header.strip()!r} lacks {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise RecordError(f"{path}:{header_number}: header {header.strip()!r} repeats a name")

    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < MIN_ROWS:
        raise RecordError(f"{path}: short record, {len(rows)} rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds nan or inf")

    return Record(
        path=path,
        time=data[:, names.index("time")],
        source=data[:, names.index("v(src)")],
        output=data[:, names.index("v(out)")],
        extra={name: data[:, names.index(name)] for name in extra_columns},
    )


def uniform_step(record, highest):
    time = record.time
    step = np.polyfit(np.arange(len(time)), time, 1)[0]
    if not step > 0:
        raise RecordError(f"{record.path}: time does not increase")

    steps = np.diff(time)
    if np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise RecordError(
            f"{record.path}: time step not uniform ({steps.min():.4g} to {steps.max():.4g} s), "
            "the record must be linearized"
        )

    if highest >= 0.5 / step:
        raise RecordError(f"{record.path}: step of {step:.4g} s aliases {highest / 1e9:.3f} GHz")
    return step


def is_uniform(time):
    steps = np.diff(time)
    return len(steps) > 0 and np.max(np.abs(steps - np.median(steps))) <= STEP_TOLERANCE * np.median(steps)


def resample(record, step, start=None, stop=None):
    """A raw record on a uniform grid of step from start to stop (the record's own ends when left out)."""
    time = record.time
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{record.path}: time does not increase")
    stop = time[-1] if stop is None else stop
    start = stop - math.floor((stop - time[0]) / step + STEP_TOLERANCE) * step if start is None else start
    count = round((stop - start) / step)
    if count < MIN_ROWS:
        raise RecordError(f"{record.path}: short record, {count} steps of {step:.4g} s")
    edge = STEP_TOLERANCE * step
    if start < time[0] - edge or stop > time[-1] + edge:
        raise RecordError(
            f"{record.path}: record from {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns does not hold "
            f"the window from {start * 1e9:.4f} to {stop * 1e9:.4f} ns"
        )
    grid = start + step * np.arange(count + 1)
    # logic levels go through straight lines, where a spline would ring at the edges
    extra = {name: np.interp(grid, time, values) for name, values in record.extra.items()}
    return Record(path=record.path, time=grid, source=CubicSpline(time, record.source)(grid),
                  output=CubicSpline(time, record.output)(grid), extra=extra)


def coherent_window(record, frequencies):
    count = len(record.time)
    highest = max(frequencies)
    step = uniform_step(record, highest)

    # ngspice's linearize writes both ends of the window, so its last sample repeats the
    # phase of the first and is dropped; a record without the closing sample is used whole
    for used in (count - 1, count):
        period = used * step
        errors = [abs(f * period - round(f * period)) / f for f in frequencies]
        if max(errors) <= COHERENCE_TOLERANCE * step:
            break
    else:
        span = record.time[-1] - record.time[0]
        raise RecordError(
            f"{record.path}: window of {span * 1e9:.4f} ns holds no whole number of cycles "
            f"of every tone from {min(frequencies) / 1e9:.3f} to {highest / 1e9:.3f} GHz"
        )

    if period < MIN_WINDOW_S - COHERENCE_TOLERANCE * step:
        raise RecordError(
            f"{record.path}: short record, window of {period * 1e9:.4f} ns "
            f"where at least {MIN_WINDOW_S * 1e9:.1f} ns is needed"
        )

    return Window(count=used, period=period)


def fit_phasors(time, values, frequencies):
    offset = time - time[0]
    columns = [np.ones_like(offset)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * offset
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)

    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise RecordError("tone fit is singular, the window is too short for the tones")

    residual = values - basis @ solution
    return solution[1::2] - 1j * solution[2::2], residual


def halves_drift_db(time, values, frequencies, tones):
    middle = len(time) // 2
    first, _ = fit_phasors(time[:middle], values[:middle], frequencies)
    second, _ = fit_phasors(time[middle:], values[middle:], frequencies)

    drifts = []
    for index in tones:
        if abs(first[index]) == 0 or abs(second[index]) == 0:
            raise RecordError(f"no output at {frequencies[index] / 1e9:.3f} GHz in one half of the window")
        drifts.append(20 * math.log10(abs(second[index]) / abs(first[index])))
    return drifts


def floor_amplitude(values, period, low_hz, high_hz):
    spectrum = np.abs(np.fft.rfft(values)) * 2 / len(values)
    bins = np.arange(math.ceil(low_hz * period), math.floor(high_hz * period) + 1)
    return float(np.median(spectrum[bins]))


def check_source(record, source, residual, fundamentals):
    spread = np.std(source)
    if spread == 0 or np.sqrt(np.mean(residual**2)) > SOURCE_RESIDUAL_LIMIT * spread:
        raise RecordError(f"{record.path}: v(src) is not made of the expected tones")
    if min(fundamentals) < 0.5 * spread:
        raise RecordError(f"{record.path}: v(src) lacks a fundamental tone")


def available_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (8 * SOURCE_OHMS) / 1e-3)


def delivered_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * LOAD_OHMS) / 1e-3)


@dataclass
class TwoToneLevel:
    path: Path
    source: dict
    output: dict
    drift_db: list
    floor: float


def analyse_two_tone(record):
    frequencies = [m * LOWER_TONE_HZ + n * UPPER_TONE_HZ for m, n in TWO_TONE_ORDERS]
    window = coherent_window(record, frequencies)
    time = record.time[:window.count]
    source = record.source[:window.count]
    output = record.output[:window.count]

    tones = [TWO_TONE_ORDERS.index(LOWER), TWO_TONE_ORDERS.index(UPPER)]
    source_phasors, source_residual = fit_phasors(time, source, frequencies)
    check_source(record, source, source_residual, [abs(source_phasors[index]) for index in tones])
    output_phasors, _ = fit_phasors(time, output, frequencies)

    try:
        drift = halves_drift_db(time, output, frequencies, tones)
    except RecordError as error:
        raise RecordError(f"{record.path}: {error}") from None

    # the band from a quarter to three quarters of f1 holds only products above order 20
    floor = floor_amplitude(output, window.period, LOWER_TONE_HZ / 4, 3 * LOWER_TONE_HZ / 4)

    return TwoToneLevel(
        path=record.path,
        source={order: abs(value) for order, value in zip(TWO_TONE_ORDERS, source_phasors)},
        output={order: abs(value) for order, value in zip(TWO_TONE_ORDERS, output_phasors)},
        drift_db=drift,
        floor=floor,
    )


def check_two_tone(level):
    lower, upper = level.source[LOWER], level.source[UPPER]
    balance = abs(20 * math.log10(lower / upper))
    if balance > TONE_BALANCE_DB:
        raise RecordError(f"{level.path}: source tones differ by {balance:.3f} dB")

    for fundamental, product, side in ((LOWER, IM3_LOWER, "lower"), (UPPER, IM3_UPPER, "upper")):
        im3 = level.output[product]
        reference = level.output[fundamental]
        if reference == 0:
            raise RecordError(f"{level.path}: no output tone on the {side} side")
        if im3 <= IM3_RATIO_FLOOR * reference or im3 <= IM3_FLOOR_MARGIN * level.floor:
            raise RecordError(
                f"{level.path}: {side} IM3 not resolved ({im3:.3g} V against a fundamental of "
                f"{reference:.3g} V and a record floor of {level.floor:.3g} V)"
            )


def side_figures(level, fundamental, product):
    pin = available_dbm(level.source[fundamental])
    fund = delivered_dbm(level.output[fundamental])
    im3 = delivered_dbm(level.output[product])
    return {"pin": pin, "im3": im3, "gain": fund - pin, "iip3": pin + (fund - im3) / 2}


def two_tone_record(path):
    record = read_record(path)
    if is_uniform(record.time):
        return record
    return resample(record, TWO_TONE_STEP_S, start=record.time[-1] - MIN_WINDOW_S)


def measure_twotone(directory):
    directory = Path(directory)
    low = analyse_two_tone(two_tone_record(directory / "twotone_lo.dat"))
    high = analyse_two_tone(two_tone_record(directory / "twotone_hi.dat"))

    drift = max(abs(value) for level in (low, high) for value in level.drift_db)
    if drift > DRIFT_LIMIT_DB:
        raise DriftError(
            drift,
            f"{directory}: fundamental drifts by {drift:.4f} dB across the window "
            f"(limit {DRIFT_LIMIT_DB} dB), the tones have not settled",
        )

    check_two_tone(low)
    check_two_tone(high)

    sides = {"lower": (LOWER, IM3_LOWER), "upper": (UPPER, IM3_UPPER)}
    figures_low = {side: side_figures(low, *orders) for side, orders in sides.items()}
    figures_high = {side: side_figures(high, *orders) for side, orders in sides.items()}

    pin_low = float(np.mean([figures["pin"] for figures in figures_low.values()]))
    pin_high = float(np.mean([figures["pin"] for figures in figures_high.values()]))
    if pin_high - pin_low < MIN_LEVEL_STEP_DB:
        raise RecordError(
            f"{directory}: high level ({pin_high:.2f} dBm) is not at least "
            f"{MIN_LEVEL_STEP_DB} dB above the low level ({pin_low:.2f} dBm)"
        )

    slopes = {}
    for side in sides:
        rise = figures_high[side]["im3"] - figures_low[side]["im3"]
        slopes[side] = rise / (figures_high[side]["pin"] - figures_low[side]["pin"])

    iip3_low = min(figures["iip3"] for figures in figures_low.values())
    iip3_high = min(figures["iip3"] for figures in figures_high.values())

    return {
        "pin_lo_dbm": pin_low,
        "pin_hi_dbm": pin_high,
        "gain_db": min(figures["gain"] for figures in figures_low.values()),
        "iip3_lo_dbm": iip3_low,
        "iip3_hi_dbm": iip3_high,
        "iip3_dbm": min(iip3_low, iip3_high),
        "im3_slope_lower": slopes["lower"],
        "im3_slope_upper": slopes["upper"],
        "im3_slope": max(slopes.values(), key=lambda slope: abs(slope - 3)),
        "drift_db": drift,
    }


def window_from(record, start):
    step = np.median(np.diff(record.time))
    inside = (record.time >= start - step / 2) & (record.time <= start + MIN_WINDOW_S + step / 2)
    if record.time[-1] < start + MIN_WINDOW_S - step / 2:
        raise RecordError(f"{record.path}: record ends at {record.time[-1] * 1e9:.4f} ns, before the window closes")
    return Record(path=record.path, time=record.time[inside], source=record.source[inside], output=record.output[inside])


def measure_tone(directory, start=None):
    record = read_record(Path(directory) / "tone.dat")
    if not is_uniform(record.time):
        window_start = record.time[-1] - MIN_WINDOW_S if start is None else start
        record = resample(record, TONE_STEP_S, start=window_start, stop=window_start + MIN_WINDOW_S)
    elif start is not None:
        record = window_from(record, start)
    frequencies = [harmonic * SINGLE_TONE_HZ for harmonic in SINGLE_TONE_HARMONICS]
    window = coherent_window(record, frequencies)
    time = record.time[:window.count]
    source = record.source[:window.count]
    output = record.output[:window.count]

    source_phasors, source_residual = fit_phasors(time, source, frequencies)
    check_source(record, source, source_residual, [abs(source_phasors[0])])
    output_phasors, _ = fit_phasors(time, output, frequencies)

    try:
        drift = abs(halves_drift_db(time, output, frequencies, [0])[0])
    except RecordError as error:
        raise RecordError(f"{record.path}: {error}") from None
    if drift > DRIFT_LIMIT_DB:
        raise DriftError(
            drift,
            f"{record.path}: tone drifts by {drift:.4f} dB across the window "
            f"(limit {DRIFT_LIMIT_DB} dB), the circuit has not settled",
        )

    ratio = abs(output_phasors[0]) / abs(source_phasors[0])
    return {"gain_db": 20 * math.log10(2 * ratio), "drift_db": drift}


def cycle_samples(record, cycles, step):
    exact = cycles / SINGLE_TONE_HZ / step
    count = round(exact)
    if abs(exact - count) > COHERENCE_TOLERANCE:
        raise RecordError(
            f"{record.path}: {cycles} cycles of {SINGLE_TONE_HZ / 1e9:.3f} GHz are no whole number of "
            f"{step:.4g} s steps"
        )
    return count


def request_edge(record, values):
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < MIN_REQUEST_SWING_V:
        raise RecordError(f"{record.path}: {REQUEST_COLUMN} swings by {high - low:.3f} V, no request edge")
    lower = low + 0.25 * (high - low)
    upper = low + 0.75 * (high - low)
    middle = 0.5 * (low + high)

    # levels with hysteresis, so that ringing at the pad makes no second edge
    state = np.full(len(values), -1)
    state[values < lower] = 0
    state[values > upper] = 1
    settled = np.flatnonzero(state >= 0)
    changes = settled[1:][np.diff(state[settled]) != 0]
    if len(changes) != 1:
        raise RecordError(f"{record.path}: {REQUEST_COLUMN} holds {len(changes)} edges where one request is expected")

    index = changes[0]
    rising = state[index] == 1
    while index > 0 and (values[index - 1] > middle) == rising:
        index -= 1
    if index == 0:
        raise RecordError(f"{record.path}: the request edge opens the record")
    before, after = values[index - 1], values[index]
    fraction = (middle - before) / (after - before)
    return float(record.time[index - 1] + fraction * (record.time[index] - record.time[index - 1]))


def window_gain(record, first, count, frequencies, check=False):
    time = record.time[first:first + count]
    source = record.source[first:first + count]
    output = record.output[first:first + count]
    source_phasors, source_residual = fit_phasors(time, source, frequencies)
    if check:
        check_source(record, source, source_residual, [abs(source_phasors[0])])
    output_phasors, _ = fit_phasors(time, output, frequencies)
    if abs(output_phasors[0]) == 0:
        raise RecordError(f"{record.path}: no output tone from {time[0] * 1e9:.3f} ns")
    gain = 20 * math.log10(2 * abs(output_phasors[0]) / abs(source_phasors[0]))
    if not check:
        return gain, None
    try:
        drift = abs(halves_drift_db(time, output, frequencies, [0])[0])
    except RecordError as error:
        raise RecordError(f"{record.path}: {error}") from None
    return gain, drift


def settle_time(centres, gains, final, request, end_start):
    deviation = np.abs(np.asarray(gains) - final) - SETTLE_TOLERANCE_DB
    outside = np.flatnonzero(deviation > 0)
    if len(outside) == 0:
        return request
    last = outside[-1]
    if last == len(centres) - 1 or centres[last + 1] >= end_start:
        return None
    # the tolerance is crossed between the last window outside it and the next
    share = deviation[last] / (deviation[last] - deviation[last + 1])
    return centres[last] + share * (centres[last + 1] - centres[last])


def measure_mode_change(directory):
    record = read_record(Path(directory) / MODE_CHANGE_RECORD, extra_columns=(REQUEST_COLUMN,))
    if not is_uniform(record.time):
        record = resample(record, TONE_STEP_S)
    frequencies = [harmonic * SINGLE_TONE_HZ for harmonic in SINGLE_TONE_HARMONICS]
    step = uniform_step(record, max(frequencies))
    window = cycle_samples(record, MODE_WINDOW_CYCLES, step)
    sliding = cycle_samples(record, SLIDING_CYCLES, step)
    slide = max(1, round(SLIDE_S / step))

    request = request_edge(record, record.extra[REQUEST_COLUMN])
    request_index = int(np.searchsorted(record.time, request))

    # the window before the request closes at it, and the end window closes the record
    before_first = request_index - window
    if before_first < 0:
        raise RecordError(
            f"{record.path}: short record, {(request - record.time[0]) * 1e9:.3f} ns before the request "
            f"where {window * step * 1e9:.1f} ns are needed"
        )
    end_first = len(record.time) - window
    if end_first < request_index + sliding:
        raise RecordError(
            f"{record.path}: short record, {(record.time[-1] - request) * 1e9:.3f} ns after the request "
            f"where more than {(window + sliding) * step * 1e9:.1f} ns are needed"
        )

    before, before_drift = window_gain(record, before_first, window, frequencies, check=True)
    end, end_drift = window_gain(record, end_first, window, frequencies, check=True)
    drift = max(before_drift, end_drift)
    if drift > DRIFT_LIMIT_DB:
        raise DriftError(
            drift,
            f"{record.path}: tone drifts by {drift:.4f} dB across the window before the request or the end "
            f"window (limit {DRIFT_LIMIT_DB} dB), the circuit has not settled",
        )

    firsts = range(max(0, request_index - sliding // 2), len(record.time) - sliding + 1, slide)
    centres = [record.time[first] + (sliding - 1) * step / 2 for first in firsts]
    gains = [window_gain(record, first, sliding, frequencies)[0] for first in firsts]
    settled = settle_time(centres, gains, end, request, record.time[end_first])
    if settled is None:
        raise RecordError(
            f"{record.path}: the tone gain is still more than {SETTLE_TOLERANCE_DB} dB from its final value "
            "where the end window opens"
        )

    # a change that is no make-before-break drops below both modes' gain on the way
    dip = min(before, end) - SETTLE_TOLERANCE_DB
    return {
        "gain_before_db": before,
        "gain_end_db": end,
        "step_db": before - end,
        "settle_ns": (settled - request) * 1e9,
        "least_gain_db": min(gains),
        "dip_ns": sum(gain < dip for gain in gains) * slide * step * 1e9,
        "drift_db": drift,
    }


MEASUREMENTS = {"twotone": measure_twotone, "tone": measure_tone, "modechange": measure_mode_change}
DECIMALS = {"drift_db": 6}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.spectrum")
    parser.add_argument("measurement", choices=sorted(MEASUREMENTS))
    parser.add_argument("directory", nargs="?", help="run folder, $SIGNOFF_DIR when left out")
    parser.add_argument("--start", type=float, help="tone: the 25 ns window opens here (s) in a longer record")
    arguments = parser.parse_args(argv)
    if arguments.start is not None and arguments.measurement != "tone":
        parser.error("--start applies to tone only")

    directory = arguments.directory or os.environ.get("SIGNOFF_DIR")
    if not directory:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    try:
        if arguments.start is not None:
            figures = measure_tone(directory, arguments.start)
        else:
            figures = MEASUREMENTS[arguments.measurement](directory)
    except DriftError as error:
        print(f"drift_db = {error.drift_db:.{DECIMALS['drift_db']}f}", flush=True)
        print(f"spectrum: refused: {error}", file=sys.stderr)
        return 1
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.{DECIMALS.get(name, 4)}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
