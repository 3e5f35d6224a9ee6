"""Noise records drawn from a .noise density"""

import numpy as np

from galpilot.records import check_record, read_waveform


def read_density(path):
    """Return frequency in Hz and density in V/rtHz from a wrdata file."""
    frequency, density = read_waveform(path)
    return check_density(frequency, density)


def check_density(frequency, density):
    """Return frequency and density as checked arrays."""
    frequency, density = check_record(frequency, density, "density")
    if frequency.size < 2:
        raise ValueError("a noise density needs at least two points")
    if frequency[0] <= 0:
        raise ValueError(
            f"noise frequencies must be positive, the first is {frequency[0]:.4g} Hz")
    if np.any(density <= 0):
        raise ValueError("noise density must be positive at every frequency")
    return frequency, density


def band_rms(frequency, density, low, high):
    """Return the RMS of a density integrated from low to high in Hz."""
    frequency, density = check_density(frequency, density)
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise ValueError(
            f"band {low:.4g} to {high:.4g} Hz lies outside the density's "
            f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    # Integrate the power on a fine logarithmic grid, interpolated in log-log
    grid = np.geomspace(low, min(high, frequency[-1]), 4000)
    power = power_density(frequency, density, grid)
    return float(np.sqrt(np.trapezoid(power, grid)))


def power_density(frequency, density, grid):
    """Interpolate the power density in V^2/Hz at grid, log-log."""
    logarithm = np.interp(np.log(grid), np.log(frequency), np.log(density))
    return np.exp(2 * logarithm)


def draw(frequency, density, step, count, generator):
    """Return count samples at step seconds of noise with the given density.

    The sequence holds every frequency from the density's first point to the
    Nyquist frequency of step, and nothing outside that band.
    """
    frequency, density = check_density(frequency, density)
    if not step > 0 or not np.isfinite(step):
        raise ValueError(f"step must be positive, got {step}")
    if count < 2:
        raise ValueError(f"at least two samples needed, got {count}")
    nyquist = 0.5 / step
    if nyquist > frequency[-1] * (1 + 1e-6):
        raise ValueError(
            f"the density ends at {frequency[-1]:.4g} Hz, below the Nyquist "
            f"frequency {nyquist:.4g} Hz of the record")

    # Shape white Gaussian bins by the density
    bins = np.fft.rfftfreq(count, step)
    inside = (bins >= frequency[0]) & (bins > 0)
    power = np.zeros(bins.size)
    power[inside] = power_density(frequency, density, bins[inside])
    scale = np.sqrt(power * count / (2 * step))
    spectrum = scale * (generator.standard_normal(bins.size)
                        + 1j * generator.standard_normal(bins.size)) / np.sqrt(2)

    # Keep the Nyquist bin real, as a real sequence has it
    if count % 2 == 0:
        spectrum[-1] = scale[-1] * generator.standard_normal()
    return np.fft.irfft(spectrum, count)


def averaged_records(sequence, pitch, length, records):
    """Return the mean of records slices of length samples, pitch apart."""
    sequence = np.asarray(sequence, dtype=float)
    if records < 1 or length < 1 or pitch < length:
        raise ValueError(
            f"bad slicing: {records} records of {length} samples, {pitch} apart")
    needed = (records - 1) * pitch + length
    if sequence.size < needed:
        raise ValueError(
            f"{sequence.size} samples hold fewer than {records} records "
            f"({needed} samples needed)")
    starts = pitch * np.arange(records)
    return np.mean([sequence[start:start + length] for start in starts], axis=0)
