"""Run-folder files of the benches"""

import argparse
import math
import os
import sys

import numpy as np


def check_record(time, value, name="value"):
    """Return time and value as checked one-dimensional float arrays."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"inputs must be numbers: {error}") from None
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError(f"time and {name} must be one-dimensional")
    if time.size == 0 or value.size == 0:
        raise ValueError(f"time and {name} must not be empty")
    if time.size != value.size:
        raise ValueError(
            f"time has {time.size} samples but {name} has {value.size}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError(f"time and {name} must not hold NaN or inf")
    if time.size > 1 and not np.all(np.diff(time) > 0):
        raise ValueError("time must be strictly increasing")
    return time, value


def widest_step(time, start, fallback):
    """Return the widest sample step of a record from start to its end."""
    if time.size < 2:
        return fallback
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    return np.max(np.diff(time[first:]))


def read_waveform(path):
    """Return the two columns of a wrdata file as time and value arrays."""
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
                    f"expected time and value")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def read_figures(path, required):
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
    for key in required:
        if key not in figures:
            raise ValueError(f"{path}: {key} missing")
    return figures


def reporter(name):
    """Return a function that prints progress lines of one script."""
    def progress(message):
        print(f"{name}: {message}", file=sys.stderr, flush=True)
    return progress


def post_main(name, description, run, arguments=None):
    """Run a bench post script on its folder and print its figures."""
    progress = reporter(name)
    parser = argparse.ArgumentParser(
        prog=f"python3 -m galpilot.{name}", description=description)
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
