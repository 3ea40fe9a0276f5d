#!/usr/bin/env python3
# ============================================================================
# plots.py -- figures of the long sweeps for the datasheet
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twotone  # noqa: E402

SIZE_IN = (6, 4)
DPI = 100
SOURCE = "transistors, mixer_core extracted"


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None


def load(path):
    data = read_json(path)
    for key in ("gain_vs_frequency", "drop_vs_code", "s11"):
        if not isinstance(data, dict) or key not in data:
            raise PlotError(f"{path}: no {key}")
    return data


def load_model(path):
    data = read_json(path)
    if not isinstance(data, dict) or not isinstance(data.get("corner"), dict) or not data["corner"]:
        raise PlotError(f"{path}: no model figures per corner")
    return data


def present(xs, ys):
    """The points of a curve that a failed run did not leave empty."""
    pairs = [(x, y) for x, y in zip(xs, ys) if y is not None]
    return [x for x, _ in pairs], [y for _, y in pairs]


def save(figure, path):
    """Write the figure as a 64-colour PNG, which keeps it under 60 kB."""
    figure.set_dpi(DPI)
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=64).save(path, optimize=True)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def gain_plot(data, path):
    sweep = data["gain_vs_frequency"]
    rf_ghz = [hz / 1e9 for hz in sweep["rf_hz"]]
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for key, label in (("high_db", "high mode"), ("low_db", "low mode")):
        xs, ys = present(rf_ghz, sweep[key])
        axes.plot(xs, ys, "o-", label=label)
    axes.axhline(14, color="grey", linestyle=":", label="14 dB, high mode limit")
    axes.set_xlabel("RF frequency (GHz), LO 2.5 MHz below")
    axes.set_ylabel("IF tone gain (dB)")
    axes.set_title(f"Gain into the 2.5 MHz IF at {sweep['corner']}\n{SOURCE}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def drop_plot(data, path):
    drops = data["drop_vs_code"]
    model = (data.get("model") or {}).get("drop_vs_code", {})
    corners = list(drops)
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for index, corner in enumerate(corners):
        color = f"C{index}"
        if drops[corner] is not None:
            axes.plot(range(len(drops[corner])), drops[corner], "o-", color=color,
                      markersize=3, label=f"{corner}, transistors")
        if corner in model:
            axes.plot(range(len(model[corner])), model[corner], "--", color=color,
                      label=f"{corner}, model")
    axes.axhline(0.9, color="grey", linestyle=":", label="0.9 V target")
    axes.set_xlabel("Trim code (high mode, 27 C, 1.8 V)")
    axes.set_ylabel("VDD - VCM (V)")
    source = SOURCE + (", and model" if model else "")
    axes.set_title(f"Common-mode drop against code at {', '.join(corners)}\n{source}",
                   fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def s11_plot(data, path):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    corners = list(data["s11"])
    for corner in corners:
        curve = data["s11"][corner]
        if curve is not None:
            axes.plot([hz / 1e9 for hz in curve["frequency_hz"]], curve["db"], label=corner)
    axes.axhline(-10, color="grey", linestyle=":", label="-10 dB limit")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB), worse switch state")
    axes.set_title(f"S11 of the RF port at {', '.join(corners)}\n{SOURCE}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


NOISE_GROUPS = (
    ("noise_core_white_pct", "core white, folded"),
    ("noise_rf_group_pct", "RF source, termination, inductor"),
    ("noise_if_group_pct", "IF load, sink, bias"),
    ("noise_core_flicker_pct", "core flicker"),
)


def noise_plot(model, path):
    corners = list(model["corner"])
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    bottom = np.zeros(len(corners))
    for key, label in NOISE_GROUPS:
        shares = np.array([model["corner"][corner][key] for corner in corners], dtype=float)
        axes.bar(corners, shares, bottom=bottom, label=label)
        bottom += shares
    for index, corner in enumerate(corners):
        axes.text(index, bottom[index] + 1, f"NF {model['corner'][corner]['nf_high_db']:.2f} dB",
                  ha="center", fontsize=8)
    axes.set_ylim(0, 115)
    axes.set_ylabel("Share of output noise (%)")
    axes.set_title("High-mode noise contributors, estimate from .noise at the switch states\n"
                   "model bench, mixer_core extracted", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, path)


def twotone_plot(runs, model_iip3, path):
    """IF fundamental and IM3 against the level per tone, with their lines."""
    corner = runs[0]["corner"]
    runs = sorted(runs, key=lambda run: run["level"])
    together = twotone.combined(runs)
    levels = np.array([run["level"] for run in runs])
    fund = np.array([twotone.level_result(run)["fund_dbv"] for run in runs])
    im3 = {side: np.array([twotone.db(run["figures"][f"im3_{side}"]) for run in runs])
           for side in ("low", "high")}
    worst = together["worst_side"]
    fund_offset = np.mean(fund - levels)
    im3_offset = np.mean(im3[worst] - 3 * levels)
    line = np.linspace(levels[0] - 10, max(together["iip3"], model_iip3 or -100) + 5, 50)

    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.plot(levels, fund, "o", color="C0", label="IF at 2.5 and 3.5 MHz (mean)")
    axes.plot(levels, im3["low"], "s", color="C1", label="IM3 at 1.5 MHz")
    axes.plot(levels, im3["high"], "^", color="C3", label="IM3 at 4.5 MHz")
    axes.plot(line, fund_offset + line, "-", color="C0", lw=1)
    axes.plot(line, im3_offset + 3 * line, "-", color="C1" if worst == "low" else "C3", lw=1)
    axes.axvline(together["iip3"], color="k", ls=":", lw=1)
    axes.annotate(f"IIP3 {together['iip3']:.1f} dBm\n(transistors)", (together["iip3"], -100),
                  xytext=(-4, 0), textcoords="offset points", ha="right", fontsize=8)
    if model_iip3 is not None:
        axes.axvline(model_iip3, color="C2", ls="--", lw=1)
        axes.annotate(f"model\n{model_iip3:.1f} dBm", (model_iip3, -60), xytext=(4, 0),
                      textcoords="offset points", fontsize=8, color="C2")
    axes.set_ylim(-120, 20)
    axes.set_xlabel("Available power per tone (dBm)")
    axes.set_ylabel("Differential IF amplitude (dBV)")
    axes.set_title(f"Two-tone test, low mode, {corner}, LO 2.4 GHz\n" + SOURCE, fontsize=10)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("results", nargs="?", help="sweep results written by records.py")
    parser.add_argument("folder")
    parser.add_argument("--model", help="model figures written by model_records.py")
    parser.add_argument("--twotone", nargs="+", metavar="RUN",
                        help="two-tone runs, one signoff sim folder per level")
    parser.add_argument("--twotone-plot", default="twotone_im3.png",
                        help="file name of the two-tone plot in the folder")
    parser.add_argument("--model-iip3", type=float, metavar="DBM",
                        help="the model's IIP3 at the runs' corner for the two-tone plot, instead of --model")
    arguments = parser.parse_args(argv)
    if not arguments.results and not arguments.twotone:
        parser.error("give the sweep results, two-tone runs or both")

    try:
        folder = Path(arguments.folder)
        model = load_model(arguments.model) if arguments.model else None
        if arguments.results:
            data = load(arguments.results)
            gain_plot(data, folder / "gain_vs_frequency.png")
            drop_plot(data, folder / "drop_vs_code.png")
            s11_plot(data, folder / "s11.png")
            if model:
                noise_plot(model, folder / "noise_contributors.png")
        if arguments.twotone:
            runs = [twotone.read_run(run) for run in arguments.twotone]
            model_iip3 = arguments.model_iip3
            if model_iip3 is None and model:
                model_iip3 = twotone.model_iip3(model, runs[0]["corner"])
            twotone_plot(runs, model_iip3, folder / arguments.twotone_plot)
    except (PlotError, twotone.TwotoneError, KeyError, TypeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
