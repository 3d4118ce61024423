#!/usr/bin/env python3
"""make convert: one fast conversion at typical from just before ready, with its progress, read as a temperature."""

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/convert"
LOG = OUT / "spec/convert/typical/run.log"
COMMAND = ["signoff", "sim", "benches/convert.toml", "convert", "--corner", "typical", "-j", "1", "--out", str(OUT)]
POLL_S = 2.0


def progress(offset, started):
    """Print the deck's new progress lines with the minutes taken, and return the new offset into its log."""
    try:
        with open(LOG, errors="replace") as log:
            log.seek(offset)
            text = log.read()
    except FileNotFoundError:
        return offset
    # a line still being written waits for the next poll
    complete = text[:text.rfind("\n") + 1]
    for line in complete.splitlines():
        if line.startswith("convert:"):
            print(f"{(time.monotonic() - started) / 60:5.1f} min  {line[len('convert:'):].strip()}", flush=True)
    return offset + len(complete.encode(errors="replace"))


def main():
    print("simulating one fast conversion at typical (about 10 us of the macro)", flush=True)
    started = time.monotonic()
    run = subprocess.Popen(COMMAND, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    offset = 0
    while run.poll() is None:
        time.sleep(POLL_S)
        offset = progress(offset, started)
    progress(offset, started)
    summary = run.stdout.read()
    minutes = (time.monotonic() - started) / 60
    if run.returncode != 0:
        print(summary, end="")
        tail = LOG.read_text(errors="replace").splitlines()[-15:] if LOG.exists() else []
        print("\n".join(tail))
        raise SystemExit(f"convert: the simulation failed after {minutes:.1f} minutes, see {LOG}")
    print(f"simulated in {minutes:.1f} minutes", flush=True)
    reading = subprocess.run([sys.executable, "-m", "ott_thermometer.read", str(LOG)], cwd=ROOT)
    raise SystemExit(reading.returncode)


if __name__ == "__main__":
    main()
