* ============================================================================
* replica.spice -- switched replica of one output half-branch
* ============================================================================

* One eighth of one output half-branch, drawn beside the pair row from the
* core's own finger. Its source-node load comes from the drawn wiring, so
* the schematic, which has none of it, is not the sign-off view of this
* cell.
* The layout adds a metal 1 stub of known length on rsa and rsb, which
* loads them against the core's source nodes, and a contact chain on n
* diffusion in each switch's vss tie, which keeps the replica's series
* resistance at sixteen times the core's, contact for contact and metal
* for metal; neither appears here.
.subckt replica drv_p drv_n vb vbp vbn rdf vsh vdd vss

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
XRA  rd vb rsa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XRB  rd vb rsb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XRDA rsa vss vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=3.48 pd=12.3 ps=24.6
XRDB rsb vss vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=3.48 pd=12.3 ps=24.6

* replica switches
* The core switch carries both devices of its pair and this one a single
* eighth device, so by current the switches would be 1/16 of the core's,
* NMOS 2.25 and PMOS 1.25. The replica's source node carries about
* 10 fF of drawn wiring and stub and its single-finger switches twice the
* scaled drain junction, against the 5 fF that 1/16 of the core's wiring
* would be, so both switches are wider, to keep the replica's edges as
* fast as the core's. On the extracted core at tt the untrimmed drop falls
* about 33 mV for each 0.1 um of NMOS and rises about 5 mV for each
* 0.1 um of PMOS, and a wider PMOS keeps the drop at ss, 85 C and 1.62 V
* nearer the one at ss_cold (failure notes, 9.6 and 9.8). With the
* switch PMOS on vsh and the interdigitated pair row the NMOS moves it
* about 25 mV per 0.1 um, and 2.55 um nulls it (failure note 9.10).
XRNA rsa drv_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=0.15 ad=0.740 as=0.740 pd=5.68 ps=5.68
XRPA rsa drv_p vsh vsh sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
XRNB rsb drv_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=0.15 ad=0.740 as=0.740 pd=5.68 ps=5.68
XRPB rsb drv_n vsh vsh sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38

* drain filter, pole near 140 MHz
XRF  rd  rdf vss sky130_fd_pr__res_high_po w=0.35 l=20
XCF  rdf vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends replica
