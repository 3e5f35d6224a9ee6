"""Record of the test-mode f0 and Q errors on a tester's records"""

import argparse
import concurrent.futures
import datetime
import os
import sys

import numpy as np

from galpilot.estimate import estimate
from galpilot.noise import band_rms, read_density
from galpilot.records import reporter
from galpilot.sweep import SweepError, attempt, provenance, signoff_sim, write
from galpilot.synthetic import LOAD_OHMS, clean_record
from galpilot.testmode import (BURSTS, DENSITY_FILE, PERCENTILE, RECORDS,
                               SEED, SPAN_RECORDS, TEST_CYCLE_PERIODS,
                               bench_figures, burst_estimates, edge_record,
                               errors_pct, percentile, relative_errors_pct,
                               uniform_step)

CORNERS = ("tt", "slow", "fast")
CODES = (0, 4, 15)
BENCH_CODE = 4
COUNTS = (1, 2, 4, 8, 16, 32, 64)
TARGET_PCT = 2.0
LIMIT_PCT = 3.0
WORKERS = 3

# Loads on TOUT in pF, the bench's own at every corner and a heavier one at tt
BENCH_LOAD_PF = 1
HEAVY_LOAD_PF = 10
HEAVY_CORNER = "tt"

# Sample steps of the tester's digitizer, multiples of the bench's 1 ns
BENCH_STEP_NS = 1
STEPS_NS = (1, 5, 10)

# Loads read with load_tau stated off by these parts, on clean synthetic records
SYNTHETIC_LOADS_PF = (1, 2.5, 5, 10)
LOAD_ERRORS = (-0.1, 0.1)

progress = reporter("testnoise")


def folder_name(corner, code, load_pf=BENCH_LOAD_PF):
    """Return the name that signoff sim gives the run of a code and load."""
    name = corner if code == BENCH_CODE else f"{corner}_code_{code}"
    if load_pf != BENCH_LOAD_PF:
        name += f"_ctout_{float(load_pf)}"
    return name


def run_folders(out, corner, load_pf=BENCH_LOAD_PF):
    """Run the testmode bench at one corner and load, and return its folder by code."""
    at = None if load_pf == BENCH_LOAD_PF else f"ctout={load_pf}"
    label = corner if at is None else f"{corner}-{load_pf}pF"
    base = signoff_sim("testmode", corner, os.path.join(out, label), at=at,
                       name=folder_name(corner, BENCH_CODE, load_pf))
    parent = os.path.dirname(base)
    return {code: os.path.join(parent, folder_name(corner, code, load_pf))
            for code in CODES}


def decimated(time, voltage, step_ns):
    """Return every sample of a record at step_ns, a multiple of its own step."""
    step = uniform_step(time)
    factor = int(round(step_ns * 1e-9 / step))
    if factor < 1 or abs(factor * step - step_ns * 1e-9) > 1e-3 * step:
        raise ValueError(
            f"a step of {step_ns} ns is no multiple of the record's "
            f"{step:.4g} s")
    return time[::factor], voltage[::factor]


def point(folder, counts=COUNTS):
    """Return the figures of one run folder over every count and step."""
    figures = bench_figures(folder)
    period = figures["period_s"]
    load_tau = figures["load_tau_s"]
    time, voltage = edge_record(folder, period)
    frequency, density = read_density(os.path.join(folder, DENSITY_FILE))
    nyquist = 0.5 / uniform_step(time)
    clean_hz, _ = estimate(time, voltage, period, load_tau)
    counts, f0, q = burst_estimates(time, voltage, period, frequency,
                                    density, counts, load_tau=load_tau)
    errors = [errors_pct(f0[:, column], figures["f0_ac_mhz"])
              for column in range(len(counts))]

    # Take the tester's N records at each digitizer step, noise band-limited
    # at the step's Nyquist frequency. The bench's own step draws the same
    # bursts as the counts above, so their column serves.
    steps = {}
    for step_ns in STEPS_NS:
        if step_ns == BENCH_STEP_NS:
            column = counts.index(RECORDS)
            f0_step, q_step = f0[:, column], q[:, column]
        else:
            _, f0_step, q_step = burst_estimates(
                *decimated(time, voltage, step_ns), period, frequency,
                density, (RECORDS,), load_tau=load_tau)
            f0_step, q_step = f0_step[:, 0], q_step[:, 0]
        f0_errors = errors_pct(f0_step, figures["f0_ac_mhz"])
        q_errors = relative_errors_pct(q_step, figures["q_ac"])
        steps[step_ns] = {
            "f0": percentile(f0_errors),
            "q": percentile(q_errors),
            "refused": int(np.count_nonzero(np.isinf(f0_errors))),
        }
    return {
        "period_s": period,
        "f0_ac_mhz": figures["f0_ac_mhz"],
        "q_ac": figures["q_ac"],
        "load_tau_s": load_tau,
        "noise_uv": 1e6 * band_rms(frequency, density, frequency[0], nyquist),
        "band": (frequency[0], nyquist),
        "clean_pct": float(errors_pct(np.array([clean_hz]), figures["f0_ac_mhz"])[0]),
        "counts": list(counts),
        "percentile": [percentile(error) for error in errors],
        "refused": [int(np.count_nonzero(np.isinf(error))) for error in errors],
        "steps": steps,
    }


def misstated_loads():
    """Return the f0 and Q errors in percent of clean records read with a load off.

    The keys are code, load in pF and the part by which load_tau is off.
    """
    errors = {}
    for code in CODES:
        for load_pf in SYNTHETIC_LOADS_PF:
            time, voltage, period = clean_record(code, load_pf * 1e-12,
                                                 BENCH_STEP_NS * 1e-9)
            for part in LOAD_ERRORS:
                load_tau = LOAD_OHMS * load_pf * 1e-12 * (1 + part)
                f0, q = estimate(time, voltage, period, load_tau)
                errors[code, load_pf, part] = (100 * (f0 * period - 1),
                                               100 * (q - 1))
    return errors


def corner_points(out, corner, load_pf=BENCH_LOAD_PF):
    """Return the points of one corner and load by code, or why each failed."""
    folders, why = attempt(run_folders, out, corner, load_pf)
    if folders is None:
        return {code: (None, why) for code in CODES}
    counts = COUNTS if load_pf == BENCH_LOAD_PF else (RECORDS,)
    results = {}
    for code in CODES:
        progress(f"{corner}, {load_pf} pF, code {code}: drawing {BURSTS} bursts")
        results[code] = attempt(point, folders[code], counts)
        progress(f"{corner}, {load_pf} pF, code {code}: done")
    return results


def smallest_count(figures):
    """Return the smallest count whose percentile holds the target, or None."""
    for count, value in zip(COUNTS, figures["percentile"]):
        if value <= TARGET_PCT:
            return count
    return None


def cell(value):
    return f"{value:.2f}" if np.isfinite(value) else "refused"


def load_points(results, corners, heavy):
    """Return corner, load in pF and the points by code, the bench's load first."""
    points = [(corner, BENCH_LOAD_PF, results[corner]) for corner in corners]
    if heavy is not None:
        points.append((HEAVY_CORNER, HEAVY_LOAD_PF, heavy))
    return points


def record_text(results, corners, commit, date, heavy=None, misstated=None):
    """Return the record and the failures that it holds.

    results holds the points of the bench's load by corner and code, heavy
    those of the heavier load at its corner by code, or None, and misstated
    the errors of misstated_loads, or None.
    """
    failures = []
    lines = [
        "# Test-mode f0 and Q errors on a tester's records", "",
        "The figures in this record come from the testmode bench on the extracted core, with "
        "the other blocks as schematics, at each corner and at codes 0, 4 and 15, with the "
        f"bench's TOUT load of 20 kOhm and {BENCH_LOAD_PF} pF. "
        + (f"The bench also ran at {HEAVY_CORNER} with {HEAVY_LOAD_PF} pF on TOUT, and the "
           "estimator was given that load's time constant. " if heavy is not None else "")
        + "The bench's .noise run gives the noise density at TOUT with TEST high. Noise drawn "
        "from that density is added to the bench's own noiseless TOUT record, and the estimator "
        f"reads the result. Each of {BURSTS} bursts (seed {SEED}) is one continuous noise "
        f"sequence over {SPAN_RECORDS} TEST cycles of {TEST_CYCLE_PERIODS} nominal periods, cut "
        "at the rising edges of TEST, and the first N records of a burst are averaged. The "
        f"record was written by `make testnoise` (galpilot.testnoise) on commit {commit}, on "
        f"{date}, and is regenerated by it.", "",
        f"The error is the {PERCENTILE}th percentile over the bursts of the estimated f0 against "
        "the f0 that the AC run of the same bench measures on the load current, and likewise "
        "for Q. A percentile that falls on a refused record reads refused.", "",
        "## Noise at TOUT", "",
        "| Corner | Load (pF) | Code | Band | TOUT noise (uV rms) | f0, AC (MHz) | Q, AC "
        "| Noiseless error (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    points = load_points(results, corners, heavy)
    for corner, load_pf, by_code in points:
        for code in CODES:
            figures, why = by_code[code]
            if figures is None:
                lines.append(f"| {corner} | {load_pf} | {code} | failed: {why} | | | | |")
                failures.append(f"{corner} {load_pf} pF code {code}: {why}")
                continue
            low, high = figures["band"]
            lines.append(
                f"| {corner} | {load_pf} | {code} | {low / 1e3:.3g} kHz to {high / 1e6:.3g} MHz | "
                f"{figures['noise_uv']:.0f} | {figures['f0_ac_mhz']:.4f} | "
                f"{figures['q_ac']:.3f} | {figures['clean_pct']:.2f} |")

    lines += [
        "", "## f0 error against N", "",
        f"Each cell is the {PERCENTILE}th-percentile f0 error in percent at the bench's load "
        f"and its {BENCH_STEP_NS} ns step, with the count of refused records in parentheses "
        "where there are any.", "",
        "| Corner | Code | " + " | ".join(f"N = {count}" for count in COUNTS)
        + f" | Smallest N within {TARGET_PCT:g} % |",
        "|---|---|" + "---|" * (len(COUNTS) + 1),
    ]
    needed = []
    for corner in corners:
        for code in CODES:
            figures, _ = results[corner][code]
            if figures is None:
                continue
            cells = []
            for value, refused in zip(figures["percentile"], figures["refused"]):
                cells.append(cell(value) + (f" ({refused})" if refused else ""))
            count = smallest_count(figures)
            needed.append(count)
            lines.append(f"| {corner} | {code} | " + " | ".join(cells)
                         + f" | {count if count else 'none'} |")
            if count is None:
                failures.append(
                    f"{corner} code {code}: no N up to {COUNTS[-1]} within {TARGET_PCT:g} %")

    lines += [""]
    if needed and None not in needed and not failures:
        count = max(needed)
        lines.append(
            f"The smallest power of two for which every point holds {TARGET_PCT:g} % is "
            f"N = {count}. With TEST cycles of {TEST_CYCLE_PERIODS} nominal periods, the "
            "records take:")
        lines += ["", "| Code | Nominal period (us) | Test time at N = "
                  f"{count} (us) |", "|---|---|---|"]
        for code in CODES:
            period = 6.0 / (2 + code)
            lines.append(f"| {code} | {period:.3f} | "
                         f"{count * TEST_CYCLE_PERIODS * period:.0f} |")
    else:
        lines.append(
            f"No power of two up to {COUNTS[-1]} holds {TARGET_PCT:g} % at every point that "
            "gave a figure, or a point failed.")

    lines += [
        "", "## Load and sample step", "",
        f"Each cell is the {PERCENTILE}th-percentile error in percent of the mean of N = "
        f"{RECORDS} records. A coarser step takes every few samples of the bench's "
        f"{BENCH_STEP_NS} ns record, and its noise is drawn at that step, so that it is "
        "band-limited at the step's Nyquist frequency as a digitizer's anti-alias filter "
        "would leave it.", "",
        "| Corner | Load (pF) | Load time constant (ns) | Code | "
        + " | ".join(f"f0 at {step} ns" for step in STEPS_NS) + " | "
        + " | ".join(f"Q at {step} ns" for step in STEPS_NS) + " |",
        "|---|---|---|---|" + "---|" * (2 * len(STEPS_NS)),
    ]
    for corner, load_pf, by_code in points:
        for code in CODES:
            figures, _ = by_code[code]
            if figures is None:
                continue
            steps = figures["steps"]
            cells = [cell(steps[step]["f0"])
                     + (f" ({steps[step]['refused']})" if steps[step]["refused"] else "")
                     for step in STEPS_NS]
            cells += [cell(steps[step]["q"]) for step in STEPS_NS]
            lines.append(f"| {corner} | {load_pf} | {figures['load_tau_s'] * 1e9:.0f} | "
                         f"{code} | " + " | ".join(cells) + " |")
            for step in STEPS_NS:
                if not steps[step]["f0"] <= LIMIT_PCT:
                    failures.append(
                        f"{corner} {load_pf} pF code {code} at {step} ns: f0 error "
                        f"{cell(steps[step]['f0'])} over {LIMIT_PCT:g} %")

    if misstated is not None:
        under, over = (f"{abs(part) * 100:g} % {'under' if part < 0 else 'over'}"
                       for part in LOAD_ERRORS)
        lines += [
            "", "## Load stated off", "",
            "Each cell is the error in percent of a clean synthetic ringing of Q = 1 at the "
            "nominal f0 through 20 kOhm and the load, sampled at "
            f"{BENCH_STEP_NS} ns, read with load_tau {under} and {over} its time constant "
            "(galpilot.synthetic, no noise and no circuit).", "",
            f"| Code | Load (pF) | f0, {under} | f0, {over} | Q, {under} | Q, {over} |",
            "|---|---|---|---|---|---|",
        ]
        for code in CODES:
            for load_pf in SYNTHETIC_LOADS_PF:
                low, high = (misstated[code, load_pf, part] for part in LOAD_ERRORS)
                lines.append(f"| {code} | {load_pf:g} | {low[0]:+.2f} | {high[0]:+.2f} | "
                             f"{low[1]:+.2f} | {high[1]:+.2f} |")
    return "\n".join(lines) + "\n", failures


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m galpilot.testnoise",
        description="Run the testmode bench at every corner and record the f0 error "
                    "against the number of averaged noisy records.")
    parser.add_argument("--out", default="build/testnoise", help="folder of the runs")
    parser.add_argument("--records", default="doc/records", help="folder of the records")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    options = parser.parse_args(arguments)
    try:
        commit = provenance()
        date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        progress(f"commit {commit}, corners {', '.join(options.corners)}")
        out = os.path.abspath(options.out)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            runs = {corner: pool.submit(corner_points, out, corner)
                    for corner in options.corners}
            heavy = None
            if HEAVY_CORNER in options.corners:
                heavy = pool.submit(corner_points, out, HEAVY_CORNER, HEAVY_LOAD_PF)
            results = {corner: run.result() for corner, run in runs.items()}
            heavy = heavy.result() if heavy is not None else None
        text, failures = record_text(results, options.corners, commit, date, heavy,
                                     misstated_loads())
        os.makedirs(options.records, exist_ok=True)
        write(os.path.join(options.records, "testmode_noise.md"), text)
    except (OSError, SweepError) as error:
        progress(f"error: {error}")
        return 2
    if failures:
        progress(f"{len(failures)} points failed, and the record says so")
        return 1
    progress("every point gave a figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
