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
BASE_RESISTOR = "xrbase vb base vss rppd w=80u l=0.5u b=0"
BASE_RESISTOR_SHORTED = [("spice/fagel_cascode.sp", BASE_RESISTOR, "xrbase vb base vss rppd w=4000u l=0.5u b=0")]
BASE_RESISTOR_5 = [("spice/fagel_cascode.sp", BASE_RESISTOR, "xrbase vb base vss rppd w=40u l=0.5u b=0")]
BASE_RESISTOR_10 = [("spice/fagel_cascode.sp", BASE_RESISTOR, "xrbase vb base vss rppd w=20u l=0.5u b=0")]
DC_BLOCK_10P = [("spice/fagel_input.sp", "xcdc b in cap_cmim w=57.7u l=57.7u", "xcdc b in cap_cmim w=82u l=82u")]
IREF_RAMP = "(10u + ({iref} - 10u) * min(time / 20n, 1))"
IREF_MISSING = [("benches/powerup.sp", IREF_RAMP, "10u")]
BYPASS_ON_GNDE = [("spice/fagel.sp", "xstraps rfin rfinc ec e gndcc gndc fagel_straps", "xstraps rfin rfinc ec e gndcc gnde fagel_straps")]
ISOLATION = "xriso iref ref vss rppd w=3.3u l=1u b=0"
NO_IREF_RESISTOR = [("spice/fagel_bias.sp", ISOLATION, "xriso iref ref vss rppd w=2000u l=0.5u b=0")]
PIN_BYPASS_UNDAMPED = [("spice/fagel_bias.sp", "xrpin iref pinb vss rppd w=10u l=0.5u b=0", "xrpin iref pinb vss rppd w=4000u l=0.5u b=0")]
NO_PIN_BYPASS = [("spice/fagel_bias.sp", "xcpin pinb vss cap_cmim w=57u l=57u", "* no pin bypass")]

# loads that drawing adds, before the core is extracted, and the cascode-base loop on chip
DRAWN_LOADS = [("spice/fagel_core.sp", "xdecap vcc vss fagel_decap\n",
                "xdecap vcc vss fagel_decap\ncwb b vss 100f\ncwbc b c1 25f\ncwe e vss 110f\ncwc1 c1 vss 30f\n"),
               ("benches/board.sp", "xdowngndc gndc 0 fagel_coil l=0.15n q=20 srf=60g",
                "xloopgndc gndc gndcb fagel_coil l=0.1n q=20 srf=60g\nxdowngndc gndcb 0 fagel_coil l=0.15n q=20 srf=60g")]


def gndc_return(henry):
    return [("benches/board.sp", "xdowngndc gndc 0 fagel_coil l=0.15n q=20 srf=60g", f"xdowngndc gndc 0 fagel_coil l={henry} q=20 srf=40g")]


def iref_load(farad):
    return [("benches/board.sp", "cext_iref=5p", f"cext_iref={farad}")]


def emitter_coil(henry):
    return [("spice/fagel.sp", "xle e gnde fagel_coil l=0.3n q=6 srf=40g", f"xle e gnde fagel_coil l={henry} q=6 srf=40g")]


def added_capacitance(side):
    line = f"xcbe b e cap_cmim w={side} l={side}" if side else "* no added capacitance"
    return [("spice/fagel_input.sp", "xcbe b e cap_cmim w=18.3u l=18.3u", line)]


def array_units(count):
    """count units at the same density, so the 21 replica units keep 1.34 mA"""
    edits = []
    for cell, base in (("fagel_input", "b"), ("fagel_cascode", "base")):
        text = (ROOT / "spice" / f"{cell}.sp").read_text()
        old = "\n".join(line for line in text.splitlines() if re.match(r"xq\d+ ", line))
        new = "\n".join(f"xq{index} c {base} e vss npn13G2 Nx=1 selft=0" for index in range(1, count + 1))
        edits.append((f"spice/{cell}.sp", old, new))
    text = (ROOT / "spice" / "fagel_bias.sp").read_text()
    old = "\n".join(line for line in text.splitlines() if re.match(r"xrref\d+ ", line))
    segments = count // 21
    new = "\n".join(f"xrref{index} {'ref' if index == 1 else f'rref{index - 1}'} "
                    f"{'rbase' if index == segments else f'rref{index}'} vss rhigh w=3u l=9u b=0"
                    for index in range(1, segments + 1))
    edits.append(("spice/fagel_bias.sp", old, new))
    return edits


def replica_fault():
    return [("patch", "tests/faults/replica_ratio.patch", "")]


CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]

CASES = [
    ("schematic", "as built", "noise", CORNERS, []),
    ("schematic", "as built", "sparam", CORNERS, []),
    ("schematic", "as built", "powerup", ["typical", "slow_cold"], []),
    ("R5", "self-heating off (as built)", "noise", ["typical"], []),
    ("R5", "self-heating on", "noise", ["typical"], SELF_HEATING),
    ("R5", "reference current left at 10 uA through power-up", "powerup", ["fast_cold"], IREF_MISSING),
    ("R2", "cascode base resistor shorted", "sparam", CORNERS, BASE_RESISTOR_SHORTED),
    ("R3", "emitter coil 0.15 nH on chip", "sparam", ["typical"], emitter_coil("0.15n")),
    ("R3", "emitter coil 0.3 nH on chip (as built)", "sparam", ["typical"], []),
    ("R3", "emitter coil 0.45 nH on chip", "sparam", ["typical"], emitter_coil("0.45n")),
    ("R4", "no added base-emitter capacitance", "sparam", ["typical"], added_capacitance(None)),
    ("R4", "no added base-emitter capacitance", "noise", ["typical"], added_capacitance(None)),
    ("R4", "no added base-emitter capacitance", "twotone", ["typical"], added_capacitance(None)),
    ("R4", "added base-emitter capacitance 0.5 pF (as built)", "sparam", ["typical"], []),
    ("R4", "added base-emitter capacitance 0.5 pF (as built)", "twotone", ["typical"], []),
    ("R4", "added base-emitter capacitance 1 pF", "sparam", ["typical"], added_capacitance("26u")),
    ("R4", "added base-emitter capacitance 1 pF", "noise", ["typical"], added_capacitance("26u")),
    ("R4", "added base-emitter capacitance 1 pF", "twotone", ["typical"], added_capacitance("26u")),
    ("R9", "vss on gndv (as built)", "sparam", ["typical"], []),
    ("R9", "vss on gnde", "sparam", ["typical"], VSS_ON_GNDE),
    ("R2", "cascode bypass on gndc (as built)", "sparam", ["typical", "fast_cold"], []),
    ("R2", "cascode bypass on the core ground gnde", "sparam", ["typical", "fast_cold"], BYPASS_ON_GNDE),
    ("R10", "replica ratio fault", "sparam", CORNERS, replica_fault()),
    ("R1", "gndc return 0.3 nH", "sparam", ["typical", "fast_cold"], gndc_return("0.3n")),
    ("R1", "gndc return 0.5 nH", "sparam", ["typical", "fast_cold"], gndc_return("0.5n")),
    ("R1", "gndc return 1 nH", "sparam", ["typical", "fast_cold"], gndc_return("1n")),
    ("F3", "iref pin 0 pF (as built)", "sparam", ["typical", "fast_cold"], iref_load("1f")),
    ("F3", "iref pin 10 pF (as built)", "sparam", ["typical", "fast_cold"], iref_load("10p")),
    ("F3", "iref pin 5 pF, isolation resistor shorted", "sparam", ["typical", "fast_cold"], NO_IREF_RESISTOR),
    ("F3", "iref pin 0 pF, no pin bypass", "sparam", ["typical", "fast_cold"], NO_PIN_BYPASS + iref_load("1f")),
    ("F3", "iref pin 10 pF, no pin bypass", "sparam", ["typical", "fast_cold"], NO_PIN_BYPASS + iref_load("10p")),
    ("L2", "drawn loads (as built)", "sparam", CORNERS, DRAWN_LOADS),
    ("L2", "drawn loads (as built)", "noise", ["typical", "slow_hot"], DRAWN_LOADS),
    ("L2", "drawn loads, pin bypass undamped", "sparam", CORNERS, DRAWN_LOADS + PIN_BYPASS_UNDAMPED),
    ("F1", "drawn loads, cascode base resistor 5 ohm", "sparam", CORNERS, DRAWN_LOADS + BASE_RESISTOR_5),
    ("F1", "drawn loads, cascode base resistor 10 ohm", "sparam", CORNERS, DRAWN_LOADS + BASE_RESISTOR_10),
    ("F1", "drawn loads, 10 pF dc block", "sparam", CORNERS, DRAWN_LOADS + DC_BLOCK_10P),
    ("F1", "drawn loads, cascode base resistor shorted", "sparam", ["typical", "fast_cold"], DRAWN_LOADS + BASE_RESISTOR_SHORTED),
    ("F1", "drawn loads, 252 units", "sparam", ["typical"], DRAWN_LOADS + array_units(252)),
    ("F1", "drawn loads, 294 units", "sparam", ["typical"], DRAWN_LOADS + array_units(294)),
    ("F1", "drawn loads, no added base-emitter capacitance", "sparam", ["typical", "slow_hot", "fast_cold"], DRAWN_LOADS + added_capacitance(None)),
]


def tracked_files():
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    return [name for name in listed if (ROOT / name).is_file()]


def copy_project(folder, edits, schematic=True):
    for name in tracked_files():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)
    # the extracted core needs the gds that make gds built
    if not schematic:
        if not (ROOT / "build" / "gds" / "fagel_core.gds").is_file():
            raise SystemExit("build/gds/fagel_core.gds is missing: run make gds first")
        shutil.copytree(ROOT / "build" / "gds", folder / "build" / "gds")
    for path, old, new in edits:
        if path == "patch":
            subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / old)], cwd=folder, check=True)
            continue
        text = (folder / path).read_text()
        if old not in text:
            raise SystemExit(f"{path}: '{old}' not found, the case no longer fits the design")
        (folder / path).write_text(text.replace(old, new))
    # a case that edits the drawn core is rebuilt, so that the extraction follows it
    if not schematic and any(path.startswith("layout/") for path, _, _ in edits):
        subprocess.run(["make", "-s", "gds"], cwd=folder, check=True, capture_output=True)


def run_case(case, corner, schematic=True):
    # a case may end with the bench parameters it sets, such as ["lin=1"]
    finding, name, bench, _, edits, *rest = case
    parameters = rest[0] if rest else []
    with tempfile.TemporaryDirectory(prefix="fagel-finding-") as folder:
        folder = Path(folder)
        copy_project(folder, edits, schematic)
        done = subprocess.run(["signoff", "sim", "signoff/fagel.toml", bench, "--corner", corner, "--samples", "0",
                               "-j", "1"] + [item for parameter in parameters for item in ("--at", parameter)]
                              + (["--schematic"] if schematic else []),
                              cwd=folder, capture_output=True, text=True)
        spec = folder / "build" / "signoff" / f"fagel.sim.{bench}" / "spec" / bench
        # with parameters the run folder is named after them too, and a row's own parameters add more runs
        keys = [parameter.split("=")[0] for parameter in parameters]
        runs = sorted((run for run in spec.glob(f"{corner}_*") if all(f"_{key}_" in run.name for key in keys)),
                      key=lambda run: len(run.name)) if spec.is_dir() and keys else [spec / corner]
        found = figures(runs[0]) if runs and runs[0].is_dir() else {}

    # signoff sim exits non-zero when a row is missed, which is what some cases show, so the figures decide
    if not found or not re.search(rf"^{bench} {corner}[^:]*: (?!ngspice)", done.stdout, re.M):
        raise SystemExit(f"{finding} {name} at {corner}: no figures\n{done.stdout}{done.stderr}")
    refused = re.search(r"refused: .*?: (.*?);", done.stdout)
    note = f"post refused: {refused[1]}" if refused else ""
    return finding, name, bench, corner, found, note


def main(cases=CASES, output=OUTPUT, command="make findings (python3 scripts/findings.py)", schematic=True):
    jobs = [(case, corner) for case in cases for corner in case[3]]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run_case(*job, schematic), jobs))
    netlist = "schematic with signoff sim --schematic" if schematic else "extracted core from make gds"
    with output.open("w", newline="") as handle:
        handle.write(f"# generated by: {command}, {netlist}, no mismatch\n")
        writer = csv.writer(handle)
        writer.writerow(["finding", "case", "bench", "corner", "figures", "note"])
        for finding, name, bench, corner, found, note in results:
            printed = " ".join(f"{key}={value:.6g}" for key, value in found.items())
            writer.writerow([finding, name, bench, corner, printed, note])
    print(output.read_text(), end="")


if __name__ == "__main__":
    sys.exit(main())
