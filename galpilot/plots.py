"""Datasheet plots"""

import argparse
import csv
import math
import os
import subprocess
import sys

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from galpilot import testmode
from galpilot.estimate import EDGE_SKIP_S, FIT_PERIODS, estimate
from galpilot.noise import read_density
from galpilot.records import read_waveform, reporter
from galpilot.sweep import SweepError, signoff_sim

matplotlib.use("Agg")

CORNER = "tt"
AC_FOLDER = "build/plots/ac"
TESTMODE_FOLDER = "build/plots/testmode"
TRIM_FOLDER = "build/plots/trim_{corner}"
TRIM_CORNERS = ("tt", "slow", "fast")
TRIM_CODES = 256
COMMIT_FILE = "build/plots/commit.txt"
THD_RECORD = "doc/records/thd_amplitude.csv"
THD_COLUMNS = ["corner", "amplitude_mv", "thd_db"]
THD_CHECKS = "doc/records/thd_amplitude_checks.csv"
CHECK_COLUMNS = ["corner", "amplitude_mv", "thd_db", "bench"]
THD_LIMIT_DB = -40
THD_AMPLITUDE_MV = 10
CODES = (0, 4, 15)
SIZE = (6.4, 3.8)
DPI = 100

progress = reporter("plots")


class PlotError(Exception):
    pass


# Runs

def commit():
    """Return the short commit of the checkout, marked when it has changes."""
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or not result.stdout.strip():
        raise PlotError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def run_folder(folder, bench):
    path = os.path.join(folder, "spec", bench, CORNER)
    if not os.path.isdir(path):
        raise PlotError(f"{path} not found: the {bench} bench has not run")
    return path


def tt_values(folder):
    """Return the figures at tt of a signoff sim run, by row."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path} not found")
    with open(path, encoding="utf-8", newline="") as stream:
        return {record["row"]: float(record["value"])
                for record in csv.DictReader(stream) if record["where"] == CORNER}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    progress(f"wrote {path}, {os.path.getsize(path) // 1024} kB")


# Response at codes 0, 4 and 15

def plot_response(output, label):
    folder = run_folder(AC_FOLDER, "ac")
    figures = tt_values(AC_FOLDER)
    figure, axes = plt.subplots(figsize=SIZE)
    for code in CODES:
        frequency, magnitude = read_waveform(os.path.join(folder, f"ac_code{code}.txt"))
        key = f"f0_code{code}"
        if key not in figures:
            raise PlotError(f"the ac run gave no {key} at {CORNER}")
        axes.loglog(frequency / 1e6, magnitude * 1e6,
                    label=f"code {code}, f0 {figures[key]:.3f} MHz")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("|Iout/Vd| (uS)")
    axes.set_ylim(10, 2000)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    axes.set_title(f"Response at {CORNER}, extracted core\nac bench, {label}", fontsize=10)
    save(figure, output)


# THD against amplitude

def read_thd_record(path):
    """Return the record's amplitudes and THD by corner, each sorted by amplitude."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} not found: the THD record of the model has not been written")
    with open(path, encoding="utf-8", newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != THD_COLUMNS:
            raise PlotError(f"{path}: header {header} is not {THD_COLUMNS}")
        curves = {}
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(THD_COLUMNS):
                raise PlotError(f"{path} line {number}: {len(fields)} fields, expected 3")
            corner = fields[0].strip()
            try:
                amplitude, thd = float(fields[1]), float(fields[2])
            except ValueError:
                raise PlotError(f"{path} line {number}: not numbers: {fields[1:]}") from None
            if not corner or not math.isfinite(amplitude) or not math.isfinite(thd) or amplitude <= 0:
                raise PlotError(f"{path} line {number}: unusable point {fields}")
            curves.setdefault(corner, []).append((amplitude, thd))
    if not curves:
        raise PlotError(f"{path} holds no points")
    result = {}
    for corner, points in curves.items():
        points.sort()
        amplitudes = [amplitude for amplitude, _ in points]
        if len(set(amplitudes)) != len(amplitudes):
            raise PlotError(f"{path}: corner {corner} repeats an amplitude")
        result[corner] = (np.array(amplitudes), np.array([thd for _, thd in points]))
    return result


def read_thd_checks(path):
    """Return the extracted-core points of the THD plot as (corner, amplitude, thd, bench)."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} not found: the THD record of the model has not been written")
    points = []
    with open(path, encoding="utf-8", newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != CHECK_COLUMNS:
            raise PlotError(f"{path}: header {header} is not {CHECK_COLUMNS}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(CHECK_COLUMNS):
                raise PlotError(f"{path} line {number}: {len(fields)} fields, expected 4")
            try:
                amplitude, thd = float(fields[1]), float(fields[2])
            except ValueError:
                raise PlotError(f"{path} line {number}: no figure: {fields}") from None
            if not fields[0] or not fields[3] or not math.isfinite(amplitude) \
                    or not math.isfinite(thd) or amplitude <= 0:
                raise PlotError(f"{path} line {number}: unusable point {fields}")
            points.append((fields[0], amplitude, thd, fields[3]))
    if not points:
        raise PlotError(f"{path} holds no points")
    return points


def plot_thd(record, checks, output):
    curves = read_thd_record(record)
    points = read_thd_checks(checks)
    figure, axes = plt.subplots(figsize=SIZE)
    colours = {}
    for corner, (amplitude, thd) in curves.items():
        line, = axes.plot(amplitude, thd, marker="o", markersize=3, label=f"model, {corner}")
        colours[corner] = line.get_color()

    # extracted-core check points in the colour of their corner
    for corner, amplitude, thd, bench in points:
        axes.plot(amplitude, thd, marker="x", markersize=8, linestyle="none",
                  color=colours.get(corner, "black"))
    axes.plot([], [], marker="x", linestyle="none", color="black",
              label="extracted core (dr, thd benches)")
    axes.axhline(THD_LIMIT_DB, color="black", linestyle="--", linewidth=0.8,
                 label=f"limit at {THD_AMPLITUDE_MV} mV, {THD_LIMIT_DB} dB")
    axes.axvline(THD_AMPLITUDE_MV, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Input amplitude, differential peak (mV)")
    axes.set_ylabel("THD (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    axes.set_title(f"THD against amplitude at code 4, Verilog-A model\nrecord {record}", fontsize=10)
    save(figure, output)


# Test-mode ringing

def plot_testmode(output, label):
    folder = run_folder(TESTMODE_FOLDER, "testmode")
    figures = testmode.bench_figures(folder)
    period = figures["period_s"]
    time, voltage = testmode.edge_record(folder, period)
    frequency, density = read_density(os.path.join(folder, testmode.DENSITY_FILE))

    # Draw the first burst of the bench, one record and the tester's average
    single, averaged = next(testmode.bursts_of_records(
        time, voltage, period, frequency, density, [1, testmode.RECORDS], bursts=1))

    # Estimate the average, as the post script does
    f0_hz, q = estimate(time, averaged, period, figures["load_tau_s"])
    error = testmode.errors_pct(f0_hz, figures["f0_ac_mhz"])
    progress(f"estimate f0 {f0_hz / 1e6:.4f} MHz, Q {q:.3f}, error {error:.2f} %")

    skip = EDGE_SKIP_S
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time * 1e6, single * 1e3, linewidth=0.5, color="tab:grey",
              label="one record")
    axes.plot(time * 1e6, averaged * 1e3, linewidth=1, color="tab:blue",
              label=f"mean of {testmode.RECORDS} records")
    axes.plot(time * 1e6, voltage * 1e3, linewidth=0.8, color="black", linestyle="--",
              label="noiseless")
    axes.axvspan(0, skip * 1e6, color="grey", alpha=0.25, label="skipped")
    axes.axvspan(skip * 1e6, (skip + FIT_PERIODS * period) * 1e6, color="tab:green",
                 alpha=0.08, label="fit window")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("Time from the TEST edge (us)")
    axes.set_ylabel("TOUT (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    text = (f"estimate of the mean: f0 {f0_hz / 1e6:.3f} MHz, Q {q:.3f}\n"
            f"ac bench: f0 {figures['f0_ac_mhz']:.3f} MHz, error {error:.2f} %")
    axes.text(0.98, 0.05, text, transform=axes.transAxes, ha="right", va="bottom", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "grey"})
    axes.set_title(f"Test-mode ringing at code 4, {CORNER}, extracted core, with drawn noise\n"
                   f"testmode bench, {label}", fontsize=10)
    save(figure, output)


# Trim factor against the trim code

def read_trim(path):
    """Return the trim codes and M of a trim run's trim_m.txt, every code from -128 to 127."""
    codes, factors = read_waveform(path)
    if len(codes) != TRIM_CODES or not np.array_equal(codes, np.arange(-128, 128)):
        raise PlotError(f"{path}: expected M at every code from -128 to 127")
    if not np.all(np.isfinite(factors)) or np.any(factors <= 0):
        raise PlotError(f"{path}: M must be positive and finite")
    return codes, factors


def plot_trim(output, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in TRIM_CORNERS:
        folder = os.path.join(TRIM_FOLDER.format(corner=corner), "spec", "trim", corner)
        codes, factors = read_trim(os.path.join(folder, "trim_m.txt"))
        axes.plot(codes, factors, label=f"{corner}, M(0) = {factors[128]:.4f}")
    for limit in (0.66, 1.72):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Trim code t")
    axes.set_ylabel("M, tail current over its untrimmed value")
    axes.set_xlim(-128, 127)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    axes.set_title(f"Trim factor of the dac's sinks, schematic\ntrim bench, {label}", fontsize=10)
    save(figure, output)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m galpilot.plots",
        description="Run the ac and testmode benches at tt and the trim bench at every corner, "
                    "and draw the datasheet's plots.")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already under build/plots instead of simulating")
    parser.add_argument("--thd-record", default=THD_RECORD,
                        help=f"THD record of the model (default {THD_RECORD})")
    parser.add_argument("--thd-checks", default=THD_CHECKS,
                        help=f"extracted-core points of the THD plot (default {THD_CHECKS})")
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    options = parser.parse_args(arguments)
    try:
        # Name the commit that the benches ran on, which --reuse reads back
        if not options.reuse:
            os.makedirs(os.path.dirname(COMMIT_FILE), exist_ok=True)
            with open(COMMIT_FILE, "w", encoding="utf-8") as stream:
                stream.write(commit() + "\n")
            signoff_sim("ac", CORNER, AC_FOLDER)
            signoff_sim("testmode", CORNER, TESTMODE_FOLDER)
            for corner in TRIM_CORNERS:
                signoff_sim("trim", corner, TRIM_FOLDER.format(corner=corner))
        if not os.path.isfile(COMMIT_FILE):
            raise PlotError(f"{COMMIT_FILE} not found: run without --reuse first")
        with open(COMMIT_FILE, encoding="utf-8") as stream:
            label = f"signoff sim on {stream.read().strip()}"
        plot_response(os.path.join(options.out, "response.png"), label)
        plot_testmode(os.path.join(options.out, "testmode_ringing.png"), label)
        plot_trim(os.path.join(options.out, "trim.png"), label)
        plot_thd(options.thd_record, options.thd_checks,
                 os.path.join(options.out, "thd_amplitude.png"))
    except (OSError, ValueError, PlotError, SweepError) as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
