noise -- reduced noise bench for the estimator tests

* ============================================================================
* noise_bench.sp -- reduced noise bench for the estimator tests
* ============================================================================

* The tests copy this deck into a run folder as run.sp, beside one of the
* two views of the cells as cells.spice. Nothing here is simulated.
.include cells.spice

* supplies
VDD vdd 0 1.8
VSS vss 0 0

* RF port, 25 ohm per side
VAP   src_p 0 dc 0 ac  0.5
VAN   src_n 0 dc 0 ac -0.5
RSRCP src_p bal_p 25
RSRCN src_n bal_n 25
CBP   bal_p rf_p 100n
CBN   bal_n rf_n 100n

* device under test
XRF   rf_p rf_n gate_p gate_n vb vss rf_input
XCORE gate_p gate_n drv_p drv_n if_p if_n vbp vbn mode
+     trim3 trim2 trim1 trim0 vdd vss mixer_core
XBIAS vref drv_p drv_n vb vbp vbn vdd vss bias

* commutation copy, off the bench's gates
XCOPY copy_gate_p copy_gate_n copy_drv_p copy_drv_n copy_if_p copy_if_n copy_vbp copy_vbn copy_mode
+     vss vss vss vss vdd vss mixer_core

* switch state and pins
VDP lo_p 0 1.8
VDN lo_n 0 0
RDP lo_p drv_p 200
RDN lo_n drv_n 200
VMODE mode 0 1.8
VT3   trim3 0 1.8
VT2   trim2 0 0
VT1   trim1 0 0
VT0   trim0 0 0
VREF  vref 0 0.45

.control
op
wrdata noise_op_state_a.txt v(vdd) v(if_p) v(if_n) v(xcore.src_a) v(xcore.src_b)
noise v(if_p,if_n) vap lin 1 2.5e6 2.5e6 1
wrdata noise_if_state_a.txt all
.endc

.end
