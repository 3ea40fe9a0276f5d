#!/usr/bin/env python3
# ============================================================================
# model_records.py -- model figures of the sweep runs as JSON
# ============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

CODES = 16
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
KEPT = ("gain_high_db", "gain_low_db", "gain_step_db", "transistor_gain_high_db",
        "transistor_gain_step_db", "gain_error_db", "stepup", "gm_zout_high", "commutation",
        "gate_iip3_v", "iip3_low_dbm", "cm_impedance_ohm", "sink_unit_ua", "trim_code",
        "cm_drop_untrimmed_v", "cm_drop_trimmed_v", "nf_high_db", "noise_rf_group_pct",
        "noise_core_white_pct", "noise_core_flicker_pct", "noise_if_group_pct")


class ModelRecordError(Exception):
    pass


def read_figures(run):
    """Figures printed by the one model run under a signoff sim folder."""
    logs = sorted(Path(run).glob("spec/model/*/command.log"))
    if len(logs) != 1:
        raise ModelRecordError(f"{run}: expected one model run, found {len(logs)}")
    figures = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelRecordError(f"{logs[0]}: unreadable figure in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise ModelRecordError(f"{logs[0]}: {match.group(1)} is {value}")
            figures[match.group(1)] = value
    missing = [name for name in KEPT + tuple(f"cm_drop_code{code}_v" for code in range(CODES))
               if name not in figures]
    if missing:
        raise ModelRecordError(f"{logs[0]}: missing " + " ".join(missing))
    return figures


def collect(runs, corners):
    data = {"drop_vs_code": {}, "iip3_low_dbm": {}, "corner": {}}
    for corner in corners:
        own = read_figures(Path(runs) / f"model_{corner}")
        search = read_figures(Path(runs) / f"model_search_{corner}")
        data["drop_vs_code"][corner] = [search[f"cm_drop_code{code}_v"] for code in range(CODES)]
        data["iip3_low_dbm"][corner] = own["iip3_low_dbm"]
        data["corner"][corner] = {name: own[name] for name in KEPT}
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs")
    parser.add_argument("output")
    parser.add_argument("--corners", nargs="+", required=True)
    arguments = parser.parse_args()
    try:
        data = collect(arguments.runs, arguments.corners)
    except ModelRecordError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(json.dumps(data, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
