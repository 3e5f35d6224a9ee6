"""Test-mode estimate of f0 and Q"""

import numpy as np

from galpilot.records import check_record

# TOUT load of the testbenches, 20 kOhm and 1 pF
LOAD_TAU_S = 20e-9
# Refuse a load as slow as the nominal period, which leaves under a sixth of
# the ringing and an exponential that the offset can no longer tell apart
MAX_LOAD_TAU_PERIODS = 1.0

# Skip the start of the ringing. The switching glitch at TOUT settles in
# about 12 ns, but at slow and code 15 the step still holds OTA2 off its rest
# point, and the noiseless ringing reads f0 0.93 percent off from 20 ns and
# 0.42 percent from 40 ns. The load's own exponential is fitted rather than
# skipped, so a heavier load needs no longer skip. At Q = 1 the envelope
# falls to e^-pi, 4 percent, in a period, so the skip is the same at every
# code.
EDGE_SKIP_S = 40e-9
FIT_PERIODS = 2.0
MIN_FIT_PERIODS = 1.5
MIN_PEAK_TO_PEAK_V = 1e-9
# A digitizer at 100 MS/s gives 35 samples a period at code 15
MIN_SAMPLES_PER_PERIOD = 16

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

# Noise whitening
BINS_PER_PERIOD = 64
MAX_NOISE_ORDER = 4
# Bound each reflection coefficient, so that a residual of model error and
# no noise cannot build a whitener of very high gain
MAX_REFLECTION = 0.95

# Refuse Q at or under 0.6, where the second lobe of the ringing is under
# 1 percent of the first and the record is a settling, not a ringing.
MIN_Q = 0.6
# Refuse a fitted ringing under 4 times the residual in RMS. Fits to pure
# noise reach 1.2 at code 15, and one record at code 0 and fast rings 15
# times over its residual.
MIN_RINGING_TO_RESIDUAL = 4.0


def positive_seconds(value, name):
    """Return value as a positive finite float, else refuse it."""
    if isinstance(value, (str, bytes, bool, np.bool_)):
        raise ValueError(f"{name} must be a number of seconds, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(
            f"{name} must be a number of seconds, got {value!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def check_inputs(time, voltage, period, load_tau):
    """Return time, voltage, period and load_tau as checked floats."""
    if time is None or voltage is None or period is None:
        raise ValueError("time, voltage and period are all required")
    period = positive_seconds(period, "period")
    load_tau = positive_seconds(load_tau, "load_tau")
    if load_tau > MAX_LOAD_TAU_PERIODS * period:
        raise ValueError(
            f"load_tau of {load_tau:.4g} s is over {MAX_LOAD_TAU_PERIODS:g} "
            f"nominal period of {period:.4g} s: the load filters the ringing "
            f"away")
    time, voltage = check_record(time, voltage, "voltage")
    return time, voltage, period, load_tau


def fit_window(time, voltage, period):
    """Return the window's time and widest step in periods, and its samples.

    The window's time starts at zero.
    """
    # Skip the start of the ringing
    start = time[0] + EDGE_SKIP_S
    available = time[-1] - start
    if available < MIN_FIT_PERIODS * period:
        raise ValueError(
            f"record too short: {max(available, 0.0):.4g} s after the skip "
            f"of {start - time[0]:.4g} s, at least "
            f"{MIN_FIT_PERIODS * period:.4g} s needed")
    end = start + min(FIT_PERIODS * period, available)

    # Check the sample steps over the window
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, end, side="left"), time.size - 1)
    widest = np.max(np.diff(time[first:last + 1]))
    if widest > period / MIN_SAMPLES_PER_PERIOD * (1 + 1e-6):
        raise ValueError(
            f"record too coarse: a time step of {widest:.4g} s in the fit "
            f"window, at most period/{MIN_SAMPLES_PER_PERIOD} = "
            f"{period / MIN_SAMPLES_PER_PERIOD:.4g} s allowed")

    # Take every sample of the window
    inside = (time >= start) & (time <= end)
    samples = voltage[inside]
    if np.ptp(samples) < MIN_PEAK_TO_PEAK_V:
        raise ValueError(
            f"flat record: peak to peak {np.ptp(samples):.3g} V after the "
            f"skip, under {MIN_PEAK_TO_PEAK_V:.3g} V")
    return (time[inside] - start) / period, widest / period, samples


def thin(time, samples):
    """Return every few samples of the window for the scan."""
    # Samples closer than the 20 ns load pole carry much the same noise
    stride = max(time.size // SCAN_SAMPLES, 1)
    return time[::stride], samples[::stride]


def scan(time, samples, load):
    """Return the decay and damped frequency of the best Q = 1 scan point.

    load is the load's time constant in periods.
    """
    # Space the scan points evenly in log f0
    ratios = np.geomspace(SCAN_LOWEST, SCAN_HIGHEST, SCAN_POINTS)
    natural = 2 * np.pi * ratios[:, np.newaxis]
    decay = natural / (2 * SCAN_Q)
    damped = np.sqrt(natural ** 2 - decay ** 2)

    # Solve the normal equations of every scan point at once
    envelope = np.exp(-decay * time)
    settling = np.broadcast_to(np.exp(-time / load), envelope.shape)
    columns = np.stack([envelope * np.cos(damped * time),
                        envelope * np.sin(damped * time),
                        settling, np.ones_like(envelope)], axis=1)
    gram = np.einsum("pin,pjn->pij", columns, columns)
    projections = columns @ samples
    coefficients = np.linalg.solve(gram, projections[..., np.newaxis])[..., 0]
    residual = samples @ samples - np.sum(coefficients * projections, axis=1)

    best = int(np.argmin(residual))
    return decay[best, 0], damped[best, 0]


def unchanged(values):
    return values


def model_columns(time, decay, damped, load):
    """Return the damped cosine and sine, load settling and offset columns.

    The step through a first-order load is the ringing plus the load's own
    exponential, so its time constant in periods, load, adds one linear column.
    """
    envelope = np.exp(-decay * time)
    return np.column_stack([envelope * np.cos(damped * time),
                            envelope * np.sin(damped * time),
                            np.exp(-time / load),
                            np.ones_like(time)])


def project(time, samples, decay, damped, load, whitening):
    """Return the linear coefficients, the residual and the Jacobian.

    samples are whitened already, and whitening maps the model columns alike.
    """
    raw = model_columns(time, decay, damped, load)
    columns = whitening(raw)

    # Solve through a pseudo-inverse, which stays sound as damped goes to zero
    inverse = np.linalg.pinv(columns.T @ columns, rcond=SINGULAR_FLOOR)
    coefficients = inverse @ (columns.T @ samples)
    residual = samples - columns @ coefficients

    # Differentiate the ringing by decay and damped frequency
    ringing = raw[:, :2] @ coefficients[:2]
    quadrature = coefficients[1] * raw[:, 0] - coefficients[0] * raw[:, 1]
    derivatives = whitening(
        np.column_stack([-time * ringing, time * quadrature]))

    # Project the derivatives out of the linear span, after Kaufman
    spanned = columns @ (inverse @ (columns.T @ derivatives))
    return coefficients, residual, spanned - derivatives


def refine(time, samples, decay, damped, load, whitening=unchanged):
    """Return the pole, coefficients and residual at the least-squares minimum.

    The pole is decay and damped frequency, and the residual is whitened.
    """
    samples = whitening(samples)
    pole = np.array([decay, damped])
    coefficients, residual, jacobian = project(time, samples, *pole, load,
                                               whitening)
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
                outcome = project(time, samples, *trial, load, whitening)
                if outcome[1] @ outcome[1] <= cost:
                    break
            damping *= 10

            # Take a point that no step improves as the minimum
            if damping > 1e12:
                return pole, coefficients, residual
        damping = max(damping / 10, 1e-9)

        pole = trial
        coefficients, residual, jacobian = outcome
        cost = residual @ residual
        if np.max(np.abs(step)) < STEP_TOLERANCE * np.max(np.abs(pole)):
            return pole, coefficients, residual
    raise ValueError(
        f"no ringing in the record: the fit did not settle in "
        f"{MAX_ITERATIONS} iterations")


def bins(window, widest):
    """Return the first sample and the sample count of each whole bin.

    widest is the widest sample step in periods.
    """
    # Widen the bins to the widest step, so that none is empty
    per_period = min(BINS_PER_PERIOD, int(np.floor(1 / widest)))
    index = np.floor(window * per_period).astype(int)
    index = index[index < int(window[-1] * per_period)]
    firsts = np.flatnonzero(np.diff(index, prepend=-1))
    counts = np.diff(np.append(firsts, index.size))
    return firsts, counts


def bin_means(values, firsts, counts):
    """Return the mean of values, a column or a matrix, over each bin."""
    sums = np.add.reduceat(values[:firsts[-1] + counts[-1]], firsts, axis=0)
    return (sums.T / counts).T


def noise_model(series):
    """Return the predictors and error powers of the noise up to its order.

    Burg's recursion gives the predictor of every order from zero on.
    """
    predictors = [np.array([1.0])]
    powers = [series @ series / series.size]

    # Take a residual without power as white
    if not powers[0] > 0:
        return predictors, [1.0]

    # Raise the order one reflection at a time
    forward = series.copy()
    backward = series.copy()
    for _ in range(MAX_NOISE_ORDER):
        forward, backward = forward[1:], backward[:-1]
        reflection = -2 * (forward @ backward) / (
            forward @ forward + backward @ backward)
        reflection = float(np.clip(reflection, -MAX_REFLECTION,
                                   MAX_REFLECTION))
        forward, backward = (forward + reflection * backward,
                             backward + reflection * forward)
        padded = np.append(predictors[-1], 0.0)
        predictors.append(padded + reflection * padded[::-1])
        powers.append(powers[-1] * (1 - reflection ** 2))

    # Choose the order by the Akaike criterion
    scores = series.size * np.log(powers) + 2 * np.arange(len(powers))
    order = int(np.argmin(scores))
    return predictors[:order + 1], powers[:order + 1]


def whitener(firsts, counts, predictors, powers):
    """Return a map from window samples to whitened bin means.

    The first bins take the predictors of lower order, so that the start of
    the window, where the ringing is largest, keeps its weight.
    """
    order = len(predictors) - 1
    size = counts.size
    matrix = np.zeros((size, size))
    for row in range(size):
        taps = min(row, order)
        matrix[row, row - taps:row + 1] = (
            predictors[taps][::-1] / np.sqrt(powers[taps]))
    return lambda values: matrix @ bin_means(values, firsts, counts)


def f0_and_q(decay, damped, period):
    """Return f0 in Hz and Q of a fitted pole that rings, else refuse it."""
    if decay <= 0:
        raise ValueError(
            f"no ringing in the record: the fit grows at {-decay / period:.4g}"
            f" 1/s instead of decaying, which is not read as a high Q")
    natural = np.hypot(decay, damped)
    f0 = natural / (2 * np.pi * period)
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
    return float(f0), float(q)


def estimate(time, voltage, period, load_tau=LOAD_TAU_S, *, whiten=True):
    """Return f0 in Hz and Q from the ringing of a TOUT step response.

    time starts at the switching edge and period is 1/f0 nominal, both in
    seconds. load_tau is the time constant of the load on TOUT that the
    tester states, R times C. whiten refits with the noise colour of the
    record whitened, and False keeps the plain least-squares fit.
    """
    if not isinstance(whiten, (bool, np.bool_)):
        raise ValueError(f"whiten must be True or False, got {whiten!r}")
    time, voltage, period, load_tau = check_inputs(time, voltage, period,
                                                   load_tau)
    window, widest, samples = fit_window(time, voltage, period)
    load = load_tau / period

    # Scale to unit RMS about the mean
    samples = samples - np.mean(samples)
    samples = samples / np.sqrt(np.mean(samples ** 2))

    # Fit a damped sinusoid with the load's settling and an offset
    start = scan(*thin(window, samples), load)
    pole, coefficients, residual = refine(window, samples, *start, load)

    # Refuse what does not ring
    f0_and_q(*pole, period)
    ringing = model_columns(window, *pole, load)[:, :2] @ coefficients[:2]
    ringing_rms = np.sqrt(np.mean(ringing ** 2))
    residual_rms = np.sqrt(np.mean(residual ** 2))
    if ringing_rms < MIN_RINGING_TO_RESIDUAL * residual_rms:
        raise ValueError(
            f"no ringing in the record: the fitted ringing's RMS is "
            f"{ringing_rms / residual_rms:.3g} times the residual's, under "
            f"{MIN_RINGING_TO_RESIDUAL}")
    if not whiten:
        return f0_and_q(*pole, period)

    # Refit with the residual's own noise colour whitened
    firsts, counts = bins(window, widest)
    predictors, powers = noise_model(bin_means(residual, firsts, counts))
    whitening = whitener(firsts, counts, predictors, powers)
    pole, _, _ = refine(window, samples, *pole, load, whitening)
    return f0_and_q(*pole, period)
