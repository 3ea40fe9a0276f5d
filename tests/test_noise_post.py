# ============================================================================
# test_noise_post.py -- known answers and bad inputs for noise_post
# ============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "noise_post.py"
CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
RF_HZ = 2.44e9
IF_HZ = 2.5e6

GAIN = 7.0
LO_PERIOD = 1 / 2.4e9
HELD_CURRENT = 2.6e-4
LOW_LEVEL = 0.03
HIGH_LEVEL = 1.05
TRANSFER = complex(0.45, -0.8)
GATE_PHASOR = complex(0.78, 0.05)
NMOS = "msky130_fd_pr__nfet_01v8_lvt"

# Devices of the two netlist views in tests/cases, named as in the noise
# leaves. A flat resistor is the kit's fixed-width cell, whose noise comes
# from the x0 inside it.
CORE_FINGERS = ("ma1_0", "ma1_1", "ma2_0", "ma2_1", "mb1_0", "mb1_1", "mb2_0", "mb2_1")
VIEWS = {
    "hierarchical": {
        **{finger: f"xcore.xcore.x{finger}" for finger in CORE_FINGERS},
        "rcp": "xcore.xload.xrcp",
        "rcn": "xcore.xload.xrcn",
        "msn": "xcore.xload.xmsn",
        "replica": "xbias.xra",
        "replica_load": "xbias.xrl",
    },
    "flat": {
        "ma1_0": "xcore.x6",
        "ma1_1": "xcore.x12",
        "ma2_0": "xcore.x19",
        "ma2_1": "xcore.x1",
        "mb1_0": "xcore.x3",
        "mb1_1": "xcore.x21",
        "mb2_0": "xcore.x15",
        "mb2_1": "xcore.x9",
        "rcp": "xcore.x16.x0",
        "rcn": "xcore.x7.x0",
        "msn": "xcore.x0",
        "replica": "xbias.xra",
        "replica_load": "xbias.xrl",
    },
}


# cases written while an off pair never counted
OFF_PAIR_COUNTS = pytest.mark.xfail(
    strict=True,
    reason="listed miss: the off pair's noise counts since the off state is held at the running copy's high level",
)


def source_density(kelvin=290.0, transfer=TRANSFER):
    """Both 25 ohm source resistors seen at the gates."""
    return 4 * BOLTZMANN * kelvin * 50 * abs(transfer) ** 2


def signal(gain=GAIN, transfer=TRANSFER, factor=1.0):
    """Source share at the IF in the signal band, the noise factor's denominator."""
    return (2 / math.pi * factor) ** 2 * gain**2 * source_density(transfer=transfer)


def core_leaves(device, white=0.0, flicker=0.0):
    return {f"onoise.m.{device}.{NMOS}.id": white, f"onoise.m.{device}.{NMOS}.1overf": flicker}


def resistor_leaves(device, value=0.0):
    return {f"onoise_r.{device}.rbody_thermal": value, f"onoise_r.{device}.rbody_1overf": 0.0}


class State:
    """One switch state of a made-up mixer, quiet except for its source."""

    def __init__(self, conducting="a", view="hierarchical"):
        devices = VIEWS[view]
        self.conducting = conducting
        self.gain = GAIN
        self.transfer = TRANSFER
        self.source_kelvin = 290.0
        self.termination = 0.0
        self.inductor = 0.0
        self.core = {devices[finger]: (0.0, 0.0) for finger in CORE_FINGERS}
        self.load = {devices["rcp"]: 0.0, devices["rcn"]: 0.0}
        self.off_level = HIGH_LEVEL

    def gate_leaves(self):
        side = source_density(self.source_kelvin, self.transfer) / 2
        leaves = {
            "onoise_rsrcp_thermal": side,
            "onoise_rsrcp_1overf": 0.0,
            "onoise_rsrcn_thermal": side,
            "onoise_rsrcn_1overf": 0.0,
            "onoise_r.xrf.rsp_thermal": self.inductor / 2,
            "onoise_r.xrf.rsn_thermal": self.inductor / 2,
        }
        for device in ("xrf.xrtp1", "xrf.xrtn1"):
            leaves.update(resistor_leaves(device, self.termination / 2))
        for device in self.core:
            leaves.update(core_leaves(device, white=1e-24))
        return leaves

    def if_leaves(self):
        # baseband source noise is commutated away and must not count
        leaves = {"onoise_rsrcp_thermal": 5e-15, "onoise_rsrcn_thermal": 5e-15}
        leaves.update(resistor_leaves("xrf.xrtp1", 3e-15))
        for device, (white, flicker) in self.core.items():
            leaves.update(core_leaves(device, white, flicker))
        for device, value in self.load.items():
            leaves.update(resistor_leaves(device, value))
        return leaves

    def source_nodes(self):
        return (LOW_LEVEL, self.off_level) if self.conducting == "a" else (self.off_level, LOW_LEVEL)

    def drives(self):
        return (1.8, 0.0) if self.conducting == "a" else (0.0, 1.8)

    def held(self):
        return HELD_CURRENT if self.conducting == "a" else -HELD_CURRENT


def with_totals(leaves):
    """Add each device's own total, as the simulator writes it."""
    table = dict(leaves)
    for name, value in leaves.items():
        for suffix in ("_thermal", "_1overf"):
            if name.endswith(suffix):
                parent = name[: -len(suffix)]
                break
        else:
            parent = name.rsplit(".", 1)[0]
        table[parent] = table.get(parent, 0.0) + value
    return table


def write_row(path, names, values):
    header = " ".join(f"{name:<17}" for name in names)
    row = " ".join(f"{value: .10e}" for value in values)
    path.write_text(f" {header}\n {row}\n")


def write_noise(path, frequency, leaves):
    table = with_totals(leaves)
    names = ["frequency", "frequency", "inoise_spectrum", *table, "onoise_spectrum"]
    values = [frequency, frequency, 1e-18, *table.values(), sum(leaves.values())]
    write_row(path, names, values)


def write_phasors(path, frequency, phasors):
    names, values = ["frequency"], [frequency]
    for name, phasor in phasors.items():
        names += [name, name]
        values += [phasor.real, phasor.imag]
    write_row(path, names, values)


def write_state(folder, name, state):
    low_a, low_b = state.source_nodes()
    write_row(
        folder / f"noise_op_{name}.txt",
        ["vdd", "v(vdd)", "v(if_p)", "v(if_n)", "v(drv_p)", "v(drv_n)", "v(xcore.src_a)", "v(xcore.src_b)", "held_diff"],
        [1.8, 1.8, 0.9, 0.9, *state.drives(), low_a, low_b, state.held()],
    )
    write_phasors(
        folder / f"noise_gain_{name}.txt",
        IF_HZ,
        {"if_diff": state.gain * GATE_PHASOR * 1j, "gate_diff": GATE_PHASOR},
    )
    write_phasors(folder / f"noise_port_{name}.txt", RF_HZ, {"gate_diff": state.transfer, "emf": 1 + 0j})
    write_noise(folder / f"noise_gate_{name}.txt", RF_HZ, state.gate_leaves())
    write_noise(folder / f"noise_if_{name}.txt", IF_HZ, state.if_leaves())


def square_window(time, duty=0.5, swing=2 * HELD_CURRENT):
    """Running current between the held levels, on for duty of each period."""
    phase = (time / LO_PERIOD) % 1
    on = (phase < duty / 2) | (phase >= 1 - duty / 2)
    return [swing / 2 if value else -swing / 2 for value in on]


def write_commutation(folder, factor=1.0, periods=12.5, points=6000, window=None):
    """A running current whose first harmonic is factor times a square window's."""
    start = 24.79e-9
    time = [start + periods * LO_PERIOD * index / (points - 1) for index in range(points)]
    if window is None:
        amplitude = factor * 2 / math.pi * 2 * HELD_CURRENT
        current = [amplitude * math.cos(2 * math.pi * moment / LO_PERIOD) + 3e-5 for moment in time]
    else:
        current = window(time)
    lines = [" time              core_diff"]
    lines += [f" {moment:.10e} {value: .10e}" for moment, value in zip(time, current)]
    (folder / "noise_commutation.txt").write_text("\n".join(lines) + "\n")


def source_wave(time, high, drift=0.0, phase=0.0):
    """A source node between LOW_LEVEL and high, flat at both, drifting per period."""
    cycles = np.asarray(time) / LO_PERIOD + phase
    ramp = np.clip(2 * np.sin(2 * np.pi * cycles), 0, 1)
    return LOW_LEVEL + (high + drift * (cycles - cycles[-1]) - LOW_LEVEL) * ramp


def write_levels(folder, high_a=HIGH_LEVEL, high_b=HIGH_LEVEL, drift_a=0.0, drift_b=0.0, periods=12.5, points=6000):
    """The running copy's source nodes, pair B's half a period after pair A's."""
    start = 24.79e-9
    time = start + periods * LO_PERIOD * np.arange(points) / (points - 1)
    node_a = source_wave(time, high_a, drift_a)
    node_b = source_wave(time, high_b, drift_b, phase=0.5)
    lines = [" time              xcopyrun.src_a    xcopyrun.src_b"]
    lines += [f" {moment:.10e} {a: .10e} {b: .10e}" for moment, a, b in zip(time, node_a, node_b)]
    (folder / "noise_source_levels.txt").write_text("\n".join(lines) + "\n")


def write_bench(folder, state_a, state_b, view="hierarchical", factor=1.0):
    write_state(folder, "state_a", state_a)
    write_state(folder, "state_b", state_b)
    write_commutation(folder, factor)
    write_levels(folder)
    shutil.copy(CASES / "noise_bench.sp", folder / "run.sp")
    shutil.copy(CASES / f"noise_cells_{view}.spice", folder / "cells.spice")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=folder, env=environment, capture_output=True, text=True
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    assert "estimate from .noise at the switch states" in result.stdout
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def assert_failed(result, words):
    assert result.returncode != 0
    assert "noise_post:" in result.stderr
    assert words in result.stderr
    assert "=" not in result.stdout


def db(factor):
    return 10 * math.log10(factor)


def quiet_bench(folder):
    write_bench(folder, State("a"), State("b"))


# known answers

def test_source_only_is_signal_plus_image(tmp_path):
    quiet_bench(tmp_path)
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(2), abs=0.002)
    assert values["gate_gain"] == pytest.approx(GAIN, rel=1e-6)
    assert values["source_check_ratio"] == pytest.approx(1, abs=1e-6)
    assert values["rf_group_pct"] == pytest.approx(100, abs=0.01)
    assert values["cm_drop_v"] == pytest.approx(0.9, abs=1e-6)


def test_termination_counts_in_both_bands(tmp_path):
    state_a, state_b = State("a"), State("b")
    for state in (state_a, state_b):
        state.termination = source_density()
        state.inductor = source_density() / 2
    write_bench(tmp_path, state_a, state_b)
    assert figures(run_post(tmp_path))["nf_high_db"] == pytest.approx(db(5), abs=0.002)


def test_core_flicker_keeps_a_quarter(tmp_path):
    state_a, state_b = State("a"), State("b")
    state_a.core["xcore.xcore.xma1_0"] = (0.0, 4 * signal())
    write_bench(tmp_path, state_a, state_b)
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(3), abs=0.002)
    assert values["core_flicker_pct"] == pytest.approx(100 / 3, abs=0.01)


def test_core_white_keeps_a_half(tmp_path):
    state_a, state_b = State("a"), State("b")
    state_b.core["xcore.xcore.xmb2_0"] = (2 * signal(), 0.0)
    write_bench(tmp_path, state_a, state_b)
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(3), abs=0.002)
    assert values["core_white_pct"] == pytest.approx(100 / 3, abs=0.01)


def test_core_device_written_as_fingers(tmp_path):
    # two fingers of a quarter-weighted device add up like one device
    state_a, state_b = State("a"), State("b")
    for finger in range(2):
        state_a.core[f"xcore.xcore.xma1_{finger}"] = (0.0, 2 * signal())
    write_bench(tmp_path, state_a, state_b)
    assert figures(run_post(tmp_path))["nf_high_db"] == pytest.approx(db(3), abs=0.002)


@OFF_PAIR_COUNTS
@pytest.mark.parametrize("off_scale", [9.0, 1 / 9])
@pytest.mark.parametrize("pair_a_state", ["state_a", "state_b"])
def test_core_taken_where_it_conducts(tmp_path, off_scale, pair_a_state):
    states = {"state_a": State("a"), "state_b": State("b")}
    if pair_a_state == "state_b":
        states = {"state_a": State("b"), "state_b": State("a")}
    other = "state_b" if pair_a_state == "state_a" else "state_a"
    flicker = 4 * signal()
    states[pair_a_state].core["xcore.xcore.xma2_1"] = (0.0, flicker)
    states[other].core["xcore.xcore.xma2_1"] = (0.0, off_scale * flicker)
    write_bench(tmp_path, states["state_a"], states["state_b"])
    assert figures(run_post(tmp_path))["nf_high_db"] == pytest.approx(db(3), abs=0.002)


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_if_group_is_state_average(tmp_path, first, second):
    state_a, state_b = State("a"), State("b")
    state_a.load["xcore.xload.xrcp"] = first * signal()
    state_b.load["xcore.xload.xrcp"] = second * signal()
    write_bench(tmp_path, state_a, state_b)
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(4), abs=0.002)
    assert values["if_group_pct"] == pytest.approx(50, abs=0.01)


@pytest.mark.parametrize("first, second", [(6.0, 8.0), (8.0, 6.0)])
def test_gain_is_state_average(tmp_path, first, second):
    state_a, state_b = State("a"), State("b")
    state_a.gain, state_b.gain = first, second
    for state in (state_a, state_b):
        state.load["xcore.xload.xrcn"] = 10 * signal()
    write_bench(tmp_path, state_a, state_b)
    values = figures(run_post(tmp_path))
    assert values["gate_gain"] == pytest.approx(7.0, rel=1e-6)
    assert values["nf_high_db"] == pytest.approx(db(12), abs=0.002)


# commutation of the signal path

def test_square_window_gives_one(tmp_path):
    quiet_bench(tmp_path)
    write_commutation(tmp_path, window=lambda time: square_window(np.asarray(time)))
    values = figures(run_post(tmp_path))
    assert values["commutation"] == pytest.approx(1.0, abs=2e-3)


def test_gap_window_gives_sine_of_duty(tmp_path):
    # a conduction gap of 10 % of the period leaves duty 0.4, sin(0.4 pi)
    quiet_bench(tmp_path)
    write_commutation(tmp_path, window=lambda time: square_window(np.asarray(time), duty=0.4))
    values = figures(run_post(tmp_path))
    assert values["commutation"] == pytest.approx(math.sin(0.4 * math.pi), abs=2e-3)


@pytest.mark.parametrize("factor", [0.5, 0.9, 0.99])
def test_commutation_scales_the_signal_path(tmp_path, factor):
    # core white noise equal to the square-window signal: F = 2 + 1 / factor^2
    state_a, state_b = State("a"), State("b")
    state_b.core["xcore.xcore.xmb2_0"] = (2 * signal(), 0.0)
    write_bench(tmp_path, state_a, state_b, factor=factor)
    values = figures(run_post(tmp_path))
    assert values["commutation"] == pytest.approx(factor, rel=1e-4)
    assert values["nf_high_db"] == pytest.approx(db(2 + 1 / factor**2), abs=0.002)


@pytest.mark.parametrize("factor", [1.05, 9e5])
def test_factor_above_one_takes_the_square_window(tmp_path, factor):
    # held levels that do not bound the running current (a dead gate bias)
    # leave the signal path at the square window: F = 2 + 1
    state_a, state_b = State("a"), State("b")
    state_b.core["xcore.xcore.xmb2_0"] = (2 * signal(), 0.0)
    write_bench(tmp_path, state_a, state_b, factor=factor)
    values = figures(run_post(tmp_path))
    assert values["commutation"] == pytest.approx(factor, rel=1e-4)
    assert values["commutation_used"] == 1.0
    assert values["nf_high_db"] == pytest.approx(db(3), abs=0.002)
    assert values["nf_square_window_db"] == pytest.approx(db(3), abs=0.002)


def test_square_window_figure_ignores_the_factor(tmp_path):
    # F = 2 + 1 / 0.8^2 with the measured window, 3 with the square one
    state_a, state_b = State("a"), State("b")
    state_b.core["xcore.xcore.xmb2_0"] = (2 * signal(), 0.0)
    write_bench(tmp_path, state_a, state_b, factor=0.8)
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(2 + 1 / 0.8**2), abs=0.002)
    assert values["nf_square_window_db"] == pytest.approx(db(3), abs=0.002)


def test_source_and_image_keep_their_ratio(tmp_path):
    # source noise and signal pass the same window, so F stays 2
    write_bench(tmp_path, State("a"), State("b"), factor=0.8)
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(2), abs=0.002)


def test_held_levels_follow_the_conducting_pair(tmp_path):
    # the state files in either order give one factor
    state_a, state_b = State("b"), State("a")
    write_bench(tmp_path, state_a, state_b, factor=0.9)
    assert figures(run_post(tmp_path))["commutation"] == pytest.approx(0.9, rel=1e-4)


def test_swapped_held_levels_fail(tmp_path):
    state_a, state_b = State("a"), State("b")
    state_a.held = lambda: -HELD_CURRENT
    state_b.held = lambda: HELD_CURRENT
    write_bench(tmp_path, state_a, state_b)
    assert_failed(run_post(tmp_path), "is not above the off level")


def test_missing_commutation_fails(tmp_path):
    quiet_bench(tmp_path)
    (tmp_path / "noise_commutation.txt").unlink()
    assert_failed(run_post(tmp_path), "missing")


def test_short_commutation_fails(tmp_path):
    quiet_bench(tmp_path)
    write_commutation(tmp_path, periods=6)
    assert_failed(run_post(tmp_path), "shorter than 12 LO periods")


def test_garbled_commutation_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "noise_commutation.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_post(tmp_path), "unreadable")


def test_commutation_of_another_vector_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "noise_commutation.txt"
    path.write_text(path.read_text().replace("core_diff", "if_diff", 1))
    assert_failed(run_post(tmp_path), "expected time and core_diff")


def test_missing_held_level_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "noise_op_state_b.txt"
    header, row = path.read_text().splitlines()
    path.write_text(f"{header.replace('held_diff', 'vb')}\n{row}\n")
    assert_failed(run_post(tmp_path), "no held_diff")


def test_source_within_tolerance_passes(tmp_path):
    state_a, state_b = State("a"), State("b")
    state_b.source_kelvin = 290 * 1.015
    write_bench(tmp_path, state_a, state_b)
    assert figures(run_post(tmp_path))["source_check_ratio"] == pytest.approx(1.015, abs=1e-4)


# off pair at the running copy's high level

@pytest.mark.parametrize("state_name, device", [("state_a", "xcore.xcore.xmb1_0"), ("state_b", "xcore.xcore.xma1_0")])
def test_off_pair_white_keeps_a_half(tmp_path, state_name, device):
    # an off device's white noise through 1 - w: F = 2 + 1
    states = {"state_a": State("a"), "state_b": State("b")}
    states[state_name].core[device] = (2 * signal(), 0.0)
    write_bench(tmp_path, states["state_a"], states["state_b"])
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(3), abs=0.002)
    assert values["core_off_pct"] == pytest.approx(100 / 3, abs=0.01)
    assert values["core_white_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("on_flicker, off_flicker", [(4.0, 1.0), (1.0, 4.0)])
def test_off_flicker_adds_in_amplitude(tmp_path, on_flicker, off_flicker):
    # (sqrt 4 + sqrt 1)^2 / 4 = 9/4 of the signal, so F = 2 + 9/4
    state_a, state_b = State("a"), State("b")
    state_a.core["xcore.xcore.xma1_0"] = (0.0, on_flicker * signal())
    state_b.core["xcore.xcore.xma1_0"] = (0.0, off_flicker * signal())
    write_bench(tmp_path, state_a, state_b)
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(2 + 9 / 4), abs=0.002)
    assert values["core_flicker_pct"] == pytest.approx(100 * on_flicker / 4 / (2 + 9 / 4), abs=0.01)
    assert values["core_off_pct"] == pytest.approx(100 * (9 - on_flicker) / 4 / (2 + 9 / 4), abs=0.01)


def test_quiet_off_pair_changes_nothing(tmp_path):
    quiet_bench(tmp_path)
    values = figures(run_post(tmp_path))
    assert values["core_off_pct"] == 0
    assert values["off_source_v"] == pytest.approx(HIGH_LEVEL, abs=1e-9)


@pytest.mark.parametrize("high_a, high_b", [(1.05, 0.98), (0.98, 1.05)])
def test_off_source_is_the_lower_level(tmp_path, high_a, high_b):
    state_a, state_b = State("a"), State("b")
    state_a.off_level = high_b
    state_b.off_level = high_a
    write_bench(tmp_path, state_a, state_b)
    write_levels(tmp_path, high_a, high_b)
    assert figures(run_post(tmp_path))["off_source_v"] == pytest.approx(0.98, abs=1e-9)


@pytest.mark.parametrize("state_name", ["state_a", "state_b"])
@pytest.mark.parametrize("offset", [0.01, -0.01, 0.5])
def test_off_source_away_from_the_level_fails(tmp_path, state_name, offset):
    states = {"state_a": State("a"), "state_b": State("b")}
    states[state_name].off_level = HIGH_LEVEL + offset
    write_bench(tmp_path, states["state_a"], states["state_b"])
    assert_failed(run_post(tmp_path), f"{state_name}: off source node")


def test_off_source_within_tolerance_passes(tmp_path):
    state_a, state_b = State("a"), State("b")
    state_a.off_level = HIGH_LEVEL + 1.5e-3
    state_b.off_level = HIGH_LEVEL - 1.5e-3
    write_bench(tmp_path, state_a, state_b)
    assert figures(run_post(tmp_path))["nf_high_db"] == pytest.approx(db(2), abs=0.002)


@pytest.mark.parametrize("node, drift", [("a", 3e-4), ("a", -3e-4), ("b", 3e-4), ("b", -3e-4)])
def test_unsettled_level_fails(tmp_path, node, drift):
    # 0.3 mV a period at the top, about 1.4 mV of period average over twelve
    quiet_bench(tmp_path)
    write_levels(tmp_path, **{f"drift_{node}": drift})
    assert_failed(run_post(tmp_path), f"xcopyrun.src_{node} period averages spread over")


@pytest.mark.parametrize("drift", [1.5e-4, -1.5e-4])
def test_slow_drift_passes(tmp_path, drift):
    quiet_bench(tmp_path)
    write_levels(tmp_path, drift_a=drift, drift_b=drift)
    assert figures(run_post(tmp_path))["nf_high_db"] == pytest.approx(db(2), abs=0.002)


def test_dead_rail_still_gives_a_figure(tmp_path):
    # a dead gate bias left the off source 1.9 mV over the on source
    state_a, state_b = State("a"), State("b")
    state_a.off_level = state_b.off_level = LOW_LEVEL + 1.9e-3
    write_bench(tmp_path, state_a, state_b)
    write_levels(tmp_path, LOW_LEVEL + 1.9e-3, LOW_LEVEL + 1.9e-3)
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(2), abs=0.002)
    assert values["off_source_v"] == pytest.approx(LOW_LEVEL + 1.9e-3, abs=1e-9)


def edit_op(folder, state_name, column, value):
    path = folder / f"noise_op_{state_name}.txt"
    header, row = path.read_text().splitlines()
    fields = row.split()
    fields[header.split().index(column)] = f"{value:.10e}"
    path.write_text(f"{header}\n {' '.join(fields)}\n")


@pytest.mark.parametrize("state_name", ["state_a", "state_b"])
@pytest.mark.parametrize("level", [0.0, 1.8])
def test_both_drives_alike_fail(tmp_path, state_name, level):
    quiet_bench(tmp_path)
    edit_op(tmp_path, state_name, "v(drv_p)", level)
    edit_op(tmp_path, state_name, "v(drv_n)", level)
    assert_failed(run_post(tmp_path), "no switch state")


@pytest.mark.parametrize("state_name, conducting", [("state_a", "a"), ("state_b", "b")])
def test_source_not_held_low_fails(tmp_path, state_name, conducting):
    quiet_bench(tmp_path)
    edit_op(tmp_path, state_name, f"v(xcore.src_{conducting})", 0.15)
    assert_failed(run_post(tmp_path), f"source node {conducting} at 0.150 V with its switch on, over 0.1 V")


@pytest.mark.parametrize("state_name", ["state_a", "state_b"])
def test_drives_swapped_against_the_sources_fail(tmp_path, state_name):
    # drv names one pair and the source nodes the other
    quiet_bench(tmp_path)
    drive_p = 1.8 if state_name == "state_b" else 0.0
    edit_op(tmp_path, state_name, "v(drv_p)", drive_p)
    edit_op(tmp_path, state_name, "v(drv_n)", 1.8 - drive_p)
    assert_failed(run_post(tmp_path), "with its switch on, over 0.1 V")


def test_missing_drive_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "noise_op_state_a.txt"
    header, row = path.read_text().splitlines()
    path.write_text(f"{header.replace('v(drv_n)', 'v(drv)')}\n{row}\n")
    assert_failed(run_post(tmp_path), "no v(drv_n)")


def test_missing_levels_fail(tmp_path):
    quiet_bench(tmp_path)
    (tmp_path / "noise_source_levels.txt").unlink()
    assert_failed(run_post(tmp_path), "missing")


def test_short_levels_fail(tmp_path):
    quiet_bench(tmp_path)
    write_levels(tmp_path, periods=6)
    assert_failed(run_post(tmp_path), "shorter than 12 LO periods")


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("e-", "x-", "unreadable"),
        ("xcopyrun.src_b", "xcopyheld.src_b", "expected time and xcopyrun.src_a and xcopyrun.src_b"),
        ("xcopyrun.src_a    xcopyrun.src_b", "xcopyrun.src_b    xcopyrun.src_a", "expected time and"),
    ],
)
def test_garbled_levels_fail(tmp_path, old, new, words):
    quiet_bench(tmp_path)
    path = tmp_path / "noise_source_levels.txt"
    lines = path.read_text().splitlines()
    index = 0 if "src" in old else 40
    lines[index] = lines[index].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_post(tmp_path), words)


def test_levels_with_nan_fail(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "noise_source_levels.txt"
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[2] = "nan"
    lines[100] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_post(tmp_path), "NaN")


def test_ragged_levels_fail(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "noise_source_levels.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_post(tmp_path), "too few or ragged rows")


# one circuit, hierarchical and flat

def view_bench(folder, view, data_view=None):
    """Known noise on both views: 13 times the source's signal-band share."""
    devices = VIEWS[data_view or view]
    states = State("a", data_view or view), State("b", data_view or view)
    for state in states:
        state.core[devices["msn"]] = (2 * signal(), 0.0)
        state.core[devices["replica"]] = (0.0, 4 * signal())
        state.load[devices["replica_load"]] = signal()

    # conducting devices, one with drain and source exchanged when flat
    states[0].core[devices["ma1_1"]] = (0.0, 4 * signal())
    states[1].core[devices["mb2_0"]] = (2 * signal(), 0.0)

    # the pair that is off must not count
    states[0].core[devices["mb1_0"]] = (0.0, 40 * signal())
    states[1].core[devices["ma2_1"]] = (40 * signal(), 0.0)

    states[0].load[devices["rcn"]] = signal()
    states[1].load[devices["rcn"]] = 3 * signal()
    write_bench(folder, *states, view=view)


@OFF_PAIR_COUNTS
@pytest.mark.parametrize("view", ["hierarchical", "flat"])
def test_both_views_give_one_answer(tmp_path, view):
    # 2 source and image, 1 + 1 core, 2 R_CM, 2 PMOS source, 4 + 1 replica
    view_bench(tmp_path, view)
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(13), abs=0.002)
    assert values["core_flicker_pct"] == pytest.approx(100 / 13, abs=0.01)
    assert values["core_white_pct"] == pytest.approx(100 / 13, abs=0.01)
    assert values["if_group_pct"] == pytest.approx(900 / 13, abs=0.01)


@pytest.mark.parametrize("view, data_view", [("hierarchical", "flat"), ("flat", "hierarchical")])
def test_noise_of_the_other_view_fails(tmp_path, view, data_view):
    view_bench(tmp_path, view, data_view)
    assert_failed(run_post(tmp_path), "not from a device of run.sp")


def edit_netlist(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize(
    "view, old, new, words",
    [
        ("hierarchical", "src_a", "net7", "no core device from src_a to if_p"),
        ("flat", "src_a", "net7", "no core device from src_a to if_n"),
        ("flat", "src_b", "net7", "no core device from src_b to if_p"),
        ("hierarchical", "XRCP vdd if_p", "XRCP vdd net7", "no R_CM from vdd to if_p"),
        ("flat", "X7 if_n vdd", "X7 net7 vdd", "no R_CM from vdd to if_n"),
    ],
)
def test_netlist_without_core_or_load_fails(tmp_path, view, old, new, words):
    view_bench(tmp_path, view)
    edit_netlist(tmp_path, "cells.spice", old, new)
    assert_failed(run_post(tmp_path), words)


@pytest.mark.parametrize(
    "edits, words",
    [
        ([("X16 vdd if_p", "X16 vdd net7")], "no R_CM from vdd to if_p"),
        (
            [("X6 if_p gate_p src_a", "X6 if_p gate_p net7"), ("X12 src_a gate_p", "X12 net7 gate_p")],
            "no core device from src_a to if_p",
        ),
    ],
)
def test_lookup_stays_inside_mixer_core(tmp_path, edits, words):
    # the replica's nets inside bias carry the core's names
    view_bench(tmp_path, "flat")
    for old, new in edits:
        edit_netlist(tmp_path, "cells.spice", old, new)
    assert_failed(run_post(tmp_path), words)


# source not at 290 K

def test_hot_source_fails(tmp_path):
    state_a, state_b = State("a"), State("b")
    state_a.source_kelvin = state_b.source_kelvin = 358.15
    write_bench(tmp_path, state_a, state_b)
    assert_failed(run_post(tmp_path), "358 K")


@pytest.mark.parametrize("hot_state", ["state_a", "state_b"])
def test_one_hot_state_fails(tmp_path, hot_state):
    states = {"state_a": State("a"), "state_b": State("b")}
    states[hot_state].source_kelvin = 300.15
    write_bench(tmp_path, states["state_a"], states["state_b"])
    assert_failed(run_post(tmp_path), "4kTR")


def test_cold_source_fails(tmp_path):
    state_a, state_b = State("a"), State("b")
    state_a.source_kelvin = state_b.source_kelvin = 233.15
    write_bench(tmp_path, state_a, state_b)
    assert_failed(run_post(tmp_path), "4kTR")


# missing or garbled input

@pytest.mark.parametrize("kind", ["op", "gain", "port", "gate", "if"])
def test_missing_file_fails(tmp_path, kind):
    quiet_bench(tmp_path)
    (tmp_path / f"noise_{kind}_state_b.txt").unlink()
    assert_failed(run_post(tmp_path), "missing")


@pytest.mark.parametrize("kind", ["op", "gain", "port", "gate", "if"])
def test_empty_file_fails(tmp_path, kind):
    quiet_bench(tmp_path)
    (tmp_path / f"noise_{kind}_state_a.txt").write_text("")
    assert_failed(run_post(tmp_path), "one data row")


def test_garbled_number_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "noise_if_state_a.txt"
    header, row = path.read_text().splitlines()
    path.write_text(f"{header}\n{row.replace('e-', 'x-', 1)}\n")
    assert_failed(run_post(tmp_path), "unreadable")


def test_nan_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "noise_gate_state_b.txt"
    header, row = path.read_text().splitlines()
    fields = row.split()
    fields[5] = "nan"
    path.write_text(f"{header}\n {' '.join(fields)}\n")
    assert_failed(run_post(tmp_path), "NaN")


def test_short_row_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "noise_port_state_a.txt"
    header, row = path.read_text().splitlines()
    path.write_text(f"{header}\n{row.rsplit(' ', 1)[0]}\n")
    assert_failed(run_post(tmp_path), "names but")


def test_wrong_frequency_fails(tmp_path):
    quiet_bench(tmp_path)
    state = State("a")
    write_noise(tmp_path / "noise_if_state_a.txt", RF_HZ, state.if_leaves())
    assert_failed(run_post(tmp_path), "frequency")


def test_sources_not_adding_up_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "noise_gate_state_a.txt"
    header, row = path.read_text().splitlines()
    fields = row.split()
    fields[-1] = f"{2 * float(fields[-1]):.10e}"
    path.write_text(f"{header}\n {' '.join(fields)}\n")
    assert_failed(run_post(tmp_path), "add to")


def test_negative_density_fails(tmp_path):
    state_a = State("a")
    state_a.load["xcore.xload.xrcp"] = -1e-17
    write_bench(tmp_path, state_a, State("b"))
    assert_failed(run_post(tmp_path), "negative")


def test_high_voltage_device_fails(tmp_path):
    quiet_bench(tmp_path)
    state = State("a")
    leaves = state.if_leaves()
    leaves["onoise.m.xcore.xload.xmd.msky130_fd_pr__nfet_g5v0d10v5.id"] = 1e-18
    write_noise(tmp_path / "noise_if_state_a.txt", IF_HZ, leaves)
    assert_failed(run_post(tmp_path), "g5v0d10v5")


@pytest.mark.parametrize(
    "kind, prefix, words",
    [
        ("gate", "onoise_rsrcn", "RF group incomplete"),
        ("gate", "onoise_r.xrf.xrt", "RF group incomplete"),
        ("gate", "onoise_r.xrf.rsp", "RF group incomplete"),
        ("if", "onoise.m.xcore.xcore.xma2", "IF noise incomplete"),
        ("if", "onoise_r.xcore.xload.xrcp", "IF noise incomplete"),
    ],
)
def test_missing_group_fails(tmp_path, kind, prefix, words):
    quiet_bench(tmp_path)
    state = State("a")
    leaves = state.gate_leaves() if kind == "gate" else state.if_leaves()
    kept = {name: value for name, value in leaves.items() if not name.startswith(prefix)}
    write_noise(tmp_path / f"noise_{kind}_state_a.txt", RF_HZ if kind == "gate" else IF_HZ, kept)
    assert_failed(run_post(tmp_path), words)


@pytest.mark.parametrize("name", ["run.sp", "cells.spice"])
def test_missing_netlist_fails(tmp_path, name):
    quiet_bench(tmp_path)
    (tmp_path / name).unlink()
    assert_failed(run_post(tmp_path), "missing")


@pytest.mark.parametrize(
    "name, old, new, words",
    [
        ("cells.spice", ".ends bias", "", "bias has no .ends"),
        ("cells.spice", ".ends rf_input", "", ".subckt inside rf_input"),
        ("cells.spice", "X13 ", "X13\nX99 ", "has no nets or no subcircuit"),
        ("run.sp", "vdd vss bias", "vdd vss nokit_bias", "nokit_bias, which is not defined"),
        ("run.sp", "vbp vbn mode\n", "vbp mode\n", "nets for the 15 ports of mixer_core"),
        ("run.sp", "RSRCN src_n bal_n 25", "RSRCN src_n bal_n", "needs 2 nets and a value"),
        ("run.sp", "* switch state", "XTWO gate_p gate_n drv_p drv_n if_p if_n vbp vbn mode\n"
         "+ trim3 trim2 trim1 trim0 vdd vss mixer_core\n* switch state", "2 instances of mixer_core on gate_p and gate_n"),
        ("run.sp", ".include cells.spice", ".include cells.spice\n.subckt bias a b\n.ends bias",
         "bias defined twice, differently"),
    ],
)
def test_garbled_netlist_fails(tmp_path, name, old, new, words):
    view_bench(tmp_path, "flat")
    edit_netlist(tmp_path, name, old, new)
    assert_failed(run_post(tmp_path), words)


def test_netlist_not_text_fails(tmp_path):
    quiet_bench(tmp_path)
    (tmp_path / "cells.spice").write_bytes(b"\xff\xfe\x00garbage")
    assert_failed(run_post(tmp_path), "not text")


def test_same_pair_in_both_states_fails(tmp_path):
    write_bench(tmp_path, State("a"), State("a"))
    assert_failed(run_post(tmp_path), "both states")


def test_no_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment, capture_output=True, text=True
    )
    assert_failed(result, "SIGNOFF_DIR")
