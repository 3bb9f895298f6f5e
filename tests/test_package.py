import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN_DIR = ROOT / "build" / "test_package"

# l and q of the fixture's coils: LB, a bond wire, a downbond and the gndc pair
COILS = [(3.9e-9, 30.0), (1e-9, 20.0), (0.15e-9, 20.0), (0.1e-9, 20.0)]
Q_TOLERANCE = 0.01  # relative, as the fixture's comment states from 10 MHz to 20 GHz
L_TOLERANCE = 0.01  # relative, at 1.8 GHz
CENTRE = 1.8e9

DECK = """\
* package coils of the board fixture on their own, each driven by 1 V
.param constant_q={held}
{subcircuits}
{instances}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 20 10meg 20g
{lets}
wrdata coils.dat {vectors}
.endc
.end
"""


def package_subcircuit():
    text = (ROOT / "benches" / "board.sp").read_text()
    match = re.search(r"^\.subckt fagel_package_coil\b.*?^\.ends fagel_package_coil$", text, re.M | re.S)
    if match is None:
        raise AssertionError("benches/board.sp has no fagel_package_coil")
    return match.group(0)


def run_coils(held):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = RUN_DIR / f"held{held}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # a self-resonance far above the sweep, so that the winding capacitance leaves the loss alone
    instances = "\n".join(f"x{k} n{k} 0 fagel_package_coil l={l} q={q} srf=1e15 held={{constant_q}}\n"
                          f"v{k} n{k} 0 dc 0 ac 1" for k, (l, q) in enumerate(COILS))
    lets = "\n".join(f"let zr{k} = real(-v(n{k}) / i(v{k}))\nlet zi{k} = imag(-v(n{k}) / i(v{k}))"
                     for k in range(len(COILS)))
    vectors = " ".join(f"zr{k} zi{k}" for k in range(len(COILS)))
    subcircuits = package_subcircuit() + "\n" + (ROOT / "spice" / "lumped.sp").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "coils.sp").write_text(DECK.format(held=held, subcircuits=subcircuits, instances=instances,
                                                 lets=lets, vectors=vectors))
    done = subprocess.run(["ngspice", "-b", "coils.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "error" not in output.lower(), output
    header, *rows = (folder / "coils.dat").read_text().splitlines()
    assert header.split()[0] == "frequency"
    table = np.array([[float(field) for field in row.split()] for row in rows if row.strip()])
    assert table.shape == (67, 1 + 2 * len(COILS))
    frequency = table[:, 0]
    return frequency, [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(len(COILS))]


@pytest.fixture(scope="module")
def held():
    return run_coils(1)


@pytest.fixture(scope="module")
def at_centre():
    return run_coils(0)


@pytest.mark.parametrize("index", range(len(COILS)))
def test_held_coil_keeps_its_q_from_10_mhz_to_20_ghz(held, index):
    frequency, impedances = held
    _, q = COILS[index]
    quality = impedances[index].imag / impedances[index].real
    assert frequency[0] == pytest.approx(10e6) and frequency[-1] == pytest.approx(20e9, rel=1e-3)
    assert np.all(np.abs(quality / q - 1) < Q_TOLERANCE), quality


@pytest.mark.parametrize("index", range(len(COILS)))
def test_held_coil_has_its_inductance_at_1_8_ghz(held, index):
    frequency, impedances = held
    l, _ = COILS[index]
    inductance = impedances[index].imag / (2 * math.pi * frequency)
    assert np.interp(CENTRE, frequency, inductance) == pytest.approx(l, rel=L_TOLERANCE)


# the fixture's usual coil holds q at 1.8 GHz alone: near the old 9 GHz dip its parallel resistor takes q under half
@pytest.mark.parametrize("index", range(len(COILS)))
def test_usual_coil_holds_q_at_1_8_ghz_only(at_centre, index):
    frequency, impedances = at_centre
    _, q = COILS[index]
    quality = impedances[index].imag / impedances[index].real
    assert np.interp(CENTRE, frequency, quality) == pytest.approx(q, rel=0.01)
    assert np.interp(9e9, frequency, quality) < q / 2


# a constant phase ties the inductance to the frequency: l (f / 1.8 GHz)^(alpha - 1), tan(alpha pi / 2) = q
@pytest.mark.parametrize("index", range(len(COILS)))
def test_held_coil_inductance_falls_as_its_constant_phase(held, index):
    frequency, impedances = held
    l, q = COILS[index]
    alpha = 2 / math.pi * math.atan(q)
    inductance = impedances[index].imag / (2 * math.pi * frequency)
    for point in (10e6, 9e9, 20e9):
        expected = l * (point / CENTRE) ** (alpha - 1)
        assert np.interp(point, frequency, inductance) == pytest.approx(expected, rel=L_TOLERANCE), point
