* ============================================================================
* noise_cells_flat.spice -- reduced cells, mixer_core flat as extracted
* ============================================================================

.subckt rf_input rf_p rf_n gate_p gate_n vb vss
LSP   rf_p ls_p 2.61n
RSP   ls_p gate_p 4.0
LSN   rf_n ls_n 2.61n
RSN   ls_n gate_n 4.0
XRTP1 gate_p vb vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRTN1 gate_n vb vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XCB1  vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends rf_input

* mixer_core as Magic writes it
* Devices are renumbered, some have drain and source exchanged, resistors
* take the kit's fixed-width names and the wiring comes out as capacitors.
.subckt mixer_core gate_p gate_n drv_p drv_n if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss
X0 vdd vbp if_n vdd sky130_fd_pr__pfet_01v8_lvt ad=7.54 pd=59.5 as=6.96 ps=55.0 w=48 l=1
X1 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt ad=1.64 pd=11.8 as=1.31 ps=9.44 w=9 l=0.25
X2 xload_rd_n if_n vss sky130_fd_pr__res_high_po_1p41 l=2.05
X3 src_b gate_n if_p vss sky130_fd_pr__nfet_01v8_lvt ad=1.31 pd=9.44 as=1.64 ps=11.8 w=9 l=0.25
X4 xload_tp3 trim3 if_p vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X5 src_a drv_p vss vss sky130_fd_pr__nfet_01v8_lvt ad=5.22 pd=37.7 as=6.96 ps=50.3 w=36 l=0.15
X6 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt ad=1.64 pd=11.8 as=1.31 ps=9.44 w=9 l=0.25
X7 if_n vdd vss sky130_fd_pr__res_high_po_1p41 l=5.6
X8 xload_tn3 vbn xload_sn3 vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=18.3 as=2.90 ps=22.9 w=16 l=1
X9 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt ad=1.64 pd=11.8 as=1.31 ps=9.44 w=9 l=0.25
X10 xload_mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X11 src_b drv_n vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.6 as=3.48 ps=25.2 w=12 l=0.35
X12 src_a gate_p if_p vss sky130_fd_pr__nfet_01v8_lvt ad=1.31 pd=9.44 as=1.64 ps=11.8 w=9 l=0.25
X13 xload_sp3 vss vss sky130_fd_pr__res_high_po_5p73 l=33.1
X14 if_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=55.0 as=7.54 ps=59.5 w=48 l=1
X15 src_b gate_p if_n vss sky130_fd_pr__nfet_01v8_lvt ad=1.31 pd=9.44 as=1.64 ps=11.8 w=9 l=0.25
X16 vdd if_p vss sky130_fd_pr__res_high_po_1p41 l=5.6
X17 xload_rd_p xload_mode_b xload_rd_n vss sky130_fd_pr__nfet_01v8_lvt ad=14.5 pd=103 as=14.5 ps=103 w=90 l=0.15
X18 src_b drv_n vss vss sky130_fd_pr__nfet_01v8_lvt ad=5.22 pd=37.7 as=6.96 ps=50.3 w=36 l=0.15
X19 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt ad=1.64 pd=11.8 as=1.31 ps=9.44 w=9 l=0.25
X20 xload_tn3 trim3 if_n vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X21 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt ad=1.64 pd=11.8 as=1.31 ps=9.44 w=9 l=0.25
X22 if_p xload_rd_p vss sky130_fd_pr__res_high_po_1p41 l=2.05
X23 src_a drv_p vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.6 as=3.48 ps=25.2 w=12 l=0.35
X24 xload_tp3 vbn xload_sp3 vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=18.3 as=2.90 ps=22.9 w=16 l=1
X25 xload_mode_b mode vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X26 xload_sn3 vss vss sky130_fd_pr__res_high_po_5p73 l=33.1
C0 src_a vss 24.1f
C1 src_b vss 24.3f
C2 src_a src_b 1.2f
C3 gate_p vss 16.2f
C4 gate_n vss 16.0f
C5 if_p vss 18.9f
C6 if_n vss 18.7f
C7 drv_p src_a 2.1f
.ends mixer_core

* bias stand-in
* Its inner nets reuse the core's names, so a lookup by local net names
* outside mixer_core would take the replica for core devices and an R_CM.
.subckt bias vref drv_p drv_n vb vbp vbn vdd vss
XRL  vdd if_p vss sky130_fd_pr__res_high_po w=1.41 l=44.8
XRA  if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.25
XRNA src_a drv_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.45 l=0.15
XRP  if_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3
XRG  gate_p vb vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends bias
