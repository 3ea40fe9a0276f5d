# estuary-mixer

Estuary-mixer is a double-balanced switched-transconductor downconversion
mixer IP for the 2.4 GHz ZigBee receiver of a low-power radio chip, on
SKY130 with 1.8 V devices only. It converts the RF band to a 2.5 MHz low IF
with more than 14 dB of conversion gain, has two gain modes, and holds its
output common mode 0.9 V below VDD with a 4-bit production trim.

Two NMOS differential pairs take the RF from an L-match. Each pair has its
common source switched to ground by a CMOS inverter driven from the LO, so
one pair conducts in each LO half period and the crossed drains commutate
the IF current. A PMOS current source in parallel with a poly resistor
loads each output, and a switched differential resistor sets the low-gain
mode. A replica loop around a one-eighth copy of the switched half-circuit
sets the gate bias, so every current tracks the load resistor and the drop
VDD - VCM is a resistor ratio times the 0.45 V reference.

```
rf_p, rf_n --> [rf_input] -- gate_p, gate_n --> [mixer_core] --> if_p, if_n
                L-match      (centre tap vb)      core: pairs A, B, switches
                200 R term                        load: R_CM, PMOS, R_D, trim sink
                    ^                                 ^          ^
                    vb                          drv_p, drv_n   vbp, vbn, mode, trim
                    |                                 |          |
vref --> [bias] ----+--- vbp, vbn -------------------------------+
          OTA 1, Rrep, switched replica, OTA 2 <-- drv_p, drv_n
                                              ^
lo_p, lo_n --> [lo_buffer] -------------------+
```

## 1. Results

The datasheet, doc/datasheet.rst, gives every figure with its conditions,
the model against the transistors, the long sweeps and the layout.

Every figure below comes from one `signoff run signoff/estuary_mixer.toml`
of this release, with mixer_core drawn and extracted (capacitance only) and
rf_input, lo_buffer and bias on the schematic, and each names the bench
that made it. signoff words such a figure as met on the schematic, because
three of the four blocks are schematics. S11 comes from one `signoff sim`
run per corner of the same circuit instead, because the s11
post-processing of that run found no scikit-rf outside build/venv (the run
was started without `make`). The sign-off of `.ci/run` on a clean clone
of this release, with build/venv on the PATH, gave the same figures to
every digit, S11 included, and both configurations ended SIGNOFF PASS
there.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| High-mode conversion gain | at least 14 dB | 25.37 dB | 26.51 dB | 23.77 dB | gain |
| Gain step, low to high mode | 6 to 10 dB | 8.27 dB | 8.02 dB | 8.26 dB | gain |
| VDD - VCM after trim, high mode | 0.86 to 0.94 V | 0.901 V | 0.893 V | 0.906 V | trim |
| VDD - VCM after trim, low mode | 0.86 to 0.94 V | 0.901 V | 0.893 V | 0.905 V | trim |
| VDD - VCM after trim, 8 mismatch samples at -40 and 85 C, 1.62 and 1.98 V | 0.86 to 0.94 V | 0.873 to 0.921 V | | | trim |
| VDD - VCM at code 1000, untrimmed | printed | 0.901 V | 0.905 V | 0.890 V | trim |
| VDD - VCM at code 1000, mismatch samples | printed | 0.849 to 0.937 V | | | trim |
| Worst S11, 2.405 to 2.480 GHz | at most -10 dB | -23.6 dB | -16.0 dB | -24.8 dB | s11 (signoff sim) |
| Low-mode IIP3 | at least -10 dBm | 1.13 dBm | -0.31 dBm | 2.42 dBm | model |
| SSB noise figure, high mode (estimate from .noise at the switch states) | at most 18 dB | 13.96 dB | 12.44 dB | 15.16 dB | noise |
| Total power, high and low mode | at most 12 mW | 11.78 mW | | | power |
| 2.4025 GHz tone into the 2.5 MHz IF, high mode | at least 14 dB | 25.36 dB | | | iftone |
| Model gain minus transistor gain | within 1 dB | -0.60 dB | -0.71 dB | -0.50 dB | model |
| Smallest phase margin (OTA 1, OTA 2, LO input stage) | at least 45 deg | 66.2 deg | 68.8 deg | 65.6 deg | stability |
| Start-up after a 1 us supply ramp | at most 10 us | 1.32 us | 2.13 us | 1.29 us | startup |

The stretch rows read as follows: the gain exceeds 18 dB at every corner,
and the noise estimate meets 14 dB at tt and ss_cold and misses it at
ff_hot. Of the 11.78 mW at tt, the LO buffer draws 3.17 mW, mixer_core
8.30 mW and the bias block 0.31 mW (power bench). Four rows of this
project's own hold cases of the plan's reviews and of the crossings: the
OTA 2 error stays within 4.7 mV of its reference (limit 8 mV, stability
bench), the noise bench's source reads exactly 290 K at every corner
(noise bench), start-up at ss, 1.62 V and 85 C, where the LO chain once
failed, settles in 1.58 us (limit 10 us, startup bench), and the
high-mode gain with an LO of 0.15 V peak per side stays within 0.09 dB at
tt, 0.14 dB at ss_cold and 0.04 dB at ff_hot of the gain at 0.3 V (limit
0.5 dB, lo_level bench).

The replica half-branch that sets the gate bias is drawn inside mixer_core
beside the pair row, from the same finger, so its source-node load is
drawn geometry. Its offset is nulled by a metal 1 stub on each replica
source node (doc/layout.rst). The extracted wiring capacitance of the
drawn core is given below against the plan's parasitic budget, summed from
the capacitors of the `signoff extract` netlist. The source nodes and
outputs exceed their targets, and the figures above include them.

| Net | Extracted | Budget |
|---|---|---|
| src_a, src_b | 80.9, 79.0 fF | at most 25 fF, equal within 2 % |
| gate_p, gate_n | 35.6, 35.6 fF | at most 25 fF, equal within 2 % |
| drv_p, drv_n | 13.2, 13.2 fF | at most 15 fF |
| if_p, if_n | 171.3, 171.8 fF | at most 30 fF |

The records kept outside CI ran on this release, with the core
extracted, except the two-tone record at tt and the mismatch sets at
ss_cold and tt, which ran on the landed core with 9 um pair fingers. In
the long sweeps (doc/sweeps.rst) the high-mode gain stays within 0.18 dB
of its 0.3 V value from 0.15 to 0.6 V of LO per side at tt, ss_cold and
ff_hot, and within 0.12 dB at 0.15 V with the LO at 2.4025 and
2.4775 GHz. The two-tone test at ss_cold (doc/twotone_ss_cold.rst, low
mode) gives an IIP3 of -2.16 dBm per tone, 1.85 dB under the model's
-0.31 dBm. At the five crossing corners of doc/crossings.rst every row is
met except start-up at ss, 1.62 V, 85 C and at ff, 1.62 V, 85 C (both
with typical passives), which stand in signoff/pending (failure note
9.9); the LO level row reads 0.01 to 0.15 dB there. In the
mismatch record at ff_hot (doc/mismatch.rst, 30 samples, each held over
-40 and 85 C and 1.62 and 1.98 V) every sample stays within 0.868 to
0.926 V after trim, 7.6 mV inside the window at its nearest (sample 16 at
85 C and 1.62 V), and the untrimmed drop spreads from 0.837 to 0.961 V.
The resistance record (`make rc`, layout description, section 10) ran
at tt only: with resistance extracted the gain step moves by 0.14 dB and
the drop at code 1000 by +24.3 mV, over the 20 mV aimed for, which stands
in signoff/pending.

## 2. Set-up

Two commands do all the set-up on a fresh clone:

    make sim
    make test

`make sim` draws mixer_core when build/gds/mixer_core.gds is missing or
older than its script, then simulates the whole mixer at the typical
corner with the core extracted and prints its conversion gain in both
modes and the 2.5 MHz IF tone. `make test` runs the unit tests of the
measurement scripts and the model. Both first build build/venv from the
pinned versions in requirements.txt (numpy, scipy, scikit-rf, pytest,
matplotlib and Pillow), so nothing is installed by hand.

They need these tools of the machine on the PATH: `signoff`, the sign-off
command that judges every figure against the specification, ngspice,
Magic, KLayout, netgen, GNU make and Python 3 with its venv module and
access to PyPI. The PDK is read from `$PDK_ROOT` (sky130A). Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything failing is on the pending list, which is not a
sign-off.

The layout of mixer_core, drawn by a Magic script into build/gds, and its
picture in doc/:

    make layout
    make layout-png

The records too long for CI write their results into doc/: the crossing
corners (doc/crossings.rst), the mismatch run at the three sign-off
corners (doc/mismatch.rst), the sweeps of gain against frequency and LO
level, drop against code, S11 and the model at every corner
(doc/sweeps.rst), and the two-tone test on transistors at tt and ss_cold
(doc/twotone.rst, doc/twotone_ss_cold.rst).
`make plots` draws the datasheet's PNGs from the sweep results, and
`make twotone` its two-tone plot. `make rc` runs the gain and trim benches
with the drawn core extracted with resistance as well (doc/layout.rst).

    make -j4 crossings
    make -j2 crossings-lo
    make mismatch
    make -j2 sweeps
    make plots
    make -j2 twotone
    make -j2 twotone TWOTONE_CORNER=ss_cold
    make -j4 rc

`make signoff` runs every check at every corner, and `.ci/run` does what
CI does: it runs `make test`, which builds build/venv first,
draws the layout, runs `signoff run` on each configuration in signoff/
(estuary_mixer.toml for the whole IP, mixer_core.toml for the drawn core
with its DRC and LVS) and prints signoff/pending.

The CPU time of one run of each bench with the core extracted is given
below, read from ngspice's elapsed time or the run folder's file times in
the sign-off run of section 1, on 8 cores. `.ci/run` took 1563 s on 8
cores on a clean clone of this release with an empty HOME.
The start-up bench is listed first in the
configuration, so that its four runs overlap the 35 trim runs.

| Bench | Runs in CI | CPU per run |
|---|---|---|
| startup | 4 | 10.5 min |
| trim | 35 | 2.3 min |
| gain | 3, and 3 in mixer_core.toml | 1.5 min |
| iftone | 1 | 1.6 min |
| power | 1 | 0.8 min |
| lo_level | 3 | 1.6 min |
| model | 3 | 3.1 min |
| noise | 3, and 3 runs of the planted OTA 2 fault | 42 s |
| s11, stability | 3 each, and 3 s11 runs of the planted termination fault | under 5 s |


## 3. Pins

The IP has the following pins. Digital pins are static CMOS levels.

| Pin | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF port, 50 ohm differential, AC coupled by the balun |
| lo_p, lo_n | input | LO, 2.4 GHz differential, 0.3 V peak per side, AC coupled inside |
| if_p, if_n | output | IF output, VCM = VDD - 0.9 V, for a 0.5 pF next stage per side |
| vref | input | 0.45 V reference |
| mode | input | gain mode, 1 = high gain |
| trim3..trim0 | input | common-mode trim code, binary, 1000 at mid scale |
| vdd, vss | supply | 1.62 to 1.98 V, 0 V |

## 4. Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| design/ | one hand-written SPICE subcircuit per block, and the top level |
| layout/ | the Magic script that draws mixer_core, and the script of its picture |
| model/ | the Python model: conversion gain, common mode against code, IIP3 and the noise estimate |
| benches/ | ngspice testbenches, the trim search, the model bench and the S11 and noise post scripts |
| sweeps/ | the configurations, decks and scripts of the long records, and the plot script |
| tests/ | pytest tests of the measurement scripts, their input cases and the planted faults |
| signoff/ | the two sign-off configurations, the copied lock and the pending list |
| doc/ | the datasheet and its PNGs, the review table, the failure notes and the long records |

Open items stand in signoff/pending, which CI prints after every run.
