# ============================================================================
# test_trim.py -- tests of the trim code picker and log reader
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


def ramp(first, step):
    return [first + step * code for code in range(trim.CODES)]


# known answers

def test_exact_hit():
    assert trim.nearest_code(ramp(0.76, 0.02)) == 7


def test_keeps_the_code_above_when_it_is_nearer():
    # a search that stops below the target would keep 0.872 V (code 5)
    drops = [0.71, 0.74, 0.77, 0.80, 0.83, 0.872, 0.902, 0.93,
             0.96, 0.99, 1.02, 1.05, 1.08, 1.11, 1.14, 1.17]
    assert trim.nearest_code(drops) == 6


def test_nearest_below_target():
    drops = [0.71, 0.74, 0.77, 0.80, 0.83, 0.86, 0.895, 0.93,
             0.96, 0.99, 1.02, 1.05, 1.08, 1.11, 1.14, 1.17]
    assert trim.nearest_code(drops) == 6


# both orders

def test_falling_drops_give_mirrored_code():
    drops = [0.71, 0.74, 0.77, 0.80, 0.83, 0.872, 0.902, 0.93,
             0.96, 0.99, 1.02, 1.05, 1.08, 1.11, 1.14, 1.17]
    assert trim.nearest_code(drops[::-1]) == 15 - 6


def test_nearest_at_either_end():
    drops = ramp(0.905, 0.02)
    assert trim.nearest_code(drops) == 0
    assert trim.nearest_code(drops[::-1]) == 15


# bad input

def test_wrong_count_fails():
    with pytest.raises(trim.TrimError):
        trim.nearest_code(ramp(0.8, 0.02)[:-1])


def test_nan_fails():
    drops = ramp(0.8, 0.02)
    drops[3] = float("nan")
    with pytest.raises(trim.TrimError):
        trim.nearest_code(drops)


def test_implausible_drop_fails():
    drops = ramp(0.8, 0.02)
    drops[9] = -0.9
    with pytest.raises(trim.TrimError):
        trim.nearest_code(drops)


# log reader

def test_reads_printed_measures():
    text = "junk line\ndrop0 = 8.912e-01\n  drop1       =  9.1e-01 from=1e-9\nmismatch = 2.0e-12\n"
    values = trim.read_measures(text, ["drop0", "drop1", "mismatch"])
    assert values == {"drop0": pytest.approx(0.8912), "drop1": pytest.approx(0.91),
                      "mismatch": pytest.approx(2e-12)}


def test_missing_measure_fails():
    with pytest.raises(trim.TrimError):
        trim.read_measures("drop0 = 0.9\n", ["drop0", "drop1"])


def test_garbled_measure_fails():
    with pytest.raises(trim.TrimError):
        trim.read_measures("drop0 = 0.9\ndrop1 = failed\n", ["drop0", "drop1"])


def test_main_without_environment_fails(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]:
        monkeypatch.delenv(name, raising=False)
    assert trim.main() != 0
