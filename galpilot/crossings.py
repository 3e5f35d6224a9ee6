"""Crossings record"""

import argparse
import concurrent.futures
import datetime
import os
import re
import shlex
import subprocess
import sys
import tomllib

# The slow corner is itself the slow and cold crossing, so it is taken from the
# locked file. Every other crossing is a corner of the crossings configuration.
LOCKED_CROSSINGS = ("slow",)

# shortest bench of each block, longest first so that the pool stays full
BENCHES = (
    ("startup", ("--at", "code=4,15"), "bias, lshift (power-up over 10 us and 1 ms at codes 4 and 15)"),
    ("testmode", (), "testblk, lshift (TEST edge)"),
    ("ac", (), "dac, core, lshift (codes 0, 4 and 15)"),
    ("stab", (), "bias (PTAT loop)"),
)

ROW_LINE = re.compile(
    r"row (?P<name>[\w.+-]+), (?P<status>met|missed|measured|not measured)"
    r"(?P<schematic> on the schematic)?: (?P<rest>.*)")
ROW_FIGURE = re.compile(
    r"(?P<value>[-+0-9.eE]+|nan|inf)(?: (?P<unit>\S+))? \((?P<limits>[^)]*)\) "
    r"at (?P<where>[^;]+)(?:; (?P<spread>.*))?")
RUN_LINE = re.compile(r"(?P<bench>\w+) (?P<where>[^:]+): (?P<summary>.*)")
PRINTED_FIGURE = r"\w+=[^,\s(]+(?:\(sigma [^)]*\))?"
HEALTHY_RUN = re.compile(rf"{PRINTED_FIGURE}(?:, {PRINTED_FIGURE})*(?: and \d+ more)?")
END_LINE = "Not a sign-off."


class CrossingError(Exception):
    pass


def progress(text):
    print(f"crossings: {text}", flush=True)


def parse(text):
    """Return the runs and rows that one signoff sim printed."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not any(line.startswith(END_LINE) for line in lines):
        raise CrossingError(f"no line '{END_LINE}': the run did not finish")

    runs, rows = [], []
    for line in lines:
        if line.startswith(END_LINE):
            break
        if line.startswith("row "):
            rows.append(parse_row(line))
            continue
        match = RUN_LINE.fullmatch(line)
        if not match:
            raise CrossingError(f"unread line: {line!r}")
        runs.append(match.groupdict() | {"fault": run_fault(match["summary"])})

    if not runs:
        raise CrossingError("no run was printed")
    if not rows:
        raise CrossingError("no row was printed")
    return runs, rows


def parse_row(line):
    match = ROW_LINE.fullmatch(line)
    if not match:
        raise CrossingError(f"unread row: {line!r}")
    row = {"name": match["name"], "status": match["status"],
           "schematic": bool(match["schematic"])}
    if row["status"] == "not measured":
        return row | {"value": None, "unit": "", "limits": "", "where": "",
                      "spread": "", "fault": match["rest"]}

    figure = ROW_FIGURE.fullmatch(match["rest"])
    if not figure:
        raise CrossingError(f"unread figure of row {row['name']}: {line!r}")
    try:
        value = float(figure["value"])
    except ValueError:
        raise CrossingError(f"row {row['name']} has no number: {line!r}") from None
    if value != value:
        raise CrossingError(f"row {row['name']} is not a number: {line!r}")
    return row | {"value": value, "unit": figure["unit"] or "",
                  "limits": figure["limits"], "where": figure["where"].strip(),
                  "spread": figure["spread"] or "", "fault": ""}


def run_fault(summary):
    """Return why a run gave no figures, or an empty string."""
    if not HEALTHY_RUN.fullmatch(summary):
        return summary
    if "=none" in summary:
        return f"a figure is missing: {summary}"
    return ""


def schematic_blocks(text):
    """Return the blocks that a run simulated from their schematics, as its last line names them.

    signoff words a row as met "on the schematic" even where a block is extracted,
    so the source of the figures is read from this line instead.
    """
    for line in text.splitlines():
        if line.strip().startswith(END_LINE):
            match = re.search(r"Schematic of (?P<blocks>[^;]+);", line)
            if not match:
                raise CrossingError(f"unread last line: {line.strip()!r}")
            blocks = match["blocks"]
            shortened = re.search(r" and \d+ more$", blocks)
            names = [block.strip() for block in blocks[:shortened.start()].split(",")] if shortened else \
                [block.strip() for block in blocks.split(",")]
            if shortened and "core" not in names:
                raise CrossingError(f"the last line does not say how the core was simulated: {line.strip()!r}")
            return names
    raise CrossingError(f"no line '{END_LINE}': the run did not finish")


def load_corners(config):
    """Return every corner that a configuration and its includes define."""
    corners = {}
    path = config
    while path:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        for corner in table.get("corner", []):
            corners.setdefault(corner["name"], corner)
        path = table.get("include")
    return corners


def own_corners(config):
    with open(config, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream).get("corner", [])]


def describe(corner):
    parts = [corner["process"], *(f"{corner[key]} {key}" for key in ("res", "cap", "hbt") if key in corner),
             f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    parts += [f"{name} {value:g} V" for name, value in corner.get("params", {}).items()]
    return ", ".join(parts)


def command_of(config, corner, bench, extra, out):
    return ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
            "-j", "1", *extra, "--out", f"{out}/{corner}/{bench}"]


def run_one(config, corner, bench, extra, out):
    """Run one bench at one crossing and return its parsed figures."""
    command = command_of(config, corner, bench, extra, out)
    text = shlex.join(command)
    progress(f"start {corner} {bench}")
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log = os.path.join(out, "logs", f"{corner}.{bench}.log")
    os.makedirs(os.path.dirname(log), exist_ok=True)
    with open(log, "w", encoding="utf-8") as stream:
        stream.write(f"$ {text}\n{output}")

    if done.returncode not in (0, 1):
        raise CrossingError(f"{text} stopped with exit {done.returncode}, see {log}")
    try:
        runs, rows = parse(done.stdout)
        blocks = schematic_blocks(done.stdout)
    except CrossingError as error:
        raise CrossingError(f"{text}: {error}, see {log}") from None

    broken = any(run["fault"] for run in runs) or any(row["status"] != "met" for row in rows)
    if broken != bool(done.returncode):
        raise CrossingError(f"{text} exited {done.returncode} against its own rows, see {log}")
    progress(f"done {corner} {bench}: " + ", ".join(f"{row['name']} {row['status']}" for row in rows))
    return {"corner": corner, "bench": bench, "command": text, "log": log,
            "runs": runs, "rows": rows, "schematic_blocks": blocks}


def figure_text(row):
    if row["value"] is None:
        return "none"
    return f"{row['value']:.4g} {row['unit']}".strip()


def condition_text(row, corner):
    where = row["where"].removeprefix(corner).strip()
    return re.sub(r"=(-?\d+)\.0\b", r"=\1", where)


def result_text(row):
    return {"met": "pass", "missed": "**miss**", "not measured": "**no figure**"}.get(row["status"], row["status"])


def breaks_of(results):
    found = []
    for result in results:
        corner = result["corner"]
        failed = [run for run in result["runs"] if run["fault"]]
        for run in failed:
            conditions = condition_text({"where": run["where"]}, corner)
            found.append(f"{corner}, {result['bench']} bench{' at ' + conditions if conditions else ''}: "
                         f"the run failed ({run['fault']}).")
        for row in result["rows"]:
            if row["status"] == "missed":
                found.append(f"{corner}, row {row['name']}: {figure_text(row)} ({row['limits']})"
                             f"{' at ' + condition_text(row, corner) if condition_text(row, corner) else ''}.")
            elif row["status"] == "not measured" and not failed:
                found.append(f"{corner}, row {row['name']}: no figure ({row['fault']}).")
    return found


def netlist_text(results):
    if all("schematic_blocks" in result for result in results):
        if any("core" in result["schematic_blocks"] for result in results):
            return "The figures are from the schematic of every block, the core included. "
        return "The figures are from the whole circuit with the core extracted from its layout and the other blocks as schematics. "
    measured = [row["schematic"] for result in results for row in result["rows"] if row["value"] is not None]
    if all(measured):
        return "The figures are from the schematic, since no block is simulated from its extracted layout yet. "
    if not any(measured):
        return "The figures are from the extracted layout. "
    return "Figures marked (schematic) are from the schematic, the others from the extracted layout. "


def write_document(path, config, out, corners, crossings, results, invocation, commit):
    date = datetime.date.today().isoformat()
    lines = [
        "# Crossings",
        "",
        "The three locked corners of galpilot pair slow transistors with slow passives, low supply and cold, "
        "and fast ones with fast passives, high supply and hot. The specification's ranges also allow the crossings "
        "below, and each block is run at them once with its shortest bench, outside the sign-off and CI. "
        "The rows are exactly those of the sign-off configuration, because the crossings configuration "
        f"({config}) includes it and adds corners only.",
        "",
        "| Crossing | Models and conditions |",
        "|---|---|",
    ]
    lines += [f"| {name} | {describe(corners[name])} |" for name in crossings]
    lines += [
        "",
        "The passives crossings are run at 3.0 V and at 3.6 V, because low supply takes headroom from the "
        "slow transistors and high supply raises the voltage across the fast ones. VDDD is held at 1.08 V in "
        "every crossing, where the level shifters have the least drive.",
        "",
        "| Bench | Blocks that it exercises |",
        "|---|---|",
    ]
    lines += [f"| {bench} | {blocks} |" for bench, _, blocks in BENCHES]
    lines += [
        "",
        "## Results",
        "",
        netlist_text(results) +
        f"They were made on {date} by `{invocation}` on commit {commit}, and each line gives the signoff command "
        "of its own run. A row's figure is its worst value over the conditions listed, as signoff judges it. "
        "This document is generated, so you should rerun the target rather than edit it.",
        "",
        "| Crossing | Row | Figure | Conditions | Limit | Result | Command |",
        "|---|---|---|---|---|---|---|",
    ]
    mixed = netlist_text(results).startswith("Figures marked")
    limits = {row["name"]: row["limits"] for result in results for row in result["rows"] if row["limits"]}
    for result in results:
        for row in result["rows"]:
            figure = figure_text(row) + (f" ({row['spread']})" if row["spread"] else "")
            if row["schematic"] and mixed:
                figure += " (schematic)"
            lines.append(f"| {result['corner']} | {row['name']} | {figure} | "
                         f"{condition_text(row, result['corner'])} | {limits.get(row['name'], '')} | {result_text(row)} | "
                         f"`{result['command']}` |")

    found = breaks_of(results)
    lines += ["", "## Breaks", ""]
    if found:
        lines += ["Each of these crossings stops a block or misses a row:", ""]
        lines += [f"- {text}" for text in found]
        lines += ["", "Each break stands in signoff/pending with its likely cause until it is mended."]
    else:
        lines += ["Every block works and meets every row at every crossing."]
    lines += ["", "You can rerun every crossing with `make crossings`, which rewrites this document. "
              f"Each run's output is kept in {out}/logs/, and its decks and ngspice logs in "
              f"{out}/CROSSING/BENCH/."]

    with open(path, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines) + "\n")
    return found


def source_commit():
    """Return the commit that the run simulates, marked where its inputs differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", "cells", "benches", "signoff", "crossings", "galpilot"):
        commit += " with local changes"
    return commit


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run every block's shortest bench at each crossing and record the figures.")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--document", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=3, help="signoff runs at once, one ngspice each")
    parser.add_argument("--only", help="these crossings, with commas between them")
    arguments = parser.parse_args(arguments)

    corners = load_corners(arguments.config)
    crossings = [*LOCKED_CROSSINGS, *own_corners(arguments.config)]
    if arguments.only:
        crossings = arguments.only.split(",")
    if unknown := [name for name in crossings if name not in corners]:
        raise CrossingError(f"no corner {', '.join(unknown)} in {arguments.config}")

    # name the run
    invocation = "make crossings"
    if arguments.only or arguments.jobs != 3:
        invocation = "python3 -m galpilot.crossings" + (f" --only {arguments.only}" if arguments.only else "") + \
            (f" --jobs {arguments.jobs}" if arguments.jobs != 3 else "")
    commit = source_commit()

    # run the benches
    jobs = [(corner, bench, extra) for bench, extra, _ in BENCHES for corner in crossings]
    progress(f"{len(jobs)} runs at {len(crossings)} crossings, {arguments.jobs} at once")
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {job: pool.submit(run_one, arguments.config, *job, arguments.out) for job in jobs}
    errors = [str(future.exception()) for future in futures.values() if future.exception()]
    if errors:
        raise CrossingError("\n".join(errors))
    results = [futures[(corner, bench, extra)].result() for corner in crossings for bench, extra, _ in BENCHES]

    # write the record
    found = write_document(arguments.document, arguments.config, arguments.out, corners, crossings, results, invocation, commit)
    progress(f"wrote {arguments.document}")
    for text in found:
        progress(f"break: {text}")
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        sys.exit(2)
