# ============================================================================
# test_records.py -- known runs and bad inputs for the sweep records
# ============================================================================

import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import records  # noqa: E402

DROPS = [0.78 + 0.015 * code for code in range(16)]
FREQ = np.arange(2.300e9, 2.600e9 + 1, 1e6)


# ----------------------------------------------------------------------------
# Fake run folders
# ----------------------------------------------------------------------------

def write_tone(runs, name, gain_db, rf_hz, lo_peak=0.3, mode=1, lo_hz=None, corner="tt"):
    folder = runs / name / "spec" / "tone" / f"{corner}_lo_peak_{lo_peak}"
    folder.mkdir(parents=True)
    lo_hz = rf_hz - 2.5e6 if lo_hz is None else lo_hz
    (folder / "run.log").write_text(
        "Note: Compatibility modes selected: hs a\n\n"
        f"if_amplitude_v      =  1.0e-02\n"
        f"gain_if_db          =  {gain_db:.5e}\n"
        f"rf_frequency_hz     =  {rf_hz:.6e}\n"
        f"lo_frequency_hz     =  {lo_hz:.6e}\n"
        f"lo_peak_v           =  {lo_peak:.5e}\n"
        f"mode_level          =  {mode:.5e}\n")


def write_trim(runs, name, drops, corner="tt"):
    folder = runs / name / "spec" / "trim" / corner
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for code, drop in enumerate(drops):
        lines += [f"positive{code}       =  9.0e-01", f"drop{code} = {drop}"]
    (folder / "search.log").write_text("\n".join(lines) + "\n")


def write_s11(runs, name, gamma_a, gamma_b, freq=FREQ):
    folder = runs / name / "spec" / "s11" / "tt"
    folder.mkdir(parents=True)
    for state, gamma in (("state_a", gamma_a), ("state_b", gamma_b)):
        s = np.broadcast_to(np.asarray(gamma, dtype=complex), freq.shape).reshape(-1, 1, 1)
        network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)
        network.write_touchstone(filename=f"s11_{state}", dir=str(folder))


def db(magnitude):
    return 20 * math.log10(magnitude)


def whole_set(runs, corners=("tt", "ff_hot"), tone_corners=("tt", "ff_hot")):
    for mhz, high, low in ((2405, 23.0, 15.0), (2480, 22.0, 14.5)):
        write_tone(runs, f"tone_high_{mhz}", high, mhz * 1e6, mode=1)
        write_tone(runs, f"tone_low_{mhz}", low, mhz * 1e6, mode=0)
    for corner in tone_corners:
        for mv, gain in ((150, 23.25), (300, 23.5), (600, 23.375)):
            write_tone(runs, f"lo_{mv}_{corner}", gain, 2.4025e9, lo_peak=mv / 1000,
                       corner=corner)
        for mhz in (2405, 2480):
            for mv, gain in ((150, 22.0), (300, 22.25)):
                write_tone(runs, f"edge_{mhz}_{mv}_{corner}", gain, mhz * 1e6,
                           lo_peak=mv / 1000, corner=corner)
    for corner in corners:
        write_trim(runs, f"trim_{corner}", DROPS, corner)
        write_s11(runs, f"s11_{corner}", 0.1, 0.2)


def run_main(tmp_path, *more):
    results = tmp_path / "results.json"
    document = tmp_path / "sweeps.rst"
    code = records.main([str(tmp_path / "runs"), str(results), str(document),
                         "--rf-mhz", "2405", "2480", "--lo-mv", "150", "300", "600",
                         "--edge-mhz", "2405", "2480", "--edge-mv", "150", "300",
                         "--corners", "tt", "ff_hot", *more])
    return code, results, document


# ----------------------------------------------------------------------------
# Tone runs
# ----------------------------------------------------------------------------

def test_tone_gain_read(tmp_path):
    write_tone(tmp_path, "tone_high_2430", 23.25, 2.43e9)
    assert records.tone_point(tmp_path / "tone_high_2430", 2.43e9, 0.3, 1) == pytest.approx(23.25)


@pytest.mark.parametrize("rf_hz, lo_peak, mode, lo_hz", [
    (2.4025e9, 0.3, 1, None),
    (2.43e9, 0.4, 1, None),
    (2.43e9, 0.3, 0, None),
    (2.43e9, 0.3, 1, 2.43e9),
])
def test_tone_at_wrong_point_fails(tmp_path, rf_hz, lo_peak, mode, lo_hz):
    write_tone(tmp_path, "run", 23.0, rf_hz, lo_peak=lo_peak, mode=mode, lo_hz=lo_hz)
    with pytest.raises(records.RecordError):
        records.tone_point(tmp_path / "run", 2.43e9, 0.3, 1)


@pytest.mark.parametrize("text", [
    "",
    "gain_if_db = 2.3e+01\n",
    "gain_if_db = failed\nrf_frequency_hz = 2.43e9\nlo_frequency_hz = 2.4275e9\n"
    "lo_peak_v = 0.3\nmode_level = 1\n",
    "gain_if_db = nan\nrf_frequency_hz = 2.43e9\nlo_frequency_hz = 2.4275e9\n"
    "lo_peak_v = 0.3\nmode_level = 1\n",
])
def test_tone_missing_or_garbled_fails(tmp_path, text):
    folder = tmp_path / "run" / "spec" / "tone" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    with pytest.raises(records.RecordError):
        records.tone_point(tmp_path / "run", 2.43e9, 0.3, 1)


def test_tone_without_log_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(records.RecordError):
        records.tone_point(tmp_path / "run", 2.43e9, 0.3, 1)


# ----------------------------------------------------------------------------
# Trim runs
# ----------------------------------------------------------------------------

def test_drops_read_in_code_order(tmp_path):
    write_trim(tmp_path, "trim_tt", DROPS)
    assert records.trim_drops(tmp_path / "trim_tt") == pytest.approx(DROPS)


def test_drops_missing_code_fails(tmp_path):
    write_trim(tmp_path, "trim_tt", DROPS[:15])
    with pytest.raises(records.RecordError, match="drop15"):
        records.trim_drops(tmp_path / "trim_tt")


def test_drops_implausible_fails(tmp_path):
    write_trim(tmp_path, "trim_tt", DROPS[:7] + [9.0] + DROPS[8:])
    with pytest.raises(records.RecordError, match="code 7"):
        records.trim_drops(tmp_path / "trim_tt")


def test_drops_with_mismatch_samples_fail(tmp_path):
    write_trim(tmp_path, "trim_tt", DROPS, "tt")
    write_trim(tmp_path, "trim_tt", DROPS, "tt sample 1")
    with pytest.raises(records.RecordError, match="expected one"):
        records.trim_drops(tmp_path / "trim_tt")


# ----------------------------------------------------------------------------
# S11 runs
# ----------------------------------------------------------------------------

def test_s11_band_and_level(tmp_path):
    write_s11(tmp_path, "s11_tt", 0.1, 0.1j)
    curve = records.s11_curve(tmp_path / "s11_tt")
    assert curve["frequency_hz"][0] == pytest.approx(2.405e9)
    assert curve["frequency_hz"][-1] == pytest.approx(2.480e9)
    assert len(curve["frequency_hz"]) == 76
    assert curve["db"] == pytest.approx([-20.0] * 76)


@pytest.mark.parametrize("gamma_a, gamma_b", [(0.1, 0.25), (0.25, 0.1)])
def test_s11_worse_state_either_order(tmp_path, gamma_a, gamma_b):
    write_s11(tmp_path, "s11_tt", gamma_a, gamma_b)
    curve = records.s11_curve(tmp_path / "s11_tt")
    assert max(curve["db"]) == pytest.approx(db(0.25))
    assert min(curve["db"]) == pytest.approx(db(0.25))


def test_s11_worse_state_point_by_point(tmp_path):
    rising = np.linspace(0.05, 0.3, len(FREQ))
    write_s11(tmp_path, "s11_tt", rising, rising[::-1])
    curve = records.s11_curve(tmp_path / "s11_tt")
    expected = 20 * np.log10(np.maximum(rising, rising[::-1]))
    inside = (FREQ >= 2.405e9 - 1) & (FREQ <= 2.480e9 + 1)
    assert curve["db"] == pytest.approx(expected[inside].tolist())


@pytest.mark.parametrize("values, worst, at_hz", [
    ([-20.0, -12.0, -15.0], -12.0, 2.44e9),
    ([-15.0, -12.0, -20.0], -12.0, 2.44e9),
    ([-11.0, -20.0, -25.0], -11.0, 2.405e9),
    ([-25.0, -20.0, -11.0], -11.0, 2.48e9),
])
def test_worst_s11_either_order(values, worst, at_hz):
    curve = {"frequency_hz": [2.405e9, 2.44e9, 2.48e9], "db": values}
    assert records.worst_s11(curve) == (worst, at_hz)


def test_s11_short_band_fails(tmp_path):
    write_s11(tmp_path, "s11_tt", 0.1, 0.1, freq=np.arange(2.30e9, 2.45e9, 1e6))
    with pytest.raises(records.RecordError, match="band"):
        records.s11_curve(tmp_path / "s11_tt")


def test_s11_garbled_touchstone_fails(tmp_path):
    write_s11(tmp_path, "s11_tt", 0.1, 0.1)
    path = next((tmp_path / "s11_tt").rglob("s11_state_b.s1p"))
    path.write_text("# Hz S RI R 50.0\n2.4e9 abc def\n")
    with pytest.raises(records.RecordError):
        records.s11_curve(tmp_path / "s11_tt")


def test_s11_missing_state_fails(tmp_path):
    write_s11(tmp_path, "s11_tt", 0.1, 0.1)
    next((tmp_path / "s11_tt").rglob("s11_state_a.s1p")).unlink()
    with pytest.raises(records.RecordError, match="state_a"):
        records.s11_curve(tmp_path / "s11_tt")


# ----------------------------------------------------------------------------
# Worst and nearest picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[23.0, None, 21.5], [21.5, None, 23.0]])
def test_least_gain_either_order(values):
    assert records.least(values) == 21.5


@pytest.mark.parametrize("drops, code", [([0.85, 0.89, 0.92], 1), ([0.92, 0.89, 0.85], 1),
                                         ([0.885, 0.92], 0), ([0.92, 0.885], 1)])
def test_nearest_code_either_order(drops, code):
    assert records.nearest_code(drops) == code


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def test_model_read(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"drop_vs_code": {"tt": DROPS, "ff_hot": DROPS},
                                "iip3_low_dbm": {"tt": -6.5, "ff_hot": -7}}))
    model = records.load_model(path, ["tt", "ff_hot"])
    assert model["iip3_low_dbm"] == {"tt": -6.5, "ff_hot": -7.0}
    assert model["drop_vs_code"]["ff_hot"] == pytest.approx(DROPS)


@pytest.mark.parametrize("text", [
    "not json",
    json.dumps([1, 2]),
    json.dumps({"drop_vs_code": {"tt": DROPS}, "iip3_low_dbm": {"tt": -6.5}}),
    json.dumps({"drop_vs_code": {"tt": DROPS[:15], "ff_hot": DROPS},
                "iip3_low_dbm": {"tt": -6.5, "ff_hot": -7}}),
    json.dumps({"drop_vs_code": {"tt": DROPS, "ff_hot": DROPS},
                "iip3_low_dbm": {"tt": "-6.5", "ff_hot": -7}}),
])
def test_model_garbled_fails(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(records.RecordError):
        records.load_model(path, ["tt", "ff_hot"])


# ----------------------------------------------------------------------------
# Whole records
# ----------------------------------------------------------------------------

def test_whole_records(tmp_path):
    whole_set(tmp_path / "runs")
    code, results, document = run_main(tmp_path)
    assert code == 0
    data = json.loads(results.read_text())
    sweep = data["gain_vs_frequency"]
    assert sweep["rf_hz"] == [2.405e9, 2.48e9]
    assert sweep["lo_hz"] == [2.4025e9, 2.4775e9]
    assert sweep["step_db"] == pytest.approx([8.0, 7.5])
    assert data["gain_vs_lo_amplitude"]["lo_peak_v"] == [0.15, 0.3, 0.6]
    assert data["gain_vs_lo_amplitude"]["high_db"]["ff_hot"] == [23.25, 23.5, 23.375]
    assert data["gain_at_band_edges"]["lo_hz"] == [2.4025e9, 2.4775e9]
    assert data["gain_at_band_edges"]["high_db"]["tt"]["2480"] == [22.0, 22.25]
    assert data["drop_vs_code"]["ff_hot"] == pytest.approx(DROPS)
    assert max(data["s11"]["tt"]["db"]) == pytest.approx(db(0.2))
    assert data["failures"] == [] and data["model"] is None
    text = document.read_text()
    assert "model columns were not run" in text
    assert "least high-mode gain across the band is 22.00 dB" in text
    assert "worst S11 is -13.98 dB" in text
    assert "step from low to high mode is 7.50 to 8.00 dB, within" in text
    assert ("largest change from the 0.3 V gain is -0.25 dB, at 0.15 V at tt, within"
            in " ".join(text.split()))
    assert "     - -0.12" in text


def test_whole_records_with_model(tmp_path):
    whole_set(tmp_path / "runs")
    model = tmp_path / "model.json"
    model.write_text(json.dumps({"drop_vs_code": {"tt": DROPS, "ff_hot": [0.5] * 16},
                                 "iip3_low_dbm": {"tt": -6.5, "ff_hot": -12.25}}))
    code, results, document = run_main(tmp_path, "--model", str(model))
    assert code == 0
    assert json.loads(results.read_text())["model"]["iip3_low_dbm"]["ff_hot"] == -12.25
    text = document.read_text()
    assert "ff_hot, model (V)" in text and "-12.25" in text and "missed" in text
    assert "not run" not in text


@pytest.mark.parametrize("gamma_tt, gamma_ff", [(0.4, 0.1), (0.1, 0.4)])
def test_worst_corner_either_order(tmp_path, gamma_tt, gamma_ff):
    runs = tmp_path / "runs"
    whole_set(runs, corners=())
    for corner, gamma in (("tt", gamma_tt), ("ff_hot", gamma_ff)):
        write_trim(runs, f"trim_{corner}", DROPS, corner)
        write_s11(runs, f"s11_{corner}", gamma, 0.05)
    code, results, document = run_main(tmp_path)
    assert code == 0
    assert "worst S11 is -7.96 dB, which misses" in document.read_text()


def test_failed_run_is_recorded_and_fails(tmp_path):
    whole_set(tmp_path / "runs")
    target = next((tmp_path / "runs" / "trim_ff_hot").rglob("search.log"))
    target.unlink()
    code, results, document = run_main(tmp_path)
    assert code == 1
    data = json.loads(results.read_text())
    assert data["drop_vs_code"]["ff_hot"] is None
    assert data["failures"][0]["run"] == "trim_ff_hot"
    assert "trim_ff_hot" in document.read_text()


def test_missing_runs_folder_fails(tmp_path):
    code, results, document = run_main(tmp_path)
    assert code == 1
    assert not results.exists()


# ----------------------------------------------------------------------------
# LO level
# ----------------------------------------------------------------------------

def test_changes_from_nominal_keep_sign():
    assert records.changes_from_nominal([0.15, 0.3, 0.6], [23.0, 23.5, 24.25]) == \
        pytest.approx([-0.5, 0.0, 0.75])
    assert records.changes_from_nominal([0.15, 0.3], [None, 23.5]) == [None, 0.0]
    assert records.changes_from_nominal([0.15, 0.6], [23.0, 23.5]) == [None, None]


@pytest.mark.parametrize("cases", [
    [(-0.75, "small"), (0.5, "large")],
    [(0.5, "large"), (-0.75, "small")],
])
def test_largest_change_either_order(cases):
    assert records.largest_change(cases + [(None, "failed")]) == (-0.75, "small")


@pytest.mark.parametrize("gain_ss, gain_ff", [(19.0, 23.0), (23.0, 19.0)])
def test_lo_level_worst_either_order(tmp_path, gain_ss, gain_ff):
    runs = tmp_path / "runs"
    whole_set(runs, corners=("tt", "ff_hot"))
    for corner, gain in (("tt", gain_ss), ("ff_hot", gain_ff)):
        shutil.rmtree(runs / f"lo_150_{corner}")
        write_tone(runs, f"lo_150_{corner}", gain, 2.4025e9, lo_peak=0.15, corner=corner)
    code, results, document = run_main(tmp_path)
    assert code == 0
    worst = "tt" if gain_ss < gain_ff else "ff_hot"
    text = " ".join(document.read_text().split())
    assert f"largest change from the 0.3 V gain is -4.50 dB, at 0.15 V at {worst}, outside" in text


@pytest.mark.parametrize("corner", ["tt", "ss_cold_typ_rc"])
def test_tone_at_wrong_corner_fails(tmp_path, corner):
    write_tone(tmp_path, "lo_150_ss_cold", 23.0, 2.4025e9, lo_peak=0.15, corner=corner)
    with pytest.raises(records.RecordError, match="expected ss_cold"):
        records.tone_point(tmp_path / "lo_150_ss_cold", 2.4025e9, 0.15, 1, "ss_cold")


def test_band_edge_run_at_wrong_level_is_recorded(tmp_path):
    runs = tmp_path / "runs"
    whole_set(runs)
    shutil.rmtree(runs / "edge_2480_150_tt")
    write_tone(runs, "edge_2480_150_tt", 22.0, 2.48e9, lo_peak=0.3)
    code, results, document = run_main(tmp_path)
    assert code == 1
    data = json.loads(results.read_text())
    assert data["gain_at_band_edges"]["high_db"]["tt"]["2480"] == [None, 22.25]
    assert data["failures"][0]["run"] == "edge_2480_150_tt"
