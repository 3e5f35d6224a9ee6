"""Post script of the thd bench"""

import argparse
import math
import os
import sys

from galpilot.spectrum import thd_db
from galpilot.testmode import read_waveform

WAVEFORM_FILE = "thd_wave.txt"
FIGURES_FILE = "thd.txt"
REQUIRED_KEYS = ("f_tone_hz", "cycles")


def progress(message):
    print(f"thd: {message}", file=sys.stderr, flush=True)


def read_figures(path, required):
    """Return the name = value lines of a file as a dictionary."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} not found")
    figures = {}
    with open(path, encoding="utf-8") as stream:
        for number, line in enumerate(stream, start=1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            name = name.strip()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not equals or not name or not math.isfinite(value):
                raise ValueError(
                    f"{path} line {number}: expected name = number, "
                    f"got {line.strip()!r}")
            if name in figures:
                raise ValueError(f"{path} line {number}: {name} given twice")
            figures[name] = value
    for key in required:
        if key not in figures:
            raise ValueError(f"{path}: {key} missing")
    return figures


def check_tone(figures):
    """Return the tone frequency and whole cycles of a figures dictionary."""
    frequency = figures["f_tone_hz"]
    if frequency <= 0:
        raise ValueError(f"f_tone_hz must be positive, got {frequency}")
    cycles = figures["cycles"]
    if cycles < 1 or cycles != math.floor(cycles):
        raise ValueError(f"cycles must be a whole number from 1, got {cycles}")
    return frequency, int(cycles)


def measure(path, frequency, cycles, report=progress):
    """Return the THD in dB of the last cycles periods of a waveform file."""
    time, value = read_waveform(path)
    name = os.path.basename(path)
    report(f"read {time.size} samples of {name} up to {time[-1]:.4g} s")
    try:
        return thd_db(time, value, frequency, cycles)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


def run(folder):
    """Return the lines that the bench prints for one run folder."""
    figures = read_figures(os.path.join(folder, FIGURES_FILE), REQUIRED_KEYS)
    frequency, cycles = check_tone(figures)
    progress(f"f_tone_hz = {frequency:.6g}, last {cycles} cycles")

    thd = measure(os.path.join(folder, WAVEFORM_FILE), frequency, cycles)
    progress("spectrum done")
    return [f"thd_db = {thd:.6g}"]


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m galpilot.thd",
        description="Measure the THD of the last cycles of the thd bench "
                    "tone.")
    parser.add_argument(
        "--dir", help="run folder, overrides the SIGNOFF_DIR variable")
    options = parser.parse_args(arguments)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        progress("error: no run folder, set SIGNOFF_DIR or pass --dir")
        return 2
    progress(f"run folder {folder}")
    try:
        lines = run(folder)
    except (OSError, ValueError) as error:
        progress(f"error: {error}")
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
