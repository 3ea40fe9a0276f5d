#!/usr/bin/env python3
# ============================================================================
# model_figures.py -- model parameters, figures and transistor gain
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import trim  # noqa: E402
from model import common_mode, conversion, linearity, noise  # noqa: E402
from model.conversion import ModelError  # noqa: E402

FLO = 2.4e9
PERIOD = 1 / FLO
IF_HZ = 2.5e6
CM_HZ = 1e3
TONE_HZ = 2.403e9

GATE_STEP = 20e-3
SWEEP_LIMIT = 0.3
SWEEP_STEP = 2.5e-3
FIT_SPAN = 0.05

COMMUTATION_STOP = 30e-9
COMMUTATION_PERIODS = 12
COMMUTATION_SAMPLES = 400


# ----------------------------------------------------------------------------
# Netlist pieces
# ----------------------------------------------------------------------------

def without_includes(text):
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include"))


def titled(title, header, netlist, body):
    return "\n".join([title, f".include {header}", f".include {netlist}", body, ".end", ""])


def common_pins(state_param):
    """Supply, reference, mode and trim pins, and the held LO state."""
    return f"""
VDD   vdd      0 {{vdd}}
VREF  vref_s   0 0.45
RREF  vref_s   vref 1k
VMODE mode_s   0 {{vdd}}
RMODE mode_s   mode 1k
VT3   trim3_s  0 {{vdd}}
VT2   trim2_s  0 0
VT1   trim1_s  0 0
VT0   trim0_s  0 0
RT3   trim3_s  trim3 1k
RT2   trim2_s  trim2 1k
RT1   trim1_s  trim1 1k
RT0   trim0_s  trim0 1k
VDP   drv_p_s  0 {{vdd*{state_param}}}
VDN   drv_n_s  0 {{vdd*(1-{state_param})}}
RDP   drv_p_s  drv_p 200
RDN   drv_n_s  drv_n 200
"""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def transistor_deck(header, netlist):
    """The gain bench as it is, with the operating point read as well."""
    text = without_includes((ROOT / "benches" / "gain.sp").read_text())
    title, body = text.split("\n", 1)
    extra = """
* operating point with the LO running, high mode
.meas tran vb_lo_v     avg v(xdut.vb) from={tsettle+3*twin} to={tsettle+4*twin}
.meas tran if_p_high_v avg v(if_p)    from={tsettle+3*twin} to={tsettle+4*twin}
.meas tran if_n_high_v avg v(if_n)    from={tsettle+3*twin} to={tsettle+4*twin}
.save xdut.vb
"""
    body = body[: body.rindex("\n.end")] + extra
    return titled(title, header, netlist, trim.top_level() + "\n" + body)


def held_ac_deck(header, netlist, vb, vcm, vdd):
    """Switches held: step-up, gm Zout in both modes and the CM impedance."""
    body = f"""
.param state = 1
{common_pins("state")}
* RF port, 25 ohm per side, 1 V differential EMF
VAP   src_p    0 dc 0 ac  0.5
VAN   src_n    0 dc 0 ac -0.5
RSRCP src_p    bal_p 25
RSRCN src_n    bal_n 25
CBP   bal_p    rf_p 100n
CBN   bal_n    rf_n 100n

* gate bias held at its value with the LO running
VVB   vb       0 {vb:.6f}

* IF fed at its common mode with the LO running
* Held, the pair conducts all the time and would pull the IF about 0.3 V
* lower at ss_cold, near triode, which cut the output resistance from
* 1235 to 939 ohm. The 1 kH feeds set the running operating point and are
* open at every analysis frequency.
VFP   feed_p   0 {vcm:.6f}
VFN   feed_n   0 {vcm:.6f}
LFP   feed_p   if_p 1000
LFN   feed_n   if_n 1000

* common-mode test current, 1 A into each side
ICMP  0 if_p   dc 0 ac 0
ICMN  0 if_n   dc 0 ac 0

XRF   rf_p rf_n gate_p gate_n vb 0 rf_input
* the replica in mixer_core and OTA 2 close their loop on vb_bias
XCORE gate_p gate_n drv_p drv_n if_p if_n vb_bias rdf vsh vbp vbn mode trim3 trim2 trim1 trim0 vdd 0 mixer_core
XBIAS vref rdf vb_bias vsh vbp vbn vdd 0 bias
XCLP  if_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN  if_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
set num_threads=1
{held_ac_state("a", vdd)}
alterparam state = 0
reset
{held_ac_state("b", vdd)}
.endc
"""
    return titled("model -- held switches, small signal", header, netlist, body)


def held_ac_state(state, vdd):
    return f"""
ac lin 1 {IF_HZ} {IF_HZ}
let if_diff = v(if_p) - v(if_n)
let gate_diff = v(gate_p) - v(gate_n)
let gm_zout_high_{state} = mag(if_diff/gate_diff)
echo "gm_zout_high_{state} = $&gm_zout_high_{state}"
ac lin 1 {FLO} {FLO}
let gate_rf = v(gate_p) - v(gate_n)
let stepup_lo_{state} = mag(gate_rf)/0.5
echo "stepup_lo_{state} = $&stepup_lo_{state}"
ac lin 1 {TONE_HZ} {TONE_HZ}
let gate_rf = v(gate_p) - v(gate_n)
let stepup_tone_{state} = mag(gate_rf)/0.5
echo "stepup_tone_{state} = $&stepup_tone_{state}"
alter vmode dc=0
ac lin 1 {IF_HZ} {IF_HZ}
let if_diff = v(if_p) - v(if_n)
let gate_diff = v(gate_p) - v(gate_n)
let gm_zout_low_{state} = mag(if_diff/gate_diff)
echo "gm_zout_low_{state} = $&gm_zout_low_{state}"
alter vmode dc={vdd}
alter vap acmag=0
alter van acmag=0
alter icmp acmag=1
alter icmn acmag=1
ac lin 1 {CM_HZ} {CM_HZ}
let cm_impedance_{state} = mag((v(if_p) + v(if_n))/2)
echo "cm_impedance_{state} = $&cm_impedance_{state}"
"""


def held_dc_deck(header, netlist, vb, vcm, vdd):
    """Switches held, IF held: gm tables of each pair and the trim bit currents."""
    body = f"""
.param state = 1
{common_pins("state")}
* gates at vb with the LO running, split by vdiff
VVB   gate_c   0 {vb:.6f}
VDIFF vdiff    0 0
EGP   gate_p   gate_c vdiff 0  0.5
EGN   gate_n   gate_c vdiff 0 -0.5

* IF held at its common mode with the LO running
VHP   if_p     0 {vcm:.6f}
VHN   if_n     0 {vcm:.6f}

* the replica in mixer_core and OTA 2 close their loop on vb_bias
XCORE gate_p gate_n drv_p drv_n if_p if_n vb_bias rdf vsh vbp vbn mode trim3 trim2 trim1 trim0 vdd 0 mixer_core
XBIAS vref rdf vb_bias vsh vbp vbn vdd 0 bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff {-SWEEP_LIMIT} {SWEEP_LIMIT} {SWEEP_STEP}
let core_diff = i(vhn) - i(vhp)
wrdata sweep_a.txt core_diff

* trim bits one at a time, pair A conducting
alter vt3 dc=0
op
let sink_sum_0 = i(vhp) + i(vhn)
echo "sink_sum_0 = $&sink_sum_0"
{bit_ops(vdd)}
alter vt3 dc={vdd}

alterparam state = 0
reset
dc vdiff {-SWEEP_LIMIT} {SWEEP_LIMIT} {SWEEP_STEP}
let core_diff = i(vhn) - i(vhp)
wrdata sweep_b.txt core_diff
.endc
"""
    return titled("model -- held switches, DC sweeps", header, netlist, body)


def bit_ops(vdd):
    lines = []
    for bit in range(common_mode.BITS):
        lines += [
            f"alter vt{bit} dc={vdd}",
            "op",
            f"let sink_sum_{1 << bit} = i(vhp) + i(vhn)",
            f'echo "sink_sum_{1 << bit} = $&sink_sum_{1 << bit}"',
            f"alter vt{bit} dc=0",
        ]
    return "\n".join(lines)


def commutation_deck(header, netlist, vb, vcm):
    """LO buffer and switch inverters running, gates split by a small step."""
    start = COMMUTATION_STOP - (COMMUTATION_PERIODS + 0.5) * PERIOD
    body = f"""
VDD   vdd      0 {{vdd}}
VREF  vref_s   0 0.45
RREF  vref_s   vref 1k
VMODE mode_s   0 {{vdd}}
RMODE mode_s   mode 1k
VT3   trim3_s  0 {{vdd}}
RT3   trim3_s  trim3 1k
RT2   0 trim2 1k
RT1   0 trim1 1k
RT0   0 trim0 1k

* LO, 0.3 V peak per side from 50 ohm
VLOP  lo_p_s   0 sin(0  0.3 {FLO})
VLON  lo_n_s   0 sin(0 -0.3 {FLO})
RLOP  lo_p_s   lo_p 50
RLON  lo_n_s   lo_n 50

* gates held at vb, split by a small step
VVB   gate_c   0 {vb:.6f}
VGP   gate_p   gate_c {GATE_STEP / 2}
VGN   gate_c   gate_n {GATE_STEP / 2}

* IF held, so its current is the core's
VHP   if_p     0 {vcm:.6f}
VHN   if_n     0 {vcm:.6f}

* the replica's vb on a copy of the rf_input centre-tap decoupling
XCB1  vb_bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2  vb_bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB3  vb_bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB4  vb_bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

XLO   lo_p lo_n drv_p drv_n vdd 0 lo_buffer
XCORE gate_p gate_n drv_p drv_n if_p if_n vb_bias rdf vsh vbp vbn mode trim3 trim2 trim1 trim0 vdd 0 mixer_core
XBIAS vref rdf vb_bias vsh vbp vbn vdd 0 bias

* rail pre-load
* The switching is a load step on vsh, which the regulator takes 100 to
* 150 ns to follow. This current, about the core's switching current,
* holds vsh near its loaded level in the operating point and hands over
* to the switches in the first 10 ns.
IPRE  vsh 0 pwl(0 0.85m 10n 0)

.control
set num_threads=1
* KLU: the default solver's equations in less CPU time; no .noise here
option klu
set wr_singlescale
set wr_vecnames
save i(vhp) i(vhn)
tran 5p {COMMUTATION_STOP} {start} 5p
let core_diff = i(vhn) - i(vhp)
wrdata commutation.txt core_diff
.endc
"""
    return titled("model -- commutation with the switch inverters", header, netlist, body)


def noise_deck(header, netlist):
    """The noise bench as it is; the estimator reads it back as run.sp."""
    text = without_includes((ROOT / "benches" / "noise.sp").read_text())
    title, body = text.split("\n", 1)
    body = body[: body.rindex("\n.end")]
    return titled(title, header, netlist, body)


# ----------------------------------------------------------------------------
# Running and reading
# ----------------------------------------------------------------------------

def simulate(folder, name, text):
    """Run one deck in the run folder and return its log."""
    try:
        return trim.run_deck(folder, name, text)
    except trim.TrimError as error:
        raise ModelError(str(error)) from None


def measures(text, names):
    try:
        values = trim.read_measures(text, names)
    except trim.TrimError as error:
        raise ModelError(str(error)) from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
    return values


def read_table(path, column):
    """Two columns of a wrdata file with vector names: the scale and one vector."""
    if not path.is_file():
        raise ModelError(f"{path.name}: missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if column not in names or len(names) < 2:
        raise ModelError(f"{path.name}: no column {column}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ModelError(f"{path.name}: unreadable number") from None
    if rows.ndim != 2 or rows.shape[0] < 16 or rows.shape[1] != len(names):
        raise ModelError(f"{path.name}: too few or ragged rows")
    return rows[:, 0], rows[:, names.index(column)]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run(folder, header, netlist):
    figures = {}

    # transistor gain and operating point with the LO running
    text = simulate(folder, "transistor", transistor_deck(header, netlist))
    found = measures(text, ["gain_high_db", "gain_step_db", "vb_lo_v", "if_p_high_v",
                            "if_n_high_v", "cm_drop_v"])
    vb = found["vb_lo_v"]
    vcm = (found["if_p_high_v"] + found["if_n_high_v"]) / 2
    vdd = float(os.environ["SIGNOFF_VDD"])
    drop_mid = vdd - vcm

    # held switches, small signal
    names = [f"{quantity}_{state}" for state in "ab"
             for quantity in ("gm_zout_high", "gm_zout_low", "stepup_lo", "stepup_tone", "cm_impedance")]
    held = measures(simulate(folder, "held_ac", held_ac_deck(header, netlist, vb, vcm, vdd)), names)

    def both(quantity):
        return (held[f"{quantity}_a"] + held[f"{quantity}_b"]) / 2

    # held switches, DC sweeps and bit currents
    names = ["sink_sum_0"] + [f"sink_sum_{1 << bit}" for bit in range(common_mode.BITS)]
    sums = measures(simulate(folder, "held_dc", held_dc_deck(header, netlist, vb, vcm, vdd)), names)
    bits = [(sums["sink_sum_0"] - sums[f"sink_sum_{1 << bit}"]) / 2 for bit in range(common_mode.BITS)]
    sweep_a = read_table(folder / "sweep_a.txt", "core_diff")
    sweep_b = read_table(folder / "sweep_b.txt", "core_diff")

    # commutation
    simulate(folder, "commutation", commutation_deck(header, netlist, vb, vcm))
    time, current = read_table(folder / "commutation.txt", "core_diff")
    grid = time[-1] - COMMUTATION_PERIODS * PERIOD + np.arange(
        COMMUTATION_PERIODS * COMMUTATION_SAMPLES + 1) * PERIOD / COMMUTATION_SAMPLES
    if grid[0] < time[0] - 1e-15:
        raise ModelError("commutation run is shorter than its window")
    level_on = float(np.interp(GATE_STEP, *sweep_a))
    level_off = float(np.interp(GATE_STEP, *sweep_b))
    commutation = conversion.commutation_factor(grid, np.interp(grid, time, current),
                                                PERIOD, level_on, level_off)

    # conversion gain
    stepup = both("stepup_lo")
    gain_high = conversion.conversion_gain(stepup, both("gm_zout_high"), commutation)
    gain_low = conversion.conversion_gain(stepup, both("gm_zout_low"), commutation)
    figures["stepup"] = stepup
    figures["gm_zout_high"] = both("gm_zout_high")
    figures["gm_zout_low"] = both("gm_zout_low")
    figures["commutation"] = commutation
    figures["gain_high_db"] = conversion.decibels(gain_high)
    figures["gain_low_db"] = conversion.decibels(gain_low)
    figures["gain_step_db"] = figures["gain_high_db"] - figures["gain_low_db"]
    figures["transistor_gain_high_db"] = found["gain_high_db"]
    figures["transistor_gain_step_db"] = found["gain_step_db"]
    figures["gain_error_db"] = figures["gain_high_db"] - found["gain_high_db"]

    # low-mode IIP3, the weaker pair
    gate_iip3 = linearity.weaker_intercept([sweep_a, sweep_b], FIT_SPAN)
    figures["gate_iip3_v"] = gate_iip3
    figures["iip3_low_dbm"] = linearity.iip3_dbm(gate_iip3, both("stepup_tone"))

    # common mode against trim code
    drops = common_mode.drops(drop_mid, both("cm_impedance"), bits)
    code = common_mode.nearest_code(drops)
    figures["cm_impedance_ohm"] = both("cm_impedance")
    figures["sink_unit_ua"] = 1e6 * bits[0]
    figures["cm_drop_untrimmed_v"] = drops[common_mode.MID_CODE]
    figures["trim_code"] = code
    figures["cm_drop_trimmed_v"] = drops[code]
    for index, drop in enumerate(drops):
        figures[f"cm_drop_code{index}_v"] = drop

    # noise estimate
    simulate(folder, "run", noise_deck(header, netlist))
    try:
        estimate, _ = noise.noise_figure(folder)
    except noise.noise_post.NoiseDataError as error:
        raise ModelError(f"noise estimate: {error}") from None
    figures["nf_high_db"] = estimate["nf_high_db"]
    for group in ("rf_group_pct", "core_white_pct", "core_flicker_pct", "if_group_pct"):
        figures[f"noise_{group}"] = estimate[group]
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: sign-off environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        figures = run(folder, header, netlist)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("model: noise figure is an estimate from .noise at the switch states")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
