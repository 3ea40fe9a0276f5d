# ============================================================================
# test_model.py -- known answers of the mixer model
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model import common_mode, conversion, linearity  # noqa: E402
from model.conversion import ModelError  # noqa: E402
import model_figures  # noqa: E402

PERIOD = 1 / 2.4e9
THERMAL_VOLTAGE = 0.02585


def window(duty, periods=4, samples=2000, level_on=1.0, level_off=0.0, uneven=False):
    """A pulse train on for duty of each period, centred on the period's first quarter."""
    time = np.linspace(0, periods * PERIOD, periods * samples + 1)
    if uneven:
        rng = np.random.default_rng(7)
        inner = np.sort(rng.uniform(0, periods * PERIOD, periods * samples - 1))
        time = np.concatenate(([0.0], inner, [periods * PERIOD]))
    phase = (time / PERIOD) % 1
    on = np.abs((phase + 0.25) % 1 - 0.5) < duty / 2
    return time, np.where(on, level_on, level_off)


# ----------------------------------------------------------------------------
# Commutation
# ----------------------------------------------------------------------------

def test_square_window_is_one():
    time, current = window(0.5)
    assert conversion.commutation_factor(time, current, PERIOD, 1.0, 0.0) == pytest.approx(1.0, abs=2e-3)


def test_ten_percent_overlap():
    time, current = window(0.55)
    expected = math.sin(0.45 * math.pi)
    assert expected == pytest.approx(0.988, abs=5e-4)
    assert conversion.commutation_factor(time, current, PERIOD, 1.0, 0.0) == pytest.approx(expected, abs=2e-3)


def test_differential_square_between_unequal_levels():
    time, current = window(0.5, level_on=3e-3, level_off=-2e-3, uneven=True)
    assert conversion.commutation_factor(time, current, PERIOD, 3e-3, -2e-3) == pytest.approx(1.0, abs=3e-3)


def test_wrong_swing_is_seen():
    # a window normalised by half its swing reads 2, not 1
    time, current = window(0.5, level_on=2.0)
    assert conversion.commutation_factor(time, current, PERIOD, 1.0, 0.0) == pytest.approx(2.0, abs=4e-3)


def test_swapped_levels_fail():
    time, current = window(0.5)
    with pytest.raises(ModelError):
        conversion.commutation_factor(time, current, PERIOD, 0.0, 1.0)


def test_part_period_fails():
    time, current = window(0.5)
    keep = time <= 2.5 * PERIOD
    with pytest.raises(ModelError):
        conversion.commutation_factor(time[keep], current[keep], PERIOD, 1.0, 0.0)


def test_non_finite_current_fails():
    time, current = window(0.5)
    current[10] = float("nan")
    with pytest.raises(ModelError):
        conversion.commutation_factor(time, current, PERIOD, 1.0, 0.0)


# ----------------------------------------------------------------------------
# Conversion gain and loads
# ----------------------------------------------------------------------------

def test_load_of_known_impedance():
    # 10 mS into 1.5 k with a quarter-turn of phase
    gm = 10e-3
    load = 1500 * np.exp(-0.5j * math.pi)
    assert conversion.transfer(gm * load * (0.3 + 0.4j), 0.3 + 0.4j) == pytest.approx(15.0)


def test_step_up_is_gate_over_incident():
    assert conversion.step_up(0.92 - 0.1j, 0.5) == pytest.approx(2 * abs(0.92 - 0.1j))


def test_conversion_gain_equation():
    gain = conversion.conversion_gain(2.0, 10.0, 1.0)
    assert gain == pytest.approx(40 / math.pi)
    assert conversion.decibels(gain) == pytest.approx(22.10, abs=0.01)


def test_commutation_scales_gain():
    assert conversion.conversion_gain(2.0, 10.0, 0.5) == pytest.approx(20 / math.pi)


@pytest.mark.parametrize("values", [(-2.0, 10.0, 1.0), (2.0, -10.0, 1.0), (2.0, 10.0, 0.0),
                                    (2.0, float("nan"), 1.0)])
def test_bad_gain_terms_fail(values):
    with pytest.raises(ModelError):
        conversion.conversion_gain(*values)


def test_zero_input_phasor_fails():
    with pytest.raises(ModelError):
        conversion.transfer(1.0, 0.0)


# ----------------------------------------------------------------------------
# IIP3
# ----------------------------------------------------------------------------

def test_tanh_pair():
    # bipolar pair, delta I = I tanh(v / 2VT), intercept 4 VT
    voltage = np.arange(-0.1, 0.1 + 1e-12, 0.5e-3)
    current = 1e-3 * np.tanh(voltage / (2 * THERMAL_VOLTAGE))
    gm, gm3 = linearity.odd_coefficients(voltage, current, 0.04)
    assert gm == pytest.approx(1e-3 / (2 * THERMAL_VOLTAGE), rel=1e-3)
    assert gm3 < 0
    assert linearity.iip3_amplitude(gm, gm3) == pytest.approx(4 * THERMAL_VOLTAGE, rel=5e-3)


def test_square_law_pair():
    # delta I = (beta/2) v sqrt(4 I / beta - v^2), intercept sqrt(32 I / 3 beta)
    tail, beta = 1e-3, 0.02
    voltage = np.arange(-0.3, 0.3 + 1e-12, 2.5e-3)
    current = beta / 2 * voltage * np.sqrt(4 * tail / beta - voltage ** 2)
    gm, gm3 = linearity.odd_coefficients(voltage, current, 0.15)
    assert gm == pytest.approx(math.sqrt(beta * tail), rel=1e-3)
    assert linearity.iip3_amplitude(gm, gm3) == pytest.approx(math.sqrt(32 * tail / (3 * beta)), rel=5e-3)


def test_halved_voltage_axis_is_seen():
    voltage = np.arange(-0.1, 0.1 + 1e-12, 0.5e-3)
    current = 1e-3 * np.tanh(voltage / THERMAL_VOLTAGE)
    gm, gm3 = linearity.odd_coefficients(voltage, current, 0.02)
    assert linearity.iip3_amplitude(gm, gm3) == pytest.approx(2 * THERMAL_VOLTAGE, rel=5e-3)


def test_even_terms_are_ignored():
    voltage = np.arange(-0.2, 0.2 + 1e-12, 1e-3)
    current = 5e-3 * voltage - 0.1 * voltage ** 3 + 0.4 * voltage ** 2 + 1e-4
    gm, gm3 = linearity.odd_coefficients(voltage, current, 0.1)
    assert gm == pytest.approx(5e-3, rel=1e-6)
    assert gm3 == pytest.approx(-0.1, rel=1e-6)


def test_weaker_pair_in_both_orders():
    voltage = np.arange(-0.1, 0.1 + 1e-12, 0.5e-3)
    narrow = (voltage, 1e-3 * np.tanh(voltage / (2 * THERMAL_VOLTAGE)))
    wide = (voltage, -1e-3 * np.tanh(voltage / (4 * THERMAL_VOLTAGE)))
    for sweeps in ([narrow, wide], [wide, narrow]):
        assert linearity.weaker_intercept(sweeps, 0.04) == pytest.approx(4 * THERMAL_VOLTAGE, rel=5e-3)


def test_port_referral():
    assert linearity.available_dbm(3.1623e-3) == pytest.approx(-40.0, abs=1e-3)
    assert linearity.iip3_dbm(0.2, 2.0) == pytest.approx(-10.0, abs=1e-9)
    assert linearity.iip3_dbm(0.2, 1.0) == pytest.approx(-10.0 + 20 * math.log10(2), abs=1e-9)


def test_short_sweep_fails():
    voltage = np.arange(-0.05, 0.05 + 1e-12, 1e-3)
    with pytest.raises(ModelError):
        linearity.odd_coefficients(voltage, voltage, 0.1)


def test_linear_pair_has_no_intercept():
    with pytest.raises(ModelError):
        linearity.iip3_amplitude(1e-2, 0.0)


def test_garbled_sweep_fails():
    voltage = np.arange(-0.2, 0.2 + 1e-12, 1e-3)
    current = np.tanh(voltage)
    current[3] = float("inf")
    with pytest.raises(ModelError):
        linearity.odd_coefficients(voltage, current, 0.1)


# ----------------------------------------------------------------------------
# Common mode against code
# ----------------------------------------------------------------------------

UNIT = 12.5e-6
BITS = [UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT]


def test_drops_over_codes():
    drops = common_mode.drops(0.9, 1000.0, BITS)
    assert drops[8] == pytest.approx(0.9)
    assert drops[0] == pytest.approx(0.8)
    assert drops[15] == pytest.approx(0.9875)
    assert np.all(np.diff(drops) == pytest.approx(0.0125))


def test_nearest_code_both_orders():
    drops = list(common_mode.drops(0.87, 1000.0, BITS))
    assert common_mode.nearest_code(drops) == 10
    assert common_mode.nearest_code(drops[::-1]) == 5


def test_bad_common_mode_inputs_fail():
    with pytest.raises(ModelError):
        common_mode.drops(0.9, -1000.0, BITS)
    with pytest.raises(ModelError):
        common_mode.drops(0.9, 1000.0, BITS[:3])
    with pytest.raises(ModelError):
        common_mode.drops(0.9, 1000.0, [UNIT, -UNIT, UNIT, UNIT])
    with pytest.raises(ModelError):
        common_mode.nearest_code([0.9] * 15)


# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

def test_table_reader(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = "\n".join(f"{0.01 * index:.3e} {2e-3 * index:.3e}" for index in range(20))
    path.write_text("v-sweep core_diff\n" + rows + "\n")
    scale, values = model_figures.read_table(path, "core_diff")
    assert scale[5] == pytest.approx(0.05)
    assert values[5] == pytest.approx(0.01)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        model_figures.read_table(tmp_path / "absent.txt", "core_diff")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = "\n".join(f"{index} {index}" for index in range(20))
    path.write_text("v-sweep core_diff\n" + rows + "\n1 nonsense\n")
    with pytest.raises(ModelError):
        model_figures.read_table(path, "core_diff")


def test_missing_measure_fails():
    with pytest.raises(ModelError):
        model_figures.measures("gain_high_db = 23.1\n", ["gain_high_db", "vb_lo_v"])


def test_non_finite_measure_fails():
    with pytest.raises(ModelError):
        model_figures.measures("gain_high_db = nan\n", ["gain_high_db"])
