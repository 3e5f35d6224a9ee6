"""Model records"""

import argparse
import concurrent.futures
import datetime
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys

import numpy as np

from galpilot.dr import THD_LIMIT_DB, crossing
from galpilot.model import ModelError, biquad_deck, model_library, simulate, source_lines
from galpilot.records import read_waveform, reporter
from galpilot.spectrum import last_window, thd_db

CONFIG = "signoff/galpilot.toml"
CORNERS = ("tt", "slow", "fast")
CODES = tuple(range(16))
FIT_CODE = 4
CHECK_CODES = (0, 4, 15)
MODELS = ("cccdta1", "cccdta2")
TAILS = {"cccdta1": "ib13_by_code", "cccdta2": "ib23_by_code"}
WORKERS = 3

# THD over amplitude at f0, and over frequency at 10 mV
AMPLITUDES_MV = (2, 4, 6, 10, 15, 20, 30, 40)
FREQUENCY_RATIOS = tuple(2 ** (step / 3) for step in range(-3, 4))
TONE_MV = 10
RUN_CYCLES = 10
START_CYCLES = 5.9
CYCLES = 4
STEPS_PER_PERIOD = 400

# long spectrum, tones of the pilot bench
SPECTRUM_CORNER = "tt"
LOW_HZ, PILOT_HZ, HIGH_HZ = 0.1e6, 1e6, 10e6
SPECTRUM_MV = 3
SETTLE_S = 20e-6
WINDOW_S = 200e-6
SPECTRUM_STEP_S = 0.5e-9
PRODUCT_ORDER = 5
LISTED_PRODUCTS = 8
# Source samples a period of the highest tone, as the pilot bench's spectrum asks
MIN_SOURCE_SAMPLES = 50

progress = reporter("sweep")


class SweepError(Exception):
    pass


# Model records

def load_model(path):
    """Return a model.json record, checked for what the records use."""
    try:
        with open(path, encoding="utf-8") as stream:
            record = json.load(stream)
    except FileNotFoundError:
        raise SweepError(f"{path} not found") from None
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: not JSON: {error}") from None
    if not isinstance(record, dict):
        raise SweepError(f"{path}: not a record")
    for key in ("code", "models", "capacitors", *TAILS.values()):
        if key not in record:
            raise SweepError(f"{path}: {key} missing")
    if record["code"] != FIT_CODE:
        raise SweepError(f"{path}: fitted at code {record['code']}, not {FIT_CODE}")
    for name in MODELS:
        model = record["models"].get(name)
        if not isinstance(model, dict) or "ib" not in model:
            raise SweepError(f"{path}: model {name} or its ib missing")
        for key, value in model.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SweepError(f"{path}: {name}.{key} is not a number")
        tails = record[TAILS[name]]
        if not isinstance(tails, list) or len(tails) != len(CODES):
            raise SweepError(f"{path}: {TAILS[name]} must hold {len(CODES)} currents")
        for code, tail in enumerate(tails):
            if not isinstance(tail, (int, float)) or not math.isfinite(tail) or tail <= 0:
                raise SweepError(f"{path}: {TAILS[name]}[{code}] = {tail!r} is not a positive current")
    for node in ("z1", "z2"):
        if not record["capacitors"].get(node):
            raise SweepError(f"{path}: capacitors of {node} missing")
    return record


def models_at(record, code):
    """Return both models with only ib moved to the tail currents of a code."""
    if code not in CODES:
        raise SweepError(f"code {code!r} is not one of 0 to 15")
    models = {}
    for name in MODELS:
        models[name] = dict(record["models"][name], ib=record[TAILS[name]][code])
    return models


def library_at(record, code):
    return model_library(models_at(record, code), record["capacitors"],
                         f"CCCDTA models fitted at code {FIT_CODE}, ib moved to code {code} "
                         "(written by galpilot.sweep)")


# Decks

def response_deck(header, library, code):
    return biquad_deck(header, library, f"Model biquad at code {code}")


def tone_deck(header, library, amplitude, frequency):
    """Return a deck that records the output current over the last cycles of a tone."""
    period = 1 / frequency
    step = period / STEPS_PER_PERIOD
    lines = [f"* Model biquad, {amplitude * 1e3:g} mV tone at {frequency:.6g} Hz",
             f".include {header}", f".include {library}"]
    lines += source_lines([f"Vd vd 0 dc 0 sin(0 {amplitude:.12g} {frequency:.12g})"])
    lines += [".save i(vout)", ".control", "  set num_threads=1", "  set wr_singlescale",
              f"  tran {step:.12g} {RUN_CYCLES * period:.12g} {START_CYCLES * period:.12g} {step:.12g}",
              "  linearize i(vout)", "  let iload = i(vout)", "  wrdata wave.txt iload",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spectrum_deck(header, library):
    amplitude = SPECTRUM_MV * 1e-3
    lines = ["* Model biquad, pilot with two out-of-band tones",
             f".include {header}", f".include {library}"]
    lines += source_lines([f"Vlow vd v1 dc 0 sin(0 {amplitude:g} {LOW_HZ:g})",
                           f"Vpilot v1 v2 dc 0 sin(0 {amplitude:g} {PILOT_HZ:g})",
                           f"Vhigh v2 0 dc 0 sin(0 {amplitude:g} {HIGH_HZ:g})"])
    lines += [".save i(vout)", ".control", "  set num_threads=1", "  set wr_singlescale",
              f"  tran {SPECTRUM_STEP_S:g} {SETTLE_S + WINDOW_S:g} {SETTLE_S:g} {SPECTRUM_STEP_S:g}",
              "  linearize i(vout)", "  let iload = i(vout)", "  wrdata wave.txt iload",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Printed figures

def printed(text, names):
    """Return the figures printed as "name = number", each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        name = match[1]
        if name in found:
            raise SweepError(f"{name} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise SweepError(f"{name} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise SweepError(f"{name} is not a number: {match[2]!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError("no figure " + ", ".join(missing))
    return [found[name] for name in names]


def response_figures(text):
    """Return f0 in Hz and Q from the log of a response deck."""
    f0, q = printed(text, ("fr_f0_hz", "fr_q"))
    if f0 <= 0 or q <= 0:
        raise SweepError(f"f0 {f0:.4g} Hz and Q {q:.4g} must be positive")
    return f0, q


def run_deck(folder, deck, spiceinit):
    """Run a deck as run.sp in its own folder and return the log, failing on any error."""
    try:
        return simulate(folder, "run", deck, spiceinit)
    except ModelError as error:
        raise SweepError(str(error)) from None


# Spectrum

def line_spectrum(time, value, window, step, highest):
    """Return the peak amplitude at every bin of the last window of a record."""
    points = round(window / step)
    if points < 2 or abs(points * step - window) > 1e-6 * window:
        raise SweepError(f"a window of {window:.6g} s is not whole steps of {step:.6g} s")
    try:
        samples = last_window(np.asarray(time, dtype=float), np.asarray(value, dtype=float),
                              window, 1 / highest, MIN_SOURCE_SAMPLES, points)
    except ValueError as error:
        raise SweepError(str(error)) from None
    return 2 * np.abs(np.fft.rfft(samples - np.mean(samples))) / points


def products(tones, order):
    """Return every mixing product of the tones up to an order, lowest order first.

    Each entry is (frequency, coefficients, order). Where two products fall on
    one frequency, the one of lower order is kept.
    """
    found = {}
    ranges = [range(-order, order + 1)] * len(tones)
    for coefficients in np.array(np.meshgrid(*ranges, indexing="ij")).reshape(len(tones), -1).T:
        total = int(np.sum(np.abs(coefficients)))
        if total == 0 or total > order:
            continue
        frequency = float(np.dot(coefficients, tones))
        if frequency <= 0:
            continue
        key = round(frequency, 3)
        entry = (frequency, tuple(int(c) for c in coefficients), total)
        if key not in found or total < found[key][2]:
            found[key] = entry
    return sorted(found.values(), key=lambda entry: (entry[2], entry[0]))


def product_name(coefficients, names):
    """Return a product such as f_pilot - 2f_low, its positive terms first."""
    terms = [(coefficient, name) for coefficient, name in zip(coefficients, names) if coefficient]
    if not terms:
        raise SweepError("a product needs at least one tone")
    terms.sort(key=lambda term: term[0] < 0)
    text = ""
    for coefficient, name in terms:
        size = abs(coefficient)
        term = f"{size if size > 1 else ''}{name}"
        if not text:
            text = term if coefficient > 0 else f"-{term}"
        else:
            text += f" {'+' if coefficient > 0 else '-'} {term}"
    return text


def spectrum_lines(amplitudes, resolution, tones, names, reference=1):
    """Return the tones, their 2nd and 3rd harmonics, the largest mixing products
    and the largest other bin, each as a dictionary with its level in dB of the
    tone at index reference."""
    tones = [float(tone) for tone in tones]
    bins = [round(tone / resolution) for tone in tones]
    for tone, index in zip(tones, bins):
        if abs(index * resolution - tone) > 1e-6 * tone:
            raise SweepError(f"tone {tone:.6g} Hz is not on a bin of {resolution:.6g} Hz")
        if not 0 < index < len(amplitudes):
            raise SweepError(f"tone {tone:.6g} Hz lies outside the spectrum")
    level = amplitudes[bins[reference]]
    if level <= 0:
        raise SweepError("the reference tone is missing")

    def entry(kind, name, index, order):
        amplitude = float(amplitudes[index])
        decibels = 20 * math.log10(amplitude / level) if amplitude > 0 else -math.inf
        return {"kind": kind, "name": name, "frequency": index * resolution,
                "order": order, "amplitude": amplitude, "dbc": decibels}

    # list the tones and their harmonics
    listed, used = [], set()
    for index, name in zip(bins, names):
        listed.append(entry("tone", name, index, 1))
        used.add(index)
    for harmonic in (2, 3):
        for index, name in zip(bins, names):
            if harmonic * index < len(amplitudes):
                listed.append(entry("harmonic", f"{harmonic}{name}", harmonic * index, harmonic))
                used.add(harmonic * index)

    # rank the other products
    mixing = []
    for frequency, coefficients, order in products(tones, PRODUCT_ORDER):
        index = round(frequency / resolution)
        if index in used or index >= len(amplitudes):
            continue
        used.add(index)
        kind = "intermodulation" if sum(1 for c in coefficients if c) > 1 else "harmonic"
        mixing.append(entry(kind, product_name(coefficients, names), index, order))
    mixing.sort(key=lambda item: -item["amplitude"])
    listed += mixing[:LISTED_PRODUCTS]

    # find the largest bin that none of them explains
    rest = np.array(amplitudes, dtype=float)
    rest[0] = 0
    for index in used:
        if index < rest.size:
            rest[index] = 0
    other = int(np.argmax(rest))
    listed.append(entry("other", "largest other bin", other, 0))
    return listed


# Runs

def signoff_sim(bench, corner, out, at=None, name=None, config=CONFIG, samples=0, jobs=1):
    """Run one bench at one corner through signoff and return its run folder.

    at adds a parameter setting such as "ctout=10", and name is the run
    folder that signoff gives it, the corner's name by default. samples runs
    that many mismatch samples of the rows that have any, on jobs cores.
    """
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", out]
    if at is not None:
        command += ["--at", at]
    progress(f"start {shlex.join(command)}")
    fresh_folder(out)
    done = subprocess.run(command, capture_output=True, text=True, check=False)
    with open(os.path.join(out, "sim.log"), "w", encoding="utf-8") as stream:
        stream.write(f"$ {shlex.join(command)}\n{done.stdout}{done.stderr}")
    folder = os.path.join(out, "spec", bench, name or corner)
    if done.returncode not in (0, 1) or not os.path.isdir(folder):
        raise SweepError(f"signoff sim {bench} at {corner} stopped with exit {done.returncode}")
    progress(f"done {bench} at {corner}")
    return folder


def fresh_folder(folder):
    """Empty a run folder, so that a failed run leaves no figures of an earlier one."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)


def read_text(path):
    if not os.path.isfile(path):
        raise SweepError(f"{path} not found")
    with open(path, encoding="utf-8") as stream:
        return stream.read()


def attempt(task, *arguments):
    """Return (figures, None) from a task, or (None, why it failed)."""
    try:
        return task(*arguments), None
    except (OSError, ValueError, SweepError) as error:
        return None, str(error) or type(error).__name__


def model_bench(out, corner):
    folder = signoff_sim("model", corner, os.path.join(out, f"model-{corner}"))
    record = load_model(os.path.join(folder, "model.json"))
    header = os.path.join(folder, "header.spice")
    read_text(header)
    return {"record": record, "header": os.path.abspath(header),
            "spiceinit": os.path.abspath(os.path.join(out, f"model-{corner}", "spice"))}


def ac_bench(out, corner):
    folder = signoff_sim("ac", corner, os.path.join(out, f"ac-{corner}"))
    text = read_text(os.path.join(folder, "run.log"))
    figures = {}
    for code in CHECK_CODES:
        f0, q = printed(text, (f"f0_code{code}_mhz", f"q_code{code}"))
        figures[code] = (f0 * 1e6, q)
    return figures


def thd_bench(out, corner):
    folder = signoff_sim("thd", corner, os.path.join(out, f"thd-{corner}"))
    return printed(read_text(os.path.join(folder, "post.log")), ("thd_db",))[0]


def dr_bench(out, corner):
    folder = signoff_sim("dr", corner, os.path.join(out, f"dr-{corner}"))
    return printed(read_text(os.path.join(folder, "post.log")), ("amp_mv",))[0]


def pilot_bench(out, corner):
    folder = signoff_sim("pilot", corner, os.path.join(out, f"pilot-{corner}"))
    return printed(read_text(os.path.join(folder, "post.log")),
                   ("tone_low_ua", "tone_pilot_ua", "tone_high_ua", "reject_db"))


def point_folder(out, corner, name):
    return os.path.join(out, f"points-{corner}", name)


def response_point(out, bench, corner, code):
    folder = point_folder(out, corner, f"code{code:02d}")
    fresh_folder(folder)
    library = os.path.join(folder, "model.lib")
    with open(library, "w", encoding="utf-8") as stream:
        stream.write(library_at(bench["record"], code))
    log = run_deck(folder, response_deck(bench["header"], os.path.abspath(library), code),
                   bench["spiceinit"])
    return response_figures(log)


def tone_point(out, bench, corner, name, amplitude, frequency):
    folder = point_folder(out, corner, name)
    fresh_folder(folder)
    library = os.path.join(folder, "model.lib")
    with open(library, "w", encoding="utf-8") as stream:
        stream.write(library_at(bench["record"], FIT_CODE))
    run_deck(folder, tone_deck(bench["header"], os.path.abspath(library), amplitude, frequency),
             bench["spiceinit"])
    time, value = read_waveform(os.path.join(folder, "wave.txt"))
    return thd_db(time, value, frequency, CYCLES)


def spectrum_point(out, bench, corner):
    folder = point_folder(out, corner, "spectrum")
    fresh_folder(folder)
    library = os.path.join(folder, "model.lib")
    with open(library, "w", encoding="utf-8") as stream:
        stream.write(library_at(bench["record"], FIT_CODE))
    run_deck(folder, spectrum_deck(bench["header"], os.path.abspath(library)), bench["spiceinit"])
    time, value = read_waveform(os.path.join(folder, "wave.txt"))
    amplitudes = line_spectrum(time, value, WINDOW_S, SPECTRUM_STEP_S, HIGH_HZ)
    return spectrum_lines(amplitudes, 1 / WINDOW_S, (LOW_HZ, PILOT_HZ, HIGH_HZ),
                          ("f_low", "f_pilot", "f_high"))


def sweep(out, corners):
    """Run every bench and point, and return the results, failures included.

    Each result is (figures, None) or (None, why it failed).
    """
    results = {"model": {}, "ac": {}, "dr_bench": {}, "thd_bench": {}, "pilot_bench": {},
               "codes": {}, "amplitude": {}, "frequency": {}, "spectrum": {}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # model benches, then the transistor check points
        benches = {corner: pool.submit(attempt, model_bench, out, corner) for corner in corners}
        checks = {("ac", corner): pool.submit(attempt, ac_bench, out, corner) for corner in corners}
        for corner in corners:
            checks[("dr_bench", corner)] = pool.submit(attempt, dr_bench, out, corner)
        if SPECTRUM_CORNER in corners:
            for kind, task in (("thd_bench", thd_bench), ("pilot_bench", pilot_bench)):
                checks[(kind, SPECTRUM_CORNER)] = pool.submit(attempt, task, out, SPECTRUM_CORNER)

        # f0 and Q at every code
        points = {}
        for corner in corners:
            bench, failure = benches[corner].result()
            results["model"][corner] = (bench, failure)
            if failure:
                progress(f"model bench at {corner} failed: {failure}")
            for code in CODES:
                points[("codes", corner, code)] = (
                    pool.submit(attempt, response_point, out, bench, corner, code) if bench
                    else failed(f"model bench failed: {failure}"))
        collect(points, results)

        # THD over amplitude and frequency at code 4, and the spectrum
        points = {}
        for corner in corners:
            bench, failure = results["model"][corner]
            figures, why = results["codes"][corner][FIT_CODE]
            if why:
                why = f"no f0 at code {FIT_CODE}: {why}"
            for amplitude in AMPLITUDES_MV:
                points[("amplitude", corner, amplitude)] = failed(why) if why else pool.submit(
                    attempt, tone_point, out, bench, corner, f"amplitude{amplitude:02d}mv",
                    amplitude * 1e-3, figures[0])
            for step, ratio in enumerate(FREQUENCY_RATIOS):
                points[("frequency", corner, ratio)] = failed(why) if why else pool.submit(
                    attempt, tone_point, out, bench, corner, f"frequency{step}",
                    TONE_MV * 1e-3, ratio * figures[0])
            if corner == SPECTRUM_CORNER:
                points[("spectrum", corner, FIT_CODE)] = (
                    pool.submit(attempt, spectrum_point, out, bench, corner) if bench
                    else failed(f"model bench failed: {failure}"))
        collect(points, results)

        for (kind, corner), future in checks.items():
            results[kind][corner] = future.result()
            if results[kind][corner][1]:
                progress(f"{kind} at {corner} failed: {results[kind][corner][1]}")
    return results


def failed(why):
    done = concurrent.futures.Future()
    done.set_result((None, why))
    return done


def collect(points, results):
    for (kind, corner, key), future in points.items():
        figures, why = future.result()
        label = f"{kind} {key:.3f}" if isinstance(key, float) else f"{kind} {key}"
        progress(f"{label} at {corner} " + (f"failed: {why}" if why else "done"))
        results[kind].setdefault(corner, {})[key] = (figures, why)


# Records

def provenance(root="."):
    """Return the short commit of the tree and whether it holds uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/records"],
                                cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git: {error}") from None
    if not commit:
        raise SweepError("git gave no commit")
    return commit + (" with uncommitted changes" if status.strip() else "")


def opening(title, commit, date, transistor, at_fit_code):
    lines = [f"# {title}", "",
             "The figures in this record come from the Verilog-A CCCDTA model (models/cccdta.va) "
             f"fitted at code {FIT_CODE} to block runs of the extracted core, biased by the bias and dac, "
             "at each corner by the model bench."]
    if transistor:
        lines[-1] += " The transistor columns come from the extracted core, with the other blocks as schematics."
    lines[-1] += (f" The record was written by `make sweep` (galpilot.sweep) on commit {commit}, "
                  f"on {date}, and is regenerated by it.")
    lines.append("")
    if at_fit_code:
        lines.append(f"Every figure of the model here is at code {FIT_CODE}, the code of the fit, "
                     "so no parameter is moved.")
    else:
        lines.append(f"At every other code, only the tail current ib of each model is moved, to the IB13 "
                     "and IB23 that the extracted core draws at that code with the real bias and dac. "
                     f"Every other parameter stays as fitted at code {FIT_CODE}.")
    lines.append("")
    return lines


NONLINEARITY = ("Note that the model's only nonlinearity is the tanh of each OTA. Its ports, differencers "
                "and output copies are linear, so it can read less distortion than the extracted core.")


def cell(result, text):
    figures, why = result
    return "failed" if why else text(figures)


def failure_lines(failures):
    if not failures:
        return []
    lines = ["## Failed points", "", "| Point | Failure |", "|---|---|"]
    lines += [f"| {point} | {why.replace('|', '/')} |" for point, why in failures]
    return lines + [""]


def percent(model, transistor):
    return 100 * (model - transistor) / transistor


def largest_difference(pairs):
    """Return the (label, difference in percent) of largest size among
    (label, model, transistor) triples, or None when there are none."""
    worst = None
    for label, model, transistor in pairs:
        difference = percent(model, transistor)
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (label, difference)
    return worst


def response_record(results, corners, commit, date):
    lines = opening("Centre frequency and Q over the code", commit, date, True, False)
    lines += ["f0 is the geometric mean of the -3 dB points of the output current, and Q is f0 over "
              "the -3 dB bandwidth, as in the ac bench. The nominal f0 is (2 + code)/6 MHz.", "",
              "## Model at every code", ""]
    heading = "| Code | Nominal f0 (MHz) |" + "".join(f" f0 {corner} (MHz) | Q {corner} |" for corner in corners)
    lines += [heading, "|" + "---|" * (2 + 2 * len(corners))]
    failures = []
    for code in CODES:
        row = f"| {code} | {(2 + code) / 6:.4f} |"
        for corner in corners:
            result = results["codes"][corner][code]
            row += f" {cell(result, lambda f: f'{f[0] / 1e6:.4f}')} | {cell(result, lambda f: f'{f[1]:.3f}')} |"
            if result[1]:
                failures.append((f"model, code {code}, {corner}", result[1]))
        lines.append(row)

    lines += ["", "## Check points on the extracted core", "",
              "The transistor figures come from the ac bench of the sign-off configuration, one run "
              "a corner with no mismatch sample.", "",
              "| Corner | Code | f0 model (MHz) | f0 extracted (MHz) | Difference | Q model | Q extracted |",
              "|---|---|---|---|---|---|---|"]
    pairs = []
    for corner in corners:
        transistor, why = results["ac"][corner]
        if why:
            failures.append((f"ac bench, {corner}", why))
        for code in CHECK_CODES:
            model = results["codes"][corner][code]
            if model[1] or why:
                difference = "failed"
            else:
                difference = f"{percent(model[0][0], transistor[code][0]):+.2f} %"
                pairs.append((f"code {code} at {corner}", model[0][0], transistor[code][0]))
            lines.append(
                f"| {corner} | {code} | {cell(model, lambda f: f'{f[0] / 1e6:.4f}')} | "
                f"{cell(results['ac'][corner], lambda f: f'{f[code][0] / 1e6:.4f}')} | {difference} | "
                f"{cell(model, lambda f: f'{f[1]:.3f}')} | "
                f"{cell(results['ac'][corner], lambda f: f'{f[code][1]:.3f}')} |")
    worst = largest_difference(pairs)
    if worst:
        lines += ["", f"The largest difference in f0 between the model and the extracted core at these "
                  f"points is {worst[1]:+.2f} % ({worst[0]})."]
    lines.append("")
    return "\n".join(lines + failure_lines(failures)), failures


def amplitude_record(results, corners, commit, date):
    lines = opening("THD over input amplitude", commit, date, True, True)
    lines += ["The tone is applied at the model's own f0 at code 4 at each corner, as a peak "
              "differential amplitude through the 1 kOhm source resistors. THD counts harmonics 2 "
              f"to 10 of the output current over the last {CYCLES} of {RUN_CYCLES} periods, as the "
              "thd bench does. The same figures are written to thd_amplitude.csv by the same run.", "",
              NONLINEARITY, "",
              "| Amplitude (mV peak) |" + "".join(f" THD {corner} (dB) |" for corner in corners),
              "|---|" + "---|" * len(corners)]
    failures, rows = [], []
    for amplitude in AMPLITUDES_MV:
        row = f"| {amplitude} |"
        for corner in corners:
            result = results["amplitude"][corner][amplitude]
            row += f" {cell(result, lambda f: f'{f:.1f}')} |"
            rows.append((corner, amplitude, result))
            if result[1]:
                failures.append((f"{amplitude} mV, {corner}", result[1]))
        lines.append(row)

    lines += ["", "## Check points on the extracted core", "",
              f"The amplitude at {THD_LIMIT_DB:g} dB THD is interpolated in dB against the log of "
              "the amplitude, for the model from the points above and for the extracted core by "
              "the dr bench from its own runs. The THD at 10 mV comes from the thd bench.", "",
              "| Point | Model | Extracted core |", "|---|---|---|"]
    checks = []
    for corner in corners:
        transistor = results["dr_bench"].get(corner, (None, "dr bench not run"))
        if transistor[1]:
            failures.append((f"dr bench, {corner}", transistor[1]))
        model = model_crossing(results["amplitude"][corner])
        if model[1]:
            failures.append((f"model at {THD_LIMIT_DB:g} dB, {corner}", model[1]))
        lines.append(f"| Amplitude at {THD_LIMIT_DB:g} dB THD, {corner} (mV peak) | "
                     f"{cell(model, lambda f: f'{f:.1f}')} | {cell(transistor, lambda f: f'{f:.1f}')} |")
        checks.append((corner, transistor, THD_LIMIT_DB, "dr"))
    for corner in corners:
        if corner not in results["thd_bench"]:
            continue
        transistor = results["thd_bench"][corner]
        if transistor[1]:
            failures.append((f"thd bench, {corner}", transistor[1]))
        model = results["amplitude"][corner][TONE_MV]
        lines.append(f"| THD, {TONE_MV} mV at f0, {corner} (dB) | {cell(model, lambda f: f'{f:.1f}')} | "
                     f"{cell(transistor, lambda f: f'{f:.1f}')} |")
        checks.append((corner, (TONE_MV, None) if not transistor[1] else transistor,
                       transistor[0], "thd"))
    lines += ["", "Note that the model is symmetric and its only nonlinearity is the OTAs' tanh, so "
              "it has no even-order distortion. Compare its small-amplitude figures with the "
              "extracted core's 10 mV point before you use them.", ""]
    return "\n".join(lines + failure_lines(failures)), failures, rows, checks


def model_crossing(points):
    """Return (amplitude in mV at the THD limit, None) from the model's points, or (None, why)."""
    missing = [amplitude for amplitude in AMPLITUDES_MV if points[amplitude][1]]
    if missing:
        return None, f"no THD at {', '.join(str(amplitude) for amplitude in missing)} mV"
    try:
        amplitude = crossing([amplitude * 1e-3 for amplitude in AMPLITUDES_MV],
                             [points[amplitude][0] for amplitude in AMPLITUDES_MV])
    except ValueError as error:
        return None, str(error)
    return amplitude * 1e3, None


def checks_csv(checks):
    """Return the extracted-core check points of the THD plot as CSV."""
    lines = ["corner,amplitude_mv,thd_db,bench"]
    for corner, (amplitude, why), thd, bench in checks:
        if why or thd is None:
            lines.append(f"{corner},failed,failed,{bench}")
        else:
            lines.append(f"{corner},{amplitude:.2f},{thd:.2f},{bench}")
    return "\n".join(lines) + "\n"


def amplitude_csv(rows):
    lines = ["corner,amplitude_mv,thd_db"]
    for corner, amplitude, (figure, why) in rows:
        lines.append(f"{corner},{amplitude},{'failed' if why else f'{figure:.2f}'}")
    return "\n".join(lines) + "\n"


def frequency_record(results, corners, commit, date):
    lines = opening("THD over frequency", commit, date, True, True)
    lines += [f"A {TONE_MV} mV peak differential tone is applied at multiples of the model's own f0 at "
              "code 4 at each corner. THD counts harmonics 2 to 10 of the output current over the last "
              f"{CYCLES} of {RUN_CYCLES} periods, as the thd bench does.", "", NONLINEARITY, "",
              "| Tone (times f0) |" + "".join(f" THD {corner} (dB) |" for corner in corners),
              "|---|" + "---|" * len(corners)]
    failures = []
    for ratio in FREQUENCY_RATIOS:
        row = f"| {ratio:.3f} |"
        for corner in corners:
            result = results["frequency"][corner][ratio]
            row += f" {cell(result, lambda f: f'{f:.1f}')} |"
            if result[1]:
                failures.append((f"{ratio:.3f} f0, {corner}", result[1]))
        lines.append(row)
    lines += ["", "| Corner | f0 of the model at code 4 (MHz) |", "|---|---|"]
    for corner in corners:
        lines.append(f"| {corner} | {cell(results['codes'][corner][FIT_CODE], lambda f: f'{f[0] / 1e6:.4f}')} |")

    # check at f0, the only tone that the thd bench plays
    lines += ["", "## Check point on the extracted core", "",
              "The thd bench plays its tone at the f0 that its own AC run finds, so only the point at "
              "f0 can be compared.", "",
              "| Point | Model | Extracted core |", "|---|---|---|"]
    for corner in corners:
        if corner not in results["thd_bench"]:
            continue
        transistor = results["thd_bench"][corner]
        if transistor[1]:
            failures.append((f"thd bench, {corner}", transistor[1]))
        model = results["frequency"][corner][1.0]
        lines.append(f"| THD, {TONE_MV} mV at f0, {corner} (dB) | {cell(model, lambda f: f'{f:.1f}')} | "
                     f"{cell(transistor, lambda f: f'{f:.1f}')} |")
    lines.append("")
    return "\n".join(lines + failure_lines(failures)), failures


def spectrum_record(results, commit, date):
    lines = opening("Output spectrum with the pilot and two out-of-band tones", commit, date, True, True)
    lines += [f"Three tones of {SPECTRUM_MV} mV peak each are applied in series at "
              f"{LOW_HZ / 1e6:g} MHz (f_low), {PILOT_HZ / 1e6:g} MHz (f_pilot) and {HIGH_HZ / 1e6:g} MHz "
              "(f_high), as in the pilot bench, whose pilot sits at the nominal f0 of code 4. "
              f"The spectrum of the output current is taken at {SPECTRUM_CORNER} over {WINDOW_S * 1e6:g} us "
              f"after {SETTLE_S * 1e6:g} us of settling, which gives bins of {1e-3 / WINDOW_S:g} kHz, "
              f"with the simulator's output at {SPECTRUM_STEP_S * 1e9:g} ns steps. "
              f"The mixing products are searched up to order {PRODUCT_ORDER}, and the "
              f"{LISTED_PRODUCTS} largest are listed. The largest other bin is the largest line that none of "
              "these explains. A line under it is marked, because it can't be told from products of "
              "higher order or from the numerical floor.", ""]
    failures = []
    model = results["spectrum"].get(SPECTRUM_CORNER, {}).get(FIT_CODE, (None, f"not run at {SPECTRUM_CORNER}"))
    if model[1]:
        failures.append((f"spectrum, {SPECTRUM_CORNER}", model[1]))
        lines += ["The spectrum run failed.", ""]
    else:
        lines += ["| Line | Frequency (MHz) | Amplitude (nA peak) | Level (dB of the pilot) |",
                  "|---|---|---|---|"]
        floor = model[0][-1]["amplitude"]
        for line in model[0]:
            level = "none" if line["dbc"] == -math.inf else f"{line['dbc']:.1f}"
            if line["kind"] != "other" and line["amplitude"] <= floor:
                level += " (under the floor)"
            lines.append(f"| {line['name']} | {line['frequency'] / 1e6:.4g} | "
                         f"{line['amplitude'] * 1e9:.4g} | {level} |")
        lines.append("")

    lines += ["## Check point on the extracted core", "",
              "The pilot bench powers the whole circuit up with the same three tones on and reads them "
              "over the last 20 us of 50 us. Its rejection is the pilot over the larger out-of-band tone.", "",
              "| Figure | Model | Extracted core |", "|---|---|---|"]
    transistor = results["pilot_bench"].get(SPECTRUM_CORNER, (None, f"not run at {SPECTRUM_CORNER}"))
    if transistor[1]:
        failures.append((f"pilot bench, {SPECTRUM_CORNER}", transistor[1]))
    names = ("f_low", "f_pilot", "f_high")

    def tone(index):
        return lambda lines: f"{next(l for l in lines if l['name'] == names[index])['amplitude'] * 1e6:.4g}"

    for index, name in enumerate(names):
        lines.append(f"| {name} at the output (uA peak) | {cell(model, tone(index))} | "
                     f"{cell(transistor, lambda f: f'{f[index]:.4g}')} |")
    lines.append(f"| Pilot rejection (dB) | {cell(model, lambda l: f'{rejection(l):.1f}')} | "
                 f"{cell(transistor, lambda f: f'{f[3]:.1f}')} |")
    lines.append("")
    return "\n".join(lines + failure_lines(failures)), failures


def rejection(lines):
    """Return the pilot over the larger out-of-band tone, in dB, from spectrum lines."""
    tones = {line["name"]: line["amplitude"] for line in lines if line["kind"] == "tone"}
    for name in ("f_low", "f_pilot", "f_high"):
        if tones.get(name, 0) <= 0:
            raise SweepError(f"tone {name} missing")
    return 20 * math.log10(tones["f_pilot"] / max(tones["f_low"], tones["f_high"]))


def write(path, text):
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
    progress(f"wrote {path}")


def write_records(results, corners, folder, commit, date):
    """Write every record and return the failures that they hold."""
    os.makedirs(folder, exist_ok=True)
    failures = []
    text, found = response_record(results, corners, commit, date)
    write(os.path.join(folder, "response.md"), text)
    failures += found
    text, found, rows, checks = amplitude_record(results, corners, commit, date)
    write(os.path.join(folder, "thd_amplitude.md"), text)
    write(os.path.join(folder, "thd_amplitude.csv"), amplitude_csv(rows))
    write(os.path.join(folder, "thd_amplitude_checks.csv"), checks_csv(checks))
    failures += found
    text, found = frequency_record(results, corners, commit, date)
    write(os.path.join(folder, "thd_frequency.md"), text)
    failures += found
    if SPECTRUM_CORNER in corners:
        text, found = spectrum_record(results, commit, date)
        write(os.path.join(folder, "spectrum.md"), text)
        failures += found
    return failures


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m galpilot.sweep",
        description="Run the long records on the CCCDTA model and write them to doc/records.")
    parser.add_argument("--out", default="build/sweep", help="folder of the runs")
    parser.add_argument("--records", default="doc/records", help="folder of the records")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    options = parser.parse_args(arguments)
    try:
        commit = provenance()
        date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        progress(f"commit {commit}, corners {', '.join(options.corners)}")
        results = sweep(os.path.abspath(options.out), options.corners)
        failures = write_records(results, options.corners, options.records, commit, date)
    except (OSError, SweepError) as error:
        progress(f"error: {error}")
        return 2
    if failures:
        progress(f"{len(failures)} points failed, and the records say so")
        return 1
    progress("every point gave a figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
