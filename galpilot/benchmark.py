"""Time of one test-mode estimate"""

import argparse
import sys
import time

import numpy as np

from galpilot.estimate import estimate
from galpilot.records import reporter
from galpilot.synthetic import BENCH_LOAD_F, LOAD_OHMS, seeded_records

CODES = (0, 4, 15)
STEPS_NS = (1, 10)
RECORDS = 8
SEEDS = 50

progress = reporter("benchmark")


def timings(code, step_ns, seeds):
    """Return the seconds that each estimate of the seeded records took."""
    load_tau = LOAD_OHMS * BENCH_LOAD_F
    records = list(seeded_records(code, BENCH_LOAD_F, step_ns * 1e-9,
                                  RECORDS, range(seeds)))

    # Warm the caches on the first record, untimed
    estimate(*records[0], load_tau)
    spent = []
    for record in records:
        start = time.perf_counter()
        estimate(*record, load_tau)
        spent.append(time.perf_counter() - start)
    return np.array(spent)


def summary_lines(code, step_ns, spent):
    """Return the printed lines of one code and step."""
    name = f"code{code}_{step_ns}ns"
    return [f"{name}_min_ms = {1e3 * np.min(spent):.3g}",
            f"{name}_median_ms = {1e3 * np.median(spent):.3g}",
            f"{name}_max_ms = {1e3 * np.max(spent):.3g}"]


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m galpilot.benchmark",
        description="Time the estimator on seeded synthetic records of the mean of "
                    f"{RECORDS} noisy test-mode records at codes 0, 4 and 15.")
    parser.add_argument("--seeds", type=int, default=SEEDS,
                        help="records timed at each code and step")
    options = parser.parse_args(arguments)
    if options.seeds < 1:
        parser.error(f"--seeds must be at least 1, got {options.seeds}")
    for code in CODES:
        for step_ns in STEPS_NS:
            progress(f"code {code}, {step_ns} ns: {options.seeds} records")
            try:
                spent = timings(code, step_ns, options.seeds)
            except ValueError as error:
                progress(f"error: code {code}, {step_ns} ns: {error}")
                return 1
            for line in summary_lines(code, step_ns, spent):
                print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
