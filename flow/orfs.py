#!/usr/bin/env python3
"""Conversion logic through the kit's stock OpenROAD flow; prints routing violations and the worst slacks."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "ott_digital"
WORK = ROOT / "build/flow"

# metric of the final report or of detailed routing, and the figure it gives
FIGURES = {
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
}


def figures(logs):
    """The three figures from the flow's metric files in folder logs; a missing file or metric fails."""
    found, cache = {}, {}
    for name, (file, metric) in FIGURES.items():
        if file not in cache:
            path = Path(logs) / file
            try:
                cache[file] = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise ValueError(f"{path}: {error}") from None
        value = cache[file].get(metric)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{file}: {metric} is {value!r}, not a number")
        found[name] = value
    return found


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("flow: FLOW_HOME does not hold the OpenROAD flow scripts")

    # A metric left by an earlier run must never be read, so the work folder starts empty.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/orfs/config.mk'}", f"WORK_HOME={WORK}",
               f"OTT_ROOT={ROOT}", "NUM_CORES=1"]
    print("flow: " + " ".join(command), flush=True)
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        sys.stdout.write("".join(log.read_text().splitlines(keepends=True)[-30:]))
        raise SystemExit(f"flow: the OpenROAD flow failed (exit {status}), see {log}")

    for name, value in figures(WORK / "logs/ihp-sg13g2" / DESIGN / "base").items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"flow: {error}")
