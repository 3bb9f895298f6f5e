import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench, blocks, lna, spice
from model.noise import NoiseParameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
RUN = CASES / "run"
RUN_DIR = ROOT / "build" / "test_model"

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
CENTRE = 1.8e9

PAD_TOLERANCE_DB = 1e-9  # dB
PAD_PARAMETER_TOLERANCE = 1e-9  # relative
FRIIS_TOLERANCE = 1e-9  # relative, on the noise factor
COIL_NF_TOLERANCE_DB = 1e-9  # dB
COIL_Q_TOLERANCE = 3e-3  # relative, the split loss gives q exactly only as q grows
COIL_SPICE_TOLERANCE = 1e-6  # relative, on the complex impedance
COEFFICIENT_TOLERANCE = 1e-6  # relative
INTERCEPT_TOLERANCE_DB = 0.01  # dB, as 20 log10 of the amplitude
FIGURE_TOLERANCE_DB = 1e-6  # dB
TABLE_TOLERANCE = 1e-12  # relative, on values printed with 11 digits
WAVE_TOLERANCE = 1e-9  # relative, on s-parameters solved from port values printed with 11 digits


def db10(value):
    return 10 * math.log10(value)


def db20(value):
    return 20 * math.log10(abs(value))


def factor_at(parameters, admittance):
    """F = Fmin + Rn / Gs |Ys - Yopt|^2."""
    yopt = complex(parameters.gopt, parameters.bopt)
    return parameters.fmin + parameters.rn / admittance.real * abs(admittance - yopt) ** 2


# matched attenuators


def pi_pad(loss_db):
    k = 10 ** (loss_db / 20)
    return {"shunt": Z0 * (k + 1) / (k - 1), "series": Z0 * (k * k - 1) / (2 * k)}


def tee_pad(loss_db):
    k = 10 ** (loss_db / 20)
    return {"series": Z0 * (k - 1) / (k + 1), "shunt": Z0 * 2 * k / (k * k - 1)}


def pad_network(kind, loss_db):
    frequency = [CENTRE]
    if kind == "pi":
        values = pi_pad(loss_db)
        arm = lna.shunt(frequency, [1 / values["shunt"]], T0, "shunt")
        return arm ** lna.series(frequency, [values["series"]], T0, "series") ** arm
    values = tee_pad(loss_db)
    arm = lna.series(frequency, [values["series"]], T0, "series")
    return arm ** lna.shunt(frequency, [1 / values["shunt"]], T0, "shunt") ** arm


def pad_rn(kind, loss_db):
    """Input shorted: the output's Thevenin resistance over the squared open-circuit voltage transfer."""
    if kind == "pi":
        values = pi_pad(loss_db)
        shunt, series = values["shunt"], values["series"]
        resistance = series * shunt / (series + shunt)
    else:
        values = tee_pad(loss_db)
        shunt, series = values["shunt"], values["series"]
        resistance = series + series * shunt / (series + shunt)
    transfer = shunt / (series + shunt)
    return resistance / transfer ** 2


PADS = [("pi", 6.0), ("tee", 6.0), ("pi", 10.0), ("tee", 3.0)]


@pytest.mark.parametrize("kind, loss_db", PADS)
def test_matched_pad_is_matched_with_its_loss(kind, loss_db):
    s = pad_network(kind, loss_db).s[0]

    assert abs(s[0, 0]) < 1e-12
    assert abs(s[1, 1]) < 1e-12
    assert db20(s[1, 0]) == pytest.approx(-loss_db, abs=PAD_TOLERANCE_DB)


@pytest.mark.parametrize("kind, loss_db", PADS)
def test_matched_pad_noise_figure_equals_its_loss(kind, loss_db):
    cascade = pad_network(kind, loss_db)
    assert db10(lna.noise_factor(cascade.noise[0], Z0)) == pytest.approx(loss_db, abs=PAD_TOLERANCE_DB)


@pytest.mark.parametrize("kind, loss_db", PADS)
def test_matched_pad_noise_parameters(kind, loss_db):
    parameters = lna.parameters_of(pad_network(kind, loss_db).noise[0])

    assert parameters.fmin == pytest.approx(10 ** (loss_db / 10), rel=PAD_PARAMETER_TOLERANCE)
    assert parameters.rn == pytest.approx(pad_rn(kind, loss_db), rel=PAD_PARAMETER_TOLERANCE)
    assert parameters.gopt == pytest.approx(1 / Z0, rel=PAD_PARAMETER_TOLERANCE)
    assert abs(parameters.bopt) < 1e-12


# two stages against Friis

FRIIS_FREQUENCY = [1.8e9, 2.4e9]
FIRST = [NoiseParameters(fmin=1.25, rn=8.0, gopt=0.016, bopt=-0.006),
         NoiseParameters(fmin=1.32, rn=9.5, gopt=0.013, bopt=-0.009)]
SECOND = [NoiseParameters(fmin=2.0, rn=40.0, gopt=0.012, bopt=0.004),
          NoiseParameters(fmin=2.4, rn=55.0, gopt=0.010, bopt=0.006)]

# the first stage is unilateral with a matched output, so the second sees 50 ohm and Ga1 = |s21|^2
FIRST_S = np.array([[[0.3 + 0.2j, 0], [3.5 - 2.0j, 0]],
                    [[0.2 + 0.35j, 0], [2.1 - 2.2j, 0]]])
SECOND_S = np.array([[[0.4 - 0.1j, 0.05 + 0.02j], [2.0 + 1.0j, 0.3 + 0.3j]],
                     [[0.35 - 0.2j, 0.06 + 0.01j], [1.6 + 1.1j, 0.25 + 0.35j]]])


def test_two_stages_follow_friis():
    first = lna.noisy_two_port(FRIIS_FREQUENCY, FIRST_S, FIRST, "first")
    second = lna.noisy_two_port(FRIIS_FREQUENCY, SECOND_S, SECOND, "second")
    cascade = first ** second

    for index in range(len(FRIIS_FREQUENCY)):
        f1 = factor_at(FIRST[index], 1 / Z0)
        f2 = factor_at(SECOND[index], 1 / Z0)
        gain = abs(FIRST_S[index, 1, 0]) ** 2
        expected = f1 + (f2 - 1) / gain
        assert lna.noise_factor(cascade.noise[index], Z0) == pytest.approx(expected, rel=FRIIS_TOLERANCE)


def test_single_stage_keeps_its_noise_parameters():
    stage = lna.noisy_two_port(FRIIS_FREQUENCY, SECOND_S, SECOND, "second")

    for index, known in enumerate(SECOND):
        parameters = lna.parameters_of(stage.noise[index])
        assert parameters.fmin == pytest.approx(known.fmin, rel=FRIIS_TOLERANCE)
        assert parameters.rn == pytest.approx(known.rn, rel=FRIIS_TOLERANCE)
        assert parameters.gopt == pytest.approx(known.gopt, rel=FRIIS_TOLERANCE)
        assert parameters.bopt == pytest.approx(known.bopt, rel=FRIIS_TOLERANCE)


# board coils

# l, q and srf as written in benches/board.sp
LB = (3.9e-9, 30.0, 5e9)
BOND = (1e-9, 20.0, 40e9)
DOWNBOND = (0.15e-9, 20.0, 60e9)

# lumped.sp sets q at 1.8 GHz
Q_FREQUENCY = 1.8e9

COIL_FREQUENCIES = [0.5e9, 1.8e9, 4e9]


def coil_impedance(frequency, inductance, q, srf):
    """fagel_coil of spice/lumped.sp: L with half the loss in series and half in a parallel resistor, and Cw."""
    omega = 2 * math.pi * frequency
    reactance_at_q = 2 * math.pi * Q_FREQUENCY * inductance
    series = 1j * omega * inductance + reactance_at_q / (2 * q)
    parallel = 2 * q * reactance_at_q
    winding = 1 / ((2 * math.pi * srf) ** 2 * inductance)
    return 1 / (1 / series + 1 / parallel + 1j * omega * winding)


@pytest.mark.parametrize("values", [LB, BOND], ids=["lb", "bond"])
@pytest.mark.parametrize("frequency", COIL_FREQUENCIES)
def test_coil_impedance_follows_lumped_deck(values, frequency):
    assert complex(lna.Coil(*values).impedance(frequency)) == pytest.approx(
        coil_impedance(frequency, *values), rel=1e-12)


@pytest.mark.parametrize("values", [LB, BOND], ids=["lb", "bond"])
@pytest.mark.parametrize("frequency", COIL_FREQUENCIES)
def test_series_coil_noise_figure_equals_its_loss(values, frequency):
    impedance = coil_impedance(frequency, *values)
    loss = 1 + impedance.real / Z0
    network = lna.series([frequency], lna.Coil(*values).impedance([frequency]), T0, "coil")

    # loss as 1 / Ga from a 50 ohm source, both from the closed form and from the network's own s-parameters
    s = network.s[0]
    assert abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2) == pytest.approx(1 / loss, rel=1e-12)
    assert db10(lna.noise_factor(network.noise[0], Z0)) == pytest.approx(db10(loss), abs=COIL_NF_TOLERANCE_DB)


@pytest.mark.parametrize("values", [LB, BOND, DOWNBOND], ids=["lb", "bond", "downbond"])
def test_coil_without_winding_holds_its_q_at_1_8_ghz(values):
    inductance, q, _ = values
    impedance = complex(lna.Coil(inductance, q, math.inf).impedance(Q_FREQUENCY))

    assert impedance.imag / impedance.real == pytest.approx(q, rel=COIL_Q_TOLERANCE)
    assert impedance.real == pytest.approx(2 * math.pi * Q_FREQUENCY * inductance / q, rel=COIL_Q_TOLERANCE)


def test_board_reads_the_coils_of_the_board_deck():
    board = lna.Board.read()

    for coil, values in ((board.lb, LB), (board.bond_in, BOND), (board.bond_out, BOND)):
        assert (coil.l, coil.q, coil.srf) == pytest.approx(values, rel=1e-12)


COIL_DECK = """\
* lb of the board deck on its own, driven by 1 V
.include {lumped}

xlb a 0 fagel_coil l=3.9n q=30 srf=5g
vdrive a 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 36 0.5g 4g
let zreal = real(-v(a) / i(vdrive))
let zimag = imag(-v(a) / i(vdrive))
wrdata coil.dat zreal zimag
.endc
.end
"""


@pytest.fixture(scope="module")
def coil_run():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = RUN_DIR / "coil"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "coil.sp").write_text(COIL_DECK.format(lumped=ROOT / "spice" / "lumped.sp"))

    done = subprocess.run(["ngspice", "-b", "coil.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    (folder / "coil.log").write_text(output)
    assert done.returncode == 0, output
    assert "error" not in output.lower(), output

    header, *rows = (folder / "coil.dat").read_text().splitlines()
    assert header.split() == ["frequency", "zreal", "zimag"]
    table = np.array([[float(field) for field in row.split()] for row in rows if row.strip()])
    assert table.shape == (36, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def test_coil_model_matches_ngspice_coil(coil_run):
    frequency, impedance = coil_run

    for spot in COIL_FREQUENCIES:
        assert np.min(abs(frequency - spot)) < 1
    model = lna.Coil(*LB).impedance(frequency)
    for index in range(frequency.size):
        assert model[index] == pytest.approx(impedance[index], rel=COIL_SPICE_TOLERANCE)


# cubic polynomial and its intercept

BIAS_CURRENT = 12e-3  # A
A1 = 0.4  # S
A2 = 5.0  # A/V^2
A3 = 50.0  # A/V^3
A5 = 400.0  # A/V^5
VBE_CENTRE = 0.770  # V
VBE_STEP = 2e-3  # V

TWO_TONE_AMPLITUDE = 1e-3  # V, each tone
RECORD_POINTS = 1024
TONE_BINS = (45, 46)


def array_current(v):
    return BIAS_CURRENT + A1 * v + A2 * v ** 2 + A3 * v ** 3 + A5 * v ** 5


def polynomial_sweep():
    vbe = VBE_CENTRE + VBE_STEP * np.arange(-6, 7)
    return vbe, array_current(vbe - VBE_CENTRE)


def test_polynomial_fit_recovers_coefficients():
    fitted = lna.Polynomial.fit(*polynomial_sweep())

    assert fitted.bias_vbe == pytest.approx(VBE_CENTRE, rel=1e-12)
    assert fitted.bias_current == pytest.approx(BIAS_CURRENT, rel=COEFFICIENT_TOLERANCE)
    assert fitted.a1 == pytest.approx(A1, rel=COEFFICIENT_TOLERANCE)
    assert fitted.a2 == pytest.approx(A2, rel=COEFFICIENT_TOLERANCE)
    assert fitted.a3 == pytest.approx(A3, rel=COEFFICIENT_TOLERANCE)


@pytest.mark.parametrize("a3", [A3, -A3])
def test_intercept_amplitude_closed_form(a3):
    assert lna.intercept_amplitude(A1, a3) == pytest.approx(math.sqrt(4 / 3 * A1 / A3), rel=1e-12)


def test_intercept_without_cubic_term_refused():
    with pytest.raises(ValueError, match="a3"):
        lna.intercept_amplitude(A1, 0.0)


def test_available_power_of_50_ohm_source():
    # 0.4 V^2 over 8 x 50 ohm is 1 mW
    assert lna.available_dbm(math.sqrt(0.4)) == pytest.approx(0.0, abs=1e-12)
    assert lna.available_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-12)


def test_two_tone_spectrum_gives_closed_form_intercept():
    sample = np.arange(RECORD_POINTS) / RECORD_POINTS
    low, high = TONE_BINS
    v = TWO_TONE_AMPLITUDE * (np.cos(2 * np.pi * low * sample) + np.cos(2 * np.pi * high * sample))
    spectrum = 2 * np.abs(np.fft.rfft(array_current(v))) / RECORD_POINTS

    # fundamental rises at slope 1 and IM3 at slope 3, so they meet half their gap in dB above the drive
    drive_db = 20 * math.log10(TWO_TONE_AMPLITUDE)
    found = {}
    for side, (tone, product) in {"lower": (low, 2 * low - high), "upper": (high, 2 * high - low)}.items():
        gap_db = 20 * math.log10(spectrum[tone] / spectrum[product])
        found[side] = drive_db + gap_db / 2

    closed_db = 20 * math.log10(math.sqrt(4 / 3 * A1 / A3))
    fitted = lna.Polynomial.fit(*polynomial_sweep())
    model_db = 20 * math.log10(lna.intercept_amplitude(fitted.a1, fitted.a3))
    for value in found.values():
        assert value == pytest.approx(closed_db, abs=INTERCEPT_TOLERANCE_DB)
        assert value == pytest.approx(model_db, abs=INTERCEPT_TOLERANCE_DB)


def test_polynomial_at_another_current_gives_its_derivatives():
    vbe, ic = polynomial_sweep()
    shift = 5e-3
    moved = lna.Polynomial.at_current(vbe, ic, array_current(shift))

    assert moved.bias_vbe == pytest.approx(VBE_CENTRE + shift, abs=1e-9)
    assert moved.bias_current == pytest.approx(array_current(shift), rel=1e-12)
    assert moved.a1 == pytest.approx(A1 + 2 * A2 * shift + 3 * A3 * shift ** 2 + 5 * A5 * shift ** 4,
                                     rel=COEFFICIENT_TOLERANCE)
    assert moved.a2 == pytest.approx(A2 + 3 * A3 * shift + 10 * A5 * shift ** 3, rel=COEFFICIENT_TOLERANCE)
    assert moved.a3 == pytest.approx(A3 + 10 * A5 * shift ** 2, rel=COEFFICIENT_TOLERANCE)


def test_polynomial_at_current_outside_sweep_refused():
    vbe, ic = polynomial_sweep()
    with pytest.raises(ValueError, match="outside"):
        lna.Polynomial.at_current(vbe, ic, 2 * ic[-1])


# worst side and worst band edge picked

SP_FREQUENCY = np.linspace(1.75e9, 1.88e9, 27)
DIE_NOISE = NoiseParameters(fmin=1.2, rn=10.0, gopt=0.014, bopt=-0.008)
DIE_S21 = 4.0 - 2.0j
BASE_S11 = 0.01
BAND_EDGES = (1.75e9, 1.85e9)
OUT_OF_BAND = (1.86e9, 1.87e9)
LOWER_PRODUCT = 1.76e9
UPPER_PRODUCT = 1.88e9


class Short:
    """A board coil taken out, so the LNA is the die alone."""

    def impedance(self, frequency):
        return np.zeros(np.shape(frequency), dtype=complex)


SHORTED_BOARD = lna.Board(lb=Short(), bond_in=Short(), bond_out=Short())


def at(frequency):
    index = int(np.argmin(abs(SP_FREQUENCY - frequency)))
    assert abs(SP_FREQUENCY[index] - frequency) < 1
    return index


def synthetic_blocks(s11=None, probe_k1=None):
    """A unilateral die with a matched output and vbe = k1 v1, the noise runs from DIE_NOISE."""
    count = SP_FREQUENCY.size
    die_s = np.zeros((count, 2, 2), dtype=complex)
    die_s[:, 0, 0] = BASE_S11 if s11 is None else s11
    die_s[:, 1, 0] = DIE_S21
    probe_k = np.zeros((count, 2), dtype=complex)
    probe_k[:, 0] = 1.0 if probe_k1 is None else probe_k1

    omega = 2 * math.pi * CENTRE
    impedances = np.array([[resistance + 1j * omega * inductance] for resistance, inductance in blocks.SOURCES])
    factors = np.array([[factor_at(DIE_NOISE, 1 / impedance)] for impedance in impedances[:, 0]])
    vbe, ic = polynomial_sweep()
    return blocks.Blocks(temperature_c=16.85, transistor_nf_db=1.0, idd_ma=14.5, sp_frequency=SP_FREQUENCY,
                         die_s=die_s, noise_frequency=np.array([CENTRE]), source_impedances=impedances,
                         noise_factors=factors, vbe=vbe, ic=ic, probe_k=probe_k)


def expected_iip3_dbm(ratio):
    """Intercept of a side whose k1 at its IM3 product is ratio times k1 at the tones.

    With the board shorted, a source EMF E puts E (1 + s11) / 2 on port 1, so the intercept EMF is
    2 A sqrt(ratio) / (1 + s11) for the array's intercept amplitude A.
    """
    emf = 2 * math.sqrt(4 / 3 * A1 / A3) * math.sqrt(ratio) / (1 + BASE_S11)
    return 10 * math.log10(emf ** 2 / (8 * Z0) / 1e-3)


def test_synthetic_die_figures_are_the_die_alone():
    figures = lna.Lna(synthetic_blocks(), board=SHORTED_BOARD).figures()

    assert figures["nf_db"] == pytest.approx(db10(factor_at(DIE_NOISE, 1 / Z0)), abs=FIGURE_TOLERANCE_DB)
    assert figures["nfmin_db"] == pytest.approx(db10(DIE_NOISE.fmin), abs=FIGURE_TOLERANCE_DB)
    assert figures["gain_db"] == pytest.approx(db20(DIE_S21), abs=FIGURE_TOLERANCE_DB)
    assert figures["s11_db"] == pytest.approx(db20(BASE_S11), abs=FIGURE_TOLERANCE_DB)
    assert figures["iip3_lower_dbm"] == pytest.approx(expected_iip3_dbm(1.0), abs=FIGURE_TOLERANCE_DB)
    assert figures["iip3_upper_dbm"] == pytest.approx(expected_iip3_dbm(1.0), abs=FIGURE_TOLERANCE_DB)
    assert figures["array_current_ma"] == pytest.approx(1e3 * BIAS_CURRENT, rel=COEFFICIENT_TOLERANCE)


@pytest.mark.parametrize("lower, upper", [(0.5, 0.8), (0.8, 0.5)], ids=["lower_worse", "upper_worse"])
def test_iip3_takes_the_worse_side(lower, upper):
    probe_k1 = np.ones(SP_FREQUENCY.size)
    probe_k1[at(LOWER_PRODUCT)] = lower
    probe_k1[at(UPPER_PRODUCT)] = upper
    figures = lna.Lna(synthetic_blocks(probe_k1=probe_k1), board=SHORTED_BOARD).figures()

    assert figures["iip3_lower_dbm"] == pytest.approx(expected_iip3_dbm(lower), abs=FIGURE_TOLERANCE_DB)
    assert figures["iip3_upper_dbm"] == pytest.approx(expected_iip3_dbm(upper), abs=FIGURE_TOLERANCE_DB)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3_dbm(min(lower, upper)), abs=FIGURE_TOLERANCE_DB)


@pytest.mark.parametrize("lower, upper", [(0.5, 1.0), (1.0, 0.5)], ids=["lower_worse", "upper_worse"])
def test_iip3_takes_the_worse_side_through_the_board(lower, upper):
    probe_k1 = np.ones(SP_FREQUENCY.size)
    probe_k1[at(LOWER_PRODUCT)] = lower
    probe_k1[at(UPPER_PRODUCT)] = upper
    figures = lna.Lna(synthetic_blocks(probe_k1=probe_k1)).figures()

    worse, better = ("iip3_lower_dbm", "iip3_upper_dbm") if lower < upper else ("iip3_upper_dbm", "iip3_lower_dbm")
    assert figures[worse] < figures[better] - 2
    assert figures["iip3_dbm"] == figures[worse]


@pytest.mark.parametrize("lower_db, upper_db", [(-12.0, -15.0), (-15.0, -12.0)], ids=["lower_worse", "upper_worse"])
def test_s11_takes_the_worse_band_edge(lower_db, upper_db):
    s11 = np.full(SP_FREQUENCY.size, BASE_S11, dtype=complex)
    s11[at(BAND_EDGES[0])] = 10 ** (lower_db / 20)
    s11[at(BAND_EDGES[1])] = -1j * 10 ** (upper_db / 20)

    # higher still just outside the band, which must not count
    for frequency in OUT_OF_BAND:
        s11[at(frequency)] = 10 ** (-3 / 20)
    model = lna.Lna(synthetic_blocks(s11=s11), board=SHORTED_BOARD)

    assert model.s11_db() == pytest.approx(max(lower_db, upper_db), abs=FIGURE_TOLERANCE_DB)
    assert model.figures()["s11_db"] == pytest.approx(max(lower_db, upper_db), abs=FIGURE_TOLERANCE_DB)


# simulation files that must fail

OUTPUT = (RUN / "model_blocks.log").read_text()
RUN_FILES = sorted(path.name for path in RUN.iterdir() if path.name != "model_blocks.log")


@pytest.fixture
def run_copy(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def test_table_reads_complex_pairs():
    table = spice.read_table(RUN / "probe_reverse0.dat", ["frequency", "v(xboard.rfout)", "vbe"])

    assert len(table["frequency"]) == 27
    assert table["frequency"][0] == 1.75e9
    assert set(table["v(xboard.rfout)"]) == {1.0 + 0.0j}
    assert set(table["vbe"]) == {0.005 + 0.02j}


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_table(tmp_path / "probe_forward0.dat", ["frequency"])


def garbled(tmp_path, row, edit):
    lines = (RUN / "probe_forward0.dat").read_text().splitlines()
    fields = lines[row].split()
    lines[row] = " ".join(edit(fields))
    path = tmp_path / "probe_forward0.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_row_with_missing_field_fails(tmp_path):
    path = garbled(tmp_path, 5, lambda fields: fields[:-1])
    with pytest.raises(ValueError, match="row 5 has 10 fields"):
        spice.read_table(path, ["frequency", "i1"])


@pytest.mark.parametrize("value", ["3.0e+00x", "--", "1,5"])
def test_table_non_numeric_field_fails(tmp_path, value):
    path = garbled(tmp_path, 3, lambda fields: fields[:3] + [value] + fields[4:])
    with pytest.raises(ValueError):
        spice.read_table(path, ["frequency", "i1"])


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_table_non_finite_field_fails(tmp_path, value):
    path = garbled(tmp_path, 3, lambda fields: fields[:3] + [value] + fields[4:])
    with pytest.raises(ValueError, match="not finite"):
        spice.read_table(path, ["frequency", "i1"])


def test_table_missing_column_fails():
    with pytest.raises(ValueError, match="lacks the columns i3"):
        spice.read_table(RUN / "probe_forward0.dat", ["frequency", "i3"])


def test_table_without_rows_fails(tmp_path):
    path = tmp_path / "noise0.dat"
    path.write_text((RUN / "noise0.dat").read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError, match="no data"):
        spice.read_table(path, ["frequency", "inoise_spectrum"])


def test_intact_run_reads(run_copy):
    found = blocks.read(run_copy, OUTPUT)

    assert found.temperature_c == 27
    assert found.transistor_nf_db == 0.9
    assert found.mode == "high"

    # supply current at the nominal reference, where the case's idd is 14.5 mA
    assert found.idd_ma == pytest.approx(14.5, rel=TABLE_TOLERANCE)
    assert found.sp_frequency == pytest.approx(SP_FREQUENCY, rel=TABLE_TOLERANCE)

    # the case's port currents are those of this die at the drives' port voltages
    for s in found.die_s:
        assert s == pytest.approx(np.array([[0.2 - 0.1j, 0.01], [3.0 + 1.0j, 0.1 - 0.3j]]), rel=WAVE_TOLERANCE)
    for k in found.probe_k:
        assert k == pytest.approx([0.5, 0.02j], abs=TABLE_TOLERANCE)
    assert found.vbe == pytest.approx(VBE_CENTRE + VBE_STEP * np.arange(-6, 7), rel=TABLE_TOLERANCE)

    # the case's polynomial is the cubic 12 mA + 0.4 v + 5 v^2 + 50 v^3
    v = found.vbe - VBE_CENTRE
    assert found.ic == pytest.approx(BIAS_CURRENT + A1 * v + A2 * v ** 2 + A3 * v ** 3, rel=TABLE_TOLERANCE)

    densities = [4.0e-10, 3.0e-10, 6.0e-10, 3.5e-10, 5.0e-10, 3.2e-10]
    for index, (resistance, inductance) in enumerate(blocks.SOURCES):
        assert found.source_impedances[index, 0] == pytest.approx(
            resistance + 2j * math.pi * CENTRE * inductance, rel=TABLE_TOLERANCE)
        expected = 1 + densities[index] ** 2 / (4 * BOLTZMANN * T0 * resistance)
        assert found.noise_factors[index, 0] == pytest.approx(expected, rel=TABLE_TOLERANCE)


@pytest.mark.parametrize("name", RUN_FILES)
def test_run_with_missing_file_fails(run_copy, name):
    (run_copy / name).unlink()
    with pytest.raises(FileNotFoundError):
        blocks.read(run_copy, OUTPUT)


TRUNCATIONS = {
    "noise_header_only": ("noise3.dat", lambda text: text.splitlines(keepends=True)[0]),
    "noise_empty": ("noise3.dat", lambda text: ""),
    "noise_inside_frequency": ("noise3.dat", lambda text: text[:text.index("e+09") - 4]),
    "noise_inside_exponent": ("noise3.dat", lambda text: text[:text.rindex("e-") + 2]),
    "noise_inside_exponent_digits": ("noise3.dat", lambda text: text[:text.rindex("e-") + 3]),
    "probe_rows_lost": ("probe_forward0.dat", lambda text: "".join(text.splitlines(keepends=True)[:-5])),
    "probe_inside_row": ("probe_reverse0.dat", lambda text: text[:len(text) - 30]),
    "polynomial_row_lost": ("polynomial.dat", lambda text: "".join(text.splitlines(keepends=True)[:-1])),
}


@pytest.mark.parametrize("case", sorted(TRUNCATIONS))
def test_run_with_truncated_file_fails(run_copy, case):
    name, cut = TRUNCATIONS[case]
    path = run_copy / name
    path.write_text(cut(path.read_text()))
    with pytest.raises(ValueError):
        blocks.read(run_copy, OUTPUT)


def test_run_without_printed_value_fails(run_copy):
    output = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("transistor_nf_db"))
    with pytest.raises(ValueError, match="transistor_nf_db"):
        blocks.read(run_copy, output)


def test_run_without_supply_current_fails(run_copy):
    path = run_copy / "polynomial.dat"
    lines = [line.split()[:3] for line in path.read_text().splitlines()]
    path.write_text("".join(" ".join(fields) + "\n" for fields in lines))
    with pytest.raises(ValueError, match="idd"):
        blocks.read(run_copy, OUTPUT)


def test_polynomial_off_its_planned_scale_fails(run_copy):
    path = run_copy / "polynomial.dat"
    text = path.read_text()
    path.write_text(text.replace(" 1.0000000000e+00  7.7000000000e-01", " 1.0100000000e+00  7.7000000000e-01"))
    with pytest.raises(ValueError, match="reference scale"):
        blocks.read(run_copy, OUTPUT)


def test_drives_on_different_frequencies_fail(run_copy):
    path = run_copy / "probe_reverse0.dat"
    path.write_text(path.read_text().replace(" 1.7600000000e+09", " 1.7610000000e+09"))
    with pytest.raises(ValueError, match="planned sweep"):
        blocks.read(run_copy, OUTPUT)


def test_bench_without_corner_files_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    done = subprocess.run([sys.executable, "-m", "model.bench", "--folder", str(tmp_path)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)

    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert not (tmp_path / "model.json").exists()


# s-parameters from two drives

WAVE_S = np.array([[[0.3 - 0.2j, 0.02 + 0.01j], [4.0 - 1.5j, -0.2 + 0.4j]],
                   [[-0.1 + 0.45j, 0.05 - 0.03j], [-2.5 + 3.0j, 0.35 + 0.1j]]])


def driven(s, emf, source_ohm, load_ohm):
    """Port voltages and currents of a two-port driven at port 1 through source_ohm, port 2 ended in load_ohm."""
    z = Z0 * (np.eye(2) + s) @ np.linalg.inv(np.eye(2) - s)
    # v = z i, v1 = emf - source i1, v2 = -load i2
    currents = np.linalg.solve(z + np.diag([source_ohm, load_ohm]), [emf, 0])
    voltages = z @ currents
    return [voltages[0], voltages[1], currents[0], currents[1]]


def swapped(values):
    v1, v2, i1, i2 = values
    return [v2, v1, i2, i1]


@pytest.mark.parametrize("source_ohm, load_ohm", [(50.0, 50.0), (50.001, 50.0), (75.0, 20.0)])
def test_s_from_drives_recovers_a_known_two_port(source_ohm, load_ohm):
    forward = [driven(s, 1.0, source_ohm, load_ohm) for s in WAVE_S]
    # the reverse drive is the same circuit seen from port 2
    reverse = [swapped(driven(s[::-1, ::-1], 0.7j, load_ohm, source_ohm)) for s in WAVE_S]
    found = blocks.s_from_drives(forward, reverse)

    assert found == pytest.approx(WAVE_S, rel=1e-12, abs=1e-14)


def test_s_from_matched_drives_is_the_voltage_ratio():
    s = WAVE_S[0]
    forward = driven(s, 1.0, Z0, Z0)

    # into 50 ohm at both ends, 2 v2 / E = s21 and 2 v1 / E - 1 = s11
    assert 2 * forward[1] == pytest.approx(s[1, 0], rel=1e-12)
    assert 2 * forward[0] - 1 == pytest.approx(s[0, 0], rel=1e-12)


def test_s_from_drives_with_a_current_of_the_wrong_sign_is_off():
    forward = [driven(s, 1.0, Z0, Z0) for s in WAVE_S]
    reverse = [swapped(driven(s[::-1, ::-1], 1.0, Z0, Z0)) for s in WAVE_S]
    wrong = [[v1, v2, -i1, i2] for v1, v2, i1, i2 in forward]
    found = blocks.s_from_drives(wrong, reverse)

    assert abs(found[0, 1, 0] - WAVE_S[0, 1, 0]) > 0.1 * abs(WAVE_S[0, 1, 0])


def test_s_from_one_drive_twice_fails():
    forward = [driven(s, 1.0, Z0, Z0) for s in WAVE_S]
    with pytest.raises(ValueError, match="not independent"):
        blocks.s_from_drives(forward, [[2 * value for value in row] for row in forward])


def test_s_from_drives_without_currents_fails():
    forward = [driven(s, 1.0, Z0, Z0)[:3] for s in WAVE_S]
    with pytest.raises(ValueError, match="v1, v2, i1 and i2"):
        blocks.s_from_drives(forward, forward)


# netlist parameters

def test_params_leave_a_subcircuits_own_parameters_local():
    text = """.param lb=3.9n held=0
.subckt coil a b l=1n
.param scale = {l * 2}
r1 a b {scale}
.ends coil
.param cext=5p
"""
    assert spice.params(text) == pytest.approx({"lb": 3.9e-9, "held": 0.0, "cext": 5e-12})


def test_params_refuse_a_garbled_top_level_value():
    with pytest.raises(ValueError, match="not a SPICE number"):
        spice.params(".param lb={2 * l}\n")


# gain modes

BOARD_TEXT = spice.expand(blocks.BOARD, skip=blocks.SUPPLIED)


def test_modes_are_the_board_parameter():
    assert blocks.MAIN_MODE == "high"
    assert blocks.mode_lines("high", BOARD_TEXT) == []
    assert blocks.mode_lines("low", BOARD_TEXT) == ["* low mode", "alterparam gain_low = 1", "reset", ""]


def test_mode_with_a_parameter_the_board_lacks_fails(monkeypatch):
    monkeypatch.setitem(blocks.MODES, "linearity", {"gain_low": 0, "lin_extra": 1})
    with pytest.raises(ValueError, match="lin_extra"):
        blocks.mode_lines("linearity", BOARD_TEXT)


def test_unknown_mode_fails():
    with pytest.raises(ValueError, match="unknown mode"):
        blocks.mode_lines("medium", BOARD_TEXT)


ANALYSES = ("noise ", "dc ", "ac ", "sp ")


@pytest.mark.parametrize("mode", list(blocks.MODES))
@pytest.mark.parametrize("plan", [blocks.BAND, blocks.WIDE], ids=["band", "wide"])
def test_deck_runs_every_part_in_its_mode(mode, plan):
    lines = blocks.deck("header.spice", "netlist.spice", plan, budget=True, mode=mode).splitlines()
    control = lines[lines.index(".control"):]
    analyses = [index for index, line in enumerate(control) if line.startswith(ANALYSES)]
    mode_set = [index for index, line in enumerate(control) if line.startswith("alterparam")]

    # the mode is set once, before the first analysis
    assert len(mode_set) == (0 if mode == blocks.MAIN_MODE else 1)
    assert all(index < analyses[0] for index in mode_set)

    # the whole circuit's noise, the polynomial, two drives a linear sweep, six die noise runs, mu on the wide plan
    kinds = [control[index].split()[0] for index in analyses]
    assert kinds.count("dc") == 1
    assert kinds.count("ac") == 2 * len(plan["linear"])
    assert kinds.count("noise") == 1 + len(blocks.SOURCES)
    assert kinds.count("sp") == (1 if "mu" in plan else 0)
    assert sum(line.startswith("write noise") for line in control) == len(blocks.SOURCES)
    assert "wrdata polynomial.dat vbe ic idd" in control


# printed figures

HIGH_FIGURES = {"nf_db": 1.0, "nfmin_db": 0.9, "transistor_nf_db": 1.0, "nf_error_db": 1e-7, "gain_db": 18.0,
                "s11_db": -14.0, "iip3_dbm": -4.5, "iip3_lower_dbm": -4.4, "iip3_upper_dbm": -4.5,
                "array_current_ma": 13.2, "idd_op_ma": 14.5}
LOW_FIGURES = {"nf_db": 6.0, "nfmin_db": 5.5, "transistor_nf_db": 6.0, "nf_error_db": 2e-7, "gain_db": 6.5,
               "s11_db": -15.0, "iip3_dbm": -3.0, "iip3_lower_dbm": -2.9, "iip3_upper_dbm": -3.0,
               "array_current_ma": 13.1, "idd_op_ma": 14.4}

# the names that the bench printed before it gave the low-gain intercept, which the sign-off and records read
NAMES_BEFORE = ("nf_db", "nfmin_db", "transistor_nf_db", "nf_error_db", "gain_db", "s11_db", "iip3_dbm",
                "iip3_lower_dbm", "iip3_upper_dbm", "array_current_ma", "idd_op_ma", "gain_low_db", "step_db",
                "nf_low_db", "transistor_nf_low_db", "nf_low_error_db", "s11_low_db")


def test_bench_keeps_its_names_and_adds_the_low_gain_intercept():
    names = bench.names()

    assert set(NAMES_BEFORE) <= set(names)
    assert {"iip3_low_dbm", "iip3_low_lower_dbm", "iip3_low_upper_dbm"} <= set(names)
    assert len(names) == len(set(names))


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_printed_figures_keep_each_mode_apart(order):
    by_mode = {mode: {"high": HIGH_FIGURES, "low": LOW_FIGURES}[mode] for mode in order}
    found = bench.printed(by_mode)

    assert found["gain_db"] == 18.0
    assert found["gain_low_db"] == 6.5
    assert found["step_db"] == pytest.approx(11.5)
    assert found["nf_low_error_db"] == 2e-7
    assert found["iip3_dbm"] == -4.5
    assert found["iip3_low_dbm"] == -3.0
    assert found["iip3_low_upper_dbm"] == -3.0
    assert found["idd_op_low_ma"] == 14.4


def test_printed_figures_without_a_mode_fail():
    with pytest.raises(KeyError):
        bench.printed({"high": HIGH_FIGURES})


# reference-current crossing of the records

sys.path.insert(0, str(ROOT / "scripts"))

import model_runs  # noqa: E402

# IIP3 of -14 dBm at 1 mA and -10 dBm at 4 mA cross -12 dBm halfway in log current, at 2 mA
SWEEP = [(1.0, -14.0), (4.0, -10.0), (13.0, -4.0)]


@pytest.mark.parametrize("points", [SWEEP, SWEEP[::-1]], ids=["rising", "reversed"])
def test_crossing_current_interpolates_in_log_current(points):
    assert model_runs.crossing_current(points) == "2.00 mA"


def test_crossing_current_outside_the_sweep():
    assert model_runs.crossing_current([(2.0, -8.0), (13.0, -4.0)]) == "none swept, IIP3 above the limit down to 2.00 mA"
    assert model_runs.crossing_current([(2.0, -20.0), (13.0, -13.0)]) == "none swept, IIP3 below the limit up to 13.00 mA"
    assert model_runs.crossing_current([]) == "no run gave figures"


def test_needed_current_keeps_each_mode_apart():
    rows = [["typical", "high", "1.34", "13.0", "18", "1", "-13", "-4.0"],
            ["typical", "high", "0.1", "1.0", "18", "1", "-13", "-14.0"],
            ["typical", "low", "1.34", "13.0", "6", "6", "-15", "-13.0"],
            ["typical", "low", "0.1", "1.0", "6", "6", "-15", "-20.0"]]
    found = model_runs.needed_current(rows)

    assert found["typical", "high"] == f"{13.0 ** 0.2:.2f} mA"
    assert found["typical", "low"] == "none swept, IIP3 below the limit up to 13.00 mA"
    assert found["slow_hot", "low"] == "no run gave figures"


def test_polynomial_swept_downwards_reads_the_same(run_copy):
    upwards = blocks.read(run_copy, OUTPUT)
    path = run_copy / "polynomial.dat"
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header, *rows[::-1]]) + "\n")
    downwards = blocks.read(run_copy, OUTPUT)

    assert downwards.vbe == pytest.approx(upwards.vbe, rel=1e-15)
    assert downwards.ic == pytest.approx(upwards.ic, rel=1e-15)
    assert downwards.idd_ma == upwards.idd_ma
