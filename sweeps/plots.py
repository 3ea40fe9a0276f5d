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


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("results")
    parser.add_argument("folder")
    parser.add_argument("--model", help="model figures written by model_records.py")
    arguments = parser.parse_args(argv)

    try:
        data = load(arguments.results)
        folder = Path(arguments.folder)
        gain_plot(data, folder / "gain_vs_frequency.png")
        drop_plot(data, folder / "drop_vs_code.png")
        s11_plot(data, folder / "s11.png")
        if arguments.model:
            noise_plot(load_model(arguments.model), folder / "noise_contributors.png")
    except (PlotError, KeyError, TypeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
