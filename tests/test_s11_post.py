# ============================================================================
# test_s11_post.py -- known answers and bad inputs for s11_post
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "s11_post.py"
FREQ = np.arange(2.300e9, 2.600e9 + 1, 5e6)
CENTER = 2.44e9
HEADER = " frequency         vport             vport             iport             iport\n"


def write_port(folder, state, impedance, freq=FREQ):
    current = np.full(len(freq), 0.004 - 0.003j)
    voltage = impedance * current
    rows = [
        f" {f:.10e} {v.real:.10e} {v.imag:.10e} {i.real:.10e} {i.imag:.10e}\n"
        for f, v, i in zip(freq, voltage, current)
    ]
    (folder / f"s11_{state}.txt").write_text(HEADER + "".join(rows))


def write_both(folder, impedance_a, impedance_b):
    write_port(folder, "state_a", impedance_a)
    write_port(folder, "state_b", impedance_b)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=folder, env=environment, capture_output=True, text=True
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def db(gamma):
    return 20 * math.log10(abs(gamma))


def gamma(impedance):
    return (impedance - 50) / (impedance + 50)


def assert_failed(result):
    assert result.returncode != 0
    assert "s11_post:" in result.stderr
    assert "=" not in result.stdout


# known answers

def test_pure_resistor(tmp_path):
    write_both(tmp_path, np.full(len(FREQ), 100.0), np.full(len(FREQ), 100.0))
    values = figures(run_post(tmp_path))
    assert values["s11_max_db"] == pytest.approx(-9.542, abs=0.002)
    assert values["s11_center_db"] == pytest.approx(-9.542, abs=0.002)

    network = skrf.Network(str(tmp_path / "s11_state_a.s1p"))
    assert network.s[:, 0, 0] == pytest.approx(np.full(len(FREQ), 1 / 3), abs=1e-6)


def test_series_rl(tmp_path):
    inductance = 50 / (2 * math.pi * CENTER)
    impedance = 50 + 2j * math.pi * FREQ * inductance
    write_both(tmp_path, impedance, impedance)
    values = figures(run_post(tmp_path))

    # reactance rises with frequency, so the upper band edge is worst
    upper = 50 + 2j * math.pi * 2.48e9 * inductance
    assert values["s11_max_db"] == pytest.approx(db(gamma(upper)), abs=0.002)
    assert values["s11_center_db"] == pytest.approx(-6.990, abs=0.002)

    # 0.2 + 0.4j at the centre; a conjugate or sign slip moves the phase
    network = skrf.Network(str(tmp_path / "s11_state_b.s1p"))
    center = network.s[np.argmin(abs(network.f - CENTER)), 0, 0]
    assert center == pytest.approx(0.2 + 0.4j, abs=1e-6)


# worst case picking

@pytest.mark.parametrize("worst_state", ["state_a", "state_b"])
def test_worst_state(tmp_path, worst_state):
    better_state = "state_b" if worst_state == "state_a" else "state_a"
    write_port(tmp_path, worst_state, np.full(len(FREQ), 100.0))
    write_port(tmp_path, better_state, np.full(len(FREQ), 60.0))
    values = figures(run_post(tmp_path))
    assert values["s11_max_db"] == pytest.approx(db(gamma(100.0)), abs=0.002)
    assert values["s11_center_db"] == pytest.approx(db(gamma(100.0)), abs=0.002)


@pytest.mark.parametrize("worst_freq", [2.405e9, 2.460e9, 2.480e9])
def test_worst_frequency(tmp_path, worst_freq):
    impedance = np.full(len(FREQ), 55.0)
    impedance[np.isclose(FREQ, worst_freq)] = 80.0

    # just outside the band, much worse, and ignored
    impedance[np.isclose(FREQ, 2.400e9)] = 500.0
    impedance[np.isclose(FREQ, 2.485e9)] = 500.0
    write_both(tmp_path, impedance, np.full(len(FREQ), 55.0))
    values = figures(run_post(tmp_path))
    assert values["s11_max_db"] == pytest.approx(db(gamma(80.0)), abs=0.002)
    assert values["s11_center_db"] == pytest.approx(db(gamma(55.0)), abs=0.002)


# bad input

def test_missing_file(tmp_path):
    write_port(tmp_path, "state_a", np.full(len(FREQ), 100.0))
    assert_failed(run_post(tmp_path))


def test_missing_run_folder_variable(tmp_path):
    write_both(tmp_path, np.full(len(FREQ), 100.0), np.full(len(FREQ), 100.0))
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment, capture_output=True, text=True
    )
    assert_failed(result)


@pytest.mark.parametrize(
    "damage",
    ["empty", "header_only", "text_in_row", "short_row", "nan", "zero_current", "no_header", "binary"],
)
def test_garbled_file(tmp_path, damage):
    write_both(tmp_path, np.full(len(FREQ), 100.0), np.full(len(FREQ), 100.0))
    path = tmp_path / "s11_state_b.txt"
    lines = path.read_text().splitlines(keepends=True)
    if damage == "empty":
        path.write_text("")
    elif damage == "header_only":
        path.write_text(lines[0])
    elif damage == "text_in_row":
        lines[30] = " 2.4500000000e+09 garbage\n"
        path.write_text("".join(lines))
    elif damage == "short_row":
        lines[30] = " ".join(lines[30].split()[:3]) + "\n"
        path.write_text("".join(lines))
    elif damage == "nan":
        fields = lines[30].split()
        fields[1] = "nan"
        lines[30] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif damage == "zero_current":
        fields = lines[30].split()
        fields[3] = fields[4] = "0.0"
        lines[30] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif damage == "no_header":
        path.write_text("".join(lines[1:]))
    elif damage == "binary":
        path.write_bytes(b"\xff\xfe\x00\x81" * 64)
    assert_failed(run_post(tmp_path))


def test_band_not_covered(tmp_path):
    short = FREQ[FREQ <= 2.45e9]
    write_port(tmp_path, "state_a", np.full(len(FREQ), 100.0))
    write_port(tmp_path, "state_b", np.full(len(short), 100.0), freq=short)
    assert_failed(run_post(tmp_path))
