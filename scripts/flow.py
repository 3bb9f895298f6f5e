#!/usr/bin/env python3
"""Harden the mode logic with the stock OpenROAD flow and print its routed figures."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "fagel_mode"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p35V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p65V_m40C.lib",
}

STA_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
set ::clock_tree_built 1
source {sdc}
read_spef {results}/6_final.spef
report_parasitic_annotation -report_unannotated
foreach inst [[ord::get_db_block] getInsts] {{
    foreach iterm [$inst getITerms] {{
        if {{![$iterm isOutputSignal]}} {{
            continue
        }}
        set net [$iterm getNet]
        if {{$net eq "NULL" || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} {{
            puts "floating [$inst getName]/[[$iterm getMTerm] getName]"
        }}
    }}
}}
puts "figure setup [worst_slack -max]"
puts "figure hold [worst_slack -min]"
"""

CELLS_SCRIPT = """\
read_db {results}/6_final.odb
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {{
    set master [$inst getMaster]
    if {{[$master getType] ne "CORE"}} {{
        continue
    }}
    incr cells
    set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / ($units * $units)}}]
}}
puts "figure cells $cells"
puts "figure area $area"
"""


class FlowError(Exception):
    pass


def run(command, log, cwd=None, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def figures(text, log):
    found = {}
    for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.M):
        number = float(value)
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{name} reads {value} in {log}, so no path was timed")
        found[name] = number
    return found


def openroad(script_text, name):
    script = WORK / f"{name}.tcl"
    script.write_text(script_text)
    log = WORK / f"{name}.log"
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log), log


def corner_slack(corner, results, platform_dir):
    text, log = openroad(
        STA_SCRIPT.format(liberty=platform_dir / "lib" / LIBERTY[corner], results=results, sdc=SDC),
        f"sta_{corner}",
    )
    # a driver without parasitics passes only with nothing to drive (the tree's dummy loads)
    report = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if report is None:
        raise FlowError(f"no parasitic annotation report in {log}")
    unannotated = set(report.group(2).split())
    if len(unannotated) != int(report.group(1)):
        raise FlowError(f"unannotated drivers not listed in {log}")
    floating = set(re.findall(r"^floating (\S+)$", text, re.M))
    if unannotated - floating:
        raise FlowError(f"drivers without parasitics in {log}: {' '.join(sorted(unannotated - floating))}")
    found = figures(text, log)
    if set(found) != {"setup", "hold"}:
        raise FlowError(f"slack missing from {log}")
    return found["setup"], found["hold"]


def route_violations(logs, reports):
    metrics = logs / "5_2_route.json"
    if not metrics.exists():
        raise FlowError(f"{metrics} is missing")
    values = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in values:
        raise FlowError(f"{key} is missing from {metrics}")

    # the router's own report must agree with its metric
    report = reports / "5_route_drc.rpt"
    if not report.exists():
        raise FlowError(f"{report} is missing")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    if listed != int(values[key]):
        raise FlowError(f"{report} lists {listed} violations, its metric {values[key]}")
    return int(values[key])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")
    platform_dir = Path(flow_home) / "platforms" / PLATFORM

    # every run starts from an empty work area
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ, NUM_CORES="1")
    start = time.monotonic()
    run(
        ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1", "finish"],
        WORK / "flow.log",
        env=env,
    )
    minutes = (time.monotonic() - start) / 60

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).exists():
            raise FlowError(f"the flow left no {name}")

    slack = {corner: corner_slack(corner, results, platform_dir) for corner in LIBERTY}
    violations = route_violations(logs, reports)
    text, log = openroad(CELLS_SCRIPT.format(results=results), "cells")
    found = figures(text, log)
    if set(found) != {"cells", "area"} or found["cells"] == 0:
        raise FlowError(f"cell count missing from {log}")

    print(f"flow took {minutes:.1f} min")
    for corner, (setup, hold) in slack.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"route_drc_violations = {violations}")
    print(f"cells = {int(found['cells'])}")
    print(f"area_um2 = {found['area']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
