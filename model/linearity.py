# ============================================================================
# linearity.py -- IIP3 from gm and gm3 tables
# ============================================================================

import math

import numpy as np

from .conversion import ModelError

PORT_OHM = 50.0
FIT_ORDER = 7


# ----------------------------------------------------------------------------
# Taylor coefficients of a pair
# ----------------------------------------------------------------------------

def odd_coefficients(voltage, current, span):
    """gm and gm3 of a differential pair from a DC sweep.

    current is the differential output current against the differential
    input voltage. Only the odd part is fitted, over |v| <= span, as
    i = gm v + gm3 v^3 + ..., so gm3 is the third derivative over 6.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise ModelError("voltage and current must be equal vectors")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ModelError("sweep holds a non-finite sample")
    if voltage.min() > -span or voltage.max() < span:
        raise ModelError(f"sweep does not reach +/-{span} V")
    positive = np.unique(voltage[(voltage > 0) & (voltage <= span * (1 + 1e-9))])
    if positive.size < FIT_ORDER + 1:
        raise ModelError(f"too few sweep points within {span} V")
    order = np.argsort(voltage)
    rising = np.interp(positive, voltage[order], current[order])
    falling = np.interp(-positive, voltage[order], current[order])
    odd = (rising - falling) / 2

    powers = np.arange(1, FIT_ORDER + 1, 2)
    basis = positive[:, None] ** powers[None, :]
    coefficients, *_ = np.linalg.lstsq(basis, odd, rcond=None)
    return coefficients[0], coefficients[1]


def iip3_amplitude(gm, gm3):
    """Input amplitude at which the third-order product meets the fundamental."""
    if gm == 0 or gm3 == 0 or not (math.isfinite(gm) and math.isfinite(gm3)):
        raise ModelError(f"no intercept for gm {gm!r} and gm3 {gm3!r}")
    return math.sqrt(4 / 3 * abs(gm / gm3))


def weaker_intercept(sweeps, span):
    """Gate intercept of the less linear of several pairs' DC sweeps."""
    if not sweeps:
        raise ModelError("no sweeps")
    return min(iip3_amplitude(*odd_coefficients(voltage, current, span))
               for voltage, current in sweeps)


# ----------------------------------------------------------------------------
# Port referral
# ----------------------------------------------------------------------------

def available_dbm(incident):
    """Available power of a tone of this incident peak voltage at 50 ohm."""
    if not incident > 0:
        raise ModelError(f"incident voltage must be positive, got {incident!r}")
    return 10 * math.log10(incident ** 2 / (2 * PORT_OHM) / 1e-3)


def iip3_dbm(gate_amplitude, stepup):
    """Per-tone IIP3 at the port, from the gate intercept and the step-up."""
    if not stepup > 0:
        raise ModelError(f"step-up must be positive, got {stepup!r}")
    return available_dbm(gate_amplitude / stepup)
