import csv
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from signoff_runs import figures

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "runs" / "findings.csv"
WORKERS = 4

SELF_HEATING = [(f"spice/{cell}.sp", "selft=0", "selft=1") for cell in ("fagel_input", "fagel_cascode", "fagel_bias")]
VSS_ON_GNDE = [("benches/board.sp", "gndc gndv gndv fagel", "gndc gndv gnde fagel")]
BASE_RESISTOR_SHORTED = [("spice/fagel_cascode.sp", "xrbase vb base vss rppd w=20u l=0.5u b=0", "xrbase vb base vss rppd w=4000u l=0.5u b=0")]
IREF_MISSING = [("benches/powerup.sp", "iref vsup irefb dc 0 pwl(0 10u 20n {iref})", "iref vsup irefb dc 0 pwl(0 10u 20n 10u)")]
BYPASS_ON_GNDE = [("spice/fagel.sp", "xcbias vcc vb gndc vss fagel_cbias", "xcbias vcc vb gnde vss fagel_cbias")]
NO_IREF_RESISTOR = [("spice/fagel_bias.sp", "xriso iref ref vss rppd w=7u l=1u b=0", "xriso iref ref vss rppd w=2000u l=0.5u b=0")]


def gndc_return(henry):
    return [("benches/board.sp", "xdowngndc gndc 0 fagel_coil l=0.15n q=20 srf=60g", f"xdowngndc gndc 0 fagel_coil l={henry} q=20 srf=40g")]


def iref_load(farad):
    return [("benches/board.sp", ".param lb=5n cext_iref=5p", f".param lb=5n cext_iref={farad}")]


def emitter_coil(henry):
    return [("spice/fagel.sp", "xle e gnde fagel_coil l=0.45n q=6 srf=40g", f"xle e gnde fagel_coil l={henry} q=6 srf=40g")]


def added_capacitance(side):
    line = f"xcbe b e cap_cmim w={side} l={side}" if side else "* no added capacitance"
    return [("spice/fagel_input.sp", "xcbe b e cap_cmim w=26u l=26u", line)]


def replica_fault():
    return [("patch", "tests/faults/replica_ratio.patch", "")]


CASES = [
    ("R5", "self-heating off (as built)", "noise", ["typical"], []),
    ("R5", "self-heating on", "noise", ["typical"], SELF_HEATING),
    ("R5", "reference current left at 10 uA through power-up", "powerup", ["fast_cold"], IREF_MISSING),
    ("R2", "cascode base resistor shorted", "sparam", ["typical", "slow_hot", "slow_cold", "fast_cold"], BASE_RESISTOR_SHORTED),
    ("R3", "emitter coil 0.15 nH on chip", "sparam", ["typical"], emitter_coil("0.15n")),
    ("R3", "emitter coil 0.3 nH on chip", "sparam", ["typical"], emitter_coil("0.3n")),
    ("R3", "emitter coil 0.45 nH on chip (as built)", "sparam", ["typical"], []),
    ("R3", "emitter coil 0.6 nH on chip", "sparam", ["typical"], emitter_coil("0.6n")),
    ("R4", "no added base-emitter capacitance", "sparam", ["typical"], added_capacitance(None)),
    ("R4", "no added base-emitter capacitance", "noise", ["typical"], added_capacitance(None)),
    ("R4", "no added base-emitter capacitance", "twotone", ["typical"], added_capacitance(None)),
    ("R4", "added base-emitter capacitance 0.5 pF", "sparam", ["typical"], added_capacitance("18.3u")),
    ("R4", "added base-emitter capacitance 0.5 pF", "noise", ["typical"], added_capacitance("18.3u")),
    ("R4", "added base-emitter capacitance 0.5 pF", "twotone", ["typical"], added_capacitance("18.3u")),
    ("R4", "added base-emitter capacitance 1 pF (as built)", "noise", ["typical"], []),
    ("R4", "added base-emitter capacitance 1 pF (as built)", "twotone", ["typical"], []),
    ("R9", "vss on gndv (as built)", "sparam", ["typical"], []),
    ("R9", "vss on gnde", "sparam", ["typical"], VSS_ON_GNDE),
    ("R2", "cascode bypass on gndc (as built)", "sparam", ["typical", "fast_cold"], []),
    ("R2", "cascode bypass on the core ground gnde", "sparam", ["typical", "fast_cold"], BYPASS_ON_GNDE),
    ("R10", "replica ratio fault", "sparam", ["typical", "slow_hot", "slow_cold", "fast_cold"], replica_fault()),
    ("R1", "gndc return 0.3 nH", "sparam", ["typical", "fast_cold"], gndc_return("0.3n")),
    ("R1", "gndc return 0.5 nH", "sparam", ["typical", "fast_cold"], gndc_return("0.5n")),
    ("R1", "gndc return 1 nH", "sparam", ["typical", "fast_cold"], gndc_return("1n")),
    ("iref pin", "iref pin 0 pF, with 47 ohm isolation (as built)", "sparam", ["typical", "fast_cold"], iref_load("1f")),
    ("iref pin", "iref pin 10 pF, with 47 ohm isolation (as built)", "sparam", ["typical", "fast_cold"], iref_load("10p")),
    ("iref pin", "iref pin 5 pF, isolation resistor shorted", "sparam", ["typical", "fast_cold"], NO_IREF_RESISTOR),
    ("iref pin", "iref pin 10 pF, isolation resistor shorted", "sparam", ["typical", "fast_cold"], NO_IREF_RESISTOR + iref_load("10p")),
]


def tracked_files():
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    return [name for name in listed if (ROOT / name).is_file()]


def copy_project(folder, edits):
    for name in tracked_files():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)
    for path, old, new in edits:
        if path == "patch":
            subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / old)], cwd=folder, check=True)
            continue
        text = (folder / path).read_text()
        if old not in text:
            raise SystemExit(f"{path}: '{old}' not found, the case no longer fits the design")
        (folder / path).write_text(text.replace(old, new))


def run_case(case, corner):
    finding, name, bench, _, edits = case
    with tempfile.TemporaryDirectory(prefix="fagel-finding-") as folder:
        folder = Path(folder)
        copy_project(folder, edits)
        done = subprocess.run(["signoff", "sim", "signoff/fagel.toml", bench, "--corner", corner, "--samples", "0"],
                              cwd=folder, capture_output=True, text=True)
        run = folder / "build" / "signoff" / f"fagel.sim.{bench}" / "spec" / bench / corner
        found = figures(run) if run.is_dir() else {}

    # signoff sim exits non-zero when a row is missed, which is what some cases show, so the figures decide
    if not found or not re.match(rf"{bench} {corner}: (?!ngspice)", done.stdout):
        raise SystemExit(f"{finding} {name} at {corner}: no figures\n{done.stdout}{done.stderr}")
    refused = re.search(r"refused: .*?: (.*?);", done.stdout)
    note = f"post refused: {refused[1]}" if refused else ""
    return finding, name, bench, corner, found, note


def main():
    jobs = [(case, corner) for case in CASES for corner in case[3]]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run_case(*job), jobs))
    with OUTPUT.open("w", newline="") as handle:
        handle.write("# generated by: make findings (python3 scripts/findings.py), schematic, signoff sim, no mismatch\n")
        writer = csv.writer(handle)
        writer.writerow(["finding", "case", "bench", "corner", "figures", "note"])
        for finding, name, bench, corner, found, note in results:
            printed = " ".join(f"{key}={value:.6g}" for key, value in found.items())
            writer.writerow([finding, name, bench, corner, printed, note])
    print(OUTPUT.read_text(), end="")


if __name__ == "__main__":
    sys.exit(main())
