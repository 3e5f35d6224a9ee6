"""Post script of the pilot bench"""

import math
import os
import sys

from galpilot.records import post_main, read_figures, read_waveform, reporter
from galpilot.spectrum import tone_amplitudes

WAVEFORM_FILE = "pilot_wave.txt"
FIGURES_FILE = "pilot.txt"
REQUIRED_KEYS = ("f_low_hz", "f_pilot_hz", "f_high_hz", "window_s")

progress = reporter("pilot")


def rejection_db(time, value, low, pilot, high, window):
    """Return the pilot tone over the larger out-of-band tone, in dB."""
    amplitudes = tone_amplitudes(time, value, [low, pilot, high], window)
    low_amplitude, pilot_amplitude, high_amplitude = amplitudes
    worst = max(low_amplitude, high_amplitude)
    if pilot_amplitude <= 0 or worst <= 0:
        raise ValueError(
            f"a tone is missing: amplitudes {amplitudes} at "
            f"{low}, {pilot} and {high} Hz")
    return 20 * math.log10(pilot_amplitude / worst), amplitudes


def run(folder):
    """Return the lines that the bench prints for one run folder."""
    figures = read_figures(os.path.join(folder, FIGURES_FILE), REQUIRED_KEYS)
    low, pilot, high = (figures[key] for key in REQUIRED_KEYS[:3])
    window = figures["window_s"]
    if not low < pilot < high:
        raise ValueError(
            f"tones must rise from f_low_hz to f_pilot_hz to f_high_hz, "
            f"got {low}, {pilot} and {high}")
    time, value = read_waveform(os.path.join(folder, WAVEFORM_FILE))
    progress(f"read {time.size} samples up to {time[-1]:.4g} s")

    reject, amplitudes = rejection_db(time, value, low, pilot, high, window)
    progress("tone amplitudes " + ", ".join(f"{a:.4g}" for a in amplitudes))
    return [
        f"tone_low_ua = {1e6 * amplitudes[0]:.6g}",
        f"tone_pilot_ua = {1e6 * amplitudes[1]:.6g}",
        f"tone_high_ua = {1e6 * amplitudes[2]:.6g}",
        f"reject_db = {reject:.6g}",
    ]


def main(arguments=None):
    return post_main(
        "pilot", "Compare the pilot tone at the output with the tones "
        "below and above it.", run, arguments)


if __name__ == "__main__":
    sys.exit(main())
