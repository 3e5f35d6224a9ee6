"""Post script of the testmode bench"""

import os
import sys

import numpy as np

from galpilot.estimate import estimate
from galpilot.records import post_main, read_figures, read_waveform, reporter

WAVEFORM_FILE = "tout.txt"
FIGURES_FILE = "testmode.txt"
REQUIRED_KEYS = ("f0_ac_mhz", "period_s")
EDGE_FRACTION = 0.01

progress = reporter("testmode")


def run(folder):
    """Return the lines that the bench prints for one run folder."""
    figures = read_figures(os.path.join(folder, FIGURES_FILE), REQUIRED_KEYS)
    f0_ac_mhz = figures["f0_ac_mhz"]
    if f0_ac_mhz <= 0:
        raise ValueError(f"f0_ac_mhz must be positive, got {f0_ac_mhz}")
    if figures["period_s"] <= 0:
        raise ValueError(
            f"period_s must be positive, got {figures['period_s']}")
    progress(f"f0_ac_mhz = {f0_ac_mhz:.6g}, period_s = "
             f"{figures['period_s']:.6g}")

    time, voltage = read_waveform(os.path.join(folder, WAVEFORM_FILE))
    progress(f"read {time.size} samples of TOUT up to {time[-1]:.4g} s")

    # Drop samples before the edge. The estimator takes the first sample as
    # the edge, so a record that starts late would move the skip with it.
    after = time >= 0
    if not np.all(after):
        progress(f"dropped {np.count_nonzero(~after)} samples before the edge")
    time, voltage = time[after], voltage[after]
    if time.size == 0 or time[0] > figures["period_s"] * EDGE_FRACTION:
        first = f"{time[0]:.4g} s" if time.size else "nothing"
        raise ValueError(
            f"{WAVEFORM_FILE} must start at the edge (time 0), "
            f"its first sample at or after 0 is {first}")

    f0_hz, q = estimate(time, voltage, figures["period_s"])
    f0_test_mhz = f0_hz / 1e6
    error_pct = 100 * abs(f0_test_mhz - f0_ac_mhz) / f0_ac_mhz
    progress("estimate done")
    return [
        f"f0_test_mhz = {f0_test_mhz:.6g}",
        f"q_test = {q:.6g}",
        f"f0_err_pct = {error_pct:.6g}",
    ]


def main(arguments=None):
    return post_main(
        "testmode",
        "Estimate f0 and Q from the TOUT ringing of a testmode run and "
        "compare f0 with the AC figure.", run, arguments)


if __name__ == "__main__":
    sys.exit(main())
