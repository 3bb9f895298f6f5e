import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

# relative round-off allowed on Gopt^2 and Fmin before a fit is refused
ROUND_OFF = 1e-9


@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn: float
    gopt: float
    bopt: float

    @property
    def nfmin_db(self):
        return 10.0 * math.log10(self.fmin)

    @property
    def yopt(self):
        return complex(self.gopt, self.bopt)

    @property
    def zopt(self):
        if self.yopt == 0:
            raise ValueError("Yopt is zero, so Zopt is not finite")
        return 1.0 / self.yopt

    @property
    def rs_opt(self):
        return self.zopt.real

    @property
    def xs_opt(self):
        return self.zopt.imag

    def noise_factor(self, source_admittance):
        ys = complex(source_admittance)
        if not ys.real > 0:
            raise ValueError(f"source conductance must be positive, got {ys.real}")
        return self.fmin + self.rn / ys.real * abs(ys - self.yopt) ** 2


def noise_factor(s_added, source_resistance):
    """Noise factor of a run whose source resistor is noiseless.

    s_added is the input-referred noise voltage density in V^2/Hz, referred
    to the source voltage in series with the source impedance. ngspice prints
    inoise_spectrum in V/sqrt(Hz), so square it first.
    """
    s_added = float(s_added)
    source_resistance = float(source_resistance)
    if not (math.isfinite(s_added) and math.isfinite(source_resistance)):
        raise ValueError("noise density and source resistance must be finite")
    if s_added < 0:
        raise ValueError(f"noise density must not be negative, got {s_added}")
    if source_resistance <= 0:
        raise ValueError(f"source resistance must be positive, got {source_resistance}")
    return 1.0 + s_added / (4.0 * BOLTZMANN * T0 * source_resistance)


def fit_noise_parameters(source_admittances, noise_factors):
    """Least-squares fit of Fmin, Rn and Yopt after Lane.

    F = A + B Gs + (C + B Bs^2 + D Bs) / Gs, with Rn = B, Bopt = -D / 2B,
    Gopt = sqrt(4BC - D^2) / 2B and Fmin = A + sqrt(4BC - D^2).
    """
    ys = np.asarray(source_admittances, dtype=complex).ravel()
    factors = np.asarray(noise_factors, dtype=float).ravel()

    # input checks
    if ys.size != factors.size:
        raise ValueError("need one noise factor per source admittance")
    if not (np.all(np.isfinite(ys)) and np.all(np.isfinite(factors))):
        raise ValueError("admittances and noise factors must be finite")
    if len({(y.real, y.imag) for y in ys}) < 4:
        raise ValueError("need at least four distinct source admittances")
    if np.any(ys.real <= 0):
        raise ValueError("every source conductance must be positive")
    if np.any(factors < 1):
        raise ValueError("a noise factor below 1 is not physical")

    # linear least squares
    gs = ys.real
    bs = ys.imag
    basis = np.column_stack([np.ones_like(gs), gs + bs**2 / gs, 1.0 / gs, bs / gs])
    scale = np.linalg.norm(basis, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(basis / scale, factors, rcond=None)
    if rank < 4:
        raise ValueError("the source admittances do not determine four noise parameters")
    a, b, c, d = solution / scale

    # back to noise parameters
    if not b > 0:
        raise ValueError(f"fit gives Rn = {b:.4g} ohm, which is not positive")
    bopt = -d / (2.0 * b)
    gopt_squared = c / b - bopt**2

    # A lossless or purely series two-port has Gopt = 0, which round-off can
    # push just below zero. Clip that, and refuse anything larger.
    admittance_scale = float(np.mean(np.abs(ys) ** 2))
    if gopt_squared < -ROUND_OFF * admittance_scale:
        raise ValueError(f"fit gives Gopt^2 = {gopt_squared:.4g} S^2, which is negative")
    gopt = math.sqrt(max(gopt_squared, 0.0))
    fmin = a + 2.0 * b * gopt
    if fmin < 1.0 - ROUND_OFF:
        raise ValueError(f"fit gives Fmin = {fmin:.6g}, below 1")

    return NoiseParameters(fmin=float(max(fmin, 1.0)), rn=float(b), gopt=gopt, bopt=float(bopt))


def _sweep_arrays(densities, nfmin_db):
    densities = np.asarray(densities, dtype=float).ravel()
    nfmin_db = np.asarray(nfmin_db, dtype=float).ravel()
    if densities.size == 0 or densities.size != nfmin_db.size:
        raise ValueError("need one NFmin per density, and at least one point")
    if not (np.all(np.isfinite(densities)) and np.all(np.isfinite(nfmin_db))):
        raise ValueError("sweep values must be finite")
    if np.any(densities <= 0):
        raise ValueError("densities must be positive")
    if np.unique(densities).size != densities.size:
        raise ValueError("a density appears twice in the sweep")
    order = np.argsort(densities)
    return densities[order], nfmin_db[order]


def optimum_density(densities, nfmin_db):
    """Density with the least NFmin, and that NFmin, whatever the row order."""
    densities, nfmin_db = _sweep_arrays(densities, nfmin_db)

    # argmin on the sorted sweep takes the lower density on a tie
    best = int(np.argmin(nfmin_db))
    return float(densities[best]), float(nfmin_db[best])


def design_cost_db(densities, nfmin_db, design_density):
    """NFmin at the design density above the least NFmin of the sweep.

    Between points NFmin is interpolated linearly in log density, and a
    design density outside the sweep is refused.
    """
    densities, nfmin_db = _sweep_arrays(densities, nfmin_db)
    design_density = float(design_density)
    if not (densities[0] <= design_density <= densities[-1]):
        raise ValueError(
            f"design density {design_density:.4g} lies outside the sweep "
            f"({densities[0]:.4g} to {densities[-1]:.4g})"
        )
    at_design = float(np.interp(np.log(design_density), np.log(densities), nfmin_db))
    return at_design - float(np.min(nfmin_db))


def check_design_density(densities, nfmin_db, design_density, limit_db):
    """Return the NFmin cost of the design density, or raise when it exceeds limit_db."""
    cost = design_cost_db(densities, nfmin_db, design_density)
    if cost > limit_db:
        raise ValueError(
            f"design density {design_density:.4g} costs {cost:.4f} dB of NFmin, "
            f"more than the allowed {limit_db} dB"
        )
    return cost


_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.#\[\]@]*)\s*=\s*(.*?)\s*$")


def read_values(text, names):
    """Values of the named `name = number` lines in ngspice output.

    Names match case-insensitively, because ngspice lowers vector names.
    A name that is missing, given twice, or not followed by one finite real
    number raises ValueError.
    """
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        match = _ASSIGNMENT.match(line)
        if not match:
            continue
        key = match.group(1).lower()
        if key not in wanted:
            continue
        name = wanted[key]
        if name in found:
            raise ValueError(f"{name} is printed more than once")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{name} has no readable value: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {match.group(2)!r}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing from the output: {', '.join(missing)}")
    return found


SWEEP_COLUMNS = (
    "density_ma_um2",
    "ic_ua",
    "nfmin_db",
    "rs_opt_ohm",
    "xs_opt_ohm",
    "rn_ohm",
    "ft_ghz",
    "beta",
)


def read_sweep(path):
    """Columns of a unit sweep csv as float arrays. Lines starting with # are skipped."""
    path = Path(path)
    with path.open(newline="") as handle:
        rows = [line for line in handle if not line.lstrip().startswith("#") and line.strip()]
    reader = csv.reader(rows)
    header = next(reader, None)
    if header is None:
        raise ValueError(f"{path} has no header")
    header = [column.strip() for column in header]
    missing = [column for column in SWEEP_COLUMNS if column not in header]
    if missing:
        raise ValueError(f"{path} lacks columns: {', '.join(missing)}")

    columns = {column: [] for column in header}
    for number, row in enumerate(reader, start=1):
        if len(row) != len(header):
            raise ValueError(f"{path}: data row {number} has {len(row)} fields, not {len(header)}")
        for column, cell in zip(header, row):
            try:
                value = float(cell)
            except ValueError:
                raise ValueError(f"{path}: data row {number}, {column} = {cell!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: data row {number}, {column} is not finite")
            columns[column].append(value)
    if not columns[header[0]]:
        raise ValueError(f"{path} has no data rows")
    return {column: np.array(values) for column, values in columns.items()}
