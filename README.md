# estuary-mixer

Estuary-mixer is a double-balanced switched-transconductor downconversion
mixer IP for the 2.4 GHz ZigBee receiver of a low-power radio chip, on
SKY130 with 1.8 V devices only. It converts the RF band to a 2.5 MHz low IF
with more than 14 dB of conversion gain, has two gain modes, and holds its
output common mode 0.9 V below VDD with a 4-bit production trim.

Two NMOS differential pairs take the RF from an L-match. Each pair has its
common source switched to ground by a CMOS inverter driven from the LO, so
one pair conducts in each LO half period and the crossed drains commutate
the IF current. The switch PMOS lift each source node from an internal
rail vsh, which a regulator in the bias block sets so that the nodes stop
a little over the pairs' gate bias instead of near VDD. A PMOS current
source in parallel with a poly resistor loads each output, and a switched
differential resistor sets the low-gain mode. A replica loop around a
one-eighth copy of the half-circuit, whose fingers take their sources from
the core's own source nodes, sets the gate bias, so every current tracks
the load resistor and the drop VDD - VCM is a resistor ratio times the
0.45 V reference.

```
rf_p, rf_n --> [rf_input] -- gate_p, gate_n --> [mixer_core] --> if_p, if_n
                L-match      (centre tap vb)      core: pairs A, B, switches
                200 R term                        load: R_CM, PMOS, R_D, trim sink
                    ^                             replica: fingers on src_a, src_b
                    vb                              ^       ^     |   ^
                    |                         drv_p, drv_n  vsh   rdf vbp, vbn, mode, trim
                    |                               |       |     |   |
vref --> [bias] ----+-------------------------------|-------+     |   |
          OTA 1, Rrep, OTA 2 <----------------------|-------------+   |
          vsh rail: reference finger, amplifier,    |                 |
          pass PMOS, 17.6 pF ---- vbp, vbn ---------|-----------------+
                                                    |
lo_p, lo_n --> [lo_buffer] -------------------------+
```

## 1. Results

The datasheet, doc/datasheet.rst, gives every figure with its conditions,
the model against the transistors, the long sweeps and the layout.

Every figure below comes from the `signoff run signoff/estuary_mixer.toml`
of `.ci/run` on a clean clone of this release with an empty HOME (commit
b2fe1e5; the commits after it change documents only), with mixer_core drawn and extracted (capacitance only) and
rf_input, lo_buffer and bias on the schematic, and each names the bench
that made it. signoff words such a figure as met on the schematic,
because three of the four blocks are schematics. The same run on commit
6054e17, with the same circuit and the benches before the CPU measures of
failure note 5.6, gave every figure the same except the start-up times,
which moved by under 3 ns; the datasheet and the layout description name
that run.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| High-mode conversion gain | at least 14 dB | 24.92 dB | 26.39 dB | 23.06 dB | gain |
| Gain step, low to high mode | 6 to 10 dB | 8.22 dB | 8.00 dB | 8.21 dB | gain |
| VDD - VCM after trim, high mode | 0.86 to 0.94 V | 0.905 V | 0.897 V | 0.894 V | trim |
| VDD - VCM after trim, low mode | 0.86 to 0.94 V | 0.905 V | 0.897 V | 0.893 V | trim |
| VDD - VCM after trim, 8 mismatch samples at -40 and 85 C, 1.62 and 1.98 V | 0.86 to 0.94 V | 0.883 to 0.914 V | | | trim |
| VDD - VCM at code 1000, untrimmed | printed | 0.906 V | 0.908 V | 0.893 V | trim |
| VDD - VCM at code 1000, mismatch samples | printed | 0.897 to 0.970 V | | | trim |
| Worst S11, 2.405 to 2.480 GHz | at most -10 dB | -23.2 dB | -15.8 dB | -25.2 dB | s11 |
| Low-mode IIP3 | at least -10 dBm | 0.78 dBm | -0.48 dBm | 2.07 dBm | model |
| SSB noise figure, high mode (estimate from .noise at the switch states) | at most 18 dB | 13.71 dB | 12.26 dB | 14.97 dB | noise |
| Total power, high and low mode | at most 12 mW | 9.59 mW | | | power |
| 2.4025 GHz tone into the 2.5 MHz IF, high mode | at least 14 dB | 24.91 dB | | | iftone |
| Model gain minus transistor gain | within 1 dB | -0.33 dB | -0.51 dB | -0.22 dB | model |
| Smallest phase margin (OTA 1, OTA 2, LO input stage, vsh rail) | at least 45 deg | 67.2 deg | 69.5 deg | 66.9 deg | stability |
| Start-up after a 1 us supply ramp | at most 10 us | 1.40 us | 2.27 us | 1.36 us | startup |

The stretch rows read as follows: the gain exceeds 18 dB at every corner,
and the noise estimate meets 14 dB at tt and ss_cold and misses it at
ff_hot (14.97 dB), which stands in signoff/pending with the attempts of
failure note 11.5. Of the 9.59 mW at tt (power bench), the LO buffer
draws 2.95 mW, mixer_core 4.48 mW and the bias block 2.16 mW, of which
1.71 mW is the vsh rail's share: the current into mixer_core's vsh times
VDD, with vsh at 1.358 V. Before this release the total read 11.78 mW,
of which about 4.3 mW charged the source nodes to near VDD; the levers
and what each saved are in failure notes 11.1 to 11.3.

Rows of this project's own hold cases of the plan's reviews and of the
crossings, each at tt, ss_cold and ff_hot unless named:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| OTA 2 error from its reference | at most 8 mV | 2.74 mV | 1.21 mV | 4.57 mV | stability |
| Noise bench source over 4kTR at 290 K | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | noise |
| Start-up at ss_cold's process, supply and passives, at 85 C | at most 10 us | | 1.69 us | | startup |
| High-mode gain change, LO 0.15 V against 0.3 V per side | at most 0.5 dB | 0.09 dB | 0.27 dB | 0.35 dB | lo_level |
| Source-node high level over vb | at least 0.1 V | 0.256 V | 0.271 V | 0.226 V | power |
| Source-node high level over vb, LO 0.15 V per side | at least 0.1 V | | 0.238 V | | power |
| Source-node low level | at most 0.1 V | 0.052 V | 0.049 V | 0.054 V | power |

The commutation factor, the first harmonic of the core's current against
a square window, reads 0.973, 0.952 and 0.972 at tt, ss_cold and ff_hot
(noise bench), against 0.947, 0.934 and 0.958 with the switch PMOS on VDD.

The replica half-branch that sets the gate bias is drawn inside mixer_core
beside the pair row. Its fingers take their sources from the core's
source nodes, so they share the core's switches and vss return, and no
separate path has to be matched over temperature (layout description,
section 6). The extracted wiring capacitance of the drawn core is given
below against the plan's parasitic budget, summed from the capacitors of
the extracted netlist of the same run. The source nodes, gates and outputs
exceed their budgets, and the figures above include them.

| Net | Extracted | Budget |
|---|---|---|
| src_a, src_b | 58.7, 58.8 fF | at most 25 fF, equal within 2 % |
| gate_p, gate_n | 34.3, 34.2 fF | at most 25 fF, equal within 2 % |
| drv_p, drv_n | 7.0, 7.0 fF | at most 15 fF |
| if_p, if_n | 166.2, 162.6 fF | at most 30 fF |

The records kept outside CI ran on this release's circuit as follows.
At the five crossing corners of doc/crossings.rst (commit 6054e17, gain,
trim and s11 runs with the trim change of ec2ec51) every row is met: both
start-up runs that printed no figure on the earlier cores now settle, in
1.62 us at ss, 1.62 V, 85 C and 1.42 us at ff, 1.62 V, 85 C (both with
typical passives), the LO level row reads 0.04 to 0.19 dB, and the noise
estimate reads 11.64 to 15.61 dB, over the 14.5 dB aimed for at
ss_hot_low_vdd and ff_hot_low_vdd. The commutation factor there reads
0.915 to 0.987, higher at each crossing than on the core with its switch
PMOS on VDD, where it read 0.869 to 0.982 (noise bench of commit f568995,
run by hand at the same crossings). The
resistance record (`make rc`, layout description, section 10) ran at tt
only: with resistance extracted the gain falls 0.45 dB, the step 0.16 dB,
and the drop at code 1000 23.3 mV, over the 20 mV aimed for, which stands
in signoff/pending. The long sweeps (doc/sweeps.rst), the two-tone
records (doc/twotone.rst, doc/twotone_ss_cold.rst) and the mismatch
record (doc/mismatch.rst) ran on earlier cores, as each says, and were
not run again on this one; the mismatch record on this core follows with
the next work.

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

The CPU time of each bench with the core extracted is given below, as the
CPU time of each ngspice process read every 5 s during the `.ci/run` of
section 1 on a clean clone with an empty HOME, on 8 cores (a start-up run
of the bench at ss_cold ran beside it for its first 10 minutes).
`.ci/run` took 142.9 CPU minutes of user time (8576.6 s, and 46.5 s of
system time) and 1614 s of wall time, against CI's 150 CPU minutes; 136.7
of the minutes are ngspice's. signoff starts the start-up runs after the
trim runs, whatever the order of the configuration. Failure note 5.6 gives
the measures that took it from 214.8 minutes.

| Bench | Runs in CI | CPU in all | CPU per run |
|---|---|---|---|
| trim | 35, of which 11 run their own search | 55.5 min | 1.6 min |
| startup | 4 | 36.2 min | 9.1 min |
| model | 3 | 15.5 min | 5.2 min |
| lo_level | 3 | 5.5 min | 1.8 min |
| gain | 3, 3 in mixer_core.toml and 3 of the planted OTA 2 fault | 13.9 min | 1.5 min |
| power | 4 | 4.0 min | 1.0 min |
| noise | 3 | 3.8 min | 1.3 min |
| iftone | 1 | 2.1 min | 2.1 min |
| s11, stability | 3 each, and runs of the planted termination and rail faults | under 0.2 min | under 5 s |

## 3. Pins

The IP has the following pins. Digital pins are static CMOS levels.

| Pin | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF port, 50 ohm differential, from a source that floats in common mode |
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
