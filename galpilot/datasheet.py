"""Datasheet table of rows"""

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass, field

from galpilot.records import reporter

CORNERS = ("tt", "slow", "fast")
BEGIN = "<!-- generated rows begin -->"
END = "<!-- generated rows end -->"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Least", "Greatest", "Status")
# signoff prints five significant digits in table.md
TABLE_TOLERANCE = 1e-4

# Sources by configuration
# signoff writes netlist=schematic for every row of galpilot.toml, although
# the core there is its extracted layout, so the source is set per row here.
MODEL_SOURCES = {
    "model_f0": "model against extracted core",
    "f0_model": "model",
    "logic_failures": "RTL in Icarus",
    "logic_unknowns": "RTL in Icarus",
    "flow_violations": "routed sequencer",
    "setup_slack_slow": "routed sequencer",
    "setup_slack_fast": "routed sequencer",
    "hold_slack_slow": "routed sequencer",
    "hold_slack_fast": "routed sequencer",
}
CORE_SOURCES = {
    "core_f0": "extracted core alone",
    "core_q": "extracted core alone",
    "latchup_tie": "drawn layout",
    "latchup_areas": "drawn layout",
    "m1_wide_space": "drawn layout",
    "mx_wide_space": "drawn layout",
    "mx_huge_space": "drawn layout",
    "tm2_wide_space": "drawn layout",
}
NETLISTS = {"galpilot": "schematic", "core": "layout"}

# The logic and flow benches are commands that no corner bears on. signoff runs
# them at every corner all the same and writes netlist=configured, so each of
# their rows must give one value, which the table shows once.
NO_CORNER_ROWS = ("logic_failures", "logic_unknowns", "flow_violations", "setup_slack_slow",
                  "setup_slack_fast", "hold_slack_slow", "hold_slack_fast")
NO_CORNER_NETLIST = "configured"

progress = reporter("datasheet")


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    description: str
    limit: str
    unit: str
    status: str
    source: str
    runs: list
    values: list = field(default_factory=list)


# Reading

def read_values(path):
    """Return the values of a values.csv as (row, where, value, unit, netlist) in file order."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} not found")
    with open(path, encoding="utf-8", newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None:
            raise DatasheetError(f"{path} is empty")
        missing = [name for name in VALUE_COLUMNS if name not in reader.fieldnames]
        if missing:
            raise DatasheetError(f"{path}: column {', '.join(missing)} missing")
        entries = []
        for number, record in enumerate(reader, start=2):
            if None in record or any(record[name] is None for name in VALUE_COLUMNS):
                raise DatasheetError(f"{path} line {number}: wrong number of fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(
                    f"{path} line {number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: value {record['value']!r} is not finite")
            if not record["row"] or not record["where"]:
                raise DatasheetError(f"{path} line {number}: row or where is empty")
            entries.append((record["row"], record["where"], value, record["unit"], record["netlist"]))
    return entries


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"not a table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """Return the lines of a table.md as dictionaries keyed by its header."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} not found")
    with open(path, encoding="utf-8") as stream:
        lines = [line for line in stream.read().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no table")
    try:
        header = split_cells(lines[0])
    except DatasheetError as error:
        raise DatasheetError(f"{path} line 1: {error}") from None
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}: column {', '.join(missing)} missing")
    table = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            cells = split_cells(line)
        except DatasheetError as error:
            raise DatasheetError(f"{path} line {number}: {error}") from None
        if len(cells) != len(header):
            raise DatasheetError(
                f"{path} line {number}: {len(cells)} cells, the header has {len(header)}")
        table.append(dict(zip(header, cells)))
    return table


def parse_where(where):
    """Return the corner, the mismatch sample or None, and the at conditions of a where field."""
    words = where.split()
    corner, rest = words[0], words[1:]
    if corner not in CORNERS:
        raise DatasheetError(f"unknown corner in {where!r}")
    if rest[:1] == ["sample"]:
        if len(rest) != 2 or not rest[1].isdigit():
            raise DatasheetError(f"unread sample in {where!r}")
        return corner, int(rest[1]), {}
    conditions = {}
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"unread condition {word!r} in {where!r}")
        conditions[key] = value
    return corner, None, conditions


def close(printed, value):
    return abs(printed - value) <= TABLE_TOLERANCE * max(abs(printed), abs(value)) + 1e-12


# Matching

def status_text(status):
    """Return signoff's status without its wording of the netlist."""
    return re.sub(r"\s+on the (schematic|layout)", "", status).strip()


def source_of(config, name):
    if config == "galpilot":
        return MODEL_SOURCES.get(name, "extracted core")
    if name not in CORE_SOURCES:
        raise DatasheetError(f"row {name} of core has no known source")
    return CORE_SOURCES[name]


def load_run(config, folder, label):
    """Return the rows of one run folder, with its table lines matched to its values in order."""
    if config not in NETLISTS:
        raise DatasheetError(f"unknown configuration {config!r}, expected one of {', '.join(NETLISTS)}")
    values_path = os.path.join(folder, "values.csv")
    table_path = os.path.join(folder, "table.md")
    entries = read_values(values_path)
    table = read_table(table_path)
    progress(f"{folder}: {len(entries)} values, {len(table)} table lines")

    # Group values by row in file order
    groups = {}
    for name, where, value, unit, netlist in entries:
        expected = NETLISTS[config]
        if config == "galpilot" and name in NO_CORNER_ROWS:
            expected = NO_CORNER_NETLIST
        if netlist != expected:
            raise DatasheetError(
                f"{values_path}: row {name} has netlist {netlist!r}, "
                f"expected {expected!r} for {config}")
        parse_where(where)
        group = groups.setdefault(name, {"unit": unit, "values": []})
        if group["unit"] != unit:
            raise DatasheetError(f"{values_path}: row {name} has units {group['unit']!r} and {unit!r}")
        group["values"].append((where, value))
    names = list(groups)

    # Match measured table lines to the groups in order
    rows = []
    index = 0
    for line in table:
        if not line["Worst"]:
            rows.append(Row(None, line["Row"], line["Limit"], line["Unit"],
                            status_text(line["Status"]), "", [label]))
            continue
        if index >= len(names):
            raise DatasheetError(f"{table_path}: line {line['Row']!r} has no values in {values_path}")
        name = names[index]
        index += 1
        group = groups[name]
        numbers = [value for _, value in group["values"]]
        try:
            least, greatest = float(line["Least"]), float(line["Greatest"])
        except ValueError:
            raise DatasheetError(f"{table_path}: line {line['Row']!r} has no numeric range") from None
        if (line["Unit"] != group["unit"] or not close(least, min(numbers))
                or not close(greatest, max(numbers))):
            raise DatasheetError(
                f"{table_path}: line {line['Row']!r} ({least:g} to {greatest:g} {line['Unit']}) "
                f"does not match row {name} of {values_path} "
                f"({min(numbers):g} to {max(numbers):g} {group['unit']})")
        rows.append(Row(name, line["Row"], line["Limit"], group["unit"],
                        status_text(line["Status"]), source_of(config, name), [label],
                        list(group["values"])))
    if index != len(names):
        raise DatasheetError(f"{values_path}: rows {', '.join(names[index:])} have no table line")
    return rows


def merge(runs):
    """Return the rows of every run, a row of a later run joining or filling one of an earlier run."""
    merged = []
    for rows in runs:
        for row in rows:
            match = None
            for other in merged:
                unnamed = row.name is None or other.name is None
                if (row.name is not None and other.name == row.name) or (
                        unnamed and other.description == row.description):
                    match = other
                    break
            if match is None:
                merged.append(row)
                continue

            # Join unmeasured lines, which carry no row name
            if match.name is None and row.name is None:
                match.runs.extend(label for label in row.runs if label not in match.runs)
                continue
            if match.name is None:
                merged[merged.index(match)] = row
                continue
            if row.name is None:
                match.status = f"{match.status}, not measured in {'; '.join(row.runs)}"
                continue
            if match.limit != row.limit or match.unit != row.unit:
                raise DatasheetError(f"row {row.name}: runs disagree on its limit or unit")
            wheres = {where for where, _ in match.values}
            for where, value in row.values:
                if where in wheres:
                    raise DatasheetError(f"row {row.name}: two runs give a value at {where}")
                match.values.append((where, value))
            if row.status != match.status:
                match.status = ", ".join(sorted({match.status, row.status}))
            for label in row.runs:
                if label not in match.runs:
                    match.runs.append(label)
    return merged


# Writing

def number(value):
    return f"{value:.4g}"


def corner_cells(row):
    """Return the tt, slow and fast cells of a row."""
    if row.name is None:
        return [row.status, "", ""]
    parsed = [(parse_where(where), value) for where, value in row.values]
    if row.name in NO_CORNER_ROWS:
        numbers = {value for _, value in parsed}
        if len(numbers) != 1:
            raise DatasheetError(f"row {row.name} runs at no corner but gave "
                                 f"{len(numbers)} different values")
        return [f"{number(numbers.pop())} (no corner)", "", ""]
    samples = [sample for (_, sample, _), _ in parsed if sample is not None]
    if samples and len(samples) != len(parsed):
        raise DatasheetError(f"row {row.name} mixes mismatch samples with corner runs")

    # Keep only conditions that change within the row
    keys = {}
    for (_, _, conditions), _ in parsed:
        for key, value in conditions.items():
            keys.setdefault(key, set()).add(value)
    varying = [key for key in keys if len(keys[key]) > 1]

    cells = []
    for corner in CORNERS:
        here = [(sample, conditions, value) for (name, sample, conditions), value in parsed
                if name == corner]
        if not here:
            cells.append("")
        elif samples:
            numbers = [value for _, _, value in here]
            cells.append(f"{number(min(numbers))} to {number(max(numbers))} "
                         f"({len(numbers)} samples)")
        elif not varying:
            if len(here) != 1:
                raise DatasheetError(f"row {row.name} has {len(here)} values at {corner}")
            cells.append(number(here[0][2]))
        else:
            parts = []
            for _, conditions, value in here:
                label = " ".join(f"{key}={conditions[key]}" for key in varying if key in conditions)
                parts.append(f"{number(value)} ({label})")
            cells.append(", ".join(parts))
    return cells


def limit_text(row):
    if "stretch" in row.status and "stretch" not in row.limit:
        return f"{row.limit} (stretch)"
    return row.limit


def render(rows, command):
    lines = [
        BEGIN,
        f"This table is generated by `{command}` from the runs named in its Run column. "
        "Edit the generator or rerun it, never the table.",
        "",
        "| Row | Limit | tt | slow | fast | Unit | Source | Run | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        title = row.description if row.name is None else f"{row.description} (`{row.name}`)"
        cells = [title, limit_text(row), *corner_cells(row), row.unit,
                 row.source, "; ".join(row.runs), row.status]
        for cell in cells:
            if "|" in cell:
                raise DatasheetError(f"row {row.description!r}: a cell holds a bar: {cell!r}")
        lines.append("| " + " | ".join(cells) + " |")
    lines.append(END)
    return "\n".join(lines)


def replace_block(text, block):
    """Return the document with the text between the markers replaced by the block."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise DatasheetError(f"the document must hold each of {BEGIN} and {END} exactly once")
    start, stop = text.index(BEGIN), text.index(END)
    if stop < start:
        raise DatasheetError(f"{END} comes before {BEGIN}")
    return text[:start] + block + text[stop + len(END):]


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m galpilot.datasheet",
        description="Write the datasheet's table of rows from signoff's values.csv and table.md.")
    parser.add_argument(
        "--run", nargs=3, action="append", required=True, metavar=("CONFIG", "FOLDER", "LABEL"),
        help="a folder holding values.csv and table.md of configuration galpilot or core, "
             "and the name of its run; later runs fill rows that earlier ones did not measure")
    parser.add_argument("--document", required=True, help="markdown file with the two markers")
    parser.add_argument("--command", default="make datasheet",
                        help="command named in the generated block")
    options = parser.parse_args(arguments)
    try:
        runs = [load_run(config, folder, label) for config, folder, label in options.run]
        rows = merge(runs)
        block = render(rows, options.command)
        with open(options.document, encoding="utf-8") as stream:
            text = stream.read()
        text = replace_block(text, block)
        with open(options.document, "w", encoding="utf-8") as stream:
            stream.write(text)
    except (OSError, DatasheetError) as error:
        progress(f"error: {error}")
        return 1
    progress(f"wrote {len(rows)} rows to {options.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
