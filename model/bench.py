import argparse
import json
import os
import sys
import warnings
from pathlib import Path

import numpy as np

from model import blocks, lna

# figures printed in every mode; a mode's name follows the quantity, and the main mode's names carry none
PRINTED = (("nf", "_db"), ("nfmin", "_db"), ("transistor_nf", "_db"), ("nf", "_error_db"), ("gain", "_db"),
           ("s11", "_db"), ("iip3", "_dbm"), ("iip3", "_lower_dbm"), ("iip3", "_upper_dbm"),
           ("array_current", "_ma"), ("idd_op", "_ma"))

# gain steps, S21 at 1.8 GHz in the first mode less S21 in the second
STEPS = {"step_db": ("high", "low"), "step_linearity_db": ("linearity", "low")}


def printed_name(quantity, unit, mode):
    return f"{quantity}{'' if mode == blocks.MAIN_MODE else '_' + mode}{unit}"


def names(modes=tuple(blocks.MODES)):
    return ([printed_name(quantity, unit, mode) for mode in modes for quantity, unit in PRINTED]
            + [name for name, pair in STEPS.items() if set(pair) <= set(modes)])


def printed(by_mode):
    """The figures of every mode under their printed names, and the steps between modes."""
    missing = [mode for mode in blocks.SIGNOFF_MODES if mode not in by_mode]
    if missing:
        raise KeyError(f"no figures of the {', '.join(missing)} mode")
    found = {}
    for mode, figures in by_mode.items():
        for quantity, unit in PRINTED:
            found[printed_name(quantity, unit, mode)] = figures[quantity + unit]
    for name, (upper, lower) in STEPS.items():
        if upper in by_mode and lower in by_mode:
            found[name] = by_mode[upper]["gain_db"] - by_mode[lower]["gain_db"]
    return found


def record(model, plan, figures):
    """Curves and figures of one mode, for the long records and the datasheet."""
    frequency = model.blocks.noise_frequency
    cascade = model.cascade(frequency)
    found = {
        "figures": figures,
        "noise": {
            "frequency": frequency.tolist(),
            "nf_db": [float(lna.db10(lna.noise_factor(item, lna.Z0))) for item in cascade.noise],
            "nfmin_db": [float(lna.parameters_of(item).nfmin_db) for item in cascade.noise],
        },
        "polynomial": {"vbe": model.blocks.vbe.tolist(), "ic": model.blocks.ic.tolist()},
    }
    s = model.s(model.blocks.sp_frequency)
    found["sparam"] = {"frequency": model.blocks.sp_frequency.tolist(),
                       **{name: lna.db20(s[:, row, column]).tolist()
                          for name, (row, column) in lna.S_NAMES.items()}}
    if "mu" in plan:
        wide = model.s(model.blocks.mu_frequency, wide=True)
        found["wide"] = {"frequency": model.blocks.mu_frequency.tolist(), "mu": lna.mu(wide).tolist(),
                         **{name: lna.db20(wide[:, row, column]).tolist()
                            for name, (row, column) in lna.S_NAMES.items()}}
    if model.blocks.device_noise:
        found["budget"] = model.budget()
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--wide", action="store_true", default=os.environ.get("FAGEL_MODEL_WIDE") == "1",
                        help="noise and s-parameters from 0.5 to 4 GHz, and mu from 10 MHz to 20 GHz")
    parser.add_argument("--budget", action="store_true", default=os.environ.get("FAGEL_MODEL_BUDGET") == "1",
                        help="write every device's noise, for the budget by contributor")
    parser.add_argument("--modes", default=os.environ.get("FAGEL_MODEL_MODES", ",".join(blocks.SIGNOFF_MODES)),
                        help="modes to fit, with commas between them, or all")
    arguments = parser.parse_args(argv)
    modes = list(blocks.MODES) if arguments.modes == "all" else arguments.modes.split(",")
    unknown = [mode for mode in modes if mode not in blocks.MODES]
    if unknown or blocks.MAIN_MODE not in modes:
        parser.error(f"modes must include {blocks.MAIN_MODE} and name only {', '.join(blocks.MODES)}")

    # skrf warns on the unsorted frequencies of single points; the model never sorts them
    warnings.simplefilter("ignore", category=UserWarning)
    plan = blocks.WIDE if arguments.wide else blocks.BAND
    folder = Path(arguments.folder)
    by_mode, records = {}, {}
    try:
        # each mode is fitted in a folder of its own
        for mode in modes:
            found = blocks.simulate(folder / mode, plan=plan, budget=arguments.budget, mode=mode)
            model = lna.Lna(found)
            by_mode[mode] = model.figures()
            records[mode] = record(model, plan, by_mode[mode])
        figures = printed(by_mode)
    except (RuntimeError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    saved = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED", ""),
             "temperature_c": found.temperature_c, "figures": figures, "modes": records}
    (folder / "model.json").write_text(json.dumps(saved, indent=1) + "\n")
    for name in names(by_mode):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
