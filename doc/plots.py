"""Generates the datasheet's PNG plots (trim_error, trim_frequency, startup) from signoff run folders."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ott_thermometer.figures import need, parse  # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLORS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
ERROR_LIMIT_C = 3.0
SIZE = (5.2, 3.2)
DPI = 110

# f_m20C_3p3V_hz and error_m20_c name their temperature with m for minus
FREQUENCY = re.compile(r"^f_(m?\d+)C_3p3V_hz$")
ERROR = re.compile(r"^error_(m?\d+)_c$")


def temperature(text):
    return -float(text[1:]) if text.startswith("m") else float(text)


def trim_log(run, corner):
    path = Path(run) / "spec/trim" / corner / "command.log"
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    figures = parse(path.read_text())
    f25, f85 = need(figures, "f25_hz", "f85_hz")
    frequencies = {25.0: f25, 85.0: f85}
    errors = {25.0: 0.0, 85.0: 0.0}
    for name, value in figures.items():
        if match := FREQUENCY.match(name):
            frequencies[temperature(match[1])] = value
        elif match := ERROR.match(name):
            errors[temperature(match[1])] = value
    if len(frequencies) < 6 or len(errors) < 6:
        raise SystemExit(f"plots: {path} holds {len(frequencies)} readings and {len(errors)} errors, "
                         "not the six check temperatures")
    return dict(sorted(frequencies.items())), dict(sorted(errors.items()))


def startup_waves(run):
    """{temperature label: (time, vdda, vcore, sgood)} of the typical start-up runs at both temperature ends."""
    waves = {}
    for folder in sorted((Path(run) / "spec/startup").glob("typical_temp_*")):
        path = folder / "startup_wave.txt"
        if not path.is_file():
            raise SystemExit(f"plots: {path} is missing")
        rows = path.read_text().split("\n")
        columns = [[] for _ in range(4)]
        for row in rows[1:]:
            values = row.split()
            if not values:
                continue
            if len(values) != 4:
                raise SystemExit(f"plots: {path} has a row of {len(values)} columns")
            for column, value in zip(columns, values):
                column.append(float(value))
        if len(columns[0]) < 100:
            raise SystemExit(f"plots: {path} holds only {len(columns[0])} points")
        waves[folder.name.removeprefix("typical_temp_") + " degC"] = columns
    if not waves:
        raise SystemExit(f"plots: no typical_temp_* run under {run}/spec/startup")
    return waves


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > 150_000:
        raise SystemExit(f"plots: {path} is {size} bytes, over 150 kB")
    print(f"{path}: {size} bytes")


def plot_trim(run, out):
    readings = {corner: trim_log(run, corner) for corner in CORNERS}

    # error against temperature
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (_, errors) in readings.items():
        axes.plot(list(errors), list(errors.values()), "o-", color=COLORS[corner], label=corner)
    for limit in (ERROR_LIMIT_C, -ERROR_LIMIT_C):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("temperature (degC)")
    axes.set_ylabel("error after trim (degC)")
    axes.set_ylim(-3.5, 3.5)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    save(figure, out / "trim_error.png")

    # frequency against temperature
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (frequencies, _) in readings.items():
        axes.plot(list(frequencies), [f / 1e6 for f in frequencies.values()], "o-", color=COLORS[corner],
                  label=corner)
    axes.set_xlabel("temperature (degC)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    save(figure, out / "trim_frequency.png")


def plot_startup(run, out):
    waves = startup_waves(run)
    figure, axes = plt.subplots(figsize=SIZE)
    styles = ["-", "--", ":"]
    for (name, (time, vdda, vcore, sgood)), style in zip(waves.items(), styles):
        microseconds = [t * 1e6 for t in time]
        axes.plot(microseconds, vdda, style, color="grey", label=f"vdda, {name}")
        axes.plot(microseconds, vcore, style, color="tab:blue", label=f"vcore, {name}")
        axes.plot(microseconds, sgood, style, color="tab:orange", label=f"sgood, {name}")
    axes.set_xlim(0, 16)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=7)
    save(figure, out / "startup.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trim_run", nargs="?", default="build/signoff/sheet")
    parser.add_argument("startup_run", nargs="?", default="build/signoff/sheet-startup")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    plot_trim(arguments.trim_run, out)
    plot_startup(arguments.startup_run, out)


if __name__ == "__main__":
    main()
