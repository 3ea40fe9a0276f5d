# ============================================================================
# test_trim.py -- tests of the trim code picker, log reader and shared search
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


# searches shared by the runs of one sample

HEADER = """* tt temp={temp} vdd={vdd} sample 1
.param MC_MM_SWITCH=1
.include models.spice
.option seed={seed}
.temp {temp}
.param vdd={vdd}
"""


def header(temp=-40, vdd=1.62, seed=1):
    return HEADER.format(temp=temp, vdd=vdd, seed=seed)


def test_search_header_names_the_search_point():
    text = trim.search_header(header())
    assert ".temp -40" not in text and "vdd=1.62" not in text
    assert "sample 1" not in text
    assert ".option seed=1" in text and ".param MC_MM_SWITCH=1" in text
    assert text.splitlines()[-2:] == [f".temp {trim.SEARCH_TEMP}", f".param vdd={trim.SEARCH_VDD}"]


def test_search_key_joins_the_points_of_one_sample():
    deck = ".include point_a/header.spice\n.include point_a/cells.spice\nVDD vdd 0 1.8\n"
    other = ".include point_b/header.spice\n.include point_b/cells.spice\nVDD vdd 0 1.8\n"
    first = trim.search_key(trim.search_header(header(-40, 1.62)), "cells", deck)
    second = trim.search_key(trim.search_header(header(85, 1.98)), "cells", other)
    assert first == second


def test_search_key_parts_samples_netlists_and_decks():
    deck = "VDD vdd 0 1.8\n"
    base = trim.search_key(trim.search_header(header(seed=1)), "cells", deck)
    assert trim.search_key(trim.search_header(header(seed=2)), "cells", deck) != base
    assert trim.search_key(trim.search_header(header(seed=1)), "cells 2", deck) != base
    assert trim.search_key(trim.search_header(header(seed=1)), "cells", "VDD vdd 0 1.62\n") != base


def run_folders(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    folders = [tmp_path / "trim" / name for name in ("point_a", "point_b")]
    for folder in folders:
        folder.mkdir(parents=True)
    return folders


def test_shared_search_runs_once_and_is_read_back(tmp_path, monkeypatch):
    first, second = run_folders(tmp_path, monkeypatch)
    drops = [0.95 - 0.014 * code for code in range(trim.CODES)]
    calls = []

    def simulate(folder, name, text, windows):
        calls.append(folder)
        return list(drops), 1.8e-12

    monkeypatch.setattr(trim, "simulate", simulate)
    found_first = trim.shared_search(first, trim.search_header(header(-40, 1.62)), "cells")
    found_second = trim.shared_search(second, trim.search_header(header(85, 1.98)), "cells")
    assert calls == [first]
    assert found_first == (drops, 1.8e-12)
    assert found_second == (drops, 1.8e-12)
    assert trim.nearest_code(found_second[0]) == 4


def test_shared_search_keeps_samples_apart(tmp_path, monkeypatch):
    first, second = run_folders(tmp_path, monkeypatch)
    answers = {first: [0.95 - 0.014 * c for c in range(trim.CODES)],
               second: [0.85 + 0.014 * c for c in range(trim.CODES)]}
    monkeypatch.setattr(trim, "simulate", lambda folder, name, text, windows: (answers[folder], 1e-12))
    assert trim.shared_search(first, trim.search_header(header(seed=1)), "cells")[0] == answers[first]
    assert trim.shared_search(second, trim.search_header(header(seed=2)), "cells")[0] == answers[second]


def test_garbled_shared_search_fails(tmp_path, monkeypatch):
    first, second = run_folders(tmp_path, monkeypatch)
    monkeypatch.setattr(trim, "simulate",
                        lambda folder, name, text, windows: ([0.9] * trim.CODES, 1e-12))
    trim.shared_search(first, trim.search_header(header()), "cells")
    stored = next((first.parent / trim.SHARED_SEARCHES).glob("*.txt"))
    stored.write_text(stored.read_text().replace("drop7 = 0.9", "drop7 = failed"))
    with pytest.raises(trim.TrimError):
        trim.shared_search(second, trim.search_header(header()), "cells")
    stored.write_text("* point_a\n")
    with pytest.raises(trim.TrimError):
        trim.shared_search(second, trim.search_header(header()), "cells")
