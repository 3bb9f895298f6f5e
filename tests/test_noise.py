import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import noise

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
RUN_DIR = REPO / "build" / "test_noise"

FREQUENCY = 1.8e9
LOSS_DB = 6.0
TOLERANCE_DB = 0.01

SOURCE_IMPEDANCES = [50, 25, 100 + 45j, 40 + 20j, 70 + 90j, 30 - 25j]


def pad_resistors(loss_db):
    k = 10 ** (loss_db / 20)
    return 50 * (k + 1) / (k - 1), 50 * (k * k - 1) / (2 * k)


def pi_pad_noise_factor(source_impedance, loss_db=LOSS_DB):
    """Noise factor of a pi pad at T0 by nodal analysis, load noiseless."""
    shunt, series = pad_resistors(loss_db)
    g_shunt = 1 / shunt
    g_series = 1 / series
    ys = 1 / source_impedance

    # nodes: pad input, pad output into 50 ohm
    y = np.array(
        [
            [ys + g_shunt + g_series, -g_series],
            [-g_series, g_series + g_shunt + 1 / 50],
        ]
    )
    z = np.linalg.inv(y)
    z_out_in = z[1, 0]
    z_out_out = z[1, 1]

    # each resistor's noise current, 4kT0/R, to the output voltage
    kt4 = 4 * noise.BOLTZMANN * noise.T0
    s_out = kt4 * (
        g_shunt * abs(z_out_in) ** 2
        + g_series * abs(z_out_in - z_out_out) ** 2
        + g_shunt * abs(z_out_out) ** 2
    )
    gain = abs(z_out_in * ys) ** 2
    return noise.noise_factor(s_out / gain, source_impedance.real)


def expected_pad_rn(loss_db=LOSS_DB):
    # with the input shorted only the series and output resistors count
    shunt, series = pad_resistors(loss_db)
    return series + series**2 / shunt


def db(factor):
    return 10 * math.log10(factor)


# attenuator, analytic


def test_pad_matched_noise_figure_equals_loss():
    assert db(pi_pad_noise_factor(50 + 0j)) == pytest.approx(LOSS_DB, abs=TOLERANCE_DB)


def test_pad_fit_gives_loss_and_50_ohm():
    admittances = [1 / complex(z) for z in SOURCE_IMPEDANCES]
    factors = [pi_pad_noise_factor(complex(z)) for z in SOURCE_IMPEDANCES]
    parameters = noise.fit_noise_parameters(admittances, factors)

    assert parameters.nfmin_db == pytest.approx(LOSS_DB, abs=TOLERANCE_DB)
    assert parameters.rs_opt == pytest.approx(50, abs=0.01)
    assert parameters.xs_opt == pytest.approx(0, abs=0.01)
    assert parameters.rn == pytest.approx(expected_pad_rn(), rel=1e-6)


# attenuator through ngspice


@pytest.fixture(scope="module")
def pad_run():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if RUN_DIR.exists():
        shutil.rmtree(RUN_DIR)
    RUN_DIR.mkdir(parents=True)
    (RUN_DIR / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(CASES / "attenuator.sp", RUN_DIR)

    result = subprocess.run(
        ["ngspice", "-b", "attenuator.sp"], cwd=RUN_DIR, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr

    names = ["rshunt", "rseries"]
    for index in range(1, 6):
        names += [f"rs_{index}", f"ls_{index}", f"vn_{index}"]
    values = noise.read_values(result.stdout, names)

    admittances = []
    factors = []
    for index in range(1, 6):
        resistance = values[f"rs_{index}"]
        reactance = 2 * math.pi * FREQUENCY * values[f"ls_{index}"]
        admittances.append(1 / complex(resistance, reactance))
        factors.append(noise.noise_factor(values[f"vn_{index}"] ** 2, resistance))
    return values, admittances, factors


def test_pad_deck_has_the_designed_resistors(pad_run):
    values, _, _ = pad_run
    shunt, series = pad_resistors(LOSS_DB)
    assert values["rshunt"] == pytest.approx(shunt, rel=1e-9)
    assert values["rseries"] == pytest.approx(series, rel=1e-9)


def test_pad_ngspice_noise_figure_equals_loss(pad_run):
    values, _, factors = pad_run
    assert values["rs_1"] == 50
    assert db(factors[0]) == pytest.approx(LOSS_DB, abs=TOLERANCE_DB)


def test_pad_ngspice_fit_matches_analysis(pad_run):
    _, admittances, factors = pad_run
    parameters = noise.fit_noise_parameters(admittances, factors)

    assert parameters.nfmin_db == pytest.approx(LOSS_DB, abs=TOLERANCE_DB)
    assert parameters.rs_opt == pytest.approx(50, abs=0.05)
    assert parameters.xs_opt == pytest.approx(0, abs=0.05)
    assert parameters.rn == pytest.approx(expected_pad_rn(), rel=1e-4)
    for admittance, factor in zip(admittances, factors):
        assert factor == pytest.approx(pi_pad_noise_factor(1 / admittance), rel=1e-6)


# series resistor


def test_series_resistor_fit():
    resistance = 30.0
    admittances = [1 / complex(z) for z in SOURCE_IMPEDANCES]
    s_added = 4 * noise.BOLTZMANN * noise.T0 * resistance
    factors = [noise.noise_factor(s_added, (1 / y).real) for y in admittances]
    parameters = noise.fit_noise_parameters(admittances, factors)

    assert parameters.fmin == pytest.approx(1.0, abs=1e-9)
    assert parameters.nfmin_db == pytest.approx(0.0, abs=1e-6)
    assert parameters.rn == pytest.approx(resistance, rel=1e-9)
    assert abs(parameters.yopt) < 1e-6


def test_noise_factor_of_series_resistor_at_50_ohm():
    s_added = 4 * noise.BOLTZMANN * noise.T0 * 50
    assert noise.noise_factor(s_added, 50) == pytest.approx(2.0, rel=1e-12)


# known noise parameters


KNOWN = noise.NoiseParameters(fmin=1.08, rn=12.0, gopt=0.011, bopt=-0.007)


def known_admittances():
    return [
        0.02 + 0.0j,
        0.005 - 0.01j,
        0.011 - 0.007j,
        0.03 + 0.015j,
        0.008 + 0.004j,
        0.015 - 0.02j,
    ]


def test_known_parameters_round_trip():
    admittances = known_admittances()
    factors = [KNOWN.noise_factor(y) for y in admittances]
    parameters = noise.fit_noise_parameters(admittances, factors)

    assert parameters.fmin == pytest.approx(KNOWN.fmin, rel=1e-9)
    assert parameters.rn == pytest.approx(KNOWN.rn, rel=1e-9)
    assert parameters.gopt == pytest.approx(KNOWN.gopt, rel=1e-9)
    assert parameters.bopt == pytest.approx(KNOWN.bopt, rel=1e-9)
    assert parameters.zopt == pytest.approx(1 / complex(KNOWN.gopt, KNOWN.bopt), rel=1e-9)


def test_known_parameters_any_order():
    admittances = known_admittances()[::-1]
    factors = [KNOWN.noise_factor(y) for y in admittances]
    parameters = noise.fit_noise_parameters(admittances, factors)
    assert parameters.fmin == pytest.approx(KNOWN.fmin, rel=1e-9)
    assert parameters.gopt == pytest.approx(KNOWN.gopt, rel=1e-9)


def test_unit_scale_parameters_round_trip():
    # the unit sweep fits admittances near 1e-4 S
    unit = noise.NoiseParameters(fmin=1.055, rn=396.0, gopt=6.7e-5, bopt=-4.3e-5)
    admittances = [1 / complex(r, x) for r, x in [(5e3, 3e3), (8e3, 9e3), (12e3, 4e3), (15e3, 12e3), (10e3, 7e3)]]
    factors = [unit.noise_factor(y) for y in admittances]
    parameters = noise.fit_noise_parameters(admittances, factors)
    assert parameters.fmin == pytest.approx(unit.fmin, rel=1e-9)
    assert parameters.zopt == pytest.approx(unit.zopt, rel=1e-7)


# J_opt and the design density, rows in any order

DENSITIES = [0.2, 0.4, 0.8, 1.6]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize(
    "nfmin, expected",
    [
        ([0.30, 0.22, 0.25, 0.27], 0.4),
        ([0.21, 0.22, 0.25, 0.27], 0.2),
        ([0.30, 0.28, 0.25, 0.20], 1.6),
    ],
    ids=["inside", "first", "last"],
)
def test_optimum_density_any_order(nfmin, expected, reverse):
    densities = DENSITIES[::-1] if reverse else DENSITIES
    values = nfmin[::-1] if reverse else nfmin
    optimum, least = noise.optimum_density(densities, values)
    assert optimum == expected
    assert least == min(nfmin)


@pytest.mark.parametrize("reverse", [False, True])
def test_design_cost_any_order(reverse):
    nfmin = [0.30, 0.22, 0.25, 0.27]
    densities = DENSITIES[::-1] if reverse else DENSITIES
    values = nfmin[::-1] if reverse else nfmin

    assert noise.design_cost_db(densities, values, 0.8) == pytest.approx(0.03)
    assert noise.check_design_density(densities, values, 0.8, 0.05) == pytest.approx(0.03)
    with pytest.raises(ValueError, match="costs"):
        noise.check_design_density(densities, values, 1.6, 0.04)


def test_design_cost_interpolates_in_log_density():
    cost = noise.design_cost_db([0.4, 1.6], [0.2, 0.3], 0.8)
    assert cost == pytest.approx(0.05)


def test_design_density_outside_sweep_refused():
    with pytest.raises(ValueError, match="outside"):
        noise.design_cost_db(DENSITIES, [0.3, 0.22, 0.25, 0.27], 3.2)


def test_sweep_with_repeated_density_refused():
    with pytest.raises(ValueError, match="twice"):
        noise.optimum_density([0.2, 0.4, 0.4], [0.3, 0.2, 0.25])


def test_sweep_with_nan_refused():
    with pytest.raises(ValueError, match="finite"):
        noise.optimum_density([0.2, 0.4, 0.8], [0.3, float("nan"), 0.25])


# refused fits


def good_fit_input():
    admittances = known_admittances()
    return admittances, [KNOWN.noise_factor(y) for y in admittances]


def test_fewer_than_four_points_refused():
    admittances, factors = good_fit_input()
    with pytest.raises(ValueError, match="four"):
        noise.fit_noise_parameters(admittances[:3], factors[:3])


def test_repeated_admittances_refused():
    admittances, factors = good_fit_input()
    admittances = admittances[:3] + [admittances[0]]
    factors = factors[:3] + [factors[0]]
    with pytest.raises(ValueError, match="four"):
        noise.fit_noise_parameters(admittances, factors)


def test_nan_factor_refused():
    admittances, factors = good_fit_input()
    factors[2] = float("nan")
    with pytest.raises(ValueError, match="finite"):
        noise.fit_noise_parameters(admittances, factors)


def test_nan_admittance_refused():
    admittances, factors = good_fit_input()
    admittances[1] = complex(float("nan"), 0)
    with pytest.raises(ValueError, match="finite"):
        noise.fit_noise_parameters(admittances, factors)


def test_factor_below_one_refused():
    admittances, factors = good_fit_input()
    factors[0] = 0.99
    with pytest.raises(ValueError, match="below 1"):
        noise.fit_noise_parameters(admittances, factors)


def test_non_positive_conductance_refused():
    admittances, factors = good_fit_input()
    admittances[0] = complex(0.0, 0.01)
    with pytest.raises(ValueError, match="positive"):
        noise.fit_noise_parameters(admittances, factors)


def test_mismatched_lengths_refused():
    admittances, factors = good_fit_input()
    with pytest.raises(ValueError, match="one noise factor"):
        noise.fit_noise_parameters(admittances, factors[:-1])


def test_admittances_on_one_susceptance_refused():
    admittances = [0.005 - 0.01j, 0.01 - 0.01j, 0.02 - 0.01j, 0.04 - 0.01j]
    factors = [KNOWN.noise_factor(y) for y in admittances]
    with pytest.raises(ValueError, match="determine"):
        noise.fit_noise_parameters(admittances, factors)


def lane(admittances, a, b, c, d):
    return [a + b * y.real + (c + b * y.imag**2 + d * y.imag) / y.real for y in admittances]


def test_negative_rn_refused():
    admittances = known_admittances()
    factors = lane(admittances, 1.6, -5.0, 0.0, 0.0)
    assert min(factors) >= 1
    with pytest.raises(ValueError, match="Rn"):
        noise.fit_noise_parameters(admittances, factors)


def test_negative_gopt_squared_refused():
    admittances = known_admittances()
    factors = lane(admittances, 1.5, 10.0, -1e-4, 0.0)
    assert min(factors) >= 1
    with pytest.raises(ValueError, match="Gopt"):
        noise.fit_noise_parameters(admittances, factors)


def test_noise_factor_inputs_refused():
    with pytest.raises(ValueError):
        noise.noise_factor(float("nan"), 50)
    with pytest.raises(ValueError):
        noise.noise_factor(-1e-18, 50)
    with pytest.raises(ValueError):
        noise.noise_factor(1e-18, 0)


# ngspice output reader


OUTPUT = """Note: Compatibility modes selected: hs a
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ic = 6.3999999999e-05
ib = 7.9992219668e-08
ft = 6.6070000000e+10
"""


def test_reader_reads_values():
    values = noise.read_values(OUTPUT, ["ic", "ib", "ft"])
    assert values == {"ic": 6.3999999999e-05, "ib": 7.9992219668e-08, "ft": 6.607e10}


def test_reader_names_ignore_case():
    assert noise.read_values("NFmin = 0.25\n", ["nfmin"]) == {"nfmin": 0.25}


@pytest.mark.parametrize(
    "line",
    ["ft = 6.6.07e10", "ft = nan", "ft =", "ft = 1.0,0.0", "ft = inf", "ft = 6.6e10 GHz"],
)
def test_reader_refuses_garbled_value(line):
    with pytest.raises(ValueError, match="ft"):
        noise.read_values(OUTPUT.replace("ft = 6.6070000000e+10", line), ["ic", "ft"])


def test_reader_refuses_missing_name():
    with pytest.raises(ValueError, match="missing.*vn_1"):
        noise.read_values(OUTPUT, ["ic", "vn_1"])


def test_reader_refuses_repeated_name():
    with pytest.raises(ValueError, match="more than once"):
        noise.read_values(OUTPUT + "ic = 1e-3\n", ["ic"])


# sweep csv reader

HEADER = ",".join(noise.SWEEP_COLUMNS)


def test_csv_reader_skips_comments(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(
        "# generated by: test\n"
        f"{HEADER}\n"
        "# a note between rows\n"
        "0.5,31.5,0.22,10000,12000,600,35,790\n"
        "1.0,63.0,0.23,10500,6800,395,66,800\n"
    )
    sweep = noise.read_sweep(path)
    assert list(sweep["density_ma_um2"]) == [0.5, 1.0]
    assert list(sweep["beta"]) == [790, 800]


def test_csv_reader_refuses_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_sweep(tmp_path / "absent.csv")


def test_csv_reader_refuses_garbled_cell(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(f"{HEADER}\n0.5,31.5,0.2x2,10000,12000,600,35,790\n")
    with pytest.raises(ValueError, match="nfmin_db"):
        noise.read_sweep(path)


def test_csv_reader_refuses_short_row(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(f"{HEADER}\n0.5,31.5,0.22,10000\n")
    with pytest.raises(ValueError, match="fields"):
        noise.read_sweep(path)


def test_csv_reader_refuses_missing_column(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("density_ma_um2,nfmin_db\n0.5,0.22\n")
    with pytest.raises(ValueError, match="lacks columns"):
        noise.read_sweep(path)


def test_csv_reader_refuses_empty_sweep(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(f"# generated by: test\n{HEADER}\n")
    with pytest.raises(ValueError, match="no data"):
        noise.read_sweep(path)


# the recorded unit sweep


def test_recorded_unit_sweep():
    path = REPO / "runs" / "unit_sweep.csv"
    assert path.read_text().startswith("# generated by: ")
    sweep = noise.read_sweep(path)
    design = sweep["density_ma_um2"][np.argmin(abs(sweep["ic_ua"] - 64.0))]
    cost = noise.check_design_density(sweep["density_ma_um2"], sweep["nfmin_db"], design, 0.05)
    assert 0 <= cost <= 0.05
