import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import noise, spice
from model.budget import device_totals, read_raw

ROOT = Path(__file__).resolve().parents[1]
BOARD = ROOT / "benches" / "board.sp"

# gain modes, each a set of .params of the board deck; the first is the mode that the specification judges
MODES = {
    "high": {"gain_low": 0},
    "low": {"gain_low": 1},
    "linearity": {"gain_low": 0, "lin": 1},
}
MAIN_MODE = next(iter(MODES))

# the sign-off's model bench fits the two gain modes at every corner and mismatch sample, and the records fit
# every mode; the linearity mode's fit would add half again to the bench's CPU time in CI
SIGNOFF_MODES = ("high", "low")

# cells that the sign-off netlist brings; their schematic files stay out of the block deck
SUPPLIED = ("fagel_core.sp",)

# die-plane source impedances for the noise fit, around the conjugate of LB and the input bond
SOURCES = [(50.0, 5.6e-9), (25.0, 5.6e-9), (100.0, 5.6e-9), (50.0, 2.8e-9), (50.0, 8.4e-9), (35.0, 4.2e-9)]

# reference scale for the polynomial's dc sweep; its nominal point gives the supply current
SCALE_STEPS = np.round(np.arange(0.70, 1.3001, 0.05), 4)
NOMINAL_SCALE = 1.0

# the die's s-parameters and probes share one list of linear sweeps on a 5 MHz grid: the band with the tones
# and both IM3 products; wide, 0.5 to 4 GHz in 50 MHz steps and 1.6 to 2 GHz for tones spaced up to 100 MHz
BAND = {"linear": ["lin 27 1.75g 1.88g"], "noise": "lin 1 1.8g 1.8g"}
WIDE = {"linear": ["lin 71 0.5g 4g", "lin 81 1.6g 2g"], "noise": "lin 71 0.5g 4g", "mu": "dec 100 10meg 20g"}

Z0 = 50.0
SHORT_OHM = 1e-6
OPEN_OHM = 1e12

PROBE_COLUMNS = ["v(xboard.rfin)", "v(xboard.rfout)", "vbe", "i1", "i2"]


@dataclass
class Blocks:
    """What the block simulations of one corner or sample in one mode give the model."""
    temperature_c: float
    transistor_nf_db: float
    idd_ma: float
    sp_frequency: np.ndarray
    die_s: np.ndarray
    noise_frequency: np.ndarray
    source_impedances: np.ndarray  # runs x frequencies
    noise_factors: np.ndarray  # runs x frequencies
    vbe: np.ndarray
    ic: np.ndarray
    probe_k: np.ndarray  # frequencies x 2: vbe = k1 v1 + k2 v2 at the die ports, on sp_frequency
    device_noise: list = field(default_factory=list)  # per run, onoise of each device at the noise frequency
    mu_frequency: np.ndarray = None
    mu_die_s: np.ndarray = None
    mode: str = MAIN_MODE


def mode_lines(mode, board_text):
    """alterparam lines that put the board deck into a mode, with the reset that applies them."""
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}, not one of {', '.join(MODES)}")
    defaults = spice.params(board_text)
    lines = []
    for name, value in MODES[mode].items():
        if name.lower() not in defaults:
            raise ValueError(f"mode {mode} sets .param {name}, which {BOARD.relative_to(ROOT)} does not define")
        if defaults[name.lower()] != value:
            lines.append(f"alterparam {name} = {value:g}")
    return [f"* {mode} mode", *lines, "reset", ""] if lines else []


def deck(header, netlist, plan, budget=False, mode=MAIN_MODE):
    """The block deck of one mode: the whole circuit's NF, the array polynomial, then the die's probes, noise
    runs and s-parameters with the board's series coils shorted."""
    board = spice.expand(BOARD, skip=SUPPLIED)
    fixture = "xboard.xfixture"
    vbe = "v(xboard.xdut.xcore.b) - v(xboard.xdut.ec)"
    lines = [
        f"* fagel model blocks, {mode} mode: the whole circuit's NF, then the die with the board's signal path taken out",
        f".include {header}",
        f".include {netlist}",
        board,
        "",
        f".param iref={os.environ.get('SIGNOFF_IREF', '1.34m')}",
        "",
        "xboard p1 p2 vcore irefb fagel_board",
        "vsup vsup 0 dc {vdd}",
        "vsense vsup vcore dc 0",
        "* the reference is a mirror from the supply, and vscale sweeps it for the polynomial",
        "vscale scale 0 dc 1",
        "biref vsup irefb i = {iref} * v(scale) * tanh(max(v(vsup, irefb), 0) / 50m)",
        "",
        "* noiseless source with a series coil, and a noiseless 50 ohm load that can also drive port 2",
        "vsrc src 0 dc 0 ac 1",
        "rsrc src s1 50 noisy=0",
        "lsrc s1 s2 1e-15",
        "rsw1 s2 p1 1e-3 noisy=0",
        "vdrive2 drive2 0 dc 0 ac 0",
        "rload drive2 p2 50 noisy=0",
        "",
        "* s-parameter ports for mu, open until the sp run",
        "vp1 pp1 0 dc 0 ac 1 portnum 1 z0 50",
        f"rswp1 pp1 p1 {OPEN_OHM:g} noisy=0",
        "vp2 pp2 0 dc 0 ac 0 portnum 2 z0 50",
        f"rswp2 pp2 p2 {OPEN_OHM:g} noisy=0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        *mode_lines(mode, board),
        "* whole circuit, as the noise bench",
        "noise v(p2) vsrc lin 1 1.8g 1.8g 1",
        "setplot noise1",
        "let transistor_nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))",
        "print transistor_nf_db",
        "",
        "* array current against its base-emitter voltage, and the supply current at the nominal reference",
        "* the third-order term needs tighter tolerances than the default, which come back after the sweep",
        "* reltol 1e-7 gave a3 within 0.003 % of 1e-6 in the high-gain mode, and in the linearity mode its first",
        "* point failed every op method",
        "* at those tolerances gmin stepping alone stalls at slow_hot, so the sweep's first point starts with the",
        "* plain iteration that the configuration's noopiter leaves out elsewhere",
        "* the sweep runs down from its highest point: in the low-gain mode at slow_hot with 0.25 mA of reference,",
        "* its lowest point failed every op method and the transient op ran on for minutes",
        "option reltol=1e-6 vntol=1e-9 abstol=1e-14",
        "optran 1 1 1 100n 10u 0",
        f"dc vscale {SCALE_STEPS[-1]} {SCALE_STEPS[0]} -0.05",
        f"let vbe = {vbe}",
        "let ic = i(vsense)",
        "let idd = -i(vsup)",
        "wrdata polynomial.dat vbe ic idd",
        "option reltol=1e-3 vntol=1e-6 abstol=1e-12",
        "optran 0 1 1 100n 10u 0",
        "",
        "* die: the board's series coils shorted, each a fagel_coil inside its package coil",
        f"alter r.{fixture}.xlb.xcoil.rparallel = {SHORT_OHM:g}",
        f"alter r.{fixture}.xbondin.xcoil.rparallel = {SHORT_OHM:g}",
        f"alter r.{fixture}.xbondout.xcoil.rparallel = {SHORT_OHM:g}",
        "",
        "* die driven from each port in turn: its s-parameters from the port waves, and the array's probe",
    ]
    drives = [("forward", []), ("reverse", ["alter vsrc ac = 0", "alter vdrive2 ac = 1"])]
    for drive, alters in drives:
        lines += alters
        for index, sweep in enumerate(plan["linear"]):
            lines += [f"ac {sweep}", f"let vbe = {vbe}", "let i1 = -i(vsrc)", "let i2 = -i(vdrive2)",
                      f"wrdata probe_{drive}{index}.dat {' '.join(PROBE_COLUMNS)}"]
    lines += ["alter vsrc ac = 1", "alter vdrive2 ac = 0", ""]

    lines += ["* die noise, one run for each source impedance"]
    # a sweep of several points adds an integrated-noise plot after the spectrum and makes it current, so every
    # run starts with no plots and its spectrum is noise1
    lines += ["destroy all"]
    for index, (resistance, inductance) in enumerate(SOURCES):
        lines += [
            f"alter rsrc = {resistance:g}",
            f"alter lsrc = {inductance:g}",
            f"noise v(p2) vsrc {plan['noise']} 1",
            "setplot noise1",
            f"wrdata noise{index}.dat inoise_spectrum",
        ]
        if budget:
            lines += ["set filetype=ascii", f"write noise{index}.raw"]
        lines += ["destroy all"]
    if "mu" in plan:
        lines += [
            "",
            "* die s-parameters for mu, through the port sources",
            f"alter rsw1 = {OPEN_OHM:g}",
            f"alter rload = {OPEN_OHM:g}",
            "alter rswp1 = 1e-3",
            "alter rswp2 = 1e-3",
            f"sp {plan['mu']} 0",
            "wrdata sparam_wide.dat s_1_1 s_2_1 s_1_2 s_2_2",
        ]
    lines += ["", "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def _matrix(table):
    return np.array([[table["s_1_1"], table["s_1_2"]], [table["s_2_1"], table["s_2_2"]]]).transpose(2, 0, 1)


def s_from_drives(forward, reverse, z0=Z0):
    """S-parameters of a two-port from two independent drives, each given as port voltages and the currents into
    the ports (v1, v2, i1, i2), with the incident and reflected waves a = (v + z0 i) / 2 and b = (v - z0 i) / 2.
    Whatever terminates the ports drops out, so the drives need not be matched."""
    forward = np.asarray(forward, dtype=complex)
    reverse = np.asarray(reverse, dtype=complex)
    if forward.shape != reverse.shape or forward.ndim != 2 or forward.shape[1] != 4:
        raise ValueError("each drive needs v1, v2, i1 and i2 at every frequency")
    voltages = np.stack([forward[:, :2], reverse[:, :2]], axis=2)
    currents = np.stack([forward[:, 2:], reverse[:, 2:]], axis=2)
    incident = (voltages + z0 * currents) / 2
    reflected = (voltages - z0 * currents) / 2
    if np.any(np.abs(np.linalg.det(incident)) < 1e-30):
        raise ValueError("the two drives are not independent at some frequency")
    return reflected @ np.linalg.inv(incident)


def _segments(folder, stem, plan, columns):
    """The tables of one quantity over the plan's linear sweeps, joined in frequency order, repeats dropped."""
    tables = [spice.read_table(Path(folder) / f"{stem}{index}.dat", ["frequency", *columns])
              for index in range(len(plan["linear"]))]
    # an ac plot's frequency is complex with a zero imaginary part
    for table in tables:
        table["frequency"] = np.real(np.asarray(table["frequency"]))
    for sweep, table in zip(plan["linear"], tables):
        if not np.allclose(table["frequency"], _sweep_frequencies(sweep), rtol=1e-9):
            raise ValueError(f"{stem}: a table is not on its planned sweep {sweep}")
    frequency = np.concatenate([table["frequency"] for table in tables])
    _, first = np.unique(np.round(frequency), return_index=True)
    return {name: np.concatenate([np.asarray(table[name]) for table in tables])[first]
            for name in ["frequency", *columns]}


def _sweep_frequencies(text):
    kind, points, start, stop = text.split()
    if kind != "lin":
        raise ValueError(f"noise and probe sweeps must be linear, got {text}")
    return np.linspace(spice.number(start), spice.number(stop), int(points))


def simulate(folder, header=None, netlist=None, plan=BAND, budget=False, mode=MAIN_MODE):
    """Run the block deck of one mode in folder and read its results. Any failed simulation or unread file
    raises."""
    folder = Path(folder)
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    folder.mkdir(parents=True, exist_ok=True)
    output = spice.run(deck(header, netlist, plan, budget, mode), folder, "model_blocks")
    return read(folder, output, plan, budget, mode)


def temperature(folder):
    # a run folder keeps its own header, which outlives the environment that pointed at it;
    # each mode's blocks run in a folder below it
    header = folder / "header.spice"
    if not header.is_file() and (folder.parent / "header.spice").is_file():
        header = folder.parent / "header.spice"
    if not header.is_file():
        header = Path(os.environ.get("SIGNOFF_HEADER", header))
    for line in header.read_text().splitlines():
        if line.lower().startswith(".temp"):
            return float(line.split()[1])
    raise ValueError(f"{header} sets no .temp")


def read(folder, output, plan=BAND, budget=False, mode=MAIN_MODE):
    folder = Path(folder)
    values = noise.read_values(output, ["transistor_nf_db"])

    polynomial = spice.read_table(folder / "polynomial.dat", ["v-sweep", "vbe", "ic", "idd"])
    order = np.argsort(polynomial["v-sweep"])
    polynomial = {name: np.asarray(values)[order] for name, values in polynomial.items()}
    if len(polynomial["ic"]) != len(SCALE_STEPS) or not np.allclose(polynomial["v-sweep"], SCALE_STEPS, atol=1e-9):
        raise ValueError(f"the polynomial sweep is not the planned reference scale from {SCALE_STEPS[0]} to "
                         f"{SCALE_STEPS[-1]} in {len(SCALE_STEPS)} points")
    nominal = int(np.flatnonzero(np.isclose(SCALE_STEPS, NOMINAL_SCALE))[0])

    # s-parameters and vbe = k1 v1 + k2 v2, from the forward and reverse drives
    forward, reverse = (_segments(folder, f"probe_{drive}", plan, PROBE_COLUMNS) for drive in ("forward", "reverse"))
    if not np.allclose(forward["frequency"], reverse["frequency"], rtol=1e-9):
        raise ValueError("the forward and reverse drives are not on the same frequencies")
    v1, v2, probe, i1, i2 = PROBE_COLUMNS
    die_s = s_from_drives(np.column_stack([forward[name] for name in (v1, v2, i1, i2)]),
                          np.column_stack([reverse[name] for name in (v1, v2, i1, i2)]))
    probe_k = []
    for index in range(len(forward[probe])):
        voltages = np.array([[forward[v1][index], forward[v2][index]], [reverse[v1][index], reverse[v2][index]]])
        probe_k.append(np.linalg.solve(voltages, [forward[probe][index], reverse[probe][index]]))

    noise_frequency = _sweep_frequencies(plan["noise"])
    omega = 2 * np.pi * noise_frequency
    impedances, factors, devices = [], [], []
    for index, (resistance, inductance) in enumerate(SOURCES):
        table = spice.read_table(folder / f"noise{index}.dat", ["frequency", "inoise_spectrum"])
        if not np.allclose(table["frequency"], noise_frequency, rtol=1e-9):
            raise ValueError(f"noise{index}.dat is not on the planned frequencies")
        density = np.array(table["inoise_spectrum"]) ** 2
        impedances.append(resistance + 1j * omega * inductance)
        factors.append([noise.noise_factor(value, resistance) for value in density])
        if budget:
            devices.append(device_totals(read_raw(folder / f"noise{index}.raw")))

    blocks = Blocks(
        temperature_c=temperature(folder),
        transistor_nf_db=values["transistor_nf_db"],
        idd_ma=1e3 * float(polynomial["idd"][nominal]),
        sp_frequency=forward["frequency"],
        die_s=die_s,
        noise_frequency=noise_frequency,
        source_impedances=np.array(impedances),
        noise_factors=np.array(factors),
        vbe=np.array(polynomial["vbe"]),
        ic=np.array(polynomial["ic"]),
        probe_k=np.array(probe_k),
        device_noise=devices,
        mode=mode,
    )
    if "mu" in plan:
        wide = spice.read_table(folder / "sparam_wide.dat", ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"])
        blocks.mu_frequency = np.array(wide["frequency"])
        blocks.mu_die_s = _matrix(wide)
    return blocks
