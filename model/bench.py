import argparse
import json
import os
import sys
import warnings
from pathlib import Path

import numpy as np

from model import blocks, lna

PRINTED = ("nf_db", "nfmin_db", "transistor_nf_db", "nf_error_db", "gain_db", "s11_db", "iip3_dbm",
           "iip3_lower_dbm", "iip3_upper_dbm", "array_current_ma", "idd_op_ma",
           "gain_low_db", "step_db", "nf_low_db", "transistor_nf_low_db", "nf_low_error_db", "s11_low_db")


def record(model, plan, figures):
    """Curves and figures of one run, for the long records and the datasheet."""
    frequency = model.blocks.noise_frequency
    cascade = model.cascade(frequency)
    found = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "temperature_c": model.blocks.temperature_c,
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
    arguments = parser.parse_args(argv)

    # skrf warns on the unsorted frequencies of single points; the model never sorts them
    warnings.simplefilter("ignore", category=UserWarning)
    plan = blocks.WIDE if arguments.wide else blocks.BAND
    folder = Path(arguments.folder)
    try:
        found = blocks.simulate(folder, plan=plan, budget=arguments.budget)
        model = lna.Lna(found)
        figures = model.figures()
        figures["idd_op_ma"] = found.idd_ma

        # the low-gain mode, fitted the same way in a folder of its own
        low_folder = folder / "low_gain"
        low_folder.mkdir(exist_ok=True)
        low = lna.Lna(blocks.simulate(low_folder, plan=blocks.BAND, low_gain=True)).mode_figures()
        figures.update({"gain_low_db": low["gain_db"], "step_db": figures["gain_db"] - low["gain_db"],
                        "nf_low_db": low["nf_db"], "transistor_nf_low_db": low["transistor_nf_db"],
                        "nf_low_error_db": low["nf_error_db"], "s11_low_db": low["s11_db"]})
        saved = record(model, plan, figures)
    except (RuntimeError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    (folder / "model.json").write_text(json.dumps(saved, indent=1) + "\n")
    for name in PRINTED:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
