#!/usr/bin/env python3
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from model import noise  # noqa: E402

RUN_DIR = REPO / "build" / "unit_sweep"
CSV_PATH = REPO / "runs" / "unit_sweep.csv"
COMMAND = "make sweep (python3 scripts/unit_sweep.py)"

# operating conditions
FREQUENCY = 1.8e9
FT_FREQUENCY = 5e9
VCE = 0.6
TEMPERATURE = 27
EMITTER_AREA_UM2 = 0.07 * 0.9

# sweep points
SWEEP_CURRENTS_UA = np.geomspace(10.0, 300.0, 15)
DESIGN_CURRENT_UA = 64.0
CROSS_CHECK_CURRENT_UA = DESIGN_CURRENT_UA

# The base DC block and bias tees are 1 nF and 1 mH. Farad-sized parts at
# 1.8 GHz spoil the sparse solve and moved F by about 1e-4, so the block's
# small reactance is kept and counted in the source impedance instead.
BLOCK_CAPACITANCE = 1e-9
TEE_INDUCTANCE = 1e-3
BLOCK_REACTANCE = -1.0 / (2 * math.pi * FREQUENCY * BLOCK_CAPACITANCE)

# design rules
FLOOR_DB = 0.05
ARRAY_RS_OPT = 50.0
CROSS_CHECK_TOLERANCE = 0.02

# source impedances (R, X) in ohm around the unit's expected Zopt
SOURCES = [
    (5e3, 3e3),
    (8e3, 9e3),
    (12e3, 4e3),
    (15e3, 12e3),
    (10e3, 7e3),
    (6e3, 14e3),
]

# bias search
SEARCH_STEPS = 10
SEARCH_BETA_GUESS = 500.0
BIAS_TOLERANCE = 1e-4

MAX_WORKERS = 3


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerHBT.lib").is_file():
        sys.exit(f"no cornerHBT.lib under {models}")
    return models


def bias_lines(current_ua):
    # The base is fed by an ideal current source. Each pass scales it by the
    # ratio of target to simulated collector current, which settles in a few
    # passes because beta moves slowly with current.
    target = current_ua * 1e-6
    return f"""let target = {target:.6e}
let ibnext = target / {SEARCH_BETA_GUESS}
repeat {SEARCH_STEPS}
  alter ibias dc = ibnext
  op
  let ibnext = ibnext * target / i(vsense)
end
let ic = i(vsense)
let ib = i(vbsense)
print ic ib"""


def header_lines(models, title):
    # .noise gives no spectrum under KLU in this ngspice, hence .options sparse
    return f"""{title}
.lib {models}/cornerHBT.lib hbt_typ
.temp {TEMPERATURE}
.options sparse
"""


def sweep_deck(models, current_ua):
    noise_runs = []
    for index, (resistance, reactance) in enumerate(SOURCES, start=1):
        inductance = reactance / (2 * math.pi * FREQUENCY)
        noise_runs.append(
            f"""alter rsrc = {resistance:.6e}
alter lsrc = {inductance:.6e}
noise v(out) vsrc lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}
let vn_{index} = inoise_spectrum
print vn_{index}"""
        )
    noise_block = "\n\n".join(noise_runs)
    resistance, reactance = SOURCES[0]

    return f"""{header_lines(models, f"* unit npn13G2 at {current_ua:.4g} uA, noise and h21")}
* collector held at vce, its ac current read through vsense into hout
vce cc 0 dc {VCE}
vsense cc c dc 0
hout out 0 vsense 1
x1 c b 0 0 npn13G2 Nx=1 selft=0

* base bias and h21 drive
vbsense bx b dc 0
ibias 0 bx dc 100n ac 1

* source with a noiseless resistor
vsrc src 0 dc 0 ac 1
rsrc src s1 {resistance:.6e} noisy=0
lsrc s1 s2 {reactance / (2 * math.pi * FREQUENCY):.6e}
cblock s2 bx {BLOCK_CAPACITANCE:.6e}

.control
set numdgt=10
{bias_lines(current_ua)}

{noise_block}

* fT by -20 dB/decade from |h21| at {FT_FREQUENCY / 1e9:g} GHz
ac lin 1 {FT_FREQUENCY:.6e} {FT_FREQUENCY:.6e}
let h21 = mag(i(vsense) / i(vbsense))
let ft = h21 * {FT_FREQUENCY:.6e}
print ft
.endc
.end
"""


def cross_check_deck(models, current_ua):
    return f"""{header_lines(models, f"* unit npn13G2 at {current_ua:.4g} uA, two-port noise from .sp")}
* bias tees
vce cc 0 dc {VCE}
vsense cc c2 dc 0
lcol c2 c {TEE_INDUCTANCE:.6e}
ccol c p2 {BLOCK_CAPACITANCE:.6e}
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
x1 c b 0 0 npn13G2 Nx=1 selft=0

vbsense bx b dc 0
ibias 0 bx dc 100n
cbase p1 bx {BLOCK_CAPACITANCE:.6e}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50

.control
set numdgt=10
{bias_lines(current_ua)}

sp lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e} 1
let sp_nfmin = real(nfmin)
let sp_rn = real(rn)
let sp_sopt_re = real(sopt)
let sp_sopt_im = imag(sopt)
print sp_nfmin sp_rn sp_sopt_re sp_sopt_im
.endc
.end
"""


def run_ngspice(name, deck):
    folder = RUN_DIR / name
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
    )
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {folder}/ngspice.log")

    # ngspice falls back to a transient operating point without failing
    if "transient op" in output.lower():
        raise RuntimeError(f"{name}: the operating point needed a transient, see {folder}/ngspice.log")
    return output


def check_bias(name, values, current_ua):
    error = values["ic"] / (current_ua * 1e-6) - 1.0
    if abs(error) > BIAS_TOLERANCE:
        raise RuntimeError(f"{name}: bias search ended {error:+.2e} off the target current")


def sweep_point(models, current_ua):
    name = f"ic_{current_ua:07.2f}ua"
    output = run_ngspice(name, sweep_deck(models, current_ua))
    vn_names = [f"vn_{index}" for index in range(1, len(SOURCES) + 1)]
    try:
        values = noise.read_values(output, ["ic", "ib", "ft"] + vn_names)
        check_bias(name, values, current_ua)

        # inoise_spectrum is in V/sqrt(Hz)
        admittances = []
        factors = []
        for (resistance, reactance), vn_name in zip(SOURCES, vn_names):
            admittances.append(1.0 / complex(resistance, reactance + BLOCK_REACTANCE))
            factors.append(noise.noise_factor(values[vn_name] ** 2, resistance))
        parameters = noise.fit_noise_parameters(admittances, factors)
    except ValueError as error:
        raise RuntimeError(f"{name}: {error}") from None

    return {
        "density_ma_um2": values["ic"] * 1e3 / EMITTER_AREA_UM2,
        "ic_ua": values["ic"] * 1e6,
        "nfmin_db": parameters.nfmin_db,
        "rs_opt_ohm": parameters.rs_opt,
        "xs_opt_ohm": parameters.xs_opt,
        "rn_ohm": parameters.rn,
        "ft_ghz": values["ft"] * 1e-9,
        "beta": values["ic"] / values["ib"],
    }


def cross_check_point(models, current_ua):
    name = f"sp_{current_ua:07.2f}ua"
    output = run_ngspice(name, cross_check_deck(models, current_ua))
    try:
        values = noise.read_values(output, ["ic", "sp_nfmin", "sp_rn", "sp_sopt_re", "sp_sopt_im"])
    except ValueError as error:
        raise RuntimeError(f"{name}: {error}") from None
    check_bias(name, values, current_ua)
    sopt = complex(values["sp_sopt_re"], values["sp_sopt_im"])
    zopt = 50.0 * (1 + sopt) / (1 - sopt) + 1j * BLOCK_REACTANCE

    # .sp refers its noise to the circuit temperature, not to T0 (a 6.02 dB
    # pad at 27 C reads 6.02 dB, not 6.13 dB), so F - 1 and Rn are rescaled
    ratio = (TEMPERATURE + 273.15) / noise.T0
    fmin = 1.0 + (10 ** (values["sp_nfmin"] / 10) - 1.0) * ratio
    return {
        "printed_nfmin_db": values["sp_nfmin"],
        "nfmin_db": 10 * math.log10(fmin),
        "rn_ohm": values["sp_rn"] * ratio,
        "rs_opt_ohm": zopt.real,
        "xs_opt_ohm": zopt.imag,
    }


def write_csv(rows):
    formats = {
        "density_ma_um2": "{:.5f}",
        "ic_ua": "{:.3f}",
        "nfmin_db": "{:.5f}",
        "rs_opt_ohm": "{:.1f}",
        "xs_opt_ohm": "{:.1f}",
        "rn_ohm": "{:.2f}",
        "ft_ghz": "{:.2f}",
        "beta": "{:.1f}",
    }
    lines = [
        f"# generated by: {COMMAND}",
        f"# npn13G2 Nx=1 selft=0, hbt_typ, {TEMPERATURE} C, Vce {VCE} V, {FREQUENCY / 1e9:g} GHz,"
        f" emitter area {EMITTER_AREA_UM2:.3f} um2",
        ",".join(noise.SWEEP_COLUMNS),
    ]
    for row in rows:
        lines.append(",".join(formats[column].format(row[column]) for column in noise.SWEEP_COLUMNS))
    CSV_PATH.parent.mkdir(parents=True, exist_ok=True)
    CSV_PATH.write_text("\n".join(lines) + "\n")


def main():
    models = kit_models()
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on PATH")
    if RUN_DIR.exists():
        shutil.rmtree(RUN_DIR)
    RUN_DIR.mkdir(parents=True)

    # simulations
    currents = sorted({float(current) for current in np.round(SWEEP_CURRENTS_UA, 3)} | {DESIGN_CURRENT_UA})
    with ThreadPoolExecutor(max_workers=MAX_WORKERS) as pool:
        cross_check_job = pool.submit(cross_check_point, models, CROSS_CHECK_CURRENT_UA)
        jobs = {current: pool.submit(sweep_point, models, current) for current in currents}
        try:
            rows = {current: job.result() for current, job in jobs.items()}
            cross_check = cross_check_job.result()
        except RuntimeError as error:
            for job in jobs.values():
                job.cancel()
            sys.exit(f"unit sweep failed: {error}")

    ordered = [rows[current] for current in currents]
    write_csv(ordered)
    print(f"wrote {CSV_PATH.relative_to(REPO)} ({len(ordered)} points)")

    # optimum and design density
    densities = [row["density_ma_um2"] for row in ordered]
    nfmins = [row["nfmin_db"] for row in ordered]
    optimum, least_nfmin = noise.optimum_density(densities, nfmins)
    optimum_row = next(row for row in ordered if row["density_ma_um2"] == optimum)
    design = rows[DESIGN_CURRENT_UA]
    cost = noise.design_cost_db(densities, nfmins, design["density_ma_um2"])
    units = round(design["rs_opt_ohm"] / ARRAY_RS_OPT)

    print(f"J_opt            {optimum:.4f} mA/um2 ({optimum_row['ic_ua']:.1f} uA a unit)")
    print(f"NFmin at J_opt   {least_nfmin:.4f} dB")
    print(
        f"design density   {design['density_ma_um2']:.4f} mA/um2 ({design['ic_ua']:.1f} uA a unit),"
        f" NFmin {design['nfmin_db']:.4f} dB, cost {cost:.4f} dB (limit {FLOOR_DB} dB)"
    )
    print(f"Zopt at design   {design['rs_opt_ohm']:.0f} {design['xs_opt_ohm']:+.0f}j ohm, Rn {design['rn_ohm']:.1f} ohm")
    print(f"M                {units} (Rs-opt / {ARRAY_RS_OPT:g} ohm = {design['rs_opt_ohm'] / ARRAY_RS_OPT:.1f})")
    print(f"array current    {units * design['ic_ua'] / 1e3:.2f} mA")

    # cross-check against the two-port noise of .sp
    fitted = rows[CROSS_CHECK_CURRENT_UA]
    print(f"cross-check at {CROSS_CHECK_CURRENT_UA:g} uA    fit          .sp")
    for key, label, unit in (
        ("nfmin_db", "NFmin", "dB"),
        ("rs_opt_ohm", "Rs-opt", "ohm"),
        ("xs_opt_ohm", "Xs-opt", "ohm"),
        ("rn_ohm", "Rn", "ohm"),
    ):
        print(f"  {label:<8} {unit:<4}        {fitted[key]:10.4f}   {cross_check[key]:10.4f}")
    print(f"  (.sp printed NFmin {cross_check['printed_nfmin_db']:.4f} dB against {TEMPERATURE + 273.15:.2f} K, rescaled to {noise.T0:g} K)")

    # checks
    failures = []
    try:
        noise.check_design_density(densities, nfmins, design["density_ma_um2"], FLOOR_DB)
    except ValueError as error:
        failures.append(str(error))
    excess_fit = 10 ** (fitted["nfmin_db"] / 10) - 1
    excess_sp = 10 ** (cross_check["nfmin_db"] / 10) - 1
    if abs(excess_fit / excess_sp - 1) > CROSS_CHECK_TOLERANCE:
        failures.append(f"fitted Fmin - 1 differs from .sp by more than {CROSS_CHECK_TOLERANCE:.0%}")
    if abs(fitted["rs_opt_ohm"] / cross_check["rs_opt_ohm"] - 1) > CROSS_CHECK_TOLERANCE:
        failures.append(f"fitted Rs-opt differs from .sp by more than {CROSS_CHECK_TOLERANCE:.0%}")
    if failures:
        sys.exit("unit sweep failed: " + "; ".join(failures))


if __name__ == "__main__":
    main()
