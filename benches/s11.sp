s11 -- input match at both LO switch states
* ============================================================================
* s11.sp -- input match at both LO switch states
* ============================================================================

.include ../design/rf_input.spice
.include ../design/mixer_core.spice
.include ../design/bias.spice

.param state_a = 1

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* RF port, 25 ohm per side behind the balun
* VIP and VIN sense the port current after the coupling capacitors.
VAP src_p 0 dc 0 ac  0.5
VAN src_n 0 dc 0 ac -0.5
RSP src_p bal_p 25
RSN src_n bal_n 25
CBP bal_p sense_p 100n
CBN bal_n sense_n 100n
VIP sense_p rf_p 0
VIN sense_n rf_n 0

* device under test
XRF   rf_p rf_n gate_p gate_n vb vss rf_input
XCORE gate_p gate_n drv_p drv_n if_p if_n vb rdf vsh vbp vbn mode trim3 trim2 trim1 trim0 vdd vss mixer_core
XBIAS vref rdf vb vsh vbp vbn vdd vss bias

* LO held at one switch state
* 200 ohm stands for the LO buffer's output resistance.
VDP lo_p 0 {vdd*state_a}
VDN lo_n 0 {vdd*(1-state_a)}
RDP lo_p drv_p 200
RDN lo_n drv_n 200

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* state A, drv_p high
ac lin 301 2.3e9 2.6e9
let vport = v(rf_p) - v(rf_n)
let iport = (i(vip) - i(vin)) / 2
let stepup = abs((v(gate_p) - v(gate_n)) / vport)
wrdata s11_state_a.txt vport iport
meas ac stepup_a find stepup at=2.44e9

* state B, drv_n high
alterparam state_a = 0
reset
ac lin 301 2.3e9 2.6e9
let vport = v(rf_p) - v(rf_n)
let iport = (i(vip) - i(vin)) / 2
let stepup = abs((v(gate_p) - v(gate_n)) / vport)
wrdata s11_state_b.txt vport iport
meas ac stepup_b find stepup at=2.44e9
.endc

.end
