#!/usr/bin/env python3
# ============================================================================
# twotone.py -- IIP3 from the two-tone runs
# ============================================================================

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
ROWS = ["tone_port", "fund_low", "fund_high", "im3_low", "im3_high", "floor"]
WHERE = re.compile(r"^([a-z][a-z0-9_]*) pin_dbm=(-?\d+(?:\.\d*)?)$")
NOTES_TITLE = "5. Checks of the method"
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", re.MULTILINE)

# incident port voltage of -40 dBm from 50 ohm
PORT_AT_MINUS_40_MV = 3.16228
PORT_TOLERANCE      = 1e-3

# slopes in dB/dB that a small-signal run must show
FUND_SLOPE = (0.9, 1.1)
IM3_SLOPE  = (2.7, 3.3)


class TwotoneError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_run(folder):
    """Return the corner, level, figures in mV and CPU seconds of one run."""
    folder = Path(folder)
    path = folder / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise TwotoneError(f"cannot read {path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise TwotoneError(f"{path} does not start with {','.join(VALUES_HEADER)}")

    figures = {}
    levels = set()
    corners = set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise TwotoneError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields")
        row, where, text_value, unit = fields[:4]
        match = WHERE.match(where)
        if not match:
            raise TwotoneError(f"{path}:{number}: {where!r} is not a corner at one pin_dbm")
        corners.add(match.group(1))
        levels.add(float(match.group(2)))
        if unit != "mV":
            raise TwotoneError(f"{path}:{number}: unit {unit!r}, expected mV")
        try:
            value = float(text_value)
        except ValueError:
            raise TwotoneError(f"{path}:{number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise TwotoneError(f"{path}:{number}: value {text_value!r} is not a positive amplitude")
        if row in figures:
            raise TwotoneError(f"{path}:{number}: row {row} given twice")
        figures[row] = value

    missing = [row for row in ROWS if row not in figures]
    if missing:
        raise TwotoneError(f"{path} lacks {', '.join(missing)}")
    if len(levels) != 1:
        raise TwotoneError(f"{path} holds {len(levels)} levels, expected one")
    if len(corners) != 1:
        raise TwotoneError(f"{path} holds {len(corners)} corners, expected one")
    level = levels.pop()
    port = PORT_AT_MINUS_40_MV * 10 ** ((level + 40) / 20)
    if abs(figures["tone_port"] / port - 1) > PORT_TOLERANCE:
        raise TwotoneError(
            f"{path}: port voltage {figures['tone_port']} mV does not match {level} dBm")

    logs = sorted((folder / "spec" / "twotone").glob("*/run.log"))
    if len(logs) != 1:
        raise TwotoneError(f"{folder}: expected one run.log, found {len(logs)}")
    times = ANALYSIS_TIME.findall(logs[0].read_text(errors="replace"))
    if not times:
        raise TwotoneError(f"{logs[0]} has no analysis time, so the run did not finish")
    return {"folder": str(folder), "corner": corners.pop(), "level": level,
            "figures": figures, "seconds": float(times[-1])}


def model_iip3(model, corner="tt"):
    """The model's low-mode IIP3 at one corner from the figures of model_records.py."""
    table = model.get("iip3_low_dbm") if isinstance(model, dict) else None
    value = table.get(corner) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TwotoneError(f"the model figures hold no finite iip3_low_dbm at {corner}")
    return float(value)


def read_model(path, corner="tt"):
    try:
        return model_iip3(json.loads(Path(path).read_text()), corner)
    except OSError as error:
        raise TwotoneError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TwotoneError(f"{path}: not JSON ({error})") from None


# ----------------------------------------------------------------------------
# Intercepts
# ----------------------------------------------------------------------------

def db(millivolts):
    return 20 * math.log10(millivolts / 1000)


def level_result(run):
    """IIP3 of one level, from each IM3 product and the worse of the two."""
    figures = run["figures"]
    fund = (db(figures["fund_low"]) + db(figures["fund_high"])) / 2
    sides = {side: run["level"] + (fund - db(figures[f"im3_{side}"])) / 2
             for side in ("low", "high")}
    worst = min(sides, key=sides.get)
    return {"fund_dbv": fund,
            "gain_db": fund - db(figures["tone_port"]),
            "iip3_low": sides["low"],
            "iip3_high": sides["high"],
            "worst_side": worst,
            "iip3": sides[worst]}


def combined(runs):
    """Intercept of a slope-1 line and a slope-3 line through every level."""
    levels = [run["level"] for run in runs]
    if len(set(levels)) != len(levels) or len(levels) < 2:
        raise TwotoneError(f"need two or more different levels, got {levels}")
    fund = [level_result(run)["fund_dbv"] for run in runs]
    fund_offset = sum(f - p for f, p in zip(fund, levels)) / len(runs)
    sides = {}
    for side in ("low", "high"):
        im3 = [db(run["figures"][f"im3_{side}"]) for run in runs]
        im3_offset = sum(i - 3 * p for i, p in zip(im3, levels)) / len(runs)
        sides[side] = (fund_offset - im3_offset) / 2
    worst = min(sides, key=sides.get)
    return {"iip3_low": sides["low"], "iip3_high": sides["high"],
            "worst_side": worst, "iip3": sides[worst]}


def slopes(runs):
    """Output slopes in dB/dB from the lowest to the highest level."""
    ordered = sorted(runs, key=lambda run: run["level"])
    low, high = ordered[0], ordered[-1]
    step = high["level"] - low["level"]
    result = {}
    for name in ("fund_low", "fund_high", "im3_low", "im3_high", "floor"):
        result[name] = (db(high["figures"][name]) - db(low["figures"][name])) / step
    return result


def slope_faults(slope):
    """Readings whose slope is outside the small-signal window."""
    faults = []
    for name, (low, high) in (("fund_low", FUND_SLOPE), ("fund_high", FUND_SLOPE),
                              ("im3_low", IM3_SLOPE), ("im3_high", IM3_SLOPE)):
        if not low <= slope[name] <= high:
            faults.append(name)
    return faults


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1",
            "   :widths: " + " ".join(str(width) for width in widths), ""]
    for line in [header] + lines:
        text.append("   * - " + line[0])
        text += [("     - " + cell).rstrip() for cell in line[1:]]
    return "\n".join(text) + "\n"


def document(runs, command, model_iip3=None):
    runs = sorted(runs, key=lambda run: run["level"])
    corners = {run["corner"] for run in runs}
    if len(corners) != 1:
        raise TwotoneError(f"the runs hold {len(corners)} corners, expected one")
    corner = corners.pop()
    results = [level_result(run) for run in runs]
    together = combined(runs)
    slope = slopes(runs)
    step = runs[-1]["level"] - runs[0]["level"]
    title = "Two-tone test"
    rule = "=" * (len(title) + 4)
    parts = [f"{rule}\n  {title}\n{rule}\n\n"]

    parts.append(
        "Two equal tones at 2.4025 and 2.4035 GHz are applied to the whole mixer in low\n"
        f"gain mode (mode pin low) at {corner}, with trim code 1000 and the LO at 2.4 GHz\n"
        "(differential sine of 0.3 V peak per side from 50 Ohm per side). The RF\n"
        "source floats as behind a balun, with 25 Ohm per side. Every block is\n"
        "transistors, and mixer_core is its drawn layout, extracted with capacitance\n"
        "only. The IF tones fall at 2.5 and 3.5 MHz and the third-order products at\n"
        "1.5 and 4.5 MHz. Each is read from if_p minus if_n, after two 100 MHz\n"
        "poles on the bench side, by products with a cosine and a sine averaged\n"
        "over the common period of 2 us, after 300 ns for the bias to settle.\n"
        "The 3 MHz reading, where no odd-order product of the tones falls, gives\n"
        "the floor of the method.\n\n"
        f"Every figure below is from transistors with the extracted core at {corner}. The\n"
        "input level is the available power of each tone from 50 Ohm, and IIP3 is\n"
        "given per tone in the same terms.\n\n")

    parts.append("1. Runs\n========\n\n")
    parts.append(f"The runs were made with ``{command}``, one ``signoff sim`` per level,\n"
                 "and are listed in the following table.\n\n")
    parts.append(list_table(
        ["Level per tone", "Folder", "ngspice analysis time"],
        [[f"{run['level']:.1f} dBm", run["folder"], f"{run['seconds'] / 60:.1f} min"]
         for run in runs], [20, 40, 40]))
    parts.append("\n")

    parts.append("2. Tones in and IF out\n=======================\n\n")
    parts.append("The following table gives the incident port voltage of each tone and\n"
                 "the differential IF amplitudes.\n\n")
    lines = []
    for run, result in zip(runs, results):
        figures = run["figures"]
        lines.append([f"{run['level']:.1f} dBm", f"{figures['tone_port']:.3f} mV"]
                     + [f"{figures[name]:.4g} mV ({db(figures[name]):.2f} dBV)"
                        for name in ("fund_low", "fund_high", "im3_low", "im3_high", "floor")]
                     + [f"{result['gain_db']:.2f} dB"])
    parts.append(list_table(
        ["Level", "Port", "2.5 MHz", "3.5 MHz", "1.5 MHz (IM3)", "4.5 MHz (IM3)",
         "3 MHz (floor)", "Gain"], lines, [9, 9, 14, 14, 14, 14, 14, 9]))
    parts.append("\n")

    parts.append("3. Slopes\n==========\n\n")
    parts.append(f"The following table gives the rise of each IF reading over the {step:.0f} dB\n"
                 "step of input level, in dB per dB. A small-signal fundamental rises with a\n"
                 "slope of 1 and a true third-order product with a slope of 3.\n\n")
    parts.append(list_table(
        ["Reading", "Rise", "Slope"],
        [[label, f"{slope[name] * step:.2f} dB", f"{slope[name]:.2f}"]
         for label, name in (("2.5 MHz", "fund_low"), ("3.5 MHz", "fund_high"),
                             ("1.5 MHz (IM3)", "im3_low"), ("4.5 MHz (IM3)", "im3_high"),
                             ("3 MHz (floor)", "floor"))], [40, 30, 30]))
    parts.append("\n")
    faults = slope_faults(slope)
    if faults:
        parts.append(
            f"The small-signal check failed. The readings {', '.join(faults)} rose outside\na slope of "
            f"{FUND_SLOPE[0]} to {FUND_SLOPE[1]} for the fundamentals and {IM3_SLOPE[0]} to "
            f"{IM3_SLOPE[1]} for the IM3 products,\nso the readings at 1.5 and 4.5 MHz are not "
            "third-order products of\nthe tones alone, and the IIP3 figures below are not "
            "valid intercepts.\n\n")
    else:
        parts.append("Every reading rose with the slope expected of a small-signal test.\n\n")

    parts.append("4. IIP3\n========\n\n")
    parts.append(
        "The intercept of each level is the level plus half the ratio in dB of the\n"
        "mean fundamental to the IM3 product. The combined figure is the\n"
        "crossing of a line of slope 1 through the fundamentals and a line of\n"
        "slope 3 through the IM3 products of every level. The reported IIP3 is\n"
        "the lower of the two sides. The following table gives the results.\n\n")
    lines = [[f"Transistors, extracted core, {corner}, {run['level']:.1f} dBm",
              f"{result['iip3_low']:.2f} dBm", f"{result['iip3_high']:.2f} dBm",
              f"{result['iip3']:.2f} dBm"] for run, result in zip(runs, results)]
    lines.append([f"Transistors, extracted core, {corner}, combined",
                  f"{together['iip3_low']:.2f} dBm", f"{together['iip3_high']:.2f} dBm",
                  f"{together['iip3']:.2f} dBm"])
    if model_iip3 is None:
        lines.append([f"Model, {corner}", "", "", "not given"])
    else:
        lines.append([f"Model, {corner}", "", "", f"{model_iip3:.2f} dBm "
                      f"({model_iip3 - together['iip3']:+.2f} dB against the combined figure)"])
    parts.append(list_table(["Source", "From 1.5 MHz", "From 4.5 MHz", "IIP3"],
                            lines, [40, 20, 20, 20]))
    return "".join(parts), together, faults, corner


def kept_notes(path):
    """The hand-written checks section of an earlier document, if any."""
    try:
        lines = Path(path).read_text().splitlines(keepends=True)
    except FileNotFoundError:
        return ""
    for index, line in enumerate(lines):
        if line.strip() == NOTES_TITLE:
            return "\n" + "".join(lines[index:])
    return ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="twotone.py")
    parser.add_argument("runs", nargs="+", help="signoff sim output folders, one per level")
    parser.add_argument("--doc", required=True)
    model = parser.add_mutually_exclusive_group()
    model.add_argument("--model-iip3", type=float, metavar="DBM")
    model.add_argument("--model", metavar="JSON", help="model figures written by model_records.py")
    parser.add_argument("--command", default="make twotone")
    args = parser.parse_args(argv)
    try:
        if args.model_iip3 is not None and not math.isfinite(args.model_iip3):
            raise TwotoneError("--model-iip3 is not a finite number")
        runs = [read_run(folder) for folder in args.runs]
        if args.model:
            args.model_iip3 = read_model(args.model, runs[0]["corner"])
        text, together, faults, corner = document(runs, args.command, args.model_iip3)
    except TwotoneError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(text + kept_notes(args.doc))
    print(f"IIP3 {together['iip3']:.2f} dBm per tone (transistors, extracted core, {corner})")
    if args.model_iip3 is None:
        print("model IIP3 not given")
    else:
        print(f"model minus transistors {args.model_iip3 - together['iip3']:+.2f} dB")
    if faults:
        print(f"twotone: {', '.join(faults)} outside the small-signal slopes, "
              "so the IIP3 is not valid", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
