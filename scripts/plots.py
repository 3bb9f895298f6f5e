import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.noise import read_sweep  # noqa: E402

SWEEP = ROOT / "runs" / "unit_sweep.csv"
RUN = ROOT / "build" / "signoff" / "fagel.sim.sparam" / "spec" / "sparam" / "typical" / "sparam.dat"
DESIGN_UA = 64.0


def unit_sweep(path):
    data = read_sweep(SWEEP)
    best = np.argmin(data["nfmin_db"])
    figure, left = plt.subplots(figsize=(6, 3.6), dpi=100)
    left.semilogx(data["ic_ua"], data["nfmin_db"], "o-", color="tab:blue")
    left.set_xlabel("collector current of one Nx=1 unit (uA)")
    left.set_ylabel("NFmin at 1.8 GHz (dB)", color="tab:blue")
    left.axvline(data["ic_ua"][best], color="tab:blue", linestyle=":", label="J_opt")
    left.axvline(DESIGN_UA, color="k", linestyle="--", label="design")
    right = left.twinx()
    right.semilogx(data["ic_ua"], data["rs_opt_ohm"] / 1e3, "s-", color="tab:red")
    right.set_ylabel("Rs-opt of one unit (kohm)", color="tab:red")
    left.legend(loc="upper center")
    left.set_title("npn13G2 unit, typical, 27 C, Vce 0.6 V (make plots)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def sparameters(path):
    done = subprocess.run(["signoff", "sim", "signoff/fagel.toml", "sparam", "--corner", "typical", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    if not RUN.exists() or "sparam typical: s21_db" not in done.stdout:
        raise SystemExit(f"sparam did not run\n{done.stdout}{done.stderr}")
    data = np.genfromtxt(RUN, names=True)
    frequency = data["frequency"] / 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.semilogx(frequency, data["s21_curve"], label="S21")
    top.semilogx(frequency, data["s11_curve"], label="S11")
    top.semilogx(frequency, data["s22_curve"], label="S22")
    top.axvspan(1.75, 1.85, color="0.85")
    top.set_ylabel("dB")
    top.set_ylim(-40, 25)
    top.legend(fontsize=8)
    top.set_title("whole circuit with board fixture, typical, extracted core (signoff sim sparam, make plots)", fontsize=9)
    bottom.semilogx(frequency, data["mu"])
    bottom.axhline(1.0, color="k", linestyle=":")
    bottom.set_ylabel("mu")
    bottom.set_xlabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(path)


def main():
    (ROOT / "doc").mkdir(exist_ok=True)
    unit_sweep(ROOT / "doc" / "unit_sweep.png")
    sparameters(ROOT / "doc" / "sparam.png")


if __name__ == "__main__":
    sys.exit(main())
