* ============================================================================
* replica.spice -- switched replica of one output half-branch
* ============================================================================

* One eighth of one output half-branch, drawn beside the pair row from the
* core's own finger. Its source-node load comes from the drawn wiring, so
* the schematic, which has none of it, is not the sign-off view of this
* cell.
* The layout adds a metal 1 stub of known length on rsa and rsb, which
* loads them against the core's source nodes, and a metal 1 ballast in
* each switch's vss tie, which keeps the replica's series resistance at
* sixteen times the core's; neither appears here.
.subckt replica drv_p drv_n vb vbp vbn rdf vdd vss

* R_CM x 8
XRL1 vdd rl1 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRL2 rl1 rl2 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRL3 rl2 rl3 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRL4 rl3 rl4 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRL5 rl4 rl5 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRL6 rl5 rl6 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRL7 rl6 rl7 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRL8 rl7 rd  vss sky130_fd_pr__res_high_po w=1.41 l=5.6

* PMOS source / 8, 5 units
XRP  rd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7

* mid-scale sink / 8, 1 unit behind a bit-0 switch held on
XRSW rk vdd rd  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRK  rk vbn rks vss sky130_fd_pr__nfet_01v8 w=2 l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XRKS rks vss vss    sky130_fd_pr__res_high_po w=0.69 l=32

* one eighth of one device of pair A and of pair B, one 18 / 0.25 finger
XRA  rd vb rsa vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=5.22 as=5.22 pd=36.6 ps=36.6
XRB  rd vb rsb vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=5.22 as=5.22 pd=36.6 ps=36.6

* replica switches, about 1/16 of the core's
* The core switch carries both devices of its pair and this one a single
* eighth device, so the switch and the source-node wire load scale by 1/16.
* NMOS 2.765 rather than 2.625, because a single-finger switch has twice
* the scaled drain junction of the core's six fingers and slows the
* replica's source edge (the ratio kept from the 36 um core switch, where
* 2.37 was set). The core drop moves about 20 mV for each 0.1 um here.
* PMOS 1.49 rather than 1.75: the core's source nodes carry 99 fF of drawn
* wiring, which slows their rising edge against the replica's, and the
* replica's PMOS is set to match it on the extracted core, where the
* untrimmed drop moves about 15 mV for each 0.1 um of it at tt (gain
* bench: 0.902 V at 1.45, 0.925 V at 1.6 and 0.946 V at 1.75 um).
XRNA rsa drv_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.765 l=0.15 ad=0.802 as=0.802 pd=6.11 ps=6.11
XRPA rsa drv_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.49 l=0.15 ad=0.432 as=0.432 pd=3.56 ps=3.56
XRNB rsb drv_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.765 l=0.15 ad=0.802 as=0.802 pd=6.11 ps=6.11
XRPB rsb drv_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.49 l=0.15 ad=0.432 as=0.432 pd=3.56 ps=3.56

* drain filter, pole near 140 MHz
XRF  rd  rdf vss sky130_fd_pr__res_high_po w=0.35 l=20
XCF  rdf vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends replica
