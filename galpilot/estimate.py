"""Test-mode estimate of f0 and Q"""

import numpy as np

from galpilot.records import check_record

# TOUT load of 20 kOhm and 1 pF
LOAD_TAU_S = 20e-9

SKIP_LOAD_TAUS = 5
SKIP_PERIOD_FRACTION = 0.1
FIT_PERIODS = 2.0
MIN_FIT_PERIODS = 1.5
MIN_PEAK_TO_PEAK_V = 1e-9
# The bench's 1 ns step meets this at every code
MIN_SOURCE_SAMPLES_PER_PERIOD = 200

# Coarse scan of f0 over nominal
SCAN_LOWEST = 0.5
SCAN_HIGHEST = 2.0
SCAN_POINTS = 32
SCAN_Q = 1.0
SCAN_SAMPLES = 256

# Refinement
MAX_ITERATIONS = 30
STEP_TOLERANCE = 1e-5
# Bound the rates, in radians a period, so that the envelope stays finite
MAX_RATE = 100.0
SINGULAR_FLOOR = 1e-10

# Refuse Q at or under 0.6, where the second lobe of the ringing is under
# 1 percent of the first and the record is a settling, not a ringing.
MIN_Q = 0.6
# Refuse a fitted ringing under 4 times the residual in RMS. Fits to pure
# noise reach 1.2 at code 15, and one record at code 0 and fast rings 15
# times over its residual.
MIN_RINGING_TO_RESIDUAL = 4.0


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


def fit_window(time, voltage, period):
    """Return the window's time in periods from its start, and its samples."""
    # Skip the edge and the pad pole
    start = time[0] + skip_time(period)
    available = time[-1] - start
    if available < MIN_FIT_PERIODS * period:
        raise ValueError(
            f"record too short: {max(available, 0.0):.4g} s after the skip "
            f"of {start - time[0]:.4g} s, at least "
            f"{MIN_FIT_PERIODS * period:.4g} s needed")
    end = start + min(FIT_PERIODS * period, available)

    # Check the source steps over the window
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, end, side="left"), time.size - 1)
    widest = np.max(np.diff(time[first:last + 1]))
    if widest > period / MIN_SOURCE_SAMPLES_PER_PERIOD * (1 + 1e-6):
        raise ValueError(
            f"record too coarse: a time step of {widest:.4g} s in the fit "
            f"window, at most period/{MIN_SOURCE_SAMPLES_PER_PERIOD} = "
            f"{period / MIN_SOURCE_SAMPLES_PER_PERIOD:.4g} s allowed")

    # Take every sample of the window
    inside = (time >= start) & (time <= end)
    samples = voltage[inside]
    if np.ptp(samples) < MIN_PEAK_TO_PEAK_V:
        raise ValueError(
            f"flat record: peak to peak {np.ptp(samples):.3g} V after the "
            f"skip, under {MIN_PEAK_TO_PEAK_V:.3g} V")
    return (time[inside] - start) / period, samples


def thin(time, samples):
    """Return every few samples of the window for the scan."""
    # Samples closer than the 20 ns load pole carry much the same noise
    stride = max(time.size // SCAN_SAMPLES, 1)
    return time[::stride], samples[::stride]


def scan(time, samples):
    """Return the decay and damped frequency of the best Q = 1 scan point."""
    # Space the scan points evenly in log f0
    ratios = np.geomspace(SCAN_LOWEST, SCAN_HIGHEST, SCAN_POINTS)
    natural = 2 * np.pi * ratios[:, np.newaxis]
    decay = natural / (2 * SCAN_Q)
    damped = np.sqrt(natural ** 2 - decay ** 2)

    # Solve the normal equations of every scan point at once
    envelope = np.exp(-decay * time)
    columns = np.stack([envelope * np.cos(damped * time),
                        envelope * np.sin(damped * time),
                        np.ones_like(envelope)], axis=1)
    gram = np.einsum("pin,pjn->pij", columns, columns)
    projections = columns @ samples
    coefficients = np.linalg.solve(gram, projections[..., np.newaxis])[..., 0]
    residual = samples @ samples - np.sum(coefficients * projections, axis=1)

    best = int(np.argmin(residual))
    return decay[best, 0], damped[best, 0]


def project(time, samples, decay, damped):
    """Return the linear fit's ringing, its residual and the Jacobian."""
    # Build the damped cosine, sine and offset columns
    envelope = np.exp(-decay * time)
    cosine = envelope * np.cos(damped * time)
    sine = envelope * np.sin(damped * time)
    columns = np.column_stack([cosine, sine, np.ones_like(time)])

    # Solve through a pseudo-inverse, which stays sound as damped goes to zero
    inverse = np.linalg.pinv(columns.T @ columns, rcond=SINGULAR_FLOOR)
    coefficients = inverse @ (columns.T @ samples)
    ringing = coefficients[0] * cosine + coefficients[1] * sine
    residual = samples - ringing - coefficients[2]

    # Differentiate the ringing by decay and damped frequency
    quadrature = coefficients[1] * cosine - coefficients[0] * sine
    derivatives = np.column_stack([-time * ringing, time * quadrature])

    # Project the derivatives out of the linear span, after Kaufman
    spanned = columns @ (inverse @ (columns.T @ derivatives))
    return ringing, residual, spanned - derivatives


def refine(time, samples, decay, damped):
    """Return decay and damped frequency at the least-squares minimum."""
    pole = np.array([decay, damped])
    ringing, residual, jacobian = project(time, samples, *pole)
    cost = residual @ residual
    damping = 1e-3

    for _ in range(MAX_ITERATIONS):
        hessian = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        scale = np.diag(np.diag(hessian) + 1e-12)

        # Raise the damping until the step lowers the cost
        while True:
            step = np.linalg.solve(hessian + damping * scale, -gradient)
            trial = pole + step
            if np.max(np.abs(trial)) < MAX_RATE:
                outcome = project(time, samples, *trial)
                if outcome[1] @ outcome[1] <= cost:
                    break
            damping *= 10

            # Take a point that no step improves as the minimum
            if damping > 1e12:
                return pole, ringing, residual
        damping = max(damping / 10, 1e-9)

        pole = trial
        ringing, residual, jacobian = outcome
        cost = residual @ residual
        if np.max(np.abs(step)) < STEP_TOLERANCE * np.max(np.abs(pole)):
            return pole, ringing, residual
    raise ValueError(
        f"no ringing in the record: the fit did not settle in "
        f"{MAX_ITERATIONS} iterations")


def estimate(time, voltage, period):
    """Return f0 in Hz and Q from the ringing of a TOUT step response.

    time starts at the switching edge and period is 1/f0 nominal.
    """
    time, voltage, period = check_inputs(time, voltage, period)
    window, samples = fit_window(time, voltage, period)

    # Scale to unit RMS about the mean
    samples = samples - np.mean(samples)
    samples = samples / np.sqrt(np.mean(samples ** 2))

    # Fit a damped sinusoid with an offset
    start = scan(*thin(window, samples))
    (decay, damped), ringing, residual = refine(window, samples, *start)
    damped = abs(damped)
    natural = np.hypot(decay, damped)
    f0 = natural / (2 * np.pi * period)

    # Refuse what does not ring
    if decay <= 0:
        raise ValueError(
            f"no ringing in the record: the fit grows at {-decay / period:.4g}"
            f" 1/s instead of decaying, which is not read as a high Q")
    ratio = f0 * period
    if not SCAN_LOWEST < ratio < SCAN_HIGHEST:
        raise ValueError(
            f"no ringing in the record: the fitted f0 of {f0:.4g} Hz is "
            f"{ratio:.3g} times nominal, outside the scan of "
            f"{SCAN_LOWEST} to {SCAN_HIGHEST} times")
    q = natural / (2 * decay)
    if q <= MIN_Q:
        raise ValueError(
            f"no ringing in the record: the fitted Q of {q:.3g} is at or "
            f"under {MIN_Q}")
    ringing_rms = np.sqrt(np.mean(ringing ** 2))
    residual_rms = np.sqrt(np.mean(residual ** 2))
    if ringing_rms < MIN_RINGING_TO_RESIDUAL * residual_rms:
        raise ValueError(
            f"no ringing in the record: the fitted ringing's RMS is "
            f"{ringing_rms / residual_rms:.3g} times the residual's, under "
            f"{MIN_RINGING_TO_RESIDUAL}")
    return float(f0), float(q)
