# ============================================================================
# test_model_records.py -- tests of the model figure collector
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import model_records  # noqa: E402


def write_run(root, name, corner, iip3, first_drop, extra=""):
    folder = root / name / "spec" / "model" / corner
    folder.mkdir(parents=True)
    lines = [f"{figure} = 1.5" for figure in model_records.KEPT if figure != "iip3_low_dbm"]
    lines.append(f"iip3_low_dbm = {iip3}")
    lines += [f"cm_drop_code{code}_v = {first_drop + 0.015 * code:.4f}" for code in range(16)]
    (folder / "command.log").write_text("model: noise is an estimate\n" + "\n".join(lines) + "\n" + extra)


def test_known_figures(tmp_path):
    write_run(tmp_path, "model_tt", "tt", 1.74, 0.70)
    write_run(tmp_path, "model_search_tt", "tt_temp_27_vdd_1.8", 9.99, 0.78)
    write_run(tmp_path, "model_ss_cold", "ss_cold", -3.5, 0.60)
    write_run(tmp_path, "model_search_ss_cold", "ss_cold_temp_27_vdd_1.8", 9.99, 0.77)
    data = model_records.collect(tmp_path, ["tt", "ss_cold"])
    # IIP3 from the corner's own run, drops from the 27 C, 1.8 V run
    assert data["iip3_low_dbm"] == {"tt": 1.74, "ss_cold": -3.5}
    assert data["drop_vs_code"]["tt"][0] == pytest.approx(0.78)
    assert data["drop_vs_code"]["ss_cold"][15] == pytest.approx(0.77 + 0.225)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "model_tt", "tt", 1.74, 0.70)
    with pytest.raises(model_records.ModelRecordError):
        model_records.collect(tmp_path, ["tt"])


def test_missing_figure_fails(tmp_path):
    folder = tmp_path / "model_tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("iip3_low_dbm = 1.0\n")
    with pytest.raises(model_records.ModelRecordError):
        model_records.read_figures(tmp_path / "model_tt")


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "model_tt", "tt", 1.74, 0.70, extra="gain_error_db = nonsense\n")
    with pytest.raises(model_records.ModelRecordError):
        model_records.read_figures(tmp_path / "model_tt")


def test_non_finite_figure_fails(tmp_path):
    write_run(tmp_path, "model_tt", "tt", "nan", 0.70)
    with pytest.raises(model_records.ModelRecordError):
        model_records.read_figures(tmp_path / "model_tt")
