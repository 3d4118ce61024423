#!/usr/bin/env python3
"""Trim bench: two-point trim of the sensing core on its regulator, then the error after trim."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ott_thermometer import (TrimRecord, choose_itrim, choose_rtrim, fit_curvature, predict_f25,  # noqa: E402
                             predict_ratios, reading, slope, worst)
from ott_thermometer.trim import DESIGN_RATIO, PROBE_ITRIM, PROBE_RTRIM, TARGET_HZ  # noqa: E402

TRIM_RAIL = 3.3
SUPPLY_RAILS = (2.7, 3.6)
CHECK_TEMPERATURES = (-20.0, 0.0, 55.0, 110.0)
SUPPLY_TEMPERATURES = (-20.0, 110.0)
FAST_GATE_S = 6.4e-6
BIT_HIGH = 1.2

# Reading window timing. The ring starts at ENABLE_S and the regulator takes about
# 1.2 us to recover from that load step to within 1 mV, so the first window opens late.
ENABLE_S = 20e-9
FIRST_WINDOW_S = 1.35e-6
WINDOW_CYCLES = 16
WINDOW_S = 0.2e-6
RAIL_RAMP_S = 0.1e-6
RAIL_SETTLE_S = 0.5e-6
MAX_STEP_S = 0.25e-9
THRESHOLD_V = 0.6

FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|^error", re.IGNORECASE | re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise SystemExit(f"trim: {name} is not set")
    return value


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def windows_for(rails):
    """Start time of each reading window, and the rail waveform that leads to it."""
    starts = [FIRST_WINDOW_S]
    points = [(0.0, rails[0])]
    t = FIRST_WINDOW_S + WINDOW_S
    for previous, rail in zip(rails, rails[1:]):
        points += [(t, previous), (t + RAIL_RAMP_S, rail)]
        t += RAIL_RAMP_S + RAIL_SETTLE_S
        starts.append(t)
        t += WINDOW_S
    return starts, points, t


def deck(name, temperature, rtrim, itrim, rails):
    header, netlist, vref = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), environment("SIGNOFF_VREF")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    stdcells = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    starts, rail_points, stop = windows_for(rails)
    rail = " ".join(f"{t:.4g} {v}" for t, v in rail_points)
    lines = [
        f"OttTileThermometer trim reading at {temperature:g} C, rtrim {rtrim}, itrim {itrim}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells/ott_core.spice'}",
        f".include {stdcells}",
        f".temp {temperature:g}",
        "",
        "* rail and reference",
        f"vrail rail_source 0 pwl({rail})",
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
        "* static trim pins",
    ]
    for pin, level in [(f"rtrim{bit}", value) for bit, value in enumerate(bits(rtrim, 3))] + \
                      [(f"itrim{bit}", value) for bit, value in enumerate(bits(itrim, 4))]:
        lines += [f"v{pin} {pin}_source 0 {BIT_HIGH * level:g}", f"r{pin} {pin}_source {pin} 1k"]
    lines += [
        "",
        "* ring enable",
        f"ven en_source 0 pwl(0 0 {ENABLE_S:.4g} 0 {ENABLE_S + 0.1e-9:.4g} {BIT_HIGH})",
        "ren en_source en 1k",
        "",
        "xcore vcore 0 en rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc ott_core",
        "",
        "* ott_gate_sync load: one flop as transistors, two more clock pins and the wire as capacitance",
        "xflop q qn osc d resetn vcore 0 sg13g2_dfrbp_1",
        "rd d 0 1k",
        "rresetn resetn 0 1k",
        "cpins osc 0 5.6f",
        "cwire osc 0 10f",
        "",
        ".control",
        "save v(osc) v(vcore)",
        f"tran 1n {stop:.4g} 0 {MAX_STEP_S:.4g}",
    ]
    for index, start in enumerate(starts):
        lines += [
            f"meas tran first{index} when v(osc)={THRESHOLD_V} rise=1 td={start:.4g}",
            f"meas tran last{index} when v(osc)={THRESHOLD_V} rise={WINDOW_CYCLES + 1} td={start:.4g}",
            f"let window{index}_hz = {WINDOW_CYCLES}/(last{index} - first{index})",
            f"meas tran window{index}_vcore avg v(vcore) from={start:.4g} to={start + WINDOW_S:.4g}",
            f"print window{index}_hz",
        ]
    lines += [".endc", ".end", ""]
    path = Path(environment("SIGNOFF_DIR")) / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path, len(starts)


def simulate(name, temperature, rtrim, itrim, rails):
    """Frequencies of one deck's windows, in rail order, and the CPU seconds it took."""
    path, count = deck(name, temperature, rtrim, itrim, rails)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT,
                                   cwd=path.parent)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    if process.returncode != 0 or FAILURE.search(text):
        raise RuntimeError(f"{name}: ngspice failed (exit {process.returncode}), see {log}")
    found = {}
    for match in re.finditer(r"^window(\d+)_hz\s*=\s*(\S+)", text, re.MULTILINE):
        found[int(match[1])] = float(match[2])
    frequencies = []
    for index in range(count):
        f = found.get(index)
        if f is None or not (1e6 < f < 1e9):
            raise RuntimeError(f"{name}: window {index} gave no frequency, see {log}")
        frequencies.append(f)
    return frequencies, usage.ru_utime + usage.ru_stime


class Bench:
    def __init__(self):
        self.cpu = []

    def run(self, jobs):
        """Simulate up to two decks at once; jobs are (name, temperature, rtrim, itrim, rails)."""
        results, errors = {}, []

        def one(job):
            try:
                frequencies, seconds = simulate(*job)
            except Exception as error:
                errors.append(str(error))
                return
            results[job[0]] = frequencies
            self.cpu.append((job[0], len(frequencies), seconds))

        for start in range(0, len(jobs), 2):
            threads = [threading.Thread(target=one, args=(job,)) for job in jobs[start:start + 2]]
            for thread in threads:
                thread.start()
            for thread in threads:
                thread.join()
        if errors:
            raise RuntimeError("; ".join(errors))
        return [results[job[0]] for job in jobs]


def main():
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    bench = Bench()

    # first pair at the probe codes
    (f25,), (f85,) = bench.run([("probe_25", 25.0, PROBE_RTRIM, PROBE_ITRIM, [TRIM_RAIL]),
                                ("probe_85", 85.0, PROBE_RTRIM, PROBE_ITRIM, [TRIM_RAIL])])
    print(f"probe: rtrim {PROBE_RTRIM} itrim {PROBE_ITRIM}, f25 {f25:.6e} Hz, f85 {f85:.6e} Hz")

    # codes, then the record at those codes
    rtrim = choose_rtrim(predict_ratios(f85 / f25, PROBE_RTRIM), DESIGN_RATIO)
    itrim = choose_itrim(predict_f25(f25, PROBE_RTRIM, rtrim), TARGET_HZ, at_code=PROBE_ITRIM)
    if (rtrim, itrim) != (PROBE_RTRIM, PROBE_ITRIM):
        (f25,), (f85,) = bench.run([("record_25", 25.0, rtrim, itrim, [TRIM_RAIL]),
                                    ("record_85", 85.0, rtrim, itrim, [TRIM_RAIL])])
    record = TrimRecord(rtrim=rtrim, itrim=itrim, f25=f25, f85=f85)

    # checks, with the supply windows at both ends
    jobs = []
    for temperature in CHECK_TEMPERATURES:
        rails = [TRIM_RAIL]
        if temperature in SUPPLY_TEMPERATURES and not mismatch:
            rails += list(SUPPLY_RAILS)
        jobs.append((f"check_{temperature:g}".replace("-", "m"), temperature, rtrim, itrim, rails))
    checks = dict(zip(CHECK_TEMPERATURES, bench.run(jobs)))

    # figures
    try:
        from ott_thermometer import curvature
    except ImportError:
        curvature = None
    points = [(temperature, frequencies[0]) for temperature, frequencies in checks.items()]
    slope_110 = -slope([(55.0, checks[55.0][0]), (85.0, f85), (110.0, checks[110.0][0])], 110.0)
    if slope_110 <= 0:
        raise RuntimeError(f"frequency does not fall with temperature at 110 C ({slope_110:.4g} Hz/C)")

    print(f"rtrim = {rtrim}")
    print(f"itrim = {itrim}")
    print(f"f25_hz = {f25:.9e}")
    print(f"f85_hz = {f85:.9e}")
    print(f"fitted_k = {fit_curvature(points, record):.6f}")
    print(f"slope_110_khz_per_c = {slope_110 / 1e3:.2f}")
    print(f"fast_step_c = {1 / (FAST_GATE_S * slope_110):.4f}")
    for temperature, frequencies in checks.items():
        print(f"f_{temperature:g}_hz = {frequencies[0]:.9e}".replace("-", "m"))

    for name, windows, seconds in sorted(bench.cpu):
        print(f"cpu {name}: {windows} reading(s), {seconds:.1f} s")
    print(f"cpu total: {sum(seconds for _, _, seconds in bench.cpu):.1f} s, "
          f"{sum(windows for _, windows, _ in bench.cpu)} readings")

    if curvature is None:
        raise SystemExit("trim: ott_thermometer/curvature.py is missing, so no error is printed; "
                         "run make curvature")
    errors = {temperature: reading(frequencies[0], record, curvature.K) - temperature
              for temperature, frequencies in checks.items()}
    for temperature, error in errors.items():
        print(f"error_{temperature:g}_c = {error:.4f}".replace("-", "m"))
    print(f"error_c = {abs(worst(list(errors.values()))):.4f}")

    if not mismatch:
        shifts = [reading(checks[temperature][2], record, curvature.K)
                  - reading(checks[temperature][1], record, curvature.K)
                  for temperature in SUPPLY_TEMPERATURES]
        for temperature, shift in zip(SUPPLY_TEMPERATURES, shifts):
            print(f"supply_shift_{temperature:g}_c = {shift:.4f}".replace("-", "m"))
        print(f"supply_shift_c = {abs(worst(shifts)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"trim: {error}")
