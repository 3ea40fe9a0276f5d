#!/usr/bin/env python3
# ============================================================================
# records.py -- results and datasheet page of the long sweeps
# ============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import skrf

CODES = 16
IF_HZ = 2.5e6
NOMINAL_LO_HZ = 2.4e9
NOMINAL_LO_PEAK_V = 0.3
LO_CHANGE_MAX_DB = 0.5
BAND_HZ = (2.405e9, 2.480e9)
STATES = ("state_a", "state_b")
S11_POINTS_HZ = (2.405e9, 2.44e9, 2.48e9)
TONE_FIGURES = ("gain_if_db", "rf_frequency_hz", "lo_frequency_hz", "lo_peak_v", "mode_level")
GAIN_HIGH_MIN_DB = 14.0
STEP_DB = (6.0, 10.0)
S11_MAX_DB = -10.0
IIP3_LOW_MIN_DBM = -10.0
MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def only_file(folder, pattern):
    """The one file under folder that matches pattern."""
    found = sorted(Path(folder).glob(pattern))
    if not found:
        raise RecordError(f"{folder}: no {pattern}")
    if len(found) > 1:
        raise RecordError(f"{folder}: {len(found)} files match {pattern}, expected one")
    return found[0]


def read_measures(path, names):
    """Return {name: value} from the "name = value" lines of an ngspice log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}: {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is not finite")
        if name in found:
            raise RecordError(f"{path}: {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: missing " + " ".join(missing))
    return found


def check_setting(value, expected, tolerance, what):
    if abs(value - expected) > tolerance:
        raise RecordError(f"{what} is {value:g}, expected {expected:g}")


def tone_point(folder, rf_hz, lo_peak_v, mode, corner="tt"):
    """IF tone gain of one tone run, after checking the point it was run at."""
    log = only_file(folder, "spec/tone/*/run.log")
    point = log.parent.name
    if point != corner and not re.match(rf"{re.escape(corner)}_(frf|lo_peak|mode_high)_", point):
        raise RecordError(f"{folder}: run at {point}, expected {corner}")
    values = read_measures(log, TONE_FIGURES)
    check_setting(values["rf_frequency_hz"], rf_hz, 1.0, f"{folder}: RF frequency")
    check_setting(values["lo_frequency_hz"], rf_hz - IF_HZ, 1.0, f"{folder}: LO frequency")
    check_setting(values["lo_peak_v"], lo_peak_v, 1e-6, f"{folder}: LO peak")
    check_setting(values["mode_level"], mode, 1e-6, f"{folder}: mode")
    return values["gain_if_db"]


def trim_drops(folder):
    """VDD - VCM at codes 0 to 15 from the search run of one trim run.

    Only one search log may be present, because --samples 0 must have left
    the mismatch rows out.
    """
    log = only_file(folder, "spec/trim/**/search.log")
    names = [f"drop{code}" for code in range(CODES)]
    values = read_measures(log, names)
    drops = [values[name] for name in names]
    for code, drop in enumerate(drops):
        if not 0 < drop < 2:
            raise RecordError(f"{log}: drop at code {code} is {drop} V, not a plausible drop")
    return drops


def read_touchstone(path):
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise RecordError(f"{path}: unreadable Touchstone ({error})") from None
    if network.nports != 1:
        raise RecordError(f"{path}: {network.nports} ports, expected 1")
    return network.f, network.s[:, 0, 0]


def band_curve(freq, s11):
    """Frequencies and S11 in dB within the band, edges included."""
    inside = (freq >= BAND_HZ[0] - 1) & (freq <= BAND_HZ[1] + 1)
    if freq[0] > BAND_HZ[0] + 1 or freq[-1] < BAND_HZ[1] - 1 or inside.sum() < 2:
        raise RecordError(f"{freq[0]:g} to {freq[-1]:g} Hz does not cover the band")
    magnitude_db = 20 * np.log10(np.abs(s11[inside]))
    if not np.all(np.isfinite(magnitude_db)):
        raise RecordError("S11 is not finite in the band")
    return freq[inside], magnitude_db


def s11_curve(folder):
    """S11 over the band, each switch state and the worse of the two."""
    curves = {}
    for state in STATES:
        path = only_file(folder, f"spec/s11/**/s11_{state}.s1p")
        curves[state] = band_curve(*read_touchstone(path))
    freq_a, db_a = curves["state_a"]
    freq_b, db_b = curves["state_b"]
    if len(freq_a) != len(freq_b) or np.any(np.abs(freq_a - freq_b) > 1):
        raise RecordError(f"{folder}: the two switch states have different frequencies")
    return {
        "frequency_hz": freq_a.tolist(),
        "db": np.maximum(db_a, db_b).tolist(),
        "state_a_db": db_a.tolist(),
        "state_b_db": db_b.tolist(),
    }


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def load_model(path, corners):
    """Model drop against code and low-mode IIP3 for every corner."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise RecordError(f"{path}: expected an object")

    model = {"drop_vs_code": {}, "iip3_low_dbm": {}}
    for corner in corners:
        try:
            drops = data["drop_vs_code"][corner]
            iip3 = data["iip3_low_dbm"][corner]
        except (KeyError, TypeError):
            raise RecordError(f"{path}: no model figures at {corner}") from None
        if not isinstance(drops, list) or len(drops) != CODES:
            raise RecordError(f"{path}: expected {CODES} drops at {corner}")
        for value in drops + [iip3]:
            if not is_number(value):
                raise RecordError(f"{path}: {value!r} at {corner} is not a number")
        model["drop_vs_code"][corner] = [float(value) for value in drops]
        model["iip3_low_dbm"][corner] = float(iip3)
    return model


def is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


# ----------------------------------------------------------------------------
# Collection
# ----------------------------------------------------------------------------

def collect(runs, rf_mhz, lo_mv, corners, edge_mhz=(), edge_mv=()):
    """Every sweep's figures, None where a run failed, and the failures."""
    runs = Path(runs)
    failures = []

    def attempt(name, reader, *arguments):
        try:
            return reader(runs / name, *arguments)
        except RecordError as error:
            failures.append({"run": name, "cause": str(error)})
            return None

    rf_hz = [mhz * 1e6 for mhz in rf_mhz]
    high = [attempt(f"tone_high_{mhz}", tone_point, mhz * 1e6, NOMINAL_LO_PEAK_V, 1)
            for mhz in rf_mhz]
    low = [attempt(f"tone_low_{mhz}", tone_point, mhz * 1e6, NOMINAL_LO_PEAK_V, 0)
           for mhz in rf_mhz]
    step = [None if None in (high_db, low_db) else high_db - low_db
            for high_db, low_db in zip(high, low)]
    levels = {corner: [attempt(f"lo_{mv}_{corner}", tone_point, NOMINAL_LO_HZ + IF_HZ,
                               mv / 1000, 1, corner) for mv in lo_mv]
              for corner in corners}
    edges = {corner: {str(mhz): [attempt(f"edge_{mhz}_{mv}_{corner}", tone_point, mhz * 1e6,
                                         mv / 1000, 1, corner) for mv in edge_mv]
                      for mhz in edge_mhz}
             for corner in corners}

    results = {
        "gain_vs_frequency": {
            "corner": "tt",
            "rf_hz": rf_hz,
            "lo_hz": [hz - IF_HZ for hz in rf_hz],
            "high_db": high,
            "low_db": low,
            "step_db": step,
        },
        "gain_vs_lo_amplitude": {
            "corners": list(corners),
            "rf_hz": NOMINAL_LO_HZ + IF_HZ,
            "lo_hz": NOMINAL_LO_HZ,
            "lo_peak_v": [mv / 1000 for mv in lo_mv],
            "high_db": levels,
        },
        "gain_at_band_edges": {
            "corners": list(corners),
            "rf_hz": [mhz * 1e6 for mhz in edge_mhz],
            "lo_hz": [mhz * 1e6 - IF_HZ for mhz in edge_mhz],
            "lo_peak_v": [mv / 1000 for mv in edge_mv],
            "high_db": edges,
        },
        "drop_vs_code": {corner: attempt(f"trim_{corner}", trim_drops) for corner in corners},
        "s11": {corner: attempt(f"s11_{corner}", s11_curve) for corner in corners},
        "failures": failures,
    }
    return results


def changes_from_nominal(peaks_v, gains_db):
    """Each gain minus the gain at the nominal LO, None where either is missing."""
    if NOMINAL_LO_PEAK_V not in peaks_v:
        return [None] * len(gains_db)
    nominal = gains_db[peaks_v.index(NOMINAL_LO_PEAK_V)]
    return [None if None in (gain, nominal) else gain - nominal for gain in gains_db]


def largest_change(cases):
    """The (change, label) of largest magnitude among cases, None if none was measured."""
    measured = [(change, label) for change, label in cases if change is not None]
    if not measured:
        return None
    return max(measured, key=lambda case: abs(case[0]))


def least(values):
    present = [value for value in values if value is not None]
    return min(present) if present else None


def worst_s11(curve):
    """Worst S11 over the band and its frequency."""
    index = int(np.argmax(curve["db"]))
    return curve["db"][index], curve["frequency_hz"][index]


def s11_at(curve, hz):
    """S11 in dB at the curve's point nearest hz, which must be within 1 MHz."""
    distance = np.abs(np.array(curve["frequency_hz"]) - hz)
    index = int(np.argmin(distance))
    if distance[index] > 1e6:
        raise RecordError(f"S11 has no point within 1 MHz of {hz:g} Hz")
    return curve["db"][index]


def nearest_code(drops, target=0.9):
    return min(range(len(drops)), key=lambda code: abs(drops[code] - target))


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def number(value, digits=2):
    return "failed" if value is None else f"{value:.{digits}f}"


def title(text, mark):
    return [text, mark * len(text), ""]


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1",
            "   :widths: " + " ".join(str(width) for width in widths), ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text + [""]


def paragraph(text):
    words = text.split()
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 76:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return lines + [line, ""]


def frequency_section(results):
    sweep = results["gain_vs_frequency"]
    lines = title("1. Gain against RF frequency", "=")
    lines += paragraph(
        "A -40 dBm tone is swept across the band with the LO 2.5 MHz below it, "
        "so the IF stays at 2.5 MHz. The gain is the Fourier amplitude of the "
        "differential IF at 2.5 MHz over one IF period after 300 ns of settling, "
        "over the incident port voltage, as in the iftone bench. Each point is "
        "one run of ``signoff sim sweeps/sweeps.toml tone --corner tt "
        "--at frf=F --at mode_high=M``, in build/sweeps/tone_high_F and "
        "build/sweeps/tone_low_F (F in MHz). Every run prints its RF and LO "
        "frequencies, LO level and mode, which are checked against the point that "
        "its name asks for. The results at tt are given below.")
    rows = [[f"{rf / 1e9:.4f}", f"{lo / 1e9:.4f}", number(high), number(low), number(step)]
            for rf, lo, high, low, step in zip(sweep["rf_hz"], sweep["lo_hz"], sweep["high_db"],
                                               sweep["low_db"], sweep["step_db"])]
    lines += list_table(["RF (GHz)", "LO (GHz)", "High mode (dB)", "Low mode (dB)",
                         "Step (dB)"], rows, [16, 16, 22, 22, 24])
    lowest = least(sweep["high_db"])
    if lowest is not None:
        verdict = "meets" if lowest >= GAIN_HIGH_MIN_DB else "misses"
        lines += paragraph(
            f"The least high-mode gain across the band is {lowest:.2f} dB, which "
            f"{verdict} the specification's 14 dB.")
    steps = [step for step in sweep["step_db"] if step is not None]
    if steps:
        inside = all(STEP_DB[0] <= step <= STEP_DB[1] for step in steps)
        spread = f"{min(steps):.2f} to {max(steps):.2f} dB"
        if f"{min(steps):.2f}" == f"{max(steps):.2f}":
            spread = f"{min(steps):.2f} dB at every point"
        lines += paragraph(
            f"The step from low to high mode is {spread}, "
            f"{'within' if inside else 'outside'} the specification's 6 to 10 dB.")
    return lines


def level_section(results):
    sweep = results["gain_vs_lo_amplitude"]
    corners = sweep["corners"]
    lines = title("2. Gain against LO level", "=")
    lines += paragraph(
        "The LO peak per side is stepped at 2.4 GHz with the tone at 2.4025 GHz "
        "in high mode. The nominal level is 0.3 V. Each point is one run of "
        "``signoff sim sweeps/sweeps.toml tone --corner C --at lo_peak=P``, in "
        "build/sweeps/lo_P_C (P in mV), and the LO runs at P from the start, so "
        "the LO-loss detector has to find it. Each change is the gain minus the "
        "gain at 0.3 V at the same corner. The results are given below.")
    changes = {corner: changes_from_nominal(sweep["lo_peak_v"], sweep["high_db"][corner])
               for corner in corners}
    rows = []
    for index, peak in enumerate(sweep["lo_peak_v"]):
        cells = [f"{peak:.2f}"]
        for corner in corners:
            cells += [number(sweep["high_db"][corner][index]), number(changes[corner][index])]
        rows.append(cells)
    header = ["LO peak per side (V)"]
    for corner in corners:
        header += [f"{corner} (dB)", f"{corner} change (dB)"]
    lines += list_table(header, rows, [16] + [84 // (2 * len(corners))] * (2 * len(corners)))
    lines += change_verdict(
        [(changes[corner][index], f"{peak:.2f} V at {corner}")
         for corner in corners for index, peak in enumerate(sweep["lo_peak_v"])])
    lines += edge_lines(results)
    return lines


def edge_lines(results):
    sweep = results["gain_at_band_edges"]
    if not sweep["lo_hz"]:
        return paragraph("No band-edge LO was run.")
    corners = sweep["corners"]
    peaks = sweep["lo_peak_v"]
    lines = paragraph(
        "The same gain at the band-edge LO frequencies, with the tone 2.5 MHz "
        "above the LO, is one run of ``signoff sim sweeps/sweeps.toml tone "
        "--corner C --at frf=F --at lo_peak=P`` for each point, in "
        "build/sweeps/edge_F_P_C (F, the RF, in MHz and P in mV). The results "
        "are given below.")
    rows = []
    cases = []
    for corner in corners:
        for mhz, lo_hz in zip(sweep["rf_hz"], sweep["lo_hz"]):
            gains = sweep["high_db"][corner][f"{mhz / 1e6:.0f}"]
            changes = changes_from_nominal(peaks, gains)
            rows.append([corner, f"{lo_hz / 1e9:.4f}"] + [number(gain) for gain in gains]
                        + [number(change) for change, peak in zip(changes, peaks)
                           if peak != NOMINAL_LO_PEAK_V])
            cases += [(change, f"{peak:.2f} V, {lo_hz / 1e9:.4f} GHz, {corner}")
                      for change, peak in zip(changes, peaks) if peak != NOMINAL_LO_PEAK_V]
    header = (["Corner", "LO (GHz)"] + [f"{peak:.2f} V (dB)" for peak in peaks]
              + [f"{peak:.2f} V change (dB)" for peak in peaks if peak != NOMINAL_LO_PEAK_V])
    lines += list_table(header, rows, [16, 16] + [68 // (len(header) - 2)] * (len(header) - 2))
    return lines + change_verdict(cases)


def change_verdict(cases):
    worst = largest_change(cases)
    if worst is None:
        return []
    change, label = worst
    verdict = "within" if abs(change) <= LO_CHANGE_MAX_DB else "outside"
    return paragraph(
        f"The largest change from the 0.3 V gain is {change:+.2f} dB, at {label}, "
        f"{verdict} the {LO_CHANGE_MAX_DB} dB that the LO-level row allows.")


def drop_section(results, corners, model):
    drops = results["drop_vs_code"]
    lines = title("3. Common-mode drop against trim code", "=")
    lines += paragraph(
        "VDD - VCM is read at each of the 16 codes in high mode at 27 C and 1.8 V, "
        "with each corner's process and passives. The figures are those of the "
        "search run of the trim bench, ``signoff sim signoff/estuary_mixer.toml "
        "trim --corner C --samples 0``, in build/sweeps/trim_C. With --samples 0 "
        "the mismatch rows are left out, and each run holds one search log. The "
        "search steps the code every 36 LO periods, so its readings can differ "
        "by a few mV from the held readings that the trim rows judge.")
    header = ["Code"]
    for corner in corners:
        header.append(f"{corner} (V)")
        if model:
            header.append(f"{corner}, model (V)")
    rows = []
    for code in range(CODES):
        cells = [f"{code:04b}"]
        for corner in corners:
            cells.append("failed" if drops[corner] is None else f"{drops[corner][code]:.4f}")
            if model:
                cells.append(f"{model['drop_vs_code'][corner][code]:.4f}")
        rows.append(cells)
    lines += paragraph("The drops against code are given below.")
    lines += list_table(header, rows, [10] + [90 // (len(header) - 1)] * (len(header) - 1))
    chosen = []
    for corner in corners:
        if drops[corner] is not None:
            code = nearest_code(drops[corner])
            chosen.append(f"{code:04b} at {corner} ({drops[corner][code]:.4f} V)")
    if chosen:
        listed = chosen[0] if len(chosen) == 1 else ", ".join(chosen[:-1]) + " and " + chosen[-1]
        lines += paragraph(f"The code nearest 0.9 V is {listed}.")
    if not model:
        lines += paragraph("The model columns were not run, because no model figures were given.")
    return lines


def s11_section(results, corners):
    lines = title("4. S11 across the band", "=")
    lines += paragraph(
        "S11 is taken from the Touchstone files that the s11 bench writes for both "
        "switch states, ``signoff sim signoff/estuary_mixer.toml s11 --corner C``, "
        "in build/sweeps/s11_C. The curve is the worse of the two states at each "
        "1 MHz point from 2.405 to 2.480 GHz. The results are given below.")
    rows = []
    for corner in corners:
        curve = results["s11"][corner]
        if curve is None:
            rows.append([corner, "failed", "failed", "failed", "failed"])
            continue
        worst, at_hz = worst_s11(curve)
        rows.append([corner] + [f"{s11_at(curve, hz):.2f}" for hz in S11_POINTS_HZ]
                    + [f"{worst:.2f} at {at_hz / 1e9:.3f} GHz"])
    header = [f"{hz / 1e9:.3f} GHz (dB)" for hz in S11_POINTS_HZ]
    lines += list_table(["Corner"] + header + ["Worst (dB)"], rows, [16, 18, 18, 18, 30])
    worst = [worst_s11(results["s11"][corner])[0] for corner in corners
             if results["s11"][corner] is not None]
    if worst:
        verdict = "meets" if max(worst) <= S11_MAX_DB else "misses"
        lines += paragraph(f"The worst S11 is {max(worst):.2f} dB, which {verdict} "
                           "the specification's -10 dB.")
    return lines


def iip3_section(corners, model):
    lines = title("5. Low-mode IIP3 of the model", "=")
    if not model:
        return lines + paragraph("The model was not run, so no IIP3 is recorded here.")
    lines += paragraph("The model's low-mode IIP3 for tones at 2.4025 and 2.4035 GHz is "
                       "given below, against the specification's -10 dBm.")
    rows = [[corner, f"{model['iip3_low_dbm'][corner]:.2f}",
             "met" if model["iip3_low_dbm"][corner] >= IIP3_LOW_MIN_DBM else "missed"]
            for corner in corners]
    return lines + list_table(["Corner", "IIP3 (dBm)", "Status"], rows, [30, 35, 35])


def failure_section(results):
    lines = title("6. Failed runs", "=")
    if not results["failures"]:
        return lines + paragraph("Every run gave its figures.")
    lines += paragraph("The runs below gave no figure. Each log is build/sweeps/RUN.log.")
    rows = [[failure["run"], failure["cause"]] for failure in results["failures"]]
    return lines + list_table(["Run", "Cause"], rows, [25, 75])


def document(results, corners, model):
    lines = [".. Generated by sweeps/records.py from the runs under build/sweeps.",
             ".. Make it again with make sweeps rather than editing it.", ""]
    lines += ["=" * 12, "Long sweeps", "=" * 12, ""]
    lines += paragraph(
        "These records sweep the whole estuary-mixer outside CI. Every figure comes "
        "from transistors, with mixer_core drawn and extracted (capacitance only) "
        "and rf_input, lo_buffer and bias on the schematic, as in the sign-off "
        "configuration. ``make -j2 sweeps`` runs every point in its own folder "
        "under build/sweeps and then writes build/sweeps/results.json and this "
        "page. ``make plots`` draws gain_vs_frequency.png, drop_vs_code.png and "
        "s11.png beside it from the same results.")
    lines += frequency_section(results)
    lines += level_section(results)
    lines += drop_section(results, corners, model)
    lines += s11_section(results, corners)
    lines += iip3_section(corners, model)
    lines += failure_section(results)
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="records.py")
    parser.add_argument("runs")
    parser.add_argument("results")
    parser.add_argument("document")
    parser.add_argument("--rf-mhz", type=int, nargs="+", required=True)
    parser.add_argument("--lo-mv", type=int, nargs="+", required=True)
    parser.add_argument("--edge-mhz", type=int, nargs="*", default=[])
    parser.add_argument("--edge-mv", type=int, nargs="*", default=[])
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--model")
    arguments = parser.parse_args(argv)

    try:
        if not Path(arguments.runs).is_dir():
            raise RecordError(f"{arguments.runs}: no such folder")
        model = load_model(arguments.model, arguments.corners) if arguments.model else None
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    results = collect(arguments.runs, arguments.rf_mhz, arguments.lo_mv, arguments.corners,
                      arguments.edge_mhz, arguments.edge_mv)
    results["model"] = model
    Path(arguments.results).write_text(json.dumps(results, indent=1) + "\n")
    Path(arguments.document).write_text(document(results, arguments.corners, model))

    for failure in results["failures"]:
        print(f"records: {failure['run']}: {failure['cause']}", file=sys.stderr)
    return 1 if results["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
