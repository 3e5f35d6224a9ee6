"""Logic bench of the calibration sequencer"""

import argparse
import os
import re
import shutil
import subprocess
import sys

from galpilot.records import reporter

BENCH_SOURCES = ("rtl/galcal.sv", "tb/calrep_model.sv", "tb/galcal_tb.sv")
RESET_SOURCES = ("rtl/galcal.sv", "tb/galcal_reset_tb.sv")

CHECK_LINE = re.compile(r"check (?P<name>.+): (?P<verdict>pass|FAIL) \(.*\)")
FIGURE_LINE = re.compile(r"(?P<name>checks|failures|unknowns) = (?P<value>\d+)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
STATE_LINE = re.compile(r"(before|after) reset: trim [01xz]{8}, code [01xz]{4}"
                        r"(, \w+ [01xz]){5}")
UNKNOWN_LINE = re.compile(r"unknown output bit \d+")

progress = reporter("logic")


class LogicError(Exception):
    pass


def split_lines(text, patterns):
    """Return the lines of a simulation's output by pattern name, and refuse any other."""
    found = {name: [] for name in patterns}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        for name, pattern in patterns.items():
            match = pattern.fullmatch(line.strip())
            if match:
                found[name].append(match)
                break
        else:
            raise LogicError(f"line {number} is not understood: {line!r}")
    if len(found["finish"]) != 1:
        raise LogicError("the simulation did not reach $finish")
    return found


def figure(found, name):
    """Return the one figure printed under name."""
    values = [int(match["value"]) for match in found["figure"] if match["name"] == name]
    if len(values) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(values)}")
    return values[0]


def parse_bench(text):
    """Return the failures and checks of the self-checking testbench's output."""
    found = split_lines(text, {"check": CHECK_LINE, "figure": FIGURE_LINE,
                               "finish": FINISH_LINE})
    failures = figure(found, "failures")
    checks = figure(found, "checks")
    failed = sum(match["verdict"] == "FAIL" for match in found["check"])
    if checks == 0 or checks != len(found["check"]):
        raise LogicError(f"the testbench counts {checks} checks but printed "
                         f"{len(found['check'])}")
    if failures != failed:
        raise LogicError(f"the testbench counts {failures} failures but printed {failed}")
    return failures, checks


def parse_reset(text):
    """Return the output bits left unknown by the reset test."""
    found = split_lines(text, {"figure": FIGURE_LINE, "state": STATE_LINE,
                               "unknown": UNKNOWN_LINE, "finish": FINISH_LINE})
    unknowns = figure(found, "unknowns")
    if unknowns != len(found["unknown"]):
        raise LogicError(f"the reset test counts {unknowns} unknown bits but named "
                         f"{len(found['unknown'])}")
    if len(found["state"]) != 2:
        raise LogicError("the reset test must print the outputs before and after reset")
    return unknowns


def tool(name):
    """Return the path of a tool, or fail."""
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def simulate(folder, name, sources):
    """Compile sources with Icarus and return the simulation's output."""
    image = os.path.join(folder, f"{name}.vvp")
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", image, *sources],
                              capture_output=True, text=True)
    if compiled.stderr:
        progress(compiled.stderr.rstrip())
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {name} (exit {compiled.returncode})")
    run = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True)
    for line in run.stdout.splitlines():
        progress(line)
    if run.stderr:
        progress(run.stderr.rstrip())
    if run.returncode != 0:
        raise LogicError(f"vvp failed on {name} (exit {run.returncode})")
    return run.stdout


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m galpilot.logic",
        description="Run the calibration sequencer's testbench and reset test in Icarus.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="folder of the compiled images (default: $SIGNOFF_DIR or build/logic)")
    options = parser.parse_args(arguments)
    try:
        os.makedirs(options.out, exist_ok=True)
        progress("running the self-checking testbench")
        failures, checks = parse_bench(simulate(options.out, "galcal_tb", BENCH_SOURCES))
        progress("running the reset test")
        unknowns = parse_reset(simulate(options.out, "galcal_reset_tb", RESET_SOURCES))
    except (OSError, LogicError) as error:
        progress(f"error: {error}")
        return 1
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
