"""Post script of the testmode bench"""

import math
import os
import sys

import numpy as np

from galpilot.estimate import LOAD_TAU_S, estimate
from galpilot.noise import averaged_records, band_rms, draw, read_density
from galpilot.records import post_main, read_figures, read_waveform, reporter

WAVEFORM_FILE = "tout.txt"
FIGURES_FILE = "testmode.txt"
DENSITY_FILE = "tout_noise.txt"
REQUIRED_KEYS = ("f0_ac_mhz", "q_ac", "period_s", "load_tau_s")
EDGE_FRACTION = 0.01

# Tester procedure: TEST high for the record of three nominal periods, then
# low for as long, and N records averaged on the rising edges
RECORDS = 8
TEST_CYCLE_PERIODS = 6
BURSTS = 200
# Cycles that each burst draws, so that a burst holds the same noise for
# any count up to it and the bench agrees with the record of counts
SPAN_RECORDS = 64
PERCENTILE = 95
SEED = 20261225
STEP_TOLERANCE = 1e-3

# Printed for an error percentile that falls on a refused record
REFUSED_PCT = 1e6

progress = reporter("testmode")


def edge_record(folder, period):
    """Return time and TOUT from the TEST edge on, as the bench wrote them."""
    time, voltage = read_waveform(os.path.join(folder, WAVEFORM_FILE))
    progress(f"read {time.size} samples of TOUT up to {time[-1]:.4g} s")

    # Drop samples before the edge. The estimator takes the first sample as
    # the edge, so a record that starts late would move the skip with it.
    after = time >= 0
    if not np.all(after):
        progress(f"dropped {np.count_nonzero(~after)} samples before the edge")
    time, voltage = time[after], voltage[after]
    if time.size == 0 or time[0] > period * EDGE_FRACTION:
        first = f"{time[0]:.4g} s" if time.size else "nothing"
        raise ValueError(
            f"{WAVEFORM_FILE} must start at the edge (time 0), "
            f"its first sample at or after 0 is {first}")
    return time, voltage


def uniform_step(time):
    """Return the sample step of a record, which must be uniform."""
    if time.size < 2:
        raise ValueError(f"{WAVEFORM_FILE} holds a single sample after the edge")
    steps = np.diff(time)
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise ValueError(
            f"{WAVEFORM_FILE} is not uniformly sampled: steps from "
            f"{np.min(steps):.4g} to {np.max(steps):.4g} s")
    return step


def percentile(errors, share=PERCENTILE):
    """Return the nearest-rank percentile, infinite where it is a refusal."""
    errors = np.sort(np.asarray(errors, dtype=float))
    if errors.size == 0:
        raise ValueError("no estimates to take a percentile of")
    rank = math.ceil(share / 100 * errors.size) - 1
    return float(errors[max(rank, 0)])


def bursts_of_records(time, voltage, period, frequency, density, counts,
                      bursts=BURSTS, seed=SEED, span=SPAN_RECORDS):
    """Yield, for each burst, the noisy averages of the first n records.

    Each burst is one continuous noise sequence spanning span TEST cycles,
    cut at the rising edges of TEST, so that the flicker that neighbouring
    records share stays in. The first n records of a burst are averaged onto
    the noiseless record for each n in counts, which must be sorted.
    """
    if not counts or counts[0] < 1 or counts[-1] > span:
        raise ValueError(
            f"record counts must lie from 1 to {span}, got {counts}")
    if bursts < 1:
        raise ValueError(f"at least one burst needed, got {bursts}")
    step = uniform_step(time)
    pitch = int(round(TEST_CYCLE_PERIODS * period / step))
    length = time.size
    if pitch < length:
        raise ValueError(
            f"a record of {length * step:.4g} s is longer than TEST high "
            f"within a cycle of {pitch * step:.4g} s")
    total = (span - 1) * pitch + length

    generator = np.random.default_rng(seed)
    for _ in range(bursts):
        sequence = draw(frequency, density, step, total, generator)
        yield [voltage + averaged_records(sequence, pitch, length, count)
               for count in counts]


def burst_estimates(time, voltage, period, frequency, density, counts,
                    bursts=BURSTS, seed=SEED, span=SPAN_RECORDS,
                    load_tau=LOAD_TAU_S):
    """Return the counts, and f0 and Q of the noisy averages, a row per burst.

    A refused estimate is NaN.
    """
    counts = sorted(set(int(count) for count in counts))
    f0 = np.full((bursts, len(counts)), np.nan)
    q = np.full((bursts, len(counts)), np.nan)
    records = bursts_of_records(time, voltage, period, frequency, density,
                                counts, bursts, seed, span)
    for burst, averages in enumerate(records):
        for column, average in enumerate(averages):
            try:
                f0[burst, column], q[burst, column] = estimate(
                    time, average, period, load_tau)
            except ValueError:
                pass
    return counts, f0, q


def errors_pct(f0_hz, f0_ac_mhz):
    """Return the f0 errors in percent, infinite for a refused estimate."""
    return relative_errors_pct(f0_hz / 1e6, f0_ac_mhz)


def relative_errors_pct(values, reference):
    """Return abs(values - reference) over reference in percent, NaN as inf."""
    errors = 100 * np.abs(values - reference) / reference
    return np.where(np.isnan(errors), np.inf, errors)


def bench_figures(folder):
    """Return the checked figures that the bench wrote beside its records."""
    figures = read_figures(os.path.join(folder, FIGURES_FILE), REQUIRED_KEYS)
    for name in REQUIRED_KEYS:
        if not figures[name] > 0:
            raise ValueError(f"{name} must be positive, got {figures[name]}")
    return figures


def printed(value):
    return value if np.isfinite(value) else REFUSED_PCT


def run(folder):
    """Return the lines that the bench prints for one run folder."""
    figures = bench_figures(folder)
    f0_ac_mhz = figures["f0_ac_mhz"]
    q_ac = figures["q_ac"]
    period = figures["period_s"]
    load_tau = figures["load_tau_s"]
    progress(f"f0_ac_mhz = {f0_ac_mhz:.6g}, q_ac = {q_ac:.6g}, "
             f"period_s = {period:.6g}, load_tau_s = {load_tau:.6g}")

    time, voltage = edge_record(folder, period)
    frequency, density = read_density(os.path.join(folder, DENSITY_FILE))
    progress(f"read the TOUT noise density from {frequency[0]:.4g} to "
             f"{frequency[-1]:.4g} Hz")

    # Integrate the noise over the band of the record
    nyquist = 0.5 / uniform_step(time)
    if frequency[-1] < nyquist * (1 - 1e-6):
        raise ValueError(
            f"{DENSITY_FILE} ends at {frequency[-1]:.4g} Hz, below the Nyquist "
            f"frequency {nyquist:.4g} Hz of the record")
    noise_uv = 1e6 * band_rms(frequency, density, frequency[0], nyquist)

    # Estimate the noiseless record
    f0_clean_hz, q_clean = estimate(time, voltage, period, load_tau)
    clean_error = errors_pct(np.array([f0_clean_hz]), f0_ac_mhz)[0]
    progress(f"noiseless estimate {f0_clean_hz / 1e6:.6g} MHz, "
             f"error {clean_error:.3g} %")

    # Estimate noisy bursts, single and averaged
    progress(f"drawing {BURSTS} bursts of {RECORDS} records, seed {SEED}")
    counts, f0, q = burst_estimates(time, voltage, period, frequency,
                                    density, (1, RECORDS), BURSTS, SEED,
                                    SPAN_RECORDS, load_tau)
    single = errors_pct(f0[:, counts.index(1)], f0_ac_mhz)
    averaged = errors_pct(f0[:, counts.index(RECORDS)], f0_ac_mhz)
    q_errors = relative_errors_pct(q[:, counts.index(RECORDS)], q_ac)
    kept = ~np.isnan(f0[:, counts.index(RECORDS)])
    if not np.any(kept):
        raise ValueError(f"every averaged record of {RECORDS} was refused")
    progress(f"refused {np.count_nonzero(np.isinf(single))} single and "
             f"{np.count_nonzero(np.isinf(averaged))} averaged records")

    return [
        f"noise_low_khz = {frequency[0] / 1e3:.6g}",
        f"noise_high_mhz = {nyquist / 1e6:.6g}",
        f"tout_noise_uv = {noise_uv:.6g}",
        f"f0_clean_mhz = {f0_clean_hz / 1e6:.6g}",
        f"f0_clean_err_pct = {clean_error:.6g}",
        f"f0_test_mhz = {np.median(f0[kept, counts.index(RECORDS)]) / 1e6:.6g}",
        f"q_test = {np.median(q[kept, counts.index(RECORDS)]):.6g}",
        f"q_clean_err_pct = {relative_errors_pct(q_clean, q_ac):.6g}",
        f"records_averaged = {RECORDS}",
        f"bursts = {BURSTS}",
        f"refused = {np.count_nonzero(np.isinf(averaged))}",
        f"refused_single = {np.count_nonzero(np.isinf(single))}",
        f"f0_err_single_pct = {printed(percentile(single)):.6g}",
        f"f0_err_pct = {printed(percentile(averaged)):.6g}",
        f"q_err_pct = {printed(percentile(q_errors)):.6g}",
    ]


def main(arguments=None):
    return post_main(
        "testmode",
        "Estimate f0 and Q from noisy averaged TOUT records of a testmode "
        "run and compare f0 with the AC figure.", run, arguments)


if __name__ == "__main__":
    sys.exit(main())
