"""Post script of the thd bench"""

import math
import os
import sys

from galpilot.spectrum import thd_db
from galpilot.records import post_main, read_figures, read_waveform, reporter

WAVEFORM_FILE = "thd_wave.txt"
FIGURES_FILE = "thd.txt"
REQUIRED_KEYS = ("f_tone_hz", "cycles")

progress = reporter("thd")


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
    return post_main(
        "thd", "Measure the THD of the last cycles of the thd bench tone.",
        run, arguments)


if __name__ == "__main__":
    sys.exit(main())
