#!/usr/bin/env python3
# ============================================================================
# trim.py -- common-mode trim search and held reading
# ============================================================================

import fcntl
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_DROP = 0.9
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
CODES = 16
MID_CODE = 8

FLO = 2.4e9
PERIOD = 1 / FLO
TSETTLE = 720 * PERIOD
TCODE = 36 * PERIOD
TAVERAGE = 12 * PERIOD
EDGE = 10e-12

ROOT = Path(__file__).resolve().parent.parent
MISMATCH_PROBE = "@c.xdut.xrf.xcb1.c1[capacitance]"

# Searches shared by the runs of one bench, in a folder beside the run
# folders. A mismatch sample is held at four supply and temperature points,
# each a run of its own, but its search at 27 C and 1.8 V is the same deck
# at all four, so it is simulated once.
SHARED_SEARCHES = "shared_searches"


class TrimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Code picker
# ----------------------------------------------------------------------------

def nearest_code(drops, target=TARGET_DROP):
    """Return the code whose drop is nearest the target.

    drops[k] is VDD - VCM at code k. Every code is compared, so both
    neighbours of any candidate are seen, and a search that stops one step
    below the target cannot happen.
    """
    if len(drops) != CODES:
        raise TrimError(f"expected {CODES} drops, got {len(drops)}")
    for code, drop in enumerate(drops):
        if not isinstance(drop, float) or drop != drop or not 0 < drop < 2:
            raise TrimError(f"drop at code {code} is not a plausible voltage: {drop!r}")
    return min(range(CODES), key=lambda code: abs(drops[code] - target))


# ----------------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------------

MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.I)


def read_measures(text, names):
    """Return {name: value} for every name, from ngspice's printed lines."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise TrimError(f"unreadable value in: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError("measures missing from the ngspice log: " + " ".join(missing))
    return found


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def top_level():
    """The estuary_mixer subcircuit without its includes.

    The leaf cells come from the sign-off netlist, so they must not be read
    a second time here.
    """
    text = (ROOT / "design" / "estuary_mixer.spice").read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include"))


def pwl(levels, start, step):
    """PWL points holding levels[k] from start + k*step, with sharp edges."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        edge = start + index * step
        points.append(f"{edge:.6e} {levels[index - 1]}")
        points.append(f"{edge + EDGE:.6e} {levels[index]}")
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, vdd, temp, codes, modes):
    """One transient stepping through (code, mode) windows after settling."""
    windows = len(codes)
    stop = TSETTLE + windows * TCODE
    lines = [
        "trim -- common-mode readings over trim codes",
        f".include {header}",
        f".include {netlist}",
        top_level(),
        "",
        "* supply, reference and LO",
        f"VDD vdd 0 {vdd}",
        "VREF vref_s 0 0.45",
        "RREF vref_s vref 1k",
        f"VLOP lo_p_s 0 sin(0 0.3 {FLO})",
        f"VLON lo_n_s 0 sin(0 -0.3 {FLO})",
        "RLOP lo_p_s lo_p 50",
        "RLON lo_n_s lo_n 50",
        "",
        "* RF port terminated by the floating source",
        "RRFP rf_p rf_s 25",
        "RRFN rf_s rf_n 25",
        "",
        "* mode and trim bits, one level per window",
        f"VMODE mode_s 0 {pwl([vdd * mode for mode in modes], TSETTLE, TCODE)}",
        "RMODE mode_s mode 1k",
    ]
    for bit in range(4):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        lines.append(f"VT{bit} trim{bit}_s 0 {pwl(levels, TSETTLE, TCODE)}")
        lines.append(f"RT{bit} trim{bit}_s trim{bit} 1k")
    lines += [
        "",
        "Xdut rf_p rf_n lo_p lo_n if_p if_n vref mode trim3 trim2 trim1 trim0 vdd 0 estuary_mixer",
        "XCLP if_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "XCLN if_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "",
        ".control",
        "set num_threads=1",
        "* KLU: the default solver's equations in less CPU time; no .noise here",
        "option klu",
        f"option temp={temp}",
        "save if_p if_n",
        f"tran 10p {stop:.6e}",
    ]
    for index in range(windows):
        end = TSETTLE + (index + 1) * TCODE
        lines += [
            f"meas tran positive{index} avg v(if_p) from={end - TAVERAGE:.6e} to={end:.6e}",
            f"meas tran negative{index} avg v(if_n) from={end - TAVERAGE:.6e} to={end:.6e}",
            f"let drop{index} = {vdd} - (positive{index} + negative{index})/2",
            f'echo "drop{index} = $&drop{index}"',
        ]
    lines += [
        f'echo "mismatch = $&{MISMATCH_PROBE}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search_header(text):
    """The run's header set to the search's own temperature and supply.

    Comment lines, the .temp line and the vdd parameter name the run's
    point, and the search sets its own, so they are dropped and the search's
    are added. Every other line, the sample's seed among them, is kept.
    """
    kept = []
    for line in text.splitlines():
        bare = line.strip().lower()
        if bare.startswith("*") or bare.startswith(".temp") or re.match(r"\.param\s+vdd\s*=", bare):
            continue
        kept.append(line)
    kept += [f".temp {SEARCH_TEMP}", f".param vdd={SEARCH_VDD}"]
    return "\n".join(kept) + "\n"


def search_key(header_text, netlist_text, deck_text):
    """Hash of everything the search simulates, with includes given by content."""
    body = "\n".join(line for line in deck_text.splitlines()
                     if not line.lower().startswith(".include"))
    digest = hashlib.sha256()
    for part in (header_text, netlist_text, body):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:32]


def shared_search(folder, header_text, netlist_text):
    """Drops and probe of the search, simulated here or read from a sibling run.

    The lock is held while the search runs, so a sibling with the same deck
    waits for it instead of running it again. A stored result that cannot
    be read fails, as a log would.
    """
    header = folder / "search_header.spice"
    header.write_text(header_text)
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = deck(header, netlist, SEARCH_VDD, SEARCH_TEMP, list(range(CODES)), [1] * CODES)
    key = search_key(header_text, netlist_text, text)
    shared = folder.parent / SHARED_SEARCHES
    shared.mkdir(exist_ok=True)
    names = [f"drop{index}" for index in range(CODES)] + ["mismatch"]
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = shared / f"{key}.txt"
        if stored.exists():
            values = read_measures(stored.read_text(errors="replace"), names)
            origin = stored.read_text(errors="replace").splitlines()[0]
            print(f"trim: search read from {origin.lstrip('* ')}", file=sys.stderr)
        else:
            drops, probe = simulate(folder, "search", text, CODES)
            lines = [f"* {folder.name}"]
            lines += [f"drop{index} = {drop!r}" for index, drop in enumerate(drops)]
            lines.append(f"mismatch = {probe!r}")
            partial = shared / f"{key}.part"
            partial.write_text("\n".join(lines) + "\n")
            partial.replace(stored)
            return drops, probe
    return [values[f"drop{index}"] for index in range(CODES)], values["mismatch"]


def run_deck(folder, name, text):
    """Run one deck in batch in the run folder and return its log."""
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M | re.I):
        raise TrimError(f"ngspice failed in {log}")
    return text


def simulate(folder, name, text, windows):
    """Run one deck in the run folder and return its drops and probe."""
    text = run_deck(folder, name, text)
    names = [f"drop{index}" for index in range(windows)] + ["mismatch"]
    values = read_measures(text, names)
    return [values[f"drop{index}"] for index in range(windows)], values["mismatch"]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"trim: sign-off environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        drops, probe_search = shared_search(
            folder, search_header(Path(header).read_text()), Path(netlist).read_text())
        code = nearest_code(drops)

        held, probe_held = simulate(folder, "held", deck(
            header, netlist, vdd, temp, [code, code, MID_CODE], [1, 0, 1]), 3)
        if probe_held != probe_search:
            raise TrimError(f"search and held runs drew different mismatch "
                            f"({probe_search} and {probe_held})")
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"cm_drop_search_v = {drops[code]:.6f}")
    print(f"cm_drop_high_v = {held[0]:.6f}")
    print(f"cm_drop_low_v = {held[1]:.6f}")
    print(f"cm_drop_untrimmed_v = {held[2]:.6f}")
    print(f"mismatch_probe_search = {probe_search:.6e}")
    print(f"mismatch_probe_held = {probe_held:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
