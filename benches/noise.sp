noise -- small-signal noise at both LO switch states
* ============================================================================
* noise.sp -- small-signal noise at both LO switch states
* ============================================================================

.include ../design/rf_input.spice
.include ../design/lo_buffer.spice
.include ../design/mixer_core.spice
.include ../design/bias.spice

.param state_a = 1
.param flo     = 2.4e9
.param step    = 20m
.param hold    = 0
.param hold_a  = 0
.param hold_b  = 0

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* RF port, 25 ohm per side behind the balun, 1 V differential EMF
VAP src_p 0 dc 0 ac  0.5
VAN src_n 0 dc 0 ac -0.5
RSRCP src_p bal_p 25
RSRCN src_n bal_n 25
CBP bal_p rf_p 100n
CBN bal_n rf_n 100n

* device under test
XRF   rf_p rf_n gate_p gate_n vb vss rf_input
XCORE gate_p gate_n drv_p drv_n if_p if_n vb rdf vsh vbp vbn mode trim3 trim2 trim1 trim0 vdd vss mixer_core
XBIAS vref rdf vb vsh vbp vbn vdd vss bias

* rail pre-load
* About the average switching current of one mixer_core on vsh (0.8 to
* 1 mA over the corners), removed as the running copy starts.
IPRE  vsh 0 pwl(0 0.85m 10n 0)

* LO held at one switch state
* 200 ohm stands for the LO buffer's output resistance.
VDP lo_p 0 {vdd*state_a}
VDN lo_n 0 {vdd*(1-state_a)}
RDP lo_p drv_p 200
RDN lo_n drv_n 200

* off source held at the running copy's high level
* With the LO running, each source node stops short of vsh, and a node that
* stops near cut-off leaves its pair conducting in weak inversion. Held at
* DC the off node would sit at vsh and that pair would be silent, so each
* state holds the off pair's source, through these bench sources, at the
* high level that the running copy's transient reaches. They sink the
* switch PMOS current, which is written with the operating point. hold is
* 0 during the transient, which leaves both nodes free.
VHOLDA hold_a_in 0 {hold_a}
VHOLDB hold_b_in 0 {hold_b}
RHOLDA hold_a_in xcore.src_a {hold*(1 - state_a) > 0.5 ? 10m : 1e12}
RHOLDB hold_b_in xcore.src_b {hold*state_a > 0.5 ? 10m : 1e12}

* reference, high gain mode, trim code 1000
VREF  vref_in 0 0.45
VMODE mode_in 0 {vdd}
VHIGH high_in 0 {vdd}
VLOW  low_in  0 0
RREF  vref_in vref  1k
RMODE mode_in mode  1k
RT3   high_in trim3 1k
RT2   low_in  trim2 1k
RT1   low_in  trim1 1k
RT0   low_in  trim0 1k

* next stage, 0.5 pF per side
XCLP if_p vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN if_n vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ----------------------------------------------------------------------------
* Commutation copies
* ----------------------------------------------------------------------------
* Two more mixer_cores, unconnected to the ports, give the signal path's
* commutation factor. Both have their gates at the held gate bias split by
* a small step and their IF held, so the differential output current is the
* pairs' own. One runs behind its own LO buffer for a 60 ns transient, the
* other is held at the bench's switch state. The held copy's off source
* stays at vsh, so the square window that it sets is that of a pair fully
* off. Their loads and sinks are off and their pins are tied to the rails,
* so neither adds noise at the ports. The control block sets the gate bias
* and IF level from the operating point.

VCG   copy_gate 0 0.6
VCGP  copy_gate_p copy_gate {step/2}
VCGN  copy_gate copy_gate_n {step/2}

* running copy, LO 0.3 V peak per side from 50 ohm
VLOP  copy_lo_p_s 0 sin(0  0.3 {flo})
VLON  copy_lo_n_s 0 sin(0 -0.3 {flo})
RLOP  copy_lo_p_s copy_lo_p 50
RLON  copy_lo_n_s copy_lo_n 50
VRHP  copy_run_if_p 0 0.9
VRHN  copy_run_if_n 0 0.9
XCOPYLO  copy_lo_p copy_lo_n copy_run_drv_p copy_run_drv_n vdd vss lo_buffer
XCOPYRUN copy_gate_p copy_gate_n copy_run_drv_p copy_run_drv_n copy_run_if_p copy_run_if_n
+ copy_gate copy_run_rdf vsh vdd vss vdd vss vss vss vss vdd vss mixer_core

* held copy, at the bench's switch state
VHDP  copy_held_lo_p 0 {vdd*state_a}
VHDN  copy_held_lo_n 0 {vdd*(1-state_a)}
RHDP  copy_held_lo_p copy_held_drv_p 200
RHDN  copy_held_lo_n copy_held_drv_n 200
VHHP  copy_held_if_p 0 0.9
VHHN  copy_held_if_n 0 0.9
XCOPYHELD copy_gate_p copy_gate_n copy_held_drv_p copy_held_drv_n copy_held_if_p copy_held_if_n
+ copy_gate copy_held_rdf vsh vdd vss vdd vss vss vss vss vdd vss mixer_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

* KLU corrupts .noise, so the sparse solver is forced for every run below.
option sparse

echo "noise: estimate from .noise at the switch states, ngspice has no periodic noise analysis"

* ----------------------------------------------------------------------------
* Commutation, running copy
* ----------------------------------------------------------------------------

* operating point with both source nodes free
op
let gate_bias = v(vb)
let if_level  = (v(if_p) + v(if_n))/2
alter vcg  dc = $&gate_bias
alter vrhp dc = $&if_level
alter vrhn dc = $&if_level
alter vhhp dc = $&if_level
alter vhhn dc = $&if_level

* The copy's switching is a load step on vsh, whose regulator takes 100 to
* 150 ns to recover, and the source nodes' high level follows it. IPRE
* stands in for that load in the operating point and hands it over to the
* copy in the first 10 ns, so the run can stop at 60 ns. Only its last
* twelve and a half LO periods are written, and the estimator fails if
* their period averages still move.
save i(vrhp) i(vrhn) xcopyrun.src_a xcopyrun.src_b vsh
tran 5p 60n 54.79n 5p
let core_diff = i(vrhn) - i(vrhp)
wrdata noise_commutation.txt core_diff
wrdata noise_source_levels.txt xcopyrun.src_a xcopyrun.src_b
let high_a = vecmax(v(xcopyrun.src_a))
let high_b = vecmax(v(xcopyrun.src_b))
let vsh_min = vecmin(v(vsh))
let vsh_max = vecmax(v(vsh))
echo "noise: running copy's source nodes reach $&high_a and $&high_b V, vsh $&vsh_min to $&vsh_max V"

* the analyses below save every vector again
delete all

* the states below hold the off source at these levels
alterparam hold   = 1
alterparam hold_a = $&high_a
alterparam hold_b = $&high_b

* ----------------------------------------------------------------------------
* State A, drv_p high, pair A conducts
* ----------------------------------------------------------------------------

* reset rebuilds the circuit from the deck, so the solver and the source
* offset are set again
reset
option sparse

* source resistors at 290 K
* ngspice takes a resistor's instance temp as an offset in .noise (temp=16.85
* gave 317 K at 27 C), so dtemp is set from the corner temperature instead.
* The estimator checks the result against 4kTR.
op
let gate_bias = v(vb)
let if_level  = (v(if_p) + v(if_n))/2
alter vcg  dc = $&gate_bias
alter vrhp dc = $&if_level
alter vrhn dc = $&if_level
alter vhhp dc = $&if_level
alter vhhn dc = $&if_level
op
let held_diff = i(vhhn) - i(vhhp)
let hold_current = i(vholdb)
wrdata noise_op_state_a.txt v(vdd) v(if_p) v(if_n) v(drv_p) v(drv_n) v(xcore.src_a) v(xcore.src_b) v(vsh) held_diff hold_current
let source_offset = 16.85 - @rsrcp[temp]
alter rsrcp dtemp = source_offset
alter rsrcn dtemp = source_offset

* gate-to-IF gain at the IF
ac lin 1 2.5e6 2.5e6
let if_diff   = v(if_p) - v(if_n)
let gate_diff = v(gate_p) - v(gate_n)
wrdata noise_gain_state_a.txt if_diff gate_diff

* port-to-gate transfer at the RF
ac lin 1 2.44e9 2.44e9
let gate_diff = v(gate_p) - v(gate_n)
let emf       = v(src_p) - v(src_n)
wrdata noise_port_state_a.txt gate_diff emf

* noise at the gates and at the IF
noise v(gate_p,gate_n) vap lin 1 2.44e9 2.44e9 1
wrdata noise_gate_state_a.txt all
noise v(if_p,if_n) vap lin 1 2.5e6 2.5e6 1
wrdata noise_if_state_a.txt all

* ----------------------------------------------------------------------------
* State B, drv_n high, pair B conducts
* ----------------------------------------------------------------------------

alterparam state_a = 0
reset
option sparse
op
let gate_bias = v(vb)
let if_level  = (v(if_p) + v(if_n))/2
alter vcg  dc = $&gate_bias
alter vrhp dc = $&if_level
alter vrhn dc = $&if_level
alter vhhp dc = $&if_level
alter vhhn dc = $&if_level
op
let held_diff = i(vhhn) - i(vhhp)
let hold_current = i(vholda)
wrdata noise_op_state_b.txt v(vdd) v(if_p) v(if_n) v(drv_p) v(drv_n) v(xcore.src_a) v(xcore.src_b) v(vsh) held_diff hold_current
let source_offset = 16.85 - @rsrcp[temp]
alter rsrcp dtemp = source_offset
alter rsrcn dtemp = source_offset

ac lin 1 2.5e6 2.5e6
let if_diff   = v(if_p) - v(if_n)
let gate_diff = v(gate_p) - v(gate_n)
wrdata noise_gain_state_b.txt if_diff gate_diff

ac lin 1 2.44e9 2.44e9
let gate_diff = v(gate_p) - v(gate_n)
let emf       = v(src_p) - v(src_n)
wrdata noise_port_state_b.txt gate_diff emf

noise v(gate_p,gate_n) vap lin 1 2.44e9 2.44e9 1
wrdata noise_gate_state_b.txt all
noise v(if_p,if_n) vap lin 1 2.5e6 2.5e6 1
wrdata noise_if_state_b.txt all
.endc

.end
