import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.optimize
import skrf as rf

from model import noise, spice
from model.blocks import BOARD
from model.budget import label_of

BOLTZMANN = noise.BOLTZMANN
T0 = noise.T0
Z0 = 50.0
KELVIN = 273.15

# lumped.sp sets each coil's q at 1.8 GHz (1.1309734e10 rad/s)
Q_OMEGA = 2 * math.pi * 1.8e9

S_NAMES = {"s11_db": (0, 0), "s21_db": (1, 0), "s12_db": (0, 1), "s22_db": (1, 1)}
TONES = (1.80e9, 1.84e9)
BAND = (1.75e9, 1.85e9)
CENTRE = 1.8e9


@dataclass(frozen=True)
class Coil:
    l: float
    q: float
    srf: float

    def impedance(self, frequency):
        """lumped.sp's fagel_coil: series loss and a parallel resistor sharing the loss, and the winding capacitance."""
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        series = 1j * omega * self.l + Q_OMEGA * self.l / (2 * self.q)
        parallel = 2 * self.q * Q_OMEGA * self.l
        winding = 1 / ((2 * np.pi * self.srf) ** 2 * self.l)
        return 1 / (1 / series + 1 / parallel + 1j * omega * winding)


@dataclass(frozen=True)
class Board:
    """The series signal path of benches/board.sp: LB with the input bond wire, and the output bond wire.

    The pads, the downbonds and the supply and reference pins return through the die's ground nets, which the
    output current shares, so they stay inside the die's block simulation.
    """
    lb: Coil
    bond_in: Coil
    bond_out: Coil

    @classmethod
    def read(cls, path=BOARD):
        text = Path(path).read_text()

        def coil(name):
            _, values = spice.instance(text, name)
            return Coil(values["l"], values["q"], values["srf"])

        return cls(lb=coil("xlb"), bond_in=coil("xbondin"), bond_out=coil("xbondout"))


def frequency_axis(frequency):
    return rf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="hz")


def _network(frequency, abcd, correlation, name):
    """A two-port from its ABCD matrix and its ABCD-form noise correlation matrix (4kT convention)."""
    axis = frequency_axis(frequency)
    network = rf.Network(frequency=axis, s=rf.network.a2s(abcd, Z0), z0=Z0, name=name)
    network.noise = correlation
    network.noise_freq = axis
    return network


def _lumped(frequency, value, kelvin, name, place):
    """A series impedance or shunt admittance with its thermal noise, 4 k T Re of the element."""
    value = np.asarray(value, dtype=complex)
    count = value.size
    abcd = np.zeros((count, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, place[0], place[1]] = value
    correlation = np.zeros((count, 2, 2), dtype=complex)
    correlation[:, place[0], place[0]] = 4 * BOLTZMANN * kelvin * value.real
    return _network(frequency, abcd, correlation, name)


def series(frequency, impedance, kelvin, name):
    """Series impedance Z: ABCD B = Z, noise voltage 4 k T Re(Z)."""
    return _lumped(frequency, impedance, kelvin, name, (0, 1))


def shunt(frequency, admittance, kelvin, name):
    """Shunt admittance Y: ABCD C = Y, noise current 4 k T Re(Y)."""
    return _lumped(frequency, admittance, kelvin, name, (1, 0))


def noisy_two_port(frequency, s, parameters, name):
    """A two-port from its S-parameters and its noise parameters (Fmin, Rn, Yopt at T0)."""
    correlation = np.array([correlation_matrix(item) for item in parameters])
    return _network(frequency, rf.network.s2a(np.asarray(s), Z0), correlation, name)


def correlation_matrix(parameters):
    """ABCD-form correlation matrix of a noisy two-port, from its noise parameters."""
    rn, yopt, fmin = parameters.rn, parameters.yopt, parameters.fmin
    return 4 * BOLTZMANN * T0 * np.array([[rn, (fmin - 1) / 2 - rn * np.conj(yopt)],
                                            [(fmin - 1) / 2 - rn * yopt, rn * abs(yopt) ** 2]])


def noise_factor(correlation, source_impedance):
    """F of a two-port with ABCD-form correlation matrix C: 1 + z^H C z / (4 k T0 Re Zs), z = (1, Zs)."""
    z = np.array([1.0, complex(source_impedance)])
    added = np.real(np.conj(z) @ correlation @ z)
    return 1 + added / (4 * BOLTZMANN * T0 * complex(source_impedance).real)


def parameters_of(correlation):
    """Fmin, Rn and Yopt of a two-port from its ABCD-form correlation matrix."""
    scale = 4 * BOLTZMANN * T0
    rn = correlation[0, 0].real / scale
    ratio = correlation[0, 1] / correlation[0, 0]
    bopt = ratio.imag
    gopt = math.sqrt(max(correlation[1, 1].real / correlation[0, 0].real - bopt ** 2, 0.0))
    fmin = 1 + 2 * (correlation[0, 1] + correlation[0, 0] * complex(gopt, -bopt)).real / scale
    return noise.NoiseParameters(fmin=fmin, rn=rn, gopt=gopt, bopt=bopt)


def mu(s):
    """Edwards-Sinsky stability factor of each two-port in s."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def db20(value):
    return 20 * np.log10(np.abs(value))


def db10(value):
    return 10 * np.log10(value)


@dataclass
class Polynomial:
    """Array collector current about its bias point: i = a1 v + a2 v^2 + a3 v^3, v the base-emitter change."""
    bias_current: float
    bias_vbe: float
    a1: float
    a2: float
    a3: float

    @classmethod
    def fit(cls, vbe, ic, centre_index=None, degree=5):
        vbe = np.asarray(vbe, dtype=float)
        ic = np.asarray(ic, dtype=float)
        if vbe.size < degree + 2 or vbe.size != ic.size:
            raise ValueError(f"need at least {degree + 2} sweep points, one current each")
        if np.any(np.diff(vbe) <= 0) or np.any(np.diff(ic) <= 0):
            raise ValueError("the array current must rise with its base-emitter voltage across the sweep")
        centre = vbe.size // 2 if centre_index is None else centre_index
        shifted = vbe - vbe[centre]
        coefficients = np.polynomial.polynomial.polyfit(shifted, ic, degree)
        return cls(bias_current=float(coefficients[0]), bias_vbe=float(vbe[centre]),
                   a1=float(coefficients[1]), a2=float(coefficients[2]), a3=float(coefficients[3]))

    @classmethod
    def at_current(cls, vbe, ic, current, degree=5):
        """The polynomial about another bias current within the same sweep."""
        vbe = np.asarray(vbe, dtype=float)
        ic = np.asarray(ic, dtype=float)
        if not ic[0] <= current <= ic[-1]:
            raise ValueError(f"{current:.4g} A lies outside the swept {ic[0]:.4g} to {ic[-1]:.4g} A")
        fitted = np.polynomial.Polynomial.fit(vbe, ic, degree)
        bias = scipy.optimize.brentq(lambda voltage: fitted(voltage) - current, vbe[0], vbe[-1])
        a1, a2, a3 = (fitted.deriv(order)(bias) / math.factorial(order) for order in (1, 2, 3))
        return cls(bias_current=float(current), bias_vbe=float(bias), a1=float(a1), a2=float(a2), a3=float(a3))


def added_at(admittances, added, admittance):
    """One contributor's added noise factor at a source admittance, fitted as F - 1 is in Lane's form."""
    ys = np.asarray(admittances, dtype=complex)
    gs, bs = ys.real, ys.imag
    basis = np.column_stack([np.ones_like(gs), gs + bs ** 2 / gs, 1 / gs, bs / gs])
    scale = np.linalg.norm(basis, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(basis / scale, np.asarray(added, dtype=float), rcond=None)
    if rank < 4:
        raise ValueError("the source admittances do not determine a contributor's noise")
    a, b, c, d = solution / scale
    g, b_ = admittance.real, admittance.imag
    return float(a + b * (g + b_ ** 2 / g) + c / g + d * b_ / g)


def intercept_amplitude(a1, a3):
    """Amplitude of each of two equal tones at which the cubic's IM3 equals the fundamental."""
    if a3 == 0:
        raise ValueError("a3 is zero, so the cubic has no intercept")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def available_dbm(emf_amplitude):
    """Available power of a 50 ohm source of this EMF amplitude."""
    return 10 * math.log10(emf_amplitude ** 2 / (8 * Z0) / 1e-3)


class Lna:
    """The LNA as cascaded two-ports: board input, die, board output, between 50 ohm ports."""

    def __init__(self, blocks, board=None):
        self.blocks = blocks
        self.board = board or Board.read()
        self.kelvin = blocks.temperature_c + KELVIN
        self.polynomial = Polynomial.fit(blocks.vbe, blocks.ic)

        # die noise parameters at each noise frequency, fitted from the .noise runs
        self.die_noise = [noise.fit_noise_parameters(1 / blocks.source_impedances[:, index],
                                                     blocks.noise_factors[:, index])
                          for index in range(blocks.noise_frequency.size)]

    # board networks, at the corner's temperature like the bench's resistors
    def input_network(self, frequency):
        board = self.board
        return (series(frequency, board.lb.impedance(frequency), self.kelvin, "LB")
                ** series(frequency, board.bond_in.impedance(frequency), self.kelvin, "input bond wire"))

    def output_network(self, frequency):
        board = self.board
        return series(frequency, board.bond_out.impedance(frequency), self.kelvin, "output bond wire")

    @staticmethod
    def _pick(frequency, grid, values):
        """Rows of values at each of frequency, which must lie on the sweep's grid."""
        indices = [int(np.argmin(abs(grid - value))) for value in frequency]
        if not np.allclose(grid[indices], frequency, rtol=1e-9):
            raise ValueError("a model frequency is missing from the die's sweeps")
        return np.asarray(values)[indices]

    def die(self, frequency=None):
        frequency = self.blocks.noise_frequency if frequency is None else np.asarray(frequency, dtype=float)
        s = self._pick(frequency, self.blocks.sp_frequency, self.blocks.die_s)
        parameters = [self.die_noise[int(np.argmin(abs(self.blocks.noise_frequency - value)))] for value in frequency]
        return noisy_two_port(frequency, s, parameters, "die")

    def cascade(self, frequency=None, die=None):
        frequency = self.blocks.noise_frequency if frequency is None else np.asarray(frequency, dtype=float)
        die = self.die(frequency) if die is None else die
        return self.input_network(frequency) ** die ** self.output_network(frequency)

    # s-parameters without noise, on any frequency of the die's sweeps
    def s(self, frequency, wide=False):
        die = self._die_linear(frequency, wide)
        return (self.input_network(frequency) ** die ** self.output_network(frequency)).s

    # figures
    def nf_db(self, frequency=None):
        cascade = self.cascade(frequency)
        return np.array([db10(noise_factor(correlation, Z0)) for correlation in cascade.noise])

    def nfmin_db(self, frequency=None):
        cascade = self.cascade(frequency)
        return np.array([parameters_of(correlation).nfmin_db for correlation in cascade.noise])

    def gain_db(self, frequency=CENTRE):
        return float(db20(self.s([frequency])[0, 1, 0]))

    def s11_db(self, band=BAND):
        grid = self.blocks.sp_frequency
        inside = grid[(grid >= band[0] - 1) & (grid <= band[1] + 1)]
        return float(np.max(db20(self.s(inside)[:, 0, 0])))

    def port_voltages(self, frequency):
        """Die port voltages v1, v2 and the output voltage for a source EMF of 1 V through 50 ohm."""
        chain = [network.a for network in (self.input_network(frequency), self._die_linear(frequency),
                                           self.output_network(frequency))]
        results = []
        for index in range(len(frequency)):
            load = np.array([1.0, 1.0 / Z0])
            after_die = chain[2][index] @ load
            after_input = chain[1][index] @ after_die
            at_source = chain[0][index] @ after_input
            emf = at_source[0] + Z0 * at_source[1]
            results.append((after_input[0] / emf, after_die[0] / emf, 1.0 / emf))
        return np.array(results)

    def _die_linear(self, frequency, wide=False):
        grid, s = ((self.blocks.mu_frequency, self.blocks.mu_die_s) if wide
                   else (self.blocks.sp_frequency, self.blocks.die_s))
        return rf.Network(frequency=frequency_axis(frequency), s=self._pick(np.asarray(frequency), grid, s), z0=Z0)

    def vbe_transfer(self, frequency):
        """Array base-emitter voltage H and output voltage G for a source EMF of 1 V."""
        voltages = self.port_voltages(frequency)
        k = self._pick(np.asarray(frequency), self.blocks.sp_frequency, self.blocks.probe_k)
        return k[:, 0] * voltages[:, 0] + k[:, 1] * voltages[:, 1], voltages[:, 2]

    def iip3_dbm(self, polynomial=None, tones=TONES):
        """Input intercept of each IM3 product, as available source power.

        The IM3 current at 2 f1 - f2 is (3/4) a3 H(f1)^2 H(f2)* E^3 for a source EMF E. It reaches the output as
        the fundamental current does, as G(f3) / (a1 H(f3)), and the intercept is where it equals the
        fundamental G(f1) E. The second-order products fed back at f2 - f1 and 2 f are left out (see the
        failure notes), which puts the figure below the transistors'.
        """
        polynomial = polynomial or self.polynomial
        f1, f2 = tones
        grid = sorted({f1, f2, 2 * f1 - f2, 2 * f2 - f1})
        h, g = self.vbe_transfer(grid)
        h = dict(zip(grid, np.abs(h)))
        g = dict(zip(grid, np.abs(g)))
        found = {}
        for side, (doubled, single) in {"lower": (f1, f2), "upper": (f2, f1)}.items():
            product = 2 * doubled - single
            emf_squared = (intercept_amplitude(polynomial.a1, polynomial.a3) ** 2 * g[doubled] * h[product]
                           / (h[doubled] ** 2 * h[single] * g[product]))
            found[side] = available_dbm(math.sqrt(emf_squared))
        return found

    def cubic_gain_change_db(self, tone_dbm, frequency=CENTRE):
        """Gain change of one tone of this available power from the cubic term: 1 + (3/4) (a3 / a1) |H E|^2."""
        emf = math.sqrt(8 * Z0 * 1e-3 * 10 ** (tone_dbm / 10))
        h, _ = self.vbe_transfer([frequency])
        ratio = 1 + 0.75 * self.polynomial.a3 / self.polynomial.a1 * abs(h[0] * emf) ** 2
        return float(db20(ratio))

    def budget(self, centre=CENTRE):
        """Share of the added noise at the board input by contributor.

        Each die contributor's part of the die's added noise is fitted, like the noise parameters, as a
        quadratic form in the source admittance from the .noise runs, and taken at the admittance that LB and
        the input bond wire present. The series coils' noise voltages sit in the source loop, and the output
        bond wire's part is the cascade's NF with and without its noise.
        """
        if self.blocks.noise_frequency.size != 1 or abs(self.blocks.noise_frequency[0] - centre) > 1:
            raise ValueError("the budget needs the noise runs at the centre frequency alone")
        admittances = 1 / self.blocks.source_impedances[:, 0]
        added = self.blocks.noise_factors[:, 0] - 1
        powers = []
        for devices in self.blocks.device_noise:
            power = {}
            for device, density in devices.items():
                label = label_of(device)
                power[label] = power.get(label, 0.0) + density ** 2
            powers.append(power)
        labels = sorted({label for power in powers for label in power})

        # the die's contributors at the die plane
        source = Z0 + self.board.lb.impedance(centre) + self.board.bond_in.impedance(centre)
        shares = {}
        for label in labels:
            part = [added[run] * powers[run].get(label, 0.0) / sum(powers[run].values()) for run in range(len(powers))]
            shares[label] = added_at(admittances, part, 1 / source) * source.real / Z0

        # the board's coils
        for name, coil in (("LB", self.board.lb), ("input bond wire", self.board.bond_in)):
            shares[name] = shares.get(name, 0.0) + self.kelvin / T0 * coil.impedance(centre).real / Z0
        full = noise_factor(self.cascade([centre]).noise[0], Z0)
        quiet_output = self.input_network([centre]) ** self.die([centre]) ** rf.Network(
            frequency=frequency_axis([centre]), s=self.output_network([centre]).s, z0=Z0)
        shares["output bond wire"] = full - noise_factor(quiet_output.noise[0], Z0)

        total = sum(shares.values())
        return {"nf_db": float(db10(full)), "sum_nf_db": float(db10(1 + total)),
                "shares": {label: float(value / total) for label, value in
                           sorted(shares.items(), key=lambda item: -item[1])}}

    def figures(self, centre=CENTRE):
        nf = float(self.nf_db([centre])[0])
        iip3 = self.iip3_dbm()
        return {
            "nf_db": nf,
            "nfmin_db": float(self.nfmin_db([centre])[0]),
            "transistor_nf_db": self.blocks.transistor_nf_db,
            "nf_error_db": abs(nf - self.blocks.transistor_nf_db),
            "gain_db": self.gain_db(centre),
            "s11_db": self.s11_db(),
            "iip3_dbm": min(iip3.values()),
            "iip3_lower_dbm": iip3["lower"],
            "iip3_upper_dbm": iip3["upper"],
            "a1_s": self.polynomial.a1,
            "a3_a_v3": self.polynomial.a3,
            "array_current_ma": 1e3 * self.polynomial.bias_current,
            "idd_op_ma": self.blocks.idd_ma,
        }
