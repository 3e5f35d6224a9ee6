"""Post script of the testmode bench"""

import argparse
import math
import os
import sys

import numpy as np

from galpilot.estimate import estimate

WAVEFORM_FILE = "tout.txt"
FIGURES_FILE = "testmode.txt"
REQUIRED_KEYS = ("f0_ac_mhz", "period_s")
EDGE_FRACTION = 0.01


def progress(message):
    print(f"testmode: {message}", file=sys.stderr, flush=True)


def read_waveform(path):
    """Return time and voltage from a two-column wrdata file."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} not found")
    rows = []
    with open(path, encoding="utf-8") as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(
                    f"{path} line {number}: not numbers: {line.strip()!r}"
                ) from None
            if len(values) != 2:
                raise ValueError(
                    f"{path} line {number}: {len(values)} columns, "
                    f"expected time and voltage")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def read_figures(path):
    """Return the name = value lines of a file as a dictionary."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} not found")
    figures = {}
    with open(path, encoding="utf-8") as stream:
        for number, line in enumerate(stream, start=1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            name = name.strip()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not equals or not name or not math.isfinite(value):
                raise ValueError(
                    f"{path} line {number}: expected name = number, "
                    f"got {line.strip()!r}")
            if name in figures:
                raise ValueError(f"{path} line {number}: {name} given twice")
            figures[name] = value
    for key in REQUIRED_KEYS:
        if key not in figures:
            raise ValueError(f"{path}: {key} missing")
    return figures


def run(folder):
    """Return the lines that the bench prints for one run folder."""
    figures = read_figures(os.path.join(folder, FIGURES_FILE))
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
    parser = argparse.ArgumentParser(
        prog="python3 -m galpilot.testmode",
        description="Estimate f0 and Q from the TOUT ringing of a "
                    "testmode run and compare f0 with the AC figure.")
    parser.add_argument(
        "--dir", help="run folder, overrides the SIGNOFF_DIR variable")
    options = parser.parse_args(arguments)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        progress("error: no run folder, set SIGNOFF_DIR or pass --dir")
        return 2
    progress(f"run folder {folder}")
    try:
        lines = run(folder)
    except (OSError, ValueError) as error:
        progress(f"error: {error}")
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
