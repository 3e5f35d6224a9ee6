"""Post script of the dr bench"""

import math
import os
import sys

from galpilot.records import post_main, read_figures, reporter
from galpilot.thd import check_tone, measure

FIGURES_FILE = "dr.txt"
WAVEFORM_PATTERN = "dr_wave_{}.txt"
REQUIRED_KEYS = ("f_tone_hz", "cycles", "noise_v", "count")
THD_LIMIT_DB = -40.0


progress = reporter("dr")


def check_amplitudes(figures):
    """Return the run amplitudes in volts, checked to rise."""
    count = figures["count"]
    if count < 2 or count != math.floor(count):
        raise ValueError(f"count must be a whole number from 2, got {count}")
    count = int(count)
    amplitudes = []
    for index in range(1, count + 1):
        key = f"amp_{index}_v"
        if key not in figures:
            raise ValueError(f"{FIGURES_FILE}: {key} missing")
        if figures[key] <= 0:
            raise ValueError(f"{key} must be positive, got {figures[key]}")
        amplitudes.append(figures[key])
    if f"amp_{count + 1}_v" in figures:
        raise ValueError(
            f"{FIGURES_FILE}: amp_{count + 1}_v given but count = {count}")

    # Require a rising sweep
    for index in range(1, count):
        if amplitudes[index] <= amplitudes[index - 1]:
            raise ValueError(
                f"amplitudes must increase: amp_{index + 1}_v = "
                f"{amplitudes[index]:.6g} after amp_{index}_v = "
                f"{amplitudes[index - 1]:.6g}")
    return amplitudes


def crossing(amplitudes, thds, limit=THD_LIMIT_DB):
    """Return the amplitude where the THD first rises through limit.

    The THD in dB is interpolated linearly against log10 of the amplitude
    between the last run at or under limit and the next run above it.
    """
    if thds[0] > limit:
        raise ValueError(
            f"no crossing of {limit:g} dB: THD is {thds[0]:.4g} dB already "
            f"at the smallest amplitude {1e3 * amplitudes[0]:.4g} mV")
    for index in range(1, len(thds)):
        if thds[index] > limit:
            low, high = thds[index - 1], thds[index]
            if not math.isfinite(low):
                raise ValueError(
                    f"THD of run {index} is {low} dB, no interpolation "
                    f"in dB is possible")
            start = math.log10(amplitudes[index - 1])
            end = math.log10(amplitudes[index])
            fraction = (limit - low) / (high - low)
            return 10 ** (start + fraction * (end - start))
    raise ValueError(
        f"no crossing of {limit:g} dB: THD is {thds[-1]:.4g} dB still at "
        f"the largest amplitude {1e3 * amplitudes[-1]:.4g} mV")


def run(folder):
    """Return the lines that the bench prints for one run folder."""
    figures = read_figures(os.path.join(folder, FIGURES_FILE), REQUIRED_KEYS)
    frequency, cycles = check_tone(figures)
    noise = figures["noise_v"]
    if noise <= 0:
        raise ValueError(f"noise_v must be positive, got {noise}")
    amplitudes = check_amplitudes(figures)
    progress(f"f_tone_hz = {frequency:.6g}, last {cycles} cycles, "
             f"{len(amplitudes)} amplitudes")

    # Measure every run
    thds = []
    for index, amplitude in enumerate(amplitudes, start=1):
        path = os.path.join(folder, WAVEFORM_PATTERN.format(index))
        thd = measure(path, frequency, cycles, report=progress)
        progress(f"run {index}: {1e3 * amplitude:.6g} mV, THD {thd:.4g} dB")
        thds.append(thd)

    # Find the amplitude at the THD limit
    amplitude = crossing(amplitudes, thds)
    dr = 20 * math.log10(amplitude / noise)
    progress(f"THD reaches {THD_LIMIT_DB:g} dB at {1e3 * amplitude:.4g} mV")
    lines = [f"thd_{index}_db = {thd:.6g}"
             for index, thd in enumerate(thds, start=1)]
    lines += [
        f"amp_mv = {1e3 * amplitude:.6g}",
        f"noise_uv = {1e6 * noise:.6g}",
        f"dr_db = {dr:.6g}",
    ]
    return lines


def main(arguments=None):
    return post_main(
        "dr", "Find the input amplitude at -40 dB THD from the dr bench runs "
        "and give the dynamic range over the noise.", run, arguments)


if __name__ == "__main__":
    sys.exit(main())
