* ============================================================================
* noise_cells_hierarchical.spice -- reduced cells, schematic hierarchy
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

.subckt core gate_p gate_n drv_p drv_n if_p if_n src_a src_b vdd vss

* pair A
XMA1_0 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.25 ad=1.64 as=1.31 pd=11.8 ps=9.44
XMA1_1 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.25 ad=1.64 as=1.31 pd=11.8 ps=9.44
XMA2_0 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.25 ad=1.64 as=1.31 pd=11.8 ps=9.44
XMA2_1 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.25 ad=1.64 as=1.31 pd=11.8 ps=9.44

* pair B
XMB1_0 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.25 ad=1.64 as=1.31 pd=11.8 ps=9.44
XMB1_1 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.25 ad=1.64 as=1.31 pd=11.8 ps=9.44
XMB2_0 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.25 ad=1.64 as=1.31 pd=11.8 ps=9.44
XMB2_1 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.25 ad=1.64 as=1.31 pd=11.8 ps=9.44

* source switches
XSNA src_a drv_p vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6
XSPA src_a drv_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2
XSNB src_b drv_n vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6
XSPB src_b drv_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2

.ends core

.subckt load if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss

* common-mode resistors and PMOS sources
XRCP vdd if_p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRCN vdd if_n vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XMSP if_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=24
XMSN if_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=24

* gain-mode resistor and switch
XRDP if_p rd_p vss sky130_fd_pr__res_high_po w=1.41 l=2.05
XRDN rd_n if_n vss sky130_fd_pr__res_high_po w=1.41 l=2.05
XMD  rd_p mode_b rd_n vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9
XMIN mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMIP mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* trim sink, bit 3 only
XTP3 tp3 trim3 if_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XKP3 tp3 vbn sp3 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8
XSP3 sp3 vss vss sky130_fd_pr__res_high_po w=5.73 l=33.1
XTN3 tn3 trim3 if_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XKN3 tn3 vbn sn3 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8
XSN3 sn3 vss vss sky130_fd_pr__res_high_po w=5.73 l=33.1

.ends load

.subckt mixer_core gate_p gate_n drv_p drv_n if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss
Xcore gate_p gate_n drv_p drv_n if_p if_n src_a src_b vdd vss core
Xload if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss load
CWSA src_a vss 30f
CWSB src_b vss 30f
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
