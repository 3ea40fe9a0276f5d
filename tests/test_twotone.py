# ============================================================================
# test_twotone.py -- known intercepts and bad inputs for twotone.py
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import twotone  # noqa: E402

# cubic y = A1*x - A3*x^3 on the incident port voltage x in volts
A1       = 6.0
IIP3_DBM = -7.0
A3       = 4 * A1 / (3 * 0.1 * 10 ** (IIP3_DBM / 10))


def port_mv(level):
    return 3.16228 * 10 ** ((level + 40) / 20)


def cubic(level, compression=False):
    """IF amplitudes in mV of two equal tones through the cubic."""
    port = port_mv(level) / 1000
    fund = A1 * port - (9 / 4 * A3 * port ** 3 if compression else 0)
    im3 = 3 / 4 * A3 * port ** 3
    return {"tone_port": port * 1000, "fund_low": fund * 1000, "fund_high": fund * 1000,
            "im3_low": im3 * 1000, "im3_high": im3 * 1000, "floor": 1e-3}


def write_run(folder, level, figures, log="Total analysis time (seconds) = 341.5\n",
              corner="tt"):
    where = f"{corner} pin_dbm={level:.1f}"
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value!r},mV,schematic" for row, value in figures.items()]
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    run = folder / "spec" / "twotone" / where.replace(" ", "_").replace("=", "_")
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    return folder


def run_of(level, figures, corner="tt"):
    return {"folder": "run", "corner": corner, "level": level, "figures": figures,
            "seconds": 300.0}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_cubic_gives_its_intercept_at_each_level_and_combined():
    runs = [run_of(level, cubic(level)) for level in (-30, -20)]
    for run in runs:
        result = twotone.level_result(run)
        assert result["iip3"] == pytest.approx(IIP3_DBM, abs=0.01)
        assert result["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.01)
    assert twotone.combined(runs)["iip3"] == pytest.approx(IIP3_DBM, abs=0.01)
    slope = twotone.slopes(runs)
    assert slope["fund_low"] == pytest.approx(1, abs=0.001)
    assert slope["im3_high"] == pytest.approx(3, abs=0.001)


def test_compressing_cubic_stays_near_its_intercept_at_low_levels():
    runs = [run_of(level, cubic(level, compression=True)) for level in (-40, -30)]
    assert twotone.combined(runs)["iip3"] == pytest.approx(IIP3_DBM, abs=0.3)


def test_doubled_im3_moves_the_intercept_by_three_db():
    figures = cubic(-30)
    figures["im3_low"] *= 2
    figures["im3_high"] *= 2
    result = twotone.level_result(run_of(-30, figures))
    assert result["iip3"] == pytest.approx(IIP3_DBM - 10 * math.log10(2), abs=0.01)


def test_swapped_fundamental_and_im3_is_far_off():
    figures = cubic(-30)
    figures["fund_low"], figures["im3_low"] = figures["im3_low"], figures["fund_low"]
    figures["fund_high"], figures["im3_high"] = figures["im3_high"], figures["fund_high"]
    assert twotone.level_result(run_of(-30, figures))["iip3"] < -40


# ----------------------------------------------------------------------------
# Worst side, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("larger", ["im3_low", "im3_high"])
def test_larger_im3_sets_the_intercept(larger):
    figures = cubic(-30)
    figures[larger] *= 10 ** (4 / 20)
    result = twotone.level_result(run_of(-30, figures))
    assert result["worst_side"] == larger.removeprefix("im3_")
    assert result["iip3"] == pytest.approx(IIP3_DBM - 2, abs=0.01)

    runs = [run_of(-30, figures), run_of(-20, cubic(-20))]
    together = twotone.combined(runs)
    assert together["worst_side"] == larger.removeprefix("im3_")
    assert together["iip3"] == pytest.approx(IIP3_DBM - 1, abs=0.01)


def test_level_order_does_not_matter():
    first = [run_of(-30, cubic(-30)), run_of(-20, cubic(-20))]
    second = list(reversed(first))
    assert twotone.slopes(first) == twotone.slopes(second)
    assert twotone.combined(first) == twotone.combined(second)


# ----------------------------------------------------------------------------
# Files and the document
# ----------------------------------------------------------------------------

def test_document_from_two_runs(tmp_path):
    folders = [str(write_run(tmp_path / name, level, cubic(level)))
               for name, level in (("m30", -30), ("m20", -20))]
    doc = tmp_path / "twotone.rst"
    assert twotone.main(folders + ["--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "not given" in text
    assert "-7.00 dBm" in text

    assert twotone.main(folders + ["--doc", str(doc), "--model-iip3", "-6.5"]) == 0
    assert "+0.50 dB" in doc.read_text()


def test_linear_im3_fails_the_slope_check(tmp_path):
    folders = []
    for name, level in (("m30", -30), ("m20", -20)):
        figures = cubic(level)
        figures["im3_low"] = figures["fund_low"] / 40
        folders.append(str(write_run(tmp_path / name, level, figures)))
    doc = tmp_path / "twotone.rst"
    assert twotone.main(folders + ["--doc", str(doc)]) == 2
    assert "im3_low rose outside" in doc.read_text().replace("\n", " ")


@pytest.mark.parametrize("name, slope", [("fund_low", 1.2), ("fund_high", 0.8),
                                         ("im3_low", 2.5), ("im3_high", 3.5)])
def test_slope_window_both_sides(name, slope):
    good = {"fund_low": 1.0, "fund_high": 1.0, "im3_low": 3.0, "im3_high": 3.0}
    assert twotone.slope_faults(good) == []
    assert twotone.slope_faults({**good, name: slope}) == [name]


def test_missing_run_fails(tmp_path):
    folder = write_run(tmp_path / "m30", -30, cubic(-30))
    assert twotone.main([str(folder), str(tmp_path / "m20"), "--doc", str(tmp_path / "d.rst")]) == 1
    assert not (tmp_path / "d.rst").exists()


def test_one_level_fails(tmp_path):
    folder = write_run(tmp_path / "m30", -30, cubic(-30))
    with pytest.raises(twotone.TwotoneError, match="two or more"):
        twotone.combined([twotone.read_run(folder), twotone.read_run(folder)])


@pytest.mark.parametrize("damage", ["missing_row", "text_value", "nan", "zero", "wrong_level",
                                    "header", "unit", "short_line"])
def test_garbled_values_fail(tmp_path, damage):
    folder = write_run(tmp_path / "m30", -30, cubic(-30))
    path = folder / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    if damage == "missing_row":
        lines = [line for line in lines if not line.startswith("im3_high,")]
    elif damage == "text_value":
        lines[3] = lines[3].replace(lines[3].split(",")[2], "abc")
    elif damage == "nan":
        lines[3] = lines[3].replace(lines[3].split(",")[2], "nan")
    elif damage == "zero":
        lines[4] = lines[4].replace(lines[4].split(",")[2], "0")
    elif damage == "wrong_level":
        lines[1] = lines[1].replace(lines[1].split(",")[2], "31.623")
    elif damage == "header":
        lines[0] = "row,where,value"
    elif damage == "unit":
        lines[2] = lines[2].replace(",mV,", ",V,")
    elif damage == "short_line":
        lines[2] = "fund_low,tt pin_dbm=-30.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(twotone.TwotoneError):
        twotone.read_run(folder)


def test_unfinished_log_fails(tmp_path):
    folder = write_run(tmp_path / "m30", -30, cubic(-30), log="Error: no convergence\n")
    with pytest.raises(twotone.TwotoneError, match="did not finish"):
        twotone.read_run(folder)


def test_checks_section_is_kept(tmp_path):
    folders = [str(write_run(tmp_path / name, level, cubic(level)))
               for name, level in (("m30", -30), ("m20", -20))]
    doc = tmp_path / "twotone.rst"
    doc.write_text("old results\n\n5. Checks of the method\n=======================\n\nA check.\n")
    assert twotone.main(folders + ["--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "old results" not in text
    assert text.count("5. Checks of the method") == 1
    assert text.endswith("A check.\n")


# ----------------------------------------------------------------------------
# The model's IIP3 from the model figures
# ----------------------------------------------------------------------------

def test_model_figures_give_the_tt_intercept(tmp_path):
    folders = [str(write_run(tmp_path / name, level, cubic(level)))
               for name, level in (("m30", -30), ("m20", -20))]
    model = tmp_path / "model.json"
    model.write_text('{"iip3_low_dbm": {"ss_cold": -9.0, "tt": -4.5, "ff_hot": -3.0}}')
    doc = tmp_path / "twotone.rst"
    assert twotone.main(folders + ["--doc", str(doc), "--model", str(model)]) == 0
    assert "-4.50 dBm (+2.50 dB against the combined figure)" in doc.read_text()


def test_model_figures_give_the_ss_cold_intercept_for_ss_cold_runs(tmp_path):
    folders = [str(write_run(tmp_path / name, level, cubic(level), corner="ss_cold"))
               for name, level in (("m30", -30), ("m20", -20))]
    model = tmp_path / "model.json"
    model.write_text('{"iip3_low_dbm": {"ss_cold": -9.0, "tt": -4.5, "ff_hot": -3.0}}')
    doc = tmp_path / "twotone.rst"
    assert twotone.main(folders + ["--doc", str(doc), "--model", str(model)]) == 0
    text = doc.read_text()
    assert "-9.00 dBm (-2.00 dB against the combined figure)" in text
    assert "Transistors, extracted core, ss_cold, combined" in text
    assert "Model, ss_cold" in text and "Model, tt" not in text


def test_runs_at_two_corners_fail(tmp_path):
    folders = [str(write_run(tmp_path / "m30", -30, cubic(-30), corner="ss_cold")),
               str(write_run(tmp_path / "m20", -20, cubic(-20)))]
    assert twotone.main(folders + ["--doc", str(tmp_path / "d.rst")]) == 1
    assert not (tmp_path / "d.rst").exists()


def test_a_run_holding_two_corners_fails(tmp_path):
    folder = write_run(tmp_path / "m30", -30, cubic(-30))
    path = folder / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].replace("tt pin_dbm", "ff_hot pin_dbm")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(twotone.TwotoneError, match="2 corners"):
        twotone.read_run(folder)


@pytest.mark.parametrize("text", ['{"iip3_low_dbm": {"ss_cold": 1.0}}', '{"corner": {}}',
                                  '{"iip3_low_dbm": {"tt": NaN}}', '{"iip3_low_dbm": {"tt": true}}',
                                  '{"iip3_low_dbm": {"tt": "1.7"}}', '[1, 2]', '{"iip3_low_dbm": '])
def test_bad_model_figures_fail(tmp_path, text):
    model = tmp_path / "model.json"
    model.write_text(text)
    with pytest.raises(twotone.TwotoneError):
        twotone.read_model(model)


def test_missing_model_figures_fail(tmp_path):
    folder = write_run(tmp_path / "m30", -30, cubic(-30))
    folders = [str(folder), str(write_run(tmp_path / "m20", -20, cubic(-20)))]
    assert twotone.main(folders + ["--doc", str(tmp_path / "d.rst"),
                                   "--model", str(tmp_path / "none.json")]) == 1
    assert not (tmp_path / "d.rst").exists()
