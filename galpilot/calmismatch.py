"""Trim search over the mismatch samples at tt, run outside CI, and its record

make calmismatch runs the cal_mismatch bench through signoff sim on the configuration
mismatch/cal_mismatch.toml, which adds the row of 30 samples to the project's rows, reads
every sample's figures from its run log and writes doc/records/cal_mismatch.md with the
spread of f0 at code 4 before and after the search.
"""

import argparse
import datetime
import math
import os
import sys

from galpilot.records import reporter
from galpilot.sweep import SweepError, printed, provenance, read_text, signoff_sim

CONFIG = "mismatch/cal_mismatch.toml"
BENCH = "cal_mismatch"
CORNER = "tt"
SAMPLES = 30
TARGET_MHZ = 1.0
LIMIT_PCT = 5.0
AIM_PCT = 3.0
FIGURES = ("trim_code", "f0_uncal_mhz", "f0_cal_mhz", "cal_err_code4_pct")

progress = reporter("calmismatch")


def sample_figures(text):
    """Return a sample's figures from its run log, each printed once, as a dict."""
    values = dict(zip(FIGURES, printed(text, FIGURES)))
    if values["trim_code"] != int(values["trim_code"]) or not -128 <= values["trim_code"] <= 127:
        raise SweepError(f"trim_code {values['trim_code']!r} is not an 8-bit two's-complement code")
    for name in ("f0_uncal_mhz", "f0_cal_mhz"):
        if values[name] <= 0:
            raise SweepError(f"{name} = {values[name]!r} is not a frequency")
    error = 100 * abs(values["f0_cal_mhz"] - TARGET_MHZ) / TARGET_MHZ
    if not math.isclose(error, values["cal_err_code4_pct"], rel_tol=1e-3, abs_tol=1e-3):
        raise SweepError(f"cal_err_code4_pct {values['cal_err_code4_pct']!r} does not follow "
                         f"from f0_cal_mhz {values['f0_cal_mhz']!r}")
    return values


def spread(values):
    """Return the mean, the sample standard deviation, the least and the largest value."""
    values = list(values)
    if len(values) < 2:
        raise SweepError("a spread needs two values or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def worst(results):
    """Return the sample with the largest error after the search, and that error."""
    if not results:
        raise SweepError("no sample gave figures")
    sample = max(results, key=lambda key: results[key]["cal_err_code4_pct"])
    return sample, results[sample]["cal_err_code4_pct"]


def read_samples(out, count):
    """Return the figures of every sample that gave them, and why the others did not."""
    results, failures = {}, {}
    for sample in range(1, count + 1):
        path = os.path.join(out, "spec", BENCH, f"{CORNER}_sample_{sample}", "run.log")
        try:
            results[sample] = sample_figures(read_text(path))
        except SweepError as error:
            failures[sample] = str(error)
    return results, failures


def record(results, failures, count, commit, date, command):
    """Return the record's text and the list of what fails the row."""
    lines = ["# Trim search over mismatch", "",
             f"The trim search of the cal_mismatch bench, run on {count} mismatch samples at {CORNER} "
             f"with the extracted core and the other blocks as schematics, by `make calmismatch` "
             f"(galpilot.calmismatch) on commit {commit}, on {date}: `{command}`. It is the bench's "
             f"search, a successive approximation of eight short transients of the whole circuit with "
             f"each trial from the operating point. galcal, whose trials follow back to back, ends "
             f"several trim steps higher at every corner. f0 is the centre of "
             f"the -3 dB band at code 4 from the AC of the whole circuit, before the search (trim 0) "
             f"and at the trim found. The row asks every sample within {LIMIT_PCT:g} % of "
             f"{TARGET_MHZ:.3f} MHz, and the aim is {AIM_PCT:g} %.", ""]
    problems = [f"sample {sample}: {why}" for sample, why in sorted(failures.items())]
    if len(results) >= 2:
        lines += ["| f0 at code 4 | mean, MHz | sigma, % of mean | least, MHz | largest, MHz |",
                  "|---|---|---|---|---|"]
        for label, name in (("before the search", "f0_uncal_mhz"), ("after the search", "f0_cal_mhz")):
            mean, sigma, least, largest = spread(result[name] for result in results.values())
            lines.append(f"| {label} | {mean:.4f} | {100 * sigma / mean:.2f} | {least:.4f} | {largest:.4f} |")
        sample, error = worst(results)
        lines += ["", f"Largest error after the search: {error:.2f} % (sample {sample}); "
                  f"{sum(r['cal_err_code4_pct'] <= AIM_PCT for r in results.values())} of {len(results)} "
                  f"samples within the aim of {AIM_PCT:g} %.", ""]
    lines += ["| sample | trim code | f0 before, MHz | f0 after, MHz | error, % |",
              "|---|---|---|---|---|"]
    for sample in range(1, count + 1):
        if sample in results:
            r = results[sample]
            lines.append(f"| {sample} | {int(r['trim_code'])} | "
                         f"{r['f0_uncal_mhz']:.4f} | {r['f0_cal_mhz']:.4f} | {r['cal_err_code4_pct']:.2f} |")
            if r["cal_err_code4_pct"] > LIMIT_PCT:
                problems.append(f"sample {sample}: {r['cal_err_code4_pct']:.2f} % over {LIMIT_PCT:g} %")
        else:
            lines.append(f"| {sample} | no figure: {failures[sample]} | | | |")
    if problems:
        lines += ["", "Not met:", ""] + [f"- {problem}" for problem in problems]
    return "\n".join(lines) + "\n", problems


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m galpilot.calmismatch", description=__doc__)
    parser.add_argument("--out", default="build/calmismatch")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(arguments)
    # the commit is taken before the run, so that the record names the circuit that ran
    commit = provenance()
    try:
        signoff_sim(BENCH, CORNER, options.out, config=CONFIG, samples=options.samples,
                    jobs=options.jobs)
    except SweepError as error:
        print(f"calmismatch: {error}", file=sys.stderr)
        return 1
    results, failures = read_samples(options.out, options.samples)
    shown = (f"signoff sim {CONFIG} {BENCH} --corner {CORNER} --samples {options.samples} "
             f"-j {options.jobs}")
    text, problems = record(results, failures, options.samples, commit,
                            datetime.date.today().isoformat(), shown)
    os.makedirs(options.records, exist_ok=True)
    path = os.path.join(options.records, "cal_mismatch.md")
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
    progress(f"wrote {path}")
    for problem in problems:
        print(f"calmismatch: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
