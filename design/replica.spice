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

* replica switches, 1/16 of the core's
* The core switch carries both devices of its pair and this one a single
* eighth device, so the switch and the source-node wire load scale by 1/16.
* NMOS 2.37 rather than 2.25, because a single-finger switch has twice the
* scaled drain junction of the core's six fingers and slows the replica's
* source edge. The core drop moves about 20 mV for each 0.1 um here.
* PMOS 0.96 rather than 0.875 for the same reason on the rising edge. At
* 0.875 the drop at code 1000 sat near 0.86 V at ss, 85 C and 1.62 V,
* outside the start-up check, and at 0.96 it is 0.89 V there.
XRNA rsa drv_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.37 l=0.15 ad=0.687 as=0.687 pd=5.32 ps=5.32
XRPA rsa drv_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.278 as=0.278 pd=2.50 ps=2.50
XRNB rsb drv_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.37 l=0.15 ad=0.687 as=0.687 pd=5.32 ps=5.32
XRPB rsb drv_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35 ad=0.278 as=0.278 pd=2.50 ps=2.50

* drain filter, pole near 140 MHz
XRF  rd  rdf vss sky130_fd_pr__res_high_po w=0.35 l=20
XCF  rdf vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends replica
