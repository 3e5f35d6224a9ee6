"""Test-mode estimate of f0 and Q"""

import numpy as np

from galpilot.records import check_record

# TOUT load of 20 kOhm and 1 pF
LOAD_TAU_S = 20e-9

SKIP_LOAD_TAUS = 5
SKIP_PERIOD_FRACTION = 0.1
SAMPLES_PER_PERIOD = 64
FIT_PERIODS = 2.0
MIN_FIT_PERIODS = 1.5
MIN_PEAK_TO_PEAK_V = 1e-9
# Linear interpolation of coarser records biases the fit by over 0.2 percent
MIN_SOURCE_SAMPLES_PER_PERIOD = 200


def skip_time(period):
    """Time after the edge that the fit leaves out."""
    return max(SKIP_LOAD_TAUS * LOAD_TAU_S, SKIP_PERIOD_FRACTION * period)


def check_inputs(time, voltage, period):
    """Return time, voltage and period as checked floats."""
    if time is None or voltage is None or period is None:
        raise ValueError("time, voltage and period are all required")
    try:
        period = float(period)
    except (TypeError, ValueError) as error:
        raise ValueError(f"inputs must be numbers: {error}") from None
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive and finite, got {period}")
    time, voltage = check_record(time, voltage, "voltage")
    return time, voltage, period


def fit_predictor(samples):
    """Fit y[k] = a1 y[k-1] + a2 y[k-2] + c and return a1 and a2."""
    # Scale first so that the rank test does not depend on volts
    scaled = (samples - np.mean(samples)) / np.ptp(samples)
    regressors = np.column_stack(
        [scaled[1:-1], scaled[:-2], np.ones(scaled.size - 2)])
    singular = np.linalg.svd(regressors, compute_uv=False)
    if singular[-1] < 1e-9 * singular[0]:
        raise ValueError("no ringing in the record: the fit is degenerate")
    coefficients = np.linalg.lstsq(regressors, scaled[2:], rcond=None)[0]
    return coefficients[0], coefficients[1]


def estimate(time, voltage, period):
    """Return f0 in Hz and Q from the ringing of a TOUT step response.

    time starts at the switching edge and period is 1/f0 nominal.
    """
    time, voltage, period = check_inputs(time, voltage, period)

    # Skip the edge and the pad pole
    start = time[0] + skip_time(period)
    available = time[-1] - start
    if available < MIN_FIT_PERIODS * period:
        raise ValueError(
            f"record too short: {max(available, 0.0):.4g} s after the skip "
            f"of {start - time[0]:.4g} s, at least "
            f"{MIN_FIT_PERIODS * period:.4g} s needed")

    # Resample about two nominal periods uniformly
    step = period / SAMPLES_PER_PERIOD
    length = min(FIT_PERIODS * period, available)
    count = int(np.floor(length / step * (1 + 1e-12))) + 1
    grid = start + step * np.arange(count)

    # Check the source density over the window
    first = max(np.searchsorted(time, grid[0], side="right") - 1, 0)
    last = min(np.searchsorted(time, grid[-1], side="left"), time.size - 1)
    widest = np.max(np.diff(time[first:last + 1]))
    if widest > period / MIN_SOURCE_SAMPLES_PER_PERIOD * (1 + 1e-6):
        raise ValueError(
            f"record too coarse: a time step of {widest:.4g} s in the fit "
            f"window, at most period/{MIN_SOURCE_SAMPLES_PER_PERIOD} = "
            f"{period / MIN_SOURCE_SAMPLES_PER_PERIOD:.4g} s allowed")
    samples = np.interp(grid, time, voltage)
    if np.ptp(samples) < MIN_PEAK_TO_PEAK_V:
        raise ValueError(
            f"flat record: peak to peak {np.ptp(samples):.3g} V after the "
            f"skip, under {MIN_PEAK_TO_PEAK_V:.3g} V")

    # Find the poles of z^2 - a1 z - a2
    a1, a2 = fit_predictor(samples)
    discriminant = a1 * a1 + 4 * a2
    if discriminant >= 0:
        raise ValueError(
            "no ringing in the record: the fitted poles are real")
    pole = complex(a1 / 2, np.sqrt(-discriminant) / 2)

    # Map the pole to the s-plane. A growing fit gives a negative Q, which
    # the caller should fail rather than read as a high Q.
    logarithm = np.log(pole)
    f0 = abs(logarithm) / (2 * np.pi * step)
    if logarithm.real == 0:
        return float(f0), np.inf
    q = abs(logarithm) / (-2 * logarithm.real)
    return float(f0), float(q)
