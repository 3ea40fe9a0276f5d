# ============================================================================
# test_noise_post.py -- known answers and bad inputs for noise_post
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "noise_post.py"
BOLTZMANN = 1.380649e-23
RF_HZ = 2.44e9
IF_HZ = 2.5e6

GAIN = 7.0
TRANSFER = complex(0.45, -0.8)
GATE_PHASOR = complex(0.78, 0.05)
NMOS = "msky130_fd_pr__nfet_01v8_lvt"
PAIRS = {"a": ("xcore.xcore.xma1", "xcore.xcore.xma2"), "b": ("xcore.xcore.xmb1", "xcore.xcore.xmb2")}


def source_density(kelvin=290.0, transfer=TRANSFER):
    """Both 25 ohm source resistors seen at the gates."""
    return 4 * BOLTZMANN * kelvin * 50 * abs(transfer) ** 2


def signal(gain=GAIN, transfer=TRANSFER):
    """Source share at the IF in the signal band, the noise factor's denominator."""
    return (2 / math.pi) ** 2 * gain**2 * source_density(transfer=transfer)


def core_leaves(device, white=0.0, flicker=0.0):
    return {f"onoise.m.{device}.{NMOS}.id": white, f"onoise.m.{device}.{NMOS}.1overf": flicker}


def resistor_leaves(device, value=0.0):
    return {f"onoise_r.{device}.rbody_thermal": value, f"onoise_r.{device}.rbody_1overf": 0.0}


class State:
    """One switch state of a made-up mixer, quiet except for its source."""

    def __init__(self, conducting="a"):
        self.conducting = conducting
        self.gain = GAIN
        self.transfer = TRANSFER
        self.source_kelvin = 290.0
        self.termination = 0.0
        self.inductor = 0.0
        self.core = {device: (0.0, 0.0) for pair in PAIRS.values() for device in pair}
        self.load = {"xcore.xload.xrcp": 0.0, "xcore.xload.xrcn": 0.0}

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
        for pair in PAIRS.values():
            for device in pair:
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
        return (0.03, 1.8) if self.conducting == "a" else (1.8, 0.03)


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
        ["vdd", "v(vdd)", "v(if_p)", "v(if_n)", "v(xcore.xcore.src_a)", "v(xcore.xcore.src_b)"],
        [1.8, 1.8, 0.9, 0.9, low_a, low_b],
    )
    write_phasors(
        folder / f"noise_gain_{name}.txt",
        IF_HZ,
        {"if_diff": state.gain * GATE_PHASOR * 1j, "gate_diff": GATE_PHASOR},
    )
    write_phasors(folder / f"noise_port_{name}.txt", RF_HZ, {"gate_diff": state.transfer, "emf": 1 + 0j})
    write_noise(folder / f"noise_gate_{name}.txt", RF_HZ, state.gate_leaves())
    write_noise(folder / f"noise_if_{name}.txt", IF_HZ, state.if_leaves())


def write_bench(folder, state_a, state_b):
    write_state(folder, "state_a", state_a)
    write_state(folder, "state_b", state_b)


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
    state_a.core["xcore.xcore.xma1"] = (0.0, 4 * signal())
    write_bench(tmp_path, state_a, state_b)
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(3), abs=0.002)
    assert values["core_flicker_pct"] == pytest.approx(100 / 3, abs=0.01)


def test_core_white_keeps_a_half(tmp_path):
    state_a, state_b = State("a"), State("b")
    state_b.core["xcore.xcore.xmb2"] = (2 * signal(), 0.0)
    write_bench(tmp_path, state_a, state_b)
    values = figures(run_post(tmp_path))
    assert values["nf_high_db"] == pytest.approx(db(3), abs=0.002)
    assert values["core_white_pct"] == pytest.approx(100 / 3, abs=0.01)


def test_core_device_written_as_fingers(tmp_path):
    # eight fingers of a quarter-weighted device add up like one device
    state_a, state_b = State("a"), State("b")
    del state_a.core["xcore.xcore.xma1"]
    for finger in range(8):
        state_a.core[f"xcore.xcore.xma1_{finger}"] = (0.0, signal() / 2)
    write_bench(tmp_path, state_a, state_b)
    assert figures(run_post(tmp_path))["nf_high_db"] == pytest.approx(db(3), abs=0.002)


@pytest.mark.parametrize("off_scale", [9.0, 1 / 9])
@pytest.mark.parametrize("pair_a_state", ["state_a", "state_b"])
def test_core_taken_where_it_conducts(tmp_path, off_scale, pair_a_state):
    states = {"state_a": State("a"), "state_b": State("b")}
    if pair_a_state == "state_b":
        states = {"state_a": State("b"), "state_b": State("a")}
    other = "state_b" if pair_a_state == "state_a" else "state_a"
    flicker = 4 * signal()
    states[pair_a_state].core["xcore.xcore.xma2"] = (0.0, flicker)
    states[other].core["xcore.xcore.xma2"] = (0.0, off_scale * flicker)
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


def test_source_within_tolerance_passes(tmp_path):
    state_a, state_b = State("a"), State("b")
    state_b.source_kelvin = 290 * 1.015
    write_bench(tmp_path, state_a, state_b)
    assert figures(run_post(tmp_path))["source_check_ratio"] == pytest.approx(1.015, abs=1e-4)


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


def test_same_pair_in_both_states_fails(tmp_path):
    write_bench(tmp_path, State("a"), State("a"))
    assert_failed(run_post(tmp_path), "both states")


def test_no_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment, capture_output=True, text=True
    )
    assert_failed(result, "SIGNOFF_DIR")
