#!/usr/bin/env python3
# ============================================================================
# noise_post.py -- SSB noise figure estimate from the noise bench
# ============================================================================

import math
import os
import re
import sys
from collections import namedtuple
from itertools import takewhile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import conversion  # noqa: E402

BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
SOURCE_OHM = 50.0
SOURCE_TOLERANCE = 0.02
SUM_TOLERANCE = 1e-3

RF_HZ = 2.44e9
IF_HZ = 2.5e6
STATES = ("state_a", "state_b")
SQUARE_WINDOW = 2 / math.pi

# commutation transient, last twelve LO periods on a uniform grid
LO_PERIOD = 1 / 2.4e9
COMMUTATION_FILE = "noise_commutation.txt"
COMMUTATION_PERIODS = 12
COMMUTATION_SAMPLES = 400
HELD_LEVEL = "held_diff"

# running copy's source nodes, whose high level the off state is held at
LEVELS_FILE = "noise_source_levels.txt"
RUNNING_NODES = {"a": "xcopyrun.src_a", "b": "xcopyrun.src_b"}
LEVEL_SPREAD = 1e-3
HOLD_TOLERANCE = 2e-3
SWITCH_LOW = 0.1

# A running current that stays between the two held levels has at most the
# square window's first harmonic. A measured factor above 1 means that the
# held levels do not bound it: at a dead gate bias both are leakage of a
# few tens of pA and the ratio means nothing, and with the LO running a
# pair can carry a few per cent more than held. The signal path then takes
# the square window, which in the second case understates the gain by that
# excess, and the measured factor is still printed.
FACTOR_BOUND = 1.0

# conduction window of one core device, duty 1/2
WHITE_WEIGHT = 1 / 2
FLICKER_WEIGHT = 1 / 4

SOURCE = ("rsrcp", "rsrcn")
INDUCTOR_LOSS = ("xrf.rsp", "xrf.rsn")
TERMINATION = "xrf.xrt"
SOURCE_NODES = {"a": "v(xcore.src_a)", "b": "v(xcore.src_b)"}
DRIVE_NODES = {"a": "v(drv_p)", "b": "v(drv_n)"}
SUPPLY_NODE = "v(vdd)"
OUTPUT_NODES = (SUPPLY_NODE, "v(if_p)", "v(if_n)")

# core devices and R_CM by their nets inside mixer_core
NETLIST = "run.sp"
CORE_CELL = "mixer_core"
CORE_SOURCES = {"a": "src_a", "b": "src_b"}
CORE_GATES = ("gate_p", "gate_n")
CORE_OUTPUTS = ("if_p", "if_n")
SUPPLY = "vdd"
KIT_PREFIX = "sky130_fd_pr__"
GLOBAL_NETS = ("0", "gnd")
INLINE_COMMENT = re.compile(r";.*$|\s\$\s.*$")
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "m": 4, "q": 3, "j": 3}

# leaf names of the noise plot, device path first
DEVICE_PATTERNS = (
    re.compile(r"^onoise\.m\.(?P<device>.+)\.m[^.]+\.[^.]+$"),
    re.compile(r"^onoise_r\.(?P<device>.+)\.r(?:body|head)_(?:thermal|1overf)$"),
    re.compile(r"^onoise_r\.(?P<device>.+)_(?:thermal|1overf)$"),
    re.compile(r"^onoise_(?P<device>[^.]+)_(?:thermal|1overf)$"),
)


class NoiseDataError(Exception):
    pass


Element = namedtuple("Element", "name nodes model")
Device = namedtuple("Device", "path kind model nets")
Netlist = namedtuple("Netlist", "subcircuits top global_nets")
Lookup = namedtuple("Lookup", "owners pairs loads")


# ----------------------------------------------------------------------------
# Reading the bench files
# ----------------------------------------------------------------------------

def read_lines(path):
    """The non-blank lines of one wrdata file."""
    if not path.is_file():
        raise NoiseDataError(f"{path}: missing")
    try:
        return [line for line in path.read_text().splitlines() if line.strip()]
    except UnicodeDecodeError:
        raise NoiseDataError(f"{path}: not text") from None


def read_row(path):
    """Column names and the single data row of one wrdata file."""
    lines = read_lines(path)
    if len(lines) != 2:
        raise NoiseDataError(f"{path}: expected a header and one data row, got {len(lines)} lines")
    names = lines[0].split()
    try:
        values = [float(field) for field in lines[1].split()]
    except ValueError as error:
        raise NoiseDataError(f"{path}: unreadable ({error})") from None
    if len(names) != len(values):
        raise NoiseDataError(f"{path}: {len(names)} names but {len(values)} values")
    if not all(math.isfinite(value) for value in values):
        raise NoiseDataError(f"{path}: NaN or infinite value")
    return names, values


def check_frequency(path, names, values, expected_hz):
    found = [value for name, value in zip(names, values) if name == "frequency"]
    if not found:
        raise NoiseDataError(f"{path}: no frequency column")
    for value in found:
        if not math.isclose(value, expected_hz, rel_tol=1e-6):
            raise NoiseDataError(f"{path}: frequency {value:.6g} Hz, expected {expected_hz:.6g} Hz")


def read_phasors(path, expected_hz, wanted):
    """Complex vectors written as real and imaginary column pairs."""
    names, values = read_row(path)
    check_frequency(path, names, values, expected_hz)
    phasors = {}
    for name in wanted:
        columns = [index for index, column in enumerate(names) if column == name]
        if len(columns) != 2:
            raise NoiseDataError(f"{path}: {name} needs a real and an imaginary column")
        phasors[name] = complex(values[columns[0]], values[columns[1]])
    return phasors


def read_levels(path, wanted):
    names, values = read_row(path)
    table = dict(zip(names, values))
    missing = [name for name in wanted if name not in table]
    if missing:
        raise NoiseDataError(f"{path}: no {', '.join(missing)}")
    return {name: table[name] for name in wanted}


def read_columns(path, columns):
    """Time and some vectors of a transient wrdata file, in that order."""
    lines = read_lines(path)
    if not lines:
        raise NoiseDataError(f"{path}: empty")
    names = lines[0].split()
    if names != ["time", *columns]:
        raise NoiseDataError(f"{path}: expected time and {' and '.join(columns)}, got {' '.join(names)}")
    try:
        rows = [[float(field) for field in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise NoiseDataError(f"{path}: unreadable ({error})") from None
    if len(rows) < 16 or any(len(row) != len(names) for row in rows):
        raise NoiseDataError(f"{path}: too few or ragged rows")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise NoiseDataError(f"{path}: NaN or infinite value")
    return rows[:, 0], *(rows[:, index] for index in range(1, len(names)))


def read_waveform(path, column):
    """Time and one vector of a transient wrdata file."""
    return read_columns(path, (column,))


def read_densities(path, expected_hz):
    """Per-source output densities in V^2/Hz, one entry per noise leaf."""
    names, values = read_row(path)
    check_frequency(path, names, values, expected_hz)
    table = {name: value for name, value in zip(names, values) if name.startswith("onoise")}
    if "onoise_spectrum" not in table:
        raise NoiseDataError(f"{path}: no onoise_spectrum")
    total = table.pop("onoise_spectrum")

    # The high-voltage device's model gives negative thermal noise when fully on.
    if any("g5v0d10v5" in name for name in table):
        raise NoiseDataError(f"{path}: nfet_g5v0d10v5 in the circuit, its noise is not trusted")
    negative = [name for name, value in table.items() if value < 0]
    if negative or total <= 0:
        raise NoiseDataError(f"{path}: negative noise density ({', '.join(negative) or 'total'})")

    # a device's own total is the sum of its leaves, so count leaves only
    parents = set()
    for name in table:
        for cut in range(len(name)):
            if name[cut] in "._" and name[:cut] in table:
                parents.add(name[:cut])
    leaves = {name: value for name, value in table.items() if name not in parents}
    if not leaves:
        raise NoiseDataError(f"{path}: no per-source noise")
    if not math.isclose(sum(leaves.values()), total, rel_tol=SUM_TOLERANCE):
        raise NoiseDataError(f"{path}: sources add to {sum(leaves.values()):.4g}, total is {total:.4g}")
    return leaves


def device_of(leaf):
    for pattern in DEVICE_PATTERNS:
        match = pattern.match(leaf)
        if match:
            return match.group("device")
    return leaf


def is_flicker(leaf):
    return leaf.endswith("1overf")


# ----------------------------------------------------------------------------
# Reading the simulated netlist
# ----------------------------------------------------------------------------

def statements(path, run_dir, including=(), title=False):
    """Logical lines of a netlist file, with the run folder's includes in place."""
    if not path.is_file():
        raise NoiseDataError(f"{path}: missing")
    if path in including:
        raise NoiseDataError(f"{path}: includes itself")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise NoiseDataError(f"{path}: not text") from None

    # ngspice takes the first line of a deck as its title
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", raw).strip()
        if (title and number == 1) or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseDataError(f"{path}: line {number} continues no line")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
            continue
        lines.append((number, line))

    in_control = False
    for number, line in lines:
        word = line.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
        elif word == ".control":
            in_control = True
        elif word in (".include", ".inc"):
            # Kit model files lie outside the run folder and hold no cell.
            words = line.split(maxsplit=1)
            name = words[1].strip().strip("'\"") if len(words) == 2 else ""
            if not name:
                raise NoiseDataError(f"{path}: line {number} includes no file")
            target = (path.parent / name).resolve()
            if run_dir in target.parents:
                yield from statements(target, run_dir, including + (path,))
        elif word == ".end":
            return
        else:
            yield f"{path.name} line {number}", re.sub(r"\s*=\s*", "=", line.lower())


def element_of(where, tokens):
    name = tokens[0]
    if name[0] == "x":
        words = list(takewhile(lambda token: "=" not in token and token != "params:", tokens[1:]))
        if len(words) < 2:
            raise NoiseDataError(f"{where}: {name} has no nets or no subcircuit")
        return Element(name, tuple(words[:-1]), words[-1])
    count = NODE_COUNTS.get(name[0])
    if count is None:
        return Element(name, (), None)
    if len(tokens) < count + 2:
        raise NoiseDataError(f"{where}: {name} needs {count} nets and a value or model")
    return Element(name, tuple(tokens[1 : count + 1]), tokens[count + 1])


def read_netlist(run_dir):
    """Subcircuits and top-level elements of the deck that was simulated."""
    run_dir = run_dir.resolve()
    subcircuits = {}
    top = []
    global_nets = set(GLOBAL_NETS)
    current = None
    for where, line in statements(run_dir / NETLIST, run_dir, title=True):
        tokens = line.split()
        word = tokens[0]
        if word == ".subckt":
            if current is not None:
                raise NoiseDataError(f"{where}: .subckt inside {current[0]}")
            if len(tokens) < 2:
                raise NoiseDataError(f"{where}: .subckt without a name")
            ports = tuple(takewhile(lambda token: "=" not in token and token != "params:", tokens[2:]))
            current = (tokens[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise NoiseDataError(f"{where}: .ends outside a subcircuit")
            name, ports, elements = current
            body = (ports, tuple(elements))
            if subcircuits.get(name, body) != body:
                raise NoiseDataError(f"{where}: subcircuit {name} defined twice, differently")
            subcircuits[name] = body
            current = None
        elif word == ".global":
            global_nets.update(tokens[1:])
        elif not word.startswith("."):
            (top if current is None else current[2]).append(element_of(where, tokens))
    if current is not None:
        raise NoiseDataError(f"{NETLIST}: subcircuit {current[0]} has no .ends")
    return Netlist(subcircuits, tuple(top), frozenset(global_nets))


def expand(netlist, elements, path="", net_prefix="", ports=None, parents=()):
    """Every instance and device below some elements, with path and nets."""
    # nets are named as seen from the level where the expansion starts
    ports = ports or {}
    for element in elements:
        device_path = path + element.name
        nets = tuple(
            node if node in netlist.global_nets else ports.get(node, net_prefix + node)
            for node in element.nodes
        )
        if element.name[0] != "x":
            yield Device(device_path, element.name[0], element.model, nets)
            continue
        if element.model not in netlist.subcircuits:
            if not element.model.startswith(KIT_PREFIX):
                raise NoiseDataError(f"{NETLIST}: {device_path} is a {element.model}, which is not defined")
            yield Device(device_path, "kit", element.model, nets)
            continue
        if element.model in parents:
            raise NoiseDataError(f"{NETLIST}: {element.model} contains itself")
        cell_ports, body = netlist.subcircuits[element.model]
        if len(cell_ports) != len(nets):
            raise NoiseDataError(
                f"{NETLIST}: {device_path} has {len(nets)} nets for the {len(cell_ports)} ports of {element.model}"
            )
        yield Device(device_path, "cell", element.model, nets)
        yield from expand(
            netlist,
            body,
            device_path + ".",
            f"{net_prefix}{element.name}.",
            dict(zip(cell_ports, nets)),
            parents + (element.model,),
        )


def is_mosfet(device):
    return device.kind == "m" or (device.kind == "kit" and "fet_" in device.model)


def is_resistor(device):
    return device.kind == "r" or (device.kind == "kit" and "__res_" in device.model)


def core_side(device):
    """Pair and output of a core device, gate on the RF, source node to IF."""
    if not is_mosfet(device) or len(device.nets) < 3:
        return None
    drain, gate, source = device.nets[:3]
    if gate not in CORE_GATES:
        return None
    for pair, node in CORE_SOURCES.items():
        # extraction may write either end of a device first
        for end, other in ((source, drain), (drain, source)):
            if end == node and other in CORE_OUTPUTS:
                return pair, other
    return None


def load_side(device):
    """Output of an R_CM, a resistor from the supply to one output."""
    if not is_resistor(device) or len(device.nets) < 2:
        return None
    for output in CORE_OUTPUTS:
        if sorted(device.nets[:2]) == sorted((SUPPLY, output)):
            return output
    return None


def core_lookup(netlist):
    """The core pairs and R_CM of the mixer_core on the bench's gates, by their nets."""
    devices = list(expand(netlist, netlist.top))
    cores = [
        device for device in devices
        if device.kind == "cell" and device.model == CORE_CELL and device.nets[:2] == CORE_GATES
    ]
    if len(cores) != 1:
        raise NoiseDataError(
            f"{NETLIST}: {len(cores)} instances of {CORE_CELL} on {' and '.join(CORE_GATES)}, expected one"
        )

    # nets as named inside mixer_core, alike on the schematic and extracted
    sides, loads = {}, {}
    for device in expand(netlist, netlist.subcircuits[CORE_CELL][1], cores[0].path + "."):
        side = core_side(device)
        output = load_side(device)
        if side:
            sides[device.path] = side
        elif output:
            loads[device.path] = output

    missing = [
        f"core device from {node} to {output}"
        for pair, node in CORE_SOURCES.items()
        for output in CORE_OUTPUTS
        if (pair, output) not in sides.values()
    ]
    missing += [f"R_CM from {SUPPLY} to {output}" for output in CORE_OUTPUTS if output not in loads.values()]
    if missing:
        raise NoiseDataError(f"{NETLIST}: {CORE_CELL} has no {', no '.join(missing)}")
    owners = frozenset(device.path for device in devices if device.kind != "cell")
    return Lookup(owners, {path: side[0] for path, side in sides.items()}, frozenset(loads))


def owner_of(device, owners):
    """The netlist device that a noise leaf belongs to, also inside kit cells."""
    name = device
    while name not in owners:
        if "." not in name:
            return None
        name = name.rsplit(".", 1)[0]
    return name


def owned(path, leaves, lookup):
    """Leaves with the netlist device of each, failing on any unknown one."""
    rows, unknown = [], []
    for leaf, value in leaves.items():
        device = owner_of(device_of(leaf).lower(), lookup.owners)
        if device is None:
            unknown.append(leaf)
        rows.append((leaf, device, value))
    if unknown:
        raise NoiseDataError(f"{path}: {listed(unknown)} not from a device of {NETLIST}")
    return rows


def listed(names, shown=4):
    names = sorted(names)
    more = f" and {len(names) - shown} more" if len(names) > shown else ""
    return ", ".join(names[:shown]) + more


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

def rf_group_of(device):
    if device in SOURCE:
        return "source"
    if device in INDUCTOR_LOSS:
        return "inductor"
    if device.startswith(TERMINATION):
        return "termination"
    return None


def gate_groups(path, leaves, lookup):
    """Gate densities of the RF group, with every other source as 'other'."""
    groups = {"source": 0.0, "termination": 0.0, "inductor": 0.0, "other": 0.0}
    found = set()
    for leaf, device, value in owned(path, leaves, lookup):
        group = rf_group_of(device) or "other"
        groups[group] += value
        found.add(device)
    missing = [device for device in SOURCE + INDUCTOR_LOSS if device not in found]
    if not any(device.startswith(TERMINATION) for device in found):
        missing.append(TERMINATION + "*")
    if missing:
        raise NoiseDataError(f"{path}: RF group incomplete, no {', '.join(missing)}")
    return groups


def if_groups(path, leaves, lookup):
    """IF densities: every core device split white and flicker, the IF group."""
    core = {}
    if_part = 0.0
    contributors = {}
    for leaf, device, value in owned(path, leaves, lookup):
        if rf_group_of(device):
            # commutated to the LO harmonics, never to the IF
            continue
        if device in lookup.pairs:
            white, flicker = core.get(device, (0.0, 0.0))
            core[device] = (white, flicker + value) if is_flicker(leaf) else (white + value, flicker)
        else:
            if_part += value
            contributors[device] = contributors.get(device, 0.0) + value
    missing = [device for device in lookup.pairs if device not in core]
    missing += [device for device in lookup.loads if device not in contributors]
    if missing:
        raise NoiseDataError(f"{path}: IF noise incomplete, no {listed(missing)}")
    return core, if_part, contributors


def running_levels(path):
    """High level of each of the running copy's source nodes.

    The level is the highest sample written, as the bench holds it. The
    node's averages over each of the last twelve LO periods must agree
    within LEVEL_SPREAD, or vsh is still recovering from the load step
    when the copy starts switching. Averages are used because a node's peak
    falls between samples, by up to a few mV, in a pattern that repeats
    every third LO period at 5 ps steps.
    """
    time, *nodes = read_columns(path, tuple(RUNNING_NODES.values()))
    grid = time[-1] - LO_PERIOD * (
        COMMUTATION_PERIODS - np.arange(COMMUTATION_PERIODS * COMMUTATION_SAMPLES) / COMMUTATION_SAMPLES
    )
    if grid[0] < time[0] - 1e-15:
        raise NoiseDataError(f"{path}: shorter than {COMMUTATION_PERIODS} LO periods")
    levels = {}
    for (pair, name), values in zip(RUNNING_NODES.items(), nodes):
        averages = np.interp(grid, time, values).reshape(COMMUTATION_PERIODS, COMMUTATION_SAMPLES).mean(axis=1)
        spread = averages.max() - averages.min()
        if spread > LEVEL_SPREAD:
            raise NoiseDataError(
                f"{path}: {name} period averages spread over {1e3 * spread:.1f} mV in "
                f"{COMMUTATION_PERIODS} LO periods, more than {1e3 * LEVEL_SPREAD:.0f} mV"
            )
        levels[pair] = values.max()
    return levels


def check_hold(state, levels):
    """The off source must sit at the running copy's high level of that node."""
    off = "b" if state["pair"] == "a" else "a"
    found = state["sources"][off]
    if abs(found - levels[off]) > HOLD_TOLERANCE:
        raise NoiseDataError(
            f"{state['name']}: off source node {off} at {found:.4f} V, "
            f"the running copy's high level is {levels[off]:.4f} V"
        )


def conducting_pair(path, levels):
    """The pair whose switch drv turns on, with its source node held low.

    The pair is taken from drv rather than from the source nodes, because
    the off node sits at the running copy's high level, which a dead rail
    leaves within a few mV of the on node.
    """
    half = levels[SUPPLY_NODE] / 2
    on = [pair for pair, node in DRIVE_NODES.items() if levels[node] > half]
    if len(on) != 1:
        drives = " and ".join(f"{node} at {levels[node]:.3f} V" for node in DRIVE_NODES.values())
        raise NoiseDataError(f"{path}: {drives}, no switch state")
    pair = on[0]
    if levels[SOURCE_NODES[pair]] > SWITCH_LOW:
        raise NoiseDataError(
            f"{path}: source node {pair} at {levels[SOURCE_NODES[pair]]:.3f} V with its switch on, over {SWITCH_LOW} V"
        )
    return pair


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def mean(values):
    values = list(values)
    return sum(values) / len(values)


def gate_gain(if_phasor, gate_phasor):
    if gate_phasor == 0:
        raise NoiseDataError("zero gate voltage in the gain run")
    return abs(if_phasor) / abs(gate_phasor)


def source_ratio(source_density, transfer):
    """Source density at the gates over that of 50 ohm at 290 K."""
    return source_density / (4 * BOLTZMANN * REFERENCE_K * SOURCE_OHM * abs(transfer) ** 2)


def commutation(path, held_on, held_off):
    """First harmonic of the running copy's current against a square window.

    The held levels are the copy's differential currents with pair A and
    with pair B held on, at the same gates and IF.
    """
    time, current = read_waveform(path, "core_diff")
    grid = time[-1] - LO_PERIOD * (
        COMMUTATION_PERIODS - np.arange(COMMUTATION_PERIODS * COMMUTATION_SAMPLES + 1) / COMMUTATION_SAMPLES
    )
    if grid[0] < time[0] - 1e-15:
        raise NoiseDataError(f"{path}: shorter than {COMMUTATION_PERIODS} LO periods")
    try:
        return conversion.commutation_factor(
            grid, np.interp(grid, time, current), LO_PERIOD, held_on, held_off
        )
    except conversion.ModelError as error:
        raise NoiseDataError(f"{path}: {error}") from None


def rf_output(gate_density, gain, factor):
    """Gate density converted to the IF from the signal and the image band."""
    return 2 * (SQUARE_WINDOW * factor) ** 2 * gain**2 * gate_density


# A core device conducts through a 0/1 window w(t) of duty 1/2. White noise
# keeps mean(w^2) = 1/2 of its power, summed over the LO harmonics it folds
# from. That equals the state average S/2 referred to the gates by A^2, times
# pi^2/8, times two bands of (2/pi)^2 A^2. Flicker at the IF only sees the
# mean of w, so it keeps (1/2)^2 = 1/4, not the 1/2 of a state average.
# A pair whose source stops at the high level still conducts a little
# through 1 - w, whose white noise keeps 1/2 in the same way. Its flicker
# comes from the same traps as when the pair is on, so the two states'
# amplitudes add before the 1/4 is taken.

def core_white_output(density):
    return WHITE_WEIGHT * density


def core_flicker_output(density):
    return FLICKER_WEIGHT * density


def core_windows(states, lookup):
    """Core output densities: the on states, and what the off states add."""
    by_pair = {state["pair"]: state for state in states}
    white_on = white_off = flicker_on = flicker_both = 0.0
    for device, pair in lookup.pairs.items():
        on_white, on_flicker = by_pair[pair]["core"][device]
        off_white, off_flicker = by_pair["b" if pair == "a" else "a"]["core"][device]
        white_on += on_white
        white_off += off_white
        flicker_on += on_flicker
        flicker_both += (math.sqrt(on_flicker) + math.sqrt(off_flicker)) ** 2
    return (
        core_white_output(white_on),
        core_flicker_output(flicker_on),
        core_white_output(white_off) + core_flicker_output(flicker_both - flicker_on),
    )


def signal_output(source_density, gain, factor):
    """The source's own share, in the signal band only."""
    return (SQUARE_WINDOW * factor) ** 2 * gain**2 * source_density


def noise_figure_db(total, signal):
    return 10 * math.log10(total / signal)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def read_state(run_dir, state, lookup):
    path = run_dir / f"noise_op_{state}.txt"
    levels = read_levels(path, (*SOURCE_NODES.values(), *DRIVE_NODES.values(), *OUTPUT_NODES, HELD_LEVEL))
    pair = conducting_pair(path, levels)
    drop = levels["v(vdd)"] - (levels["v(if_p)"] + levels["v(if_n)"]) / 2

    phasors = read_phasors(run_dir / f"noise_gain_{state}.txt", IF_HZ, ("if_diff", "gate_diff"))
    gain = gate_gain(phasors["if_diff"], phasors["gate_diff"])

    path = run_dir / f"noise_gate_{state}.txt"
    gate = gate_groups(path, read_densities(path, RF_HZ), lookup)

    port = read_phasors(run_dir / f"noise_port_{state}.txt", RF_HZ, ("gate_diff", "emf"))
    if port["emf"] == 0:
        raise NoiseDataError(f"{state}: zero source EMF in the port run")
    ratio = source_ratio(gate["source"], port["gate_diff"] / port["emf"])

    path = run_dir / f"noise_if_{state}.txt"
    core, if_part, devices = if_groups(path, read_densities(path, IF_HZ), lookup)
    return {
        "name": state,
        "pair": pair,
        "sources": {side: levels[node] for side, node in SOURCE_NODES.items()},
        "held": levels[HELD_LEVEL],
        "drop": drop,
        "gain": gain,
        "gate": gate,
        "ratio": ratio,
        "core": core,
        "if": if_part,
        "devices": devices,
    }


def estimate(run_dir):
    lookup = core_lookup(read_netlist(run_dir))
    states = [read_state(run_dir, state, lookup) for state in STATES]
    if states[0]["pair"] == states[1]["pair"]:
        raise NoiseDataError(f"pair {states[0]['pair']} conducts in both states")
    worst_ratio = max((state["ratio"] for state in states), key=lambda ratio: abs(ratio - 1))
    if abs(worst_ratio - 1) > SOURCE_TOLERANCE:
        kelvin = worst_ratio * REFERENCE_K
        raise NoiseDataError(
            f"source density is {worst_ratio:.4f} x 4kTR at 290 K, a source at about {kelvin:.0f} K"
        )

    # off sources at the running copy's high level
    off_levels = running_levels(run_dir / LEVELS_FILE)
    for state in states:
        check_hold(state, off_levels)

    # signal path through the measured window
    held = {state["pair"]: state["held"] for state in states}
    measured = commutation(run_dir / COMMUTATION_FILE, held["a"], held["b"])
    factor = min(measured, FACTOR_BOUND)

    # RF group and IF group as state averages, each core device once
    gain = mean(state["gain"] for state in states)
    source = mean(state["gate"]["source"] for state in states)
    rf_parts = {
        name: rf_output(mean(state["gate"][name] for state in states), gain, factor)
        for name in states[0]["gate"]
    }
    core_white, core_flicker, core_off = core_windows(states, lookup)
    if_part = mean(state["if"] for state in states)
    total = sum(rf_parts.values()) + core_white + core_flicker + core_off + if_part
    square_rf = sum(
        rf_output(mean(state["gate"][name] for state in states), gain, 1.0) for name in states[0]["gate"]
    )
    square_total = square_rf + core_white + core_flicker + core_off + if_part

    contributors = {f"RF {name}": value for name, value in rf_parts.items()}
    contributors["core white"] = core_white
    contributors["core flicker"] = core_flicker
    contributors["core off"] = core_off
    for device in set().union(*(state["devices"] for state in states)):
        contributors[device] = mean(state["devices"].get(device, 0.0) for state in states)

    figures = {
        "nf_high_db": noise_figure_db(total, signal_output(source, gain, factor)),
        "nf_square_window_db": noise_figure_db(square_total, signal_output(source, gain, 1.0)),
        "commutation": measured,
        "commutation_used": factor,
        "gate_gain": gain,
        "source_check_ratio": worst_ratio,
        "rf_group_pct": 100 * sum(rf_parts.values()) / total,
        "core_white_pct": 100 * core_white / total,
        "core_flicker_pct": 100 * core_flicker / total,
        "core_off_pct": 100 * core_off / total,
        "if_group_pct": 100 * if_part / total,
        "cm_drop_v": mean(state["drop"] for state in states),
        "off_source_v": min(off_levels.values()),
    }
    return figures, {name: 100 * value / total for name, value in contributors.items()}


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise NoiseDataError("SIGNOFF_DIR is not set")
    figures, contributors = estimate(Path(run_dir))

    print("noise: estimate from .noise at the switch states, not a periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    ranked = sorted(contributors.items(), key=lambda item: item[1], reverse=True)
    for device, percent in ranked[:8]:
        print(f"noise: {percent:6.2f} % of the output noise from {device}")


if __name__ == "__main__":
    try:
        main()
    except NoiseDataError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
