#!/usr/bin/env python3
# ============================================================================
# table.py -- result tables of the crossing, mismatch and rc runs
# ============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SECTION_TITLE = re.compile(r"^\d+\. (.+)$")


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load_config(path):
    """Return the corners and [[spec]] rows of a configuration and its includes."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        more_corners, more_rows = load_config(ROOT / include)
        corners += more_corners
        rows += more_rows
    return corners, rows


def bench_of(row):
    return row["figure"].split(".")[0]


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def read_values(path):
    """Return {(row, where): value} from a values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields")
        row, where, text_value = fields[:3]
        try:
            value = float(text_value)
        except ValueError:
            raise TableError(f"{path}:{number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {text_value!r} is not finite")
        values[(row, where)] = value
    return values


def read_table(path):
    """Return {about: {column: text}} from a spec/table.md."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise TableError(f"{path} is not a table with columns {' '.join(TABLE_HEADER)}")
    table = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise TableError(f"{path}: row with {len(cells)} cells: {line}")
        if cells[0] in table:
            raise TableError(f"{path}: two rows read {cells[0]!r}")
        table[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return table


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def run_row(folder, row, where):
    """One row of one run: its value (None if not measured) and table line."""
    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")
    line = table.get(row["about"])
    if line is None:
        raise TableError(f"{folder}: spec/table.md has no row {row['name']}")
    value = values.get((row["name"], where))
    measured = not line["Status"].startswith("not measured")
    if measured != (value is not None):
        raise TableError(f"{folder}: values.csv and table.md disagree on row {row['name']}")
    return value, line


def figure(value, unit):
    if value is None:
        return "no figure"
    return f"{value:#.4g}".rstrip(".") + f" {unit}".rstrip()


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossing_lines(config, runs, benches, corners):
    """Every row of the given benches at every given crossing, one run each."""
    known_corners, rows = load_config(config)
    for corner in corners:
        if corner not in known_corners:
            raise TableError(f"{config} has no corner {corner}")
    rows = [row for row in rows if bench_of(row) in benches]
    for row in rows:
        if "samples" in row:
            raise TableError(f"{config}: mismatch row {row['name']} has no place in this table")
    missing = set(benches) - {bench_of(row) for row in rows}
    if missing:
        raise TableError(f"{config} has no rows for bench {' '.join(sorted(missing))}")

    lines = []
    for row in rows:
        for corner in corners:
            folder = Path(runs) / bench_of(row) / corner
            value, line = run_row(folder, row, corner)
            unit = row.get("unit", "")
            lines.append([row["name"], corner, figure(value, unit),
                          f"{line['Limit']} {unit}".strip(), line["Status"], str(folder)])
    return lines


def crossing_body(lines, target="crossings"):
    return "\n".join([
        ".. Generated by sweeps/table.py from the runs under build/crossings.",
        f".. Make it again with make {target} rather than editing it.",
        "",
        f"The figures below were made by ``make {target}``, which runs",
        "``signoff sim sweeps/crossings.toml BENCH --corner CROSSING --out",
        "build/crossings/BENCH/CROSSING`` once for every bench and crossing and",
        "then ``python3 sweeps/table.py crossings``. Each figure names its run",
        "folder, and its status is the one that signoff gave it. A row with no",
        "figure was not measured, which counts as a miss, and the reason is in",
        "the log of its run.",
        "",
        list_table(["Row", "Crossing", "Figure", "Limit", "Status", "Run"],
                   lines, [14, 15, 11, 16, 20, 24]),
    ])


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

MISMATCH_ROWS = ["cm_high_mismatch", "cm_low_mismatch", "cm_untrimmed_mismatch"]


def mismatch_lines(config, runs, corners):
    """Worst trimmed drops and untrimmed spread of one trim run per corner."""
    known_corners, rows = load_config(config)
    by_name = {row["name"]: row for row in rows}
    for name in MISMATCH_ROWS:
        if name not in by_name:
            raise TableError(f"{config} has no row {name}")
    for corner in corners:
        if corner not in known_corners:
            raise TableError(f"{config} has no corner {corner}")

    lines = []
    for corner in corners:
        folder = Path(runs) / corner
        values = read_values(folder / "spec" / "values.csv")
        table = read_table(folder / "spec" / "table.md")
        samples, points = sample_count(values, corner)
        cells = [corner, f"{samples} at {points} point{'' if points == 1 else 's'}"]
        for name in MISMATCH_ROWS:
            line = table.get(by_name[name]["about"])
            if line is None:
                raise TableError(f"{folder}: spec/table.md has no row {name}")
            unit = line["Unit"]
            if name == "cm_untrimmed_mismatch":
                if not line["Least"] or not line["Greatest"]:
                    cells.append(f"no figure, {line['Status']}")
                else:
                    cells.append(f"{line['Least']} to {line['Greatest']} {unit}, {line['Status']}")
            elif not line["Worst"]:
                cells.append(f"no figure, {line['Status']}")
            else:
                cells.append(f"{line['Worst']} {unit} at {line['Where']}, {line['Status']}")
        cells.append(str(folder))
        lines.append(cells)
    return lines


def sample_count(values, corner):
    """Numbers of distinct mismatch samples and points in one run's values.csv."""
    samples = set()
    points = set()
    for row, where in values:
        match = re.search(r" sample (\d+)$", where)
        if row in MISMATCH_ROWS and match:
            samples.add(int(match.group(1)))
            points.add(where[:match.start()])
    if not samples:
        raise TableError(f"the run at {corner} holds no mismatch sample")
    return len(samples), len(points)


def mismatch_body(lines):
    return "\n".join([
        ".. Generated by sweeps/table.py from the runs under build/mismatch.",
        ".. Make it again with make mismatch rather than editing it.",
        "",
        "The figures below were made by ``make mismatch``, which runs",
        "``signoff sim signoff/estuary_mixer.toml trim --corner CORNER --samples N",
        "--out build/mismatch/CORNER`` once for every corner and then",
        "``python3 sweeps/table.py mismatch``. The worst, least and greatest",
        "figures over every sample and point of a run are those of signoff, and",
        "so is each status.",
        "",
        list_table(["Corner", "Samples", "Trimmed, high mode", "Trimmed, low mode",
                    "Untrimmed spread", "Run"],
                   lines, [10, 8, 24, 24, 16, 18]),
    ])


# ----------------------------------------------------------------------------
# Resistance against capacitance-only extraction
# ----------------------------------------------------------------------------

# row, bench, scale to the table's unit, greatest difference allowed
RC_ROWS = [
    ("cm_untrimmed", "trim", 1000.0, 20.0),
    ("gain_step",    "gain", 1.0,    0.5),
    ("gain_high",    "gain", 1.0,    None),
]


def rc_lines(config, runs, corners):
    """Drop at code 1000, step and gain with mixer_core extracted as rc and as c."""
    known_corners, rows = load_config(config)
    names = {row["name"] for row in rows}
    for name, _, _, _ in RC_ROWS:
        if name not in names:
            raise TableError(f"{config} has no row {name}")
    for corner in corners:
        if corner not in known_corners:
            raise TableError(f"{config} has no corner {corner}")

    lines = []
    for corner in corners:
        cells = [corner]
        misses = []
        for name, bench, scale, allowed in RC_ROWS:
            pair = []
            for extraction in ("c", "rc"):
                folder = Path(runs) / extraction / bench / corner
                value = read_values(folder / "spec" / "values.csv").get((name, corner))
                if value is None:
                    raise TableError(f"{folder}: no figure for row {name} at {corner}")
                pair.append(value * scale)
            difference = pair[1] - pair[0]
            cells += [f"{pair[0]:.4g}", f"{pair[1]:.4g}", f"{difference:+.3g}"]
            if allowed is not None and abs(difference) > allowed:
                misses.append(name)
        cells.append("outside for " + " and ".join(misses) if misses else "within")
        lines.append(cells)
    return lines


def rc_body(lines):
    return "\n".join([
        ".. Generated by sweeps/table.py from the runs under build/rc.",
        ".. Make it again with make rc rather than editing it.",
        "",
        "The figures below were made by ``make rc``, which runs the gain and",
        "trim benches (trim with ``--samples 0``) at each corner twice, with",
        "``signoff sim sweeps/rc.toml`` (mixer_core extracted with resistance",
        "and capacitance) into build/rc/rc/BENCH/CORNER and with ``signoff sim",
        "signoff/estuary_mixer.toml`` (capacitance only) into",
        "build/rc/c/BENCH/CORNER, and then ``python3 sweeps/table.py rc``. The",
        "drop is VDD minus the output common mode at code 1000 in mV, and the",
        "differences are rc minus c. A corner is within when the drop moves by",
        "at most 20 mV and the step by at most 0.5 dB.",
        "",
        list_table(["Corner", "Drop, c", "Drop, rc", "Drop moved", "Step, c", "Step, rc",
                    "Step moved", "Gain, c", "Gain, rc", "Gain moved", "Status"],
                   lines, [9, 8, 8, 8, 8, 8, 8, 8, 8, 8, 19]),
    ])


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1",
            "   :widths: " + " ".join(str(width) for width in widths), ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def section_starts(lines):
    """Indices and names of the numbered section titles, each over its own rule."""
    starts = []
    for index in range(len(lines) - 1):
        match = SECTION_TITLE.match(lines[index])
        underline = lines[index + 1]
        if match and len(underline) >= len(lines[index]) and set(underline) == {"="}:
            starts.append((index, match.group(1)))
    return starts


def replace_section(document, title, body):
    """Put body under the numbered section called title, keeping every other section."""
    lines = document.splitlines()
    starts = section_starts(lines)
    found = [number for number, (_, name) in enumerate(starts) if name == title]
    if not found:
        raise TableError(f"the document has no numbered section {title}")
    if len(found) > 1:
        raise TableError(f"the document has {len(found)} sections {title}")
    number = found[0]
    head = lines[:starts[number][0] + 2]
    tail = lines[starts[number + 1][0]:] if number + 1 < len(starts) else []
    text = "\n".join(head) + "\n\n" + body
    if tail:
        text = text.rstrip("\n") + "\n\n" + "\n".join(tail) + "\n"
    return text


def write_document(path, body, section="Results"):
    try:
        document = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    Path(path).write_text(replace_section(document, section, body))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="table.py")
    kinds = parser.add_subparsers(dest="kind", required=True)
    crossings = kinds.add_parser("crossings")
    crossings.add_argument("config")
    crossings.add_argument("runs")
    crossings.add_argument("document")
    crossings.add_argument("--benches", nargs="+", required=True)
    crossings.add_argument("--corners", nargs="+", required=True)
    crossings.add_argument("--section", default="Results")
    crossings.add_argument("--target", default="crossings")
    mismatch = kinds.add_parser("mismatch")
    mismatch.add_argument("config")
    mismatch.add_argument("runs")
    mismatch.add_argument("document")
    mismatch.add_argument("--corners", nargs="+", required=True)
    rc = kinds.add_parser("rc")
    rc.add_argument("config")
    rc.add_argument("runs")
    rc.add_argument("document")
    rc.add_argument("--corners", nargs="+", required=True)
    rc.add_argument("--section", default="Resistance record")
    arguments = parser.parse_args(argv)

    try:
        if arguments.kind == "crossings":
            body = crossing_body(crossing_lines(arguments.config, arguments.runs,
                                                arguments.benches, arguments.corners),
                                 arguments.target)
            write_document(arguments.document, body, arguments.section)
        elif arguments.kind == "mismatch":
            body = mismatch_body(mismatch_lines(arguments.config, arguments.runs,
                                                arguments.corners))
            write_document(arguments.document, body)
        else:
            lines = rc_lines(arguments.config, arguments.runs, arguments.corners)
            write_document(arguments.document, rc_body(lines), arguments.section)
            for cells in lines:
                print(f"rc: {cells[0]} {cells[-1]}")
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
