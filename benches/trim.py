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
from ott_thermometer.inversion import inversion_coefficient  # noqa: E402
from ott_thermometer.trim import DESIGN_RATIO, ITRIM_MAX, PROBE_ITRIM, PROBE_RTRIM, RTRIM_MAX, TARGET_HZ  # noqa: E402

TRIM_RAIL = 3.3
SUPPLY_RAILS = (2.7, 3.6)
CHECK_TEMPERATURES = (-20.0, 0.0, 55.0, 110.0)
FIT_TEMPERATURES = (-10.0, 40.0, 100.0)
SUPPLY_TEMPERATURES = (-20.0, 110.0)
FAST_GATE_S = 6.4e-6
BIT_HIGH = 1.2

# Reading window timing. The ring starts at ENABLE_S and the regulator takes about
# 1.2 us to recover from that load step to within 1 mV, so the window opens late.
# Each rail gets its own deck because a 0.6 V rail step in 0.1 us inside a running
# deck took vcore to 0.87 V and 1.59 V, far longer to recover than the ring's start.
ENABLE_S = 20e-9
WINDOW_START_S = 1.35e-6
WINDOW_CYCLES = 10
WINDOW_S = 0.35e-6
MAX_STEP_S = 0.25e-9
THRESHOLD_V = 0.6

# M1 inversion check: the core alone on its 1.2 V supply, ring stopped, every rtrim code
INVERSION_TEMPERATURES = (-20.0, 25.0, 110.0)
INVERSION_CORE_V = 1.2
INVERSION_SWEEP_V = (0.0, 0.8, 2e-3)
INVERSION_DRAIN_V = 0.5

FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|^error", re.IGNORECASE | re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise SystemExit(f"trim: {name} is not set")
    return value


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def deck(name, temperature, rtrim, itrim, rail):
    header, netlist, vref = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), environment("SIGNOFF_VREF")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    stdcells = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    start, stop = WINDOW_START_S, WINDOW_START_S + WINDOW_S
    lines = [
        f"OttTileThermometer trim reading at {temperature:g} C and {rail:g} V, rtrim {rtrim}, itrim {itrim}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells/ott_core.spice'}",
        f".include {stdcells}",
        f".temp {temperature:g}",
        "* trtol 1 converges the ring's period in the step: halving the 0.25 ns step moves f by 0.03 %, against",
        "* 0.4 % at the default of 7",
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
    lines += [
        f"meas tran first when v(osc)={THRESHOLD_V} rise=1 td={start:.4g}",
        f"meas tran last when v(osc)={THRESHOLD_V} rise={WINDOW_CYCLES + 1} td={start:.4g}",
        f"let window_hz = {WINDOW_CYCLES}/(last - first)",
        f"meas tran window_vcore avg v(vcore) from={start:.4g} to={stop:.4g}",
        "print window_hz",
        ".endc",
        ".end",
        "",
    ]
    path = Path(environment("SIGNOFF_DIR")) / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def inversion_deck(name, temperature):
    """Operating point of the stopped core at every rtrim code, then a sweep of a copy of M1."""
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    lines = [
        f"OttTileThermometer M1 inversion at {temperature:g} C",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells/ott_core.spice'}",
        f".temp {temperature:g}",
        "",
        f"vsupply supply 0 {INVERSION_CORE_V:g}",
        "rsupply supply vcore 10",
        "ven en 0 0",
    ]
    for pin in [f"rtrim{bit}" for bit in range(3)] + [f"itrim{bit}" for bit in range(4)]:
        lines += [f"v{pin} {pin}_source 0 0", f"r{pin} {pin}_source {pin} 1k"]
    lines += [
        "xcore vcore 0 en rtrim0 rtrim1 rtrim2 itrim0 itrim1 itrim2 itrim3 osc ott_core",
        "",
        "* copy of M1 for its gm/ID, drain held in saturation",
        "xcopy copy_drain copy_gate 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1",
        "vcopy_gate copy_gate 0 0",
        f"vcopy_drain copy_drain 0 {INVERSION_DRAIN_V:g}",
        "",
        ".control",
    ]
    for code in range(RTRIM_MAX + 1):
        lines += [f"alter vrtrim{bit} dc={BIT_HIGH * level:g}" for bit, level in enumerate(bits(code, 3))]
        lines += ["op", f"let vgs_{code} = v(xcore.r1top)", f"print vgs_{code}"]
    start, stop, step = INVERSION_SWEEP_V
    lines += [
        f"dc vcopy_gate {start:g} {stop:g} {step:g}",
        f"wrdata {name}.sweep -i(vcopy_drain)",
        ".endc",
        ".end",
        "",
    ]
    path = Path(environment("SIGNOFF_DIR")) / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def run_ngspice(path):
    """Log text of one batch run and its CPU seconds; a failed run raises."""
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT,
                                   cwd=path.parent)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    if code != 0 or FAILURE.search(text):
        raise RuntimeError(f"{path.stem}: ngspice failed (exit {code}), see {log}")
    return text, usage.ru_utime + usage.ru_stime


def m1_inversion(temperature):
    """Largest inversion coefficient of M1 over the rtrim codes at one temperature, and the CPU seconds."""
    name = "inversion_" + f"{temperature:g}C".replace("-", "m")
    path = inversion_deck(name, temperature)
    text, seconds = run_ngspice(path)
    gate_volts = {}
    for code in range(RTRIM_MAX + 1):
        match = re.search(rf"^vgs_{code}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"{name}: no M1 gate voltage at rtrim {code}, see {path.with_suffix('.log')}")
        gate_volts[code] = float(match[1])
    rows = [line.split() for line in (path.parent / f"{name}.sweep").read_text().splitlines() if line.strip()]
    sweep_volts, sweep_amps = [float(row[0]) for row in rows], [float(row[1]) for row in rows]
    coefficients = {code: inversion_coefficient(sweep_volts, sweep_amps, volts) for code, volts in gate_volts.items()}
    return gate_volts, coefficients, seconds


def simulate(name, temperature, rtrim, itrim, rail):
    """Frequency of one reading, and the CPU seconds it took."""
    path = deck(name, temperature, rtrim, itrim, rail)
    log = path.with_suffix(".log")
    text, seconds = run_ngspice(path)
    match = re.search(r"^window_hz\s*=\s*(\S+)", text, re.MULTILINE)
    f = float(match[1]) if match else None
    if f is None or not 1e6 < f < 1e9:
        raise RuntimeError(f"{name}: no frequency was read, see {log}")
    return f, seconds


class Bench:
    def __init__(self):
        self.cpu = []

    def run(self, jobs):
        """Simulate up to two decks at once; jobs are (name, temperature, rtrim, itrim, rail)."""
        results, errors = {}, []

        def one(job):
            try:
                f, seconds = simulate(*job)
            except Exception as error:
                errors.append(str(error))
                return
            results[job[0]] = f
            self.cpu.append((job[0], seconds))

        for start in range(0, len(jobs), 2):
            threads = [threading.Thread(target=one, args=(job,)) for job in jobs[start:start + 2]]
            for thread in threads:
                thread.start()
            for thread in threads:
                thread.join()
        if errors:
            raise RuntimeError("; ".join(errors))
        return [results[job[0]] for job in jobs]


def label(temperature, rail):
    return f"{temperature:g}C_{rail:g}V".replace("-", "m").replace(".", "p")


def main():
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    # make curvature: readings for the shared k in place of the supply readings
    fit = bool(os.environ.get("SIGNOFF_FIT"))
    bench = Bench()

    # first pair at the probe codes
    f25, f85 = bench.run([("probe_25", 25.0, PROBE_RTRIM, PROBE_ITRIM, TRIM_RAIL),
                          ("probe_85", 85.0, PROBE_RTRIM, PROBE_ITRIM, TRIM_RAIL)])
    if fit:
        print("curvature readings at " + ", ".join(f"{t:g}" for t in FIT_TEMPERATURES) + " C, no supply readings")
    print(f"probe: rtrim {PROBE_RTRIM} itrim {PROBE_ITRIM}, f25 {f25:.6e} Hz, f85 {f85:.6e} Hz")

    # codes, then the record at those codes
    rtrim = choose_rtrim(predict_ratios(f85 / f25, PROBE_RTRIM), DESIGN_RATIO)
    itrim = choose_itrim(predict_f25(f25, PROBE_RTRIM, rtrim), TARGET_HZ, at_code=PROBE_ITRIM)
    if (rtrim, itrim) != (PROBE_RTRIM, PROBE_ITRIM):
        f25, f85 = bench.run([("record_25", 25.0, rtrim, itrim, TRIM_RAIL),
                              ("record_85", 85.0, rtrim, itrim, TRIM_RAIL)])
    record = TrimRecord(rtrim=rtrim, itrim=itrim, f25=f25, f85=f85)

    # checks at the trim rail, then both rail ends at both temperature ends
    conditions = [(temperature, TRIM_RAIL) for temperature in CHECK_TEMPERATURES]
    if fit:
        conditions += [(temperature, TRIM_RAIL) for temperature in FIT_TEMPERATURES]
    elif not mismatch:
        conditions += [(temperature, rail) for temperature in SUPPLY_TEMPERATURES for rail in SUPPLY_RAILS]
    jobs = [(f"check_{label(*condition)}", *condition[:1], rtrim, itrim, condition[1]) for condition in conditions]
    readings = dict(zip(conditions, bench.run(jobs)))
    checks = {temperature: readings[temperature, TRIM_RAIL] for temperature in CHECK_TEMPERATURES}

    # figures
    slope_110 = -slope([(55.0, checks[55.0]), (85.0, f85), (110.0, checks[110.0])], 110.0)
    if slope_110 <= 0:
        raise RuntimeError(f"frequency does not fall with temperature at 110 C ({slope_110:.4g} Hz/C)")
    print(f"rtrim = {rtrim}")
    print(f"itrim = {itrim}")
    print(f"code_margin = {min(rtrim, RTRIM_MAX - rtrim, itrim, ITRIM_MAX - itrim)}")
    print(f"f25_hz = {f25:.9e}")
    print(f"f85_hz = {f85:.9e}")
    print(f"fitted_k = {fit_curvature(list(checks.items()), record):.6f}")
    print(f"slope_110_khz_per_c = {slope_110 / 1e3:.2f}")
    print(f"fast_step_c = {1 / (FAST_GATE_S * slope_110):.4f}")
    for (temperature, rail), f in readings.items():
        print(f"f_{label(temperature, rail)}_hz = {f:.9e}")

    # M1 weak inversion at every rtrim code
    worst_inversion = 0.0
    for temperature in INVERSION_TEMPERATURES:
        gate_volts, coefficients, seconds = m1_inversion(temperature)
        bench.cpu.append((f"inversion {temperature:g} C", seconds))
        low, high = min(gate_volts.values()), max(gate_volts.values())
        print(f"M1 at {temperature:g} C: VGS {low:.4f} to {high:.4f} V, inversion coefficient "
              + " ".join(f"{coefficients[code]:.3f}" for code in sorted(coefficients)) + " (rtrim 0 to 7)")
        worst_inversion = max(worst_inversion, *coefficients.values())
    print(f"m1_inversion = {worst_inversion:.4f}")

    for name, seconds in sorted(bench.cpu):
        print(f"cpu {name}: {seconds:.1f} s")
    print(f"cpu total: {sum(seconds for _, seconds in bench.cpu):.1f} s in {len(bench.cpu)} runs")

    try:
        from ott_thermometer import curvature
    except ImportError:
        raise SystemExit("trim: ott_thermometer/curvature.py is missing, so no error is printed; "
                         "run make curvature") from None
    errors = {temperature: reading(f, record, curvature.K) - temperature for temperature, f in checks.items()}
    for temperature, error in errors.items():
        print(f"error_{temperature:g}_c".replace("-", "m") + f" = {error:.4f}")
    print(f"error_c = {abs(worst(list(errors.values()))):.4f}")

    if not mismatch and not fit:
        shifts = [reading(readings[temperature, SUPPLY_RAILS[1]], record, curvature.K)
                  - reading(readings[temperature, SUPPLY_RAILS[0]], record, curvature.K)
                  for temperature in SUPPLY_TEMPERATURES]
        for temperature, shift in zip(SUPPLY_TEMPERATURES, shifts):
            print(f"supply_shift_{temperature:g}_c".replace("-", "m") + f" = {shift:.4f}")
        print(f"supply_shift_c = {abs(worst(shifts)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"trim: {error}")
