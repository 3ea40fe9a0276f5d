# ============================================================================
# conversion.py -- conversion gain of the switched pairs
# ============================================================================

import math

import numpy as np


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Small-signal terms
# ----------------------------------------------------------------------------

def transfer(output_phasor, input_phasor):
    """Magnitude of one .ac phasor over another."""
    if input_phasor == 0:
        raise ModelError("zero input phasor")
    return abs(output_phasor / input_phasor)


def step_up(gate_diff, incident):
    """Port step-up: differential gate voltage over the incident port voltage."""
    return transfer(gate_diff, incident)


# ----------------------------------------------------------------------------
# Commutation
# ----------------------------------------------------------------------------

def first_harmonic(time, current, period):
    """Complex first Fourier coefficient of current over whole periods.

    The samples may be unevenly spaced, as a transient writes them. The
    span must hold a whole number of periods, within 1 %.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 16:
        raise ModelError("time and current must be equal vectors of at least 16 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ModelError("time or current holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time does not rise")
    span = time[-1] - time[0]
    periods = round(span / period)
    if periods < 1 or abs(span / period - periods) > 0.01:
        raise ModelError(f"span of {span / period:.3f} periods is not a whole number")
    phase = np.exp(-2j * math.pi * time / period)
    return 2 / span * np.trapezoid(current * phase, time)


def commutation_factor(time, current, period, level_on, level_off):
    """First harmonic of a switched current, normalised to a square window.

    An ideal square window between level_on and level_off has a first
    harmonic of (2/pi)(level_on - level_off), so it gives exactly 1, and a
    window of duty d gives sin(pi d).
    """
    swing = level_on - level_off
    if not swing > 0:
        raise ModelError(f"held on level {level_on:.4g} is not above the off level {level_off:.4g}")
    return abs(first_harmonic(time, current, period)) / (2 / math.pi * swing)


# ----------------------------------------------------------------------------
# Conversion gain
# ----------------------------------------------------------------------------

def conversion_gain(stepup, gm_zout, commutation):
    """(2/pi) x step-up x gm Zout x commutation, as a voltage ratio."""
    for name, value in (("step-up", stepup), ("gm Zout", gm_zout), ("commutation", commutation)):
        if not (value > 0 and math.isfinite(value)):
            raise ModelError(f"{name} must be positive and finite, got {value!r}")
    return 2 / math.pi * stepup * gm_zout * commutation


def decibels(ratio):
    if not ratio > 0:
        raise ModelError(f"cannot take dB of {ratio!r}")
    return 20 * math.log10(ratio)
