#!/usr/bin/env python3
"""Model bench: fit the real-number model on core and regulator readings, then judge it against them."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from ott_thermometer import curvature  # noqa: E402
from ott_thermometer.model_fit import (agreement, fit, model_defaults, model_log, parameter_include,  # noqa: E402
                                       precise_step)

# Fitted away from the judged temperatures, so the agreement is not a fit to its own points
FIT_TEMPERATURES = (-10.0, 40.0, 100.0)
JUDGED_TEMPERATURES = (-20.0, 25.0, 110.0)
STEP_TEMPERATURES = (105.0, 115.0)
RAIL = 3.3

MODEL_SOURCE = ROOT / "model/ott_sensor_model.sv"
LOGIC_SOURCES = [ROOT / "benches/model_bench.sv", MODEL_SOURCE, ROOT / "flow/orfs/ott_digital.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
KIT_VERILOG = ["libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v", "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]


def run_model(folder, parameters, rtrim, itrim):
    """Compile the model bench with the fitted parameters and return its log text."""
    (folder / "ott_sensor_params.svh").write_text(parameter_include(parameters))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    program = folder / "model_bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(program),
                               *map(str, LOGIC_SOURCES), *(str(kit / path) for path in KIT_VERILOG)],
                              capture_output=True, text=True)
    # the kit's cells print a 'sorry' for each ifnone path, which Icarus drops; other messages are kept
    messages = [line for line in compiled.stderr.splitlines() if "sorry: ifnone" not in line]
    if compiled.returncode != 0:
        raise RuntimeError("iverilog failed: " + "\n".join(messages))
    run = subprocess.run(["vvp", "-N", str(program), f"+rtrim={rtrim}", f"+itrim={itrim}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "model_bench.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed (exit {run.returncode}), see {folder / 'model_bench.log'}")
    return run.stdout


def main():
    folder = Path(trim.environment("SIGNOFF_DIR"))
    vref = float(trim.environment("SIGNOFF_VREF"))
    rtrim, itrim = curvature.TYPICAL_RECORD["rtrim"], curvature.TYPICAL_RECORD["itrim"]

    # block readings
    bench = trim.Bench()
    temperatures = FIT_TEMPERATURES + JUDGED_TEMPERATURES
    jobs = [(f"model_{trim.label(temperature, RAIL)}", temperature, rtrim, itrim, RAIL)
            for temperature in temperatures]
    readings = dict(zip(temperatures, bench.run(jobs)))
    for temperature, f in readings.items():
        print(f"transistors at {temperature:g} C: {f:.6e} Hz")

    # fit, then the model's own figures
    structure = model_defaults(MODEL_SOURCE.read_text())
    parameters = fit([(t, readings[t]) for t in FIT_TEMPERATURES], rtrim, itrim, vref, structure)
    for name, value in sorted(parameters.items()):
        print(f"fitted {name}: {value:.6e}")
    frequencies, counts = model_log(run_model(folder, parameters, rtrim, itrim))

    missing = [t for t in JUDGED_TEMPERATURES + tuple(t + d for t in JUDGED_TEMPERATURES for d in (-0.5, 0.5))
               if t not in frequencies] + [t for t in STEP_TEMPERATURES if t not in counts]
    if missing:
        raise RuntimeError("the model bench printed no value at " + ", ".join(f"{t:g} C" for t in missing))
    model = {t: frequencies[t] for t in JUDGED_TEMPERATURES}
    slopes = {t: frequencies[t + 0.5] - frequencies[t - 0.5] for t in JUDGED_TEMPERATURES}
    transistors = {t: readings[t] for t in JUDGED_TEMPERATURES}
    for t in JUDGED_TEMPERATURES:
        difference = agreement({t: model[t]}, {t: transistors[t]}, {t: slopes[t]})
        print(f"agreement_{t:g}_c".replace("-", "m") + f" = {difference:.4f}")
    print(f"agreement_c = {abs(agreement(model, transistors, slopes)):.4f}")

    low, high = STEP_TEMPERATURES
    print(f"precise counts: {counts[low]} at {low:g} C, {counts[high]} at {high:g} C")
    print(f"precise_step_c = {precise_step((low, counts[low]), (high, counts[high])):.4f}")

    for name, seconds in sorted(bench.cpu):
        print(f"cpu {name}: {seconds:.1f} s")
    print(f"cpu total: {sum(seconds for _, seconds in bench.cpu):.1f} s in {len(bench.cpu)} runs")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"model: {error}")
