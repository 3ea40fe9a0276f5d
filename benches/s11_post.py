#!/usr/bin/env python3
# ============================================================================
# s11_post.py -- S11 of the RF port from the s11 bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np
import skrf

STATES = ("state_a", "state_b")
BAND_HZ = (2.405e9, 2.480e9)
CENTER_HZ = 2.44e9
Z0_OHM = 50.0


class PortDataError(Exception):
    pass


def read_port(path):
    """Frequency and differential port impedance from one wrdata file."""
    if not path.is_file():
        raise PortDataError(f"{path}: missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise PortDataError(f"{path}: not text") from None
    if not lines or not lines[0].split() or lines[0].split()[0] != "frequency":
        raise PortDataError(f"{path}: no wrdata header")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PortDataError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 5:
        raise PortDataError(f"{path}: expected 5 columns and 2 or more rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise PortDataError(f"{path}: NaN or infinite value")

    freq = data[:, 0]
    voltage = data[:, 1] + 1j * data[:, 2]
    current = data[:, 3] + 1j * data[:, 4]
    if np.any(np.diff(freq) <= 0):
        raise PortDataError(f"{path}: frequency not increasing")
    if freq[0] > BAND_HZ[0] or freq[-1] < BAND_HZ[1]:
        raise PortDataError(f"{path}: {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover the band")
    if np.any(current == 0):
        raise PortDataError(f"{path}: zero port current")
    return freq, voltage / current


def s11_network(freq, impedance):
    s = skrf.network.z2s(impedance.reshape(-1, 1, 1), z0=Z0_OHM)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z0_OHM)


def band_db(network):
    """Worst S11 over the band and S11 at the centre, in dB."""
    freq = network.f
    s11 = network.s[:, 0, 0]
    inside = freq[(freq > BAND_HZ[0]) & (freq < BAND_HZ[1])]
    points = np.concatenate(([BAND_HZ[0], BAND_HZ[1], CENTER_HZ], inside))

    # interpolate real and imaginary parts so the band edges count exactly
    values = np.interp(points, freq, s11.real) + 1j * np.interp(points, freq, s11.imag)
    magnitude_db = 20 * np.log10(np.abs(values))
    if not np.all(np.isfinite(magnitude_db)):
        raise PortDataError("S11 is not finite in the band")
    return magnitude_db.max(), magnitude_db[2]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise PortDataError("SIGNOFF_DIR is not set")
    run_dir = Path(run_dir)

    worst = []
    center = []
    for state in STATES:
        freq, impedance = read_port(run_dir / f"s11_{state}.txt")
        network = s11_network(freq, impedance)
        network.write_touchstone(filename=f"s11_{state}", dir=run_dir)
        state_worst, state_center = band_db(network)
        worst.append(state_worst)
        center.append(state_center)

    print(f"s11_max_db = {max(worst):.3f}")
    print(f"s11_center_db = {max(center):.3f}")


if __name__ == "__main__":
    try:
        main()
    except PortDataError as error:
        print(f"s11_post: {error}", file=sys.stderr)
        sys.exit(1)
