* ============================================================================
* replica.spice -- switched replica of one output half-branch
* ============================================================================

* One eighth of one output half-branch, drawn beside the pair row from the
* core's own finger. Its two fingers take their sources from the core's
* own source nodes, so they see exactly the core's switching waveform and
* return path at every corner, and no switch of their own is needed.
.subckt replica src_a src_b vb vbp vbn rdf vdd vss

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

* one eighth of one device of pair A and of pair B, one 12 / 0.25 finger
* The two fingers share the rd strip, and each shares its source strip
* with a dummy finger held off, so every finger has half a source strip
* and half a drain strip, as a core finger has.
XRA  rd    vb  src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XRB  rd    vb  src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XRDA src_a vss vss   vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=3.48 pd=12.3 ps=24.6
XRDB src_b vss vss   vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=3.48 pd=12.3 ps=24.6

* drain filter, pole near 140 MHz
XRF  rd  rdf vss sky130_fd_pr__res_high_po w=0.35 l=20
XCF  rdf vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends replica
