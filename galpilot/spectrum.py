"""Harmonic amplitudes and THD of a sampled tone"""

import numpy as np

from galpilot.records import check_record, widest_step

SAMPLES_PER_PERIOD = 256
HARMONIC_COUNT = 10
# A fundamental this far under the window RMS means the tone is not at the
# given frequency, and its THD would only be rounding error
MIN_FUNDAMENTAL_FRACTION = 1e-6
# Allow for rounding when the record is exactly the requested cycles long
LENGTH_TOLERANCE = 1e-9
# Linear interpolation reads harmonic k low by about (pi k / n)^2 / 3 of
# itself at n source samples a period, which would flatter the THD
MIN_SOURCE_SAMPLES_PER_PERIOD = 200
# Numbers under this fraction of the largest sample are rounding error
ROUNDING_FRACTION = 1e-12


def check_inputs(time, value, frequency, cycles):
    """Return time, value, frequency and cycles as checked numbers."""
    if time is None or value is None or frequency is None or cycles is None:
        raise ValueError("time, value, frequency and cycles are all required")
    try:
        frequency = float(frequency)
        cycles_number = float(cycles)
    except (TypeError, ValueError) as error:
        raise ValueError(f"inputs must be numbers: {error}") from None
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(
            f"frequency must be positive and finite, got {frequency}")
    if not np.isfinite(cycles_number) or cycles_number <= 0:
        raise ValueError(f"cycles must be positive, got {cycles}")
    if cycles_number != np.floor(cycles_number):
        raise ValueError(f"cycles must be a whole number, got {cycles}")
    time, value = check_record(time, value)
    return time, value, frequency, int(cycles_number)


def resample(time, value, frequency, cycles):
    """Return the last cycles periods of a record on a uniform grid of
    SAMPLES_PER_PERIOD points a period, and cycles as a whole number."""
    time, value, frequency, cycles = check_inputs(
        time, value, frequency, cycles)

    points = cycles * SAMPLES_PER_PERIOD
    samples = last_window(time, value, cycles / frequency, 1 / frequency,
                          MIN_SOURCE_SAMPLES_PER_PERIOD, points)
    return samples, cycles


def last_window(time, value, length, shortest, min_source, points):
    """Return the last length seconds of a record as points uniform samples.

    The end point is left out, so that the window is whole periods for the
    DFT. The record must be at least length long and hold min_source
    samples in every shortest period over the window.
    """
    start = time[-1] - length
    if start < time[0] - LENGTH_TOLERANCE * length:
        raise ValueError(
            f"record too short: {time[-1] - time[0]:.4g} s long, the window "
            f"needs {length:.4g} s")
    widest = widest_step(time, start, length)
    if widest > shortest / min_source * (1 + 1e-6):
        raise ValueError(
            f"record too coarse: a time step of {widest:.4g} s in the "
            f"window, at most {shortest:.4g} s / {min_source} = "
            f"{shortest / min_source:.4g} s allowed")
    grid = start + np.arange(points) * (length / points)
    return np.interp(grid, time, value)


def bin_amplitudes(samples, cycles, count):
    """Return the peak amplitudes at bins cycles, 2 cycles, ... of samples."""
    spectrum = np.fft.rfft(samples - np.mean(samples))
    bins = cycles * np.arange(1, count + 1)
    return 2 * np.abs(spectrum[bins]) / samples.size


def check_count(count):
    """Raise unless count is a whole number of harmonics under Nyquist."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"count must be a whole number, got {count!r}")
    if not 1 <= count < SAMPLES_PER_PERIOD // 2:
        raise ValueError(
            f"count must be from 1 to {SAMPLES_PER_PERIOD // 2 - 1}, "
            f"got {count}")


def harmonics(time, value, frequency, cycles, count=HARMONIC_COUNT):
    """Return the peak amplitudes of harmonics 1 to count of a tone.

    Only the last cycles periods of frequency in the record are used, and
    the mean of that window is removed.
    """
    check_count(count)
    samples, cycles = resample(time, value, frequency, cycles)
    return bin_amplitudes(samples, cycles, count)


def thd_db(time, value, frequency, cycles):
    """Return the THD of harmonics 2 to 10 in dB of the fundamental."""
    samples, cycles = resample(time, value, frequency, cycles)
    amplitudes = bin_amplitudes(samples, cycles, HARMONIC_COUNT)
    fundamental = amplitudes[0]

    # Reject a fundamental that is only rounding error
    spread = np.std(samples)
    level = np.max(np.abs(samples))
    if (fundamental <= ROUNDING_FRACTION * level
            or fundamental < MIN_FUNDAMENTAL_FRACTION * spread):
        raise ValueError(
            f"no fundamental at {float(frequency):.6g} Hz: amplitude "
            f"{fundamental:.3g} against a window RMS of {spread:.3g}")
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2))
    if distortion == 0:
        return -np.inf
    return float(20 * np.log10(distortion / fundamental))



TONE_SAMPLES_PER_PERIOD = 64
# Source samples needed a period of the highest tone, for the same reason
# as MIN_SOURCE_SAMPLES_PER_PERIOD but on tones of similar size
MIN_TONE_SOURCE_SAMPLES = 50


def tone_amplitudes(time, value, frequencies, window):
    """Return the peak amplitudes of several tones over the last window.

    The window must hold a whole number of periods of every tone, so that
    each tone falls on its own DFT bin.
    """
    if frequencies is None or len(frequencies) == 0:
        raise ValueError("at least one tone frequency is required")
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError(
            f"tone frequencies must be positive, got {frequencies}")
    time, value, window, _ = check_inputs(time, value, window, 1)

    # Check that every tone has whole periods in the window
    periods = frequencies * window
    whole = np.round(periods).astype(int)
    if np.any(whole < 1) or np.any(np.abs(periods - whole) > 1e-6 * periods):
        raise ValueError(
            f"a window of {window:.6g} s holds no whole number of periods "
            f"of every tone {frequencies}")

    # Resample finely for the highest tone and read each tone's bin
    points = int(np.max(whole)) * TONE_SAMPLES_PER_PERIOD
    samples = last_window(time, value, window, 1 / np.max(frequencies),
                          MIN_TONE_SOURCE_SAMPLES, points)
    spectrum = np.fft.rfft(samples - np.mean(samples))
    return 2 * np.abs(spectrum[whole]) / points
