#!/usr/bin/env python3
"""Model bench: fit the real-number model on core and regulator readings, then judge it against them."""

import math
import os
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from ott_thermometer import curvature  # noqa: E402
from ott_thermometer.model_fit import (agreement, fit, model_defaults, model_frequency, model_log,  # noqa: E402
                                       parameter_include, precise_step, window_frequency)

# Fitted away from the judged temperatures, so the agreement is not a fit to its own points
FIT_TEMPERATURES = (-10.0, 40.0, 100.0)
JUDGED_TEMPERATURES = (-20.0, 25.0, 110.0)
STEP_TEMPERATURES = (105.0, 115.0)
RAIL = 3.3

# Reading deck timing. At 1 us the ring at 110 C reads 0.09 % (typical) and 0.01 % (fast) under its frequency
# 1.2 us later, and at -20 C 0.013 % under (typical). The stop time leaves a quarter more than the window's cycles
# at the model's own frequency, which covers the corners' spread.
ENABLE_S = 20e-9
WINDOW_START_S = 1.0e-6
WINDOW_CYCLES = 10
STOP_MARGIN = 1.25
MAX_STEP_S = 0.25e-9
THRESHOLD_V = 0.6

# The regulator starts loaded by a stand-in for the core's current, which steps aside as the ring's own current
# rises, so vcore skips most of the 50 mV dip of an unloaded start. The stand-in follows the core's current through
# a fourth-order Butterworth low-pass at 12 MHz, fast enough for the ring's start and 40 dB down at the ring's
# lowest frequency, so the regulator still carries the ring's ripple. What is left at DC is PRELOAD_A less the
# core's mean current, a few uA on about 10 ohm of regulator output.
PRELOAD_A = 52e-6
PRELOAD_CORNER_HZ = 12e6
BUTTERWORTH_4 = (0.7654, 1.8478, 1.8478, 0.7654)

MODEL_SOURCE = ROOT / "model/ott_sensor_model.sv"
LOGIC_SOURCES = [ROOT / "benches/model_bench.sv", MODEL_SOURCE, ROOT / "flow/orfs/ott_digital.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
KIT_VERILOG = ["libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v", "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]


def reading_deck(name, temperature, rtrim, itrim, rail, stop):
    header, netlist, vref = (trim.environment(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF"))
    omega = 2 * math.pi * PRELOAD_CORNER_HZ
    c1, l2, c3, l4 = (g / (1e3 * omega) if index % 2 == 0 else g * 1e3 / omega
                      for index, g in enumerate(BUTTERWORTH_4))
    lines = [
        f"OttTileThermometer model reading at {temperature:g} C and {rail:g} V, rtrim {rtrim}, itrim {itrim}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells/ott_core.spice'}",
        f".temp {temperature:g}",
        ".option trtol=1",
        "",
        "* rail and reference",
        f"vrail rail_source 0 {rail:g}",
        "rrail rail_source vdda 10",
        f"vvref vref_source 0 {vref}",
        "rvref vref_source vref 10k",
        "cvref vref 0 1p",
        "",
        "* regulator and its bias",
        "xbias vdda 0 nbias ott_bias",
        "xldo vdda 0 vref nbias vcore ott_ldo",
        ".nodeset v(nbias)=0.8 v(vcore)=1.2",
        "",
        "* regulator preload, less the core's own current through a doubly terminated 1 kohm ladder",
        "vcore_meter vcore vcore_core 0",
        "hcore_sense core_sense 0 vcore_meter 1e4",
        "rcore_source core_sense core_1 1k",
        f"ccore_1 core_1 0 {c1:.4g}",
        f"lcore_2 core_1 core_3 {l2:.4g}",
        f"ccore_3 core_3 0 {c3:.4g}",
        f"lcore_4 core_3 core_mean {l4:.4g}",
        "rcore_load core_mean 0 1k",
        f"bpreload vcore 0 i={PRELOAD_A:g}-2e-4*v(core_mean)",
        "",
        "* static trim pins",
    ]
    for pin, level in [(f"rtrim{bit}", value) for bit, value in enumerate(trim.bits(rtrim, 3))] + \
                      [(f"itrim{bit}", value) for bit, value in enumerate(trim.bits(itrim, 4))]:
        lines += [f"v{pin} {pin}_source 0 {trim.BIT_HIGH * level:g}", f"r{pin} {pin}_source {pin} 1k"]
    lines += [
        "",
        "* ring enable",
        f"ven en_source 0 pwl(0 0 {ENABLE_S:.4g} 0 {ENABLE_S + 0.1e-9:.4g} {trim.BIT_HIGH})",
        "ren en_source en 1k",
        "",
        "xcore vcore_core 0 en rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc ott_core",
        "",
        "* ott_gate_sync load: its three flop clock pins and the wire",
        "cpins osc 0 8.4f",
        "cwire osc 0 10f",
        "",
        ".control",
        "save v(osc)",
        f"tran 1n {stop:.4g} 0 {MAX_STEP_S:.4g}",
        f"wrdata {name}.waves v(osc)",
        ".endc",
        ".end",
        "",
    ]
    path = Path(trim.environment("SIGNOFF_DIR")) / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def read_frequency(name, temperature, rtrim, itrim, expected_hz):
    """Window frequency of one reading and its CPU seconds. A ring far slower than the model's is read again
    over a window long enough for its cycles."""
    stop = WINDOW_START_S + STOP_MARGIN * WINDOW_CYCLES / expected_hz
    seconds = 0.0
    for attempt in range(2):
        path = reading_deck(name, temperature, rtrim, itrim, RAIL, stop)
        _, cpu = trim.run_ngspice(path)
        seconds += cpu
        waves = path.with_suffix(".waves")
        try:
            columns = np.loadtxt(waves, ndmin=2)
        except (OSError, ValueError) as error:
            raise RuntimeError(f"{name}: unreadable waveform {waves} ({error})") from None
        if columns.shape[1] < 2:
            raise RuntimeError(f"{name}: {waves} lacks its columns")
        try:
            return window_frequency(columns[:, 0], columns[:, 1], WINDOW_START_S, WINDOW_CYCLES, THRESHOLD_V), \
                seconds
        except ValueError as error:
            if attempt:
                raise RuntimeError(f"{name}: {error}, see {waves}") from None
            # the ring's first cycle, slower than its settled ones, sets the longer window
            try:
                first_hz = window_frequency(columns[:, 0], columns[:, 1], 0.0, 1, THRESHOLD_V)
            except ValueError:
                first_hz = expected_hz / 12
            stop = WINDOW_START_S + STOP_MARGIN * WINDOW_CYCLES / min(first_hz, expected_hz)


class Readings:
    """Up to two readings at once, with the CPU seconds of each."""

    def __init__(self):
        self.cpu = []

    def run(self, jobs):
        results, errors = {}, []

        def one(job):
            try:
                f, seconds = read_frequency(*job)
            except Exception as error:
                errors.append(str(error))
                return
            results[job[0]] = f
            self.cpu.append((job[0], seconds))

        for first in range(0, len(jobs), 2):
            threads = [threading.Thread(target=one, args=(job,)) for job in jobs[first:first + 2]]
            for thread in threads:
                thread.start()
            for thread in threads:
                thread.join()
        if errors:
            raise RuntimeError("; ".join(errors))
        return [results[job[0]] for job in jobs]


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

    structure = model_defaults(MODEL_SOURCE.read_text())

    # block readings, in pairs of about equal length
    bench = Readings()
    temperatures = (-20.0, -10.0, 25.0, 40.0, 100.0, 110.0)
    jobs = [(f"model_{trim.label(temperature, RAIL)}", temperature, rtrim, itrim,
             model_frequency(structure, temperature, rtrim, itrim, vref)) for temperature in temperatures]
    readings = dict(zip(temperatures, bench.run(jobs)))
    for temperature, f in sorted(readings.items()):
        print(f"transistors at {temperature:g} C: {f:.6e} Hz")

    # fit, then the model's own figures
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
