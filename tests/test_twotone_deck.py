# ============================================================================
# test_twotone_deck.py -- the Fourier products of twotone.sp on a known IF
# ============================================================================

# The two-tone deck is run by ngspice with the mixer replaced by a known
# differential IF: four tones of unequal amplitude at the IF frequencies and
# the IM3 frequencies, plus ripple at twice the LO. Every reading must come
# back at its own amplitude, so a product taken at a wrong frequency, a
# factor of 2 or a swap of the two IM3 sides fails.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "sweeps" / "twotone.sp"

# known differential IF amplitudes in mV, and phases in radians
TONES = {"fund_low": (2.5e6, 60.0, 0.3), "fund_high": (3.5e6, 45.0, -1.1),
         "im3_low": (1.5e6, 0.20, 2.0), "im3_high": (4.5e6, 0.50, -0.4)}
RIPPLE_MV = 50.0

MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def replace_line(text, start, new):
    """Replace the one line that starts with start; fail if it is not one."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(hits) == 1, f"twotone.sp has {len(hits)} lines starting {start!r}"
    lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def known_deck():
    text = DECK.read_text()
    signal = " + ".join(f"{amplitude / 1000}*cos(2*pi*{frequency}*time + {phase})"
                        for frequency, amplitude, phase in TONES.values())
    signal += f" + {RIPPLE_MV / 1000}*cos(2*pi*4.8e9*time)"
    text = replace_line(text, ".include", ".param vdd = 1.8")
    text = replace_line(text, "Xdut ", "\n".join([
        "RKP rf_p 0 50", "RKN rf_n 0 50",
        f"BKP if_p 0 v = 0.9 + 0.5*({signal})",
        f"BKN if_n 0 v = 0.9 - 0.5*({signal})"]))
    text = replace_line(text, "XCLP ", "* load removed")
    text = replace_line(text, "XCLN ", "* load removed")
    return text


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    folder = tmp_path_factory.mktemp("twotone_deck")
    (folder / "run.sp").write_text(known_deck())
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = {name: float(value) for name, value in MEASURE.findall(done.stdout)}
    for name in ("tone_port_mv", "floor_mv", *(f"{row}_mv" for row in TONES)):
        assert name in found, f"ngspice printed no {name}"
    return found


@pytest.mark.parametrize("row", list(TONES))
def test_each_product_reads_its_own_amplitude(readings, row):
    # the bench filter's two 100 MHz poles cost 0.02 dB at 4.5 MHz
    assert readings[f"{row}_mv"] == pytest.approx(TONES[row][1], rel=0.01)


def test_floor_reads_nothing_where_no_tone_is(readings):
    assert readings["floor_mv"] < 0.002


def test_port_voltage_is_minus_30_dbm(readings):
    assert readings["tone_port_mv"] == pytest.approx(10.0, rel=1e-3)


def test_missing_mixer_line_fails(monkeypatch, tmp_path):
    deck = tmp_path / "twotone.sp"
    deck.write_text(DECK.read_text().replace("Xdut ", "Xother "))
    monkeypatch.setitem(globals(), "DECK", deck)
    with pytest.raises(AssertionError, match="0 lines starting 'Xdut '"):
        known_deck()
