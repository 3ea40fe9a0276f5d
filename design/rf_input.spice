* ============================================================================
* rf_input.spice -- L-match, termination and gate bias
* ============================================================================

.subckt rf_input rf_p rf_n gate_p gate_n vb vss

* series inductors, Q = 10 at 2.44 GHz
* Lumped parts, so the only ideal elements in the IP. The loss resistor
* adds to the 25 ohm source, so the match turns 100 ohm into about 21 ohm
* and needs 2.61 nH with 1.26 pF per side, not the lossless 2.82 nH and
* 1.13 pF.
LSP rf_p ls_p 2.61n
RSP ls_p gate_p 4.0
LSN rf_n ls_n 2.61n
RSN ls_n gate_n 4.0

* shunt capacitors
* 22.8 x 22.8, about 1.05 pF, retuned for the gate load of the 12 um core
* fingers; ss_cold has the worst S11 and is best near this size
XCSP gate_p vss sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8
XCSN gate_n vss sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8

* termination, 100 ohm per side to the centre tap
* two 5.73 / 2.25 in parallel: 100 ohm at tt; 5.73 um is the widest drawn
XRTP1 gate_p vb vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRTP2 gate_p vb vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRTN1 gate_n vb vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRTN2 gate_n vb vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* centre tap decoupling
* 4 x 30 x 30, 7.2 pF. The switched source nodes kick the gates in
* antiphase, so only duty skew leaves a common-mode residue; with 80 ps of
* skew at ff_hot vb keeps under 6 mV peak to peak. More capacitance slows
* the start-up of vb, which OTA 2 charges with its tail current alone.
XCB1 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB3 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB4 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends rf_input
