* ============================================================================
* core.spice -- switched NMOS transconductor pairs
* ============================================================================

.subckt core gate_p gate_n drv_p drv_n if_p if_n src_a src_b vdd vss

* pair A, on while drv_p is high
* 8 fingers of 18 / 0.25 per device: 1.06 mA at gm/Id 15, gm 15.8 mS at
* tt with the switch held; lvt for its low flicker noise. Each device is
* written as its fingers, as the layout extracts, so the replica's single
* finger sees the same model; the kit scales its corner threshold shift
* with an instance's whole width. The layout pairs fingers in units of two
* around a shared drain, so each finger has half a drain strip and a whole
* source strip, exactly as the replica finger has on its source side.
XMA1_0 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA1_1 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA1_2 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA1_3 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA1_4 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA1_5 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA1_6 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA1_7 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA2_0 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA2_1 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA2_2 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA2_3 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA2_4 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA2_5 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA2_6 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMA2_7 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6

* pair B, on while drv_n is high, drains crossed
XMB1_0 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB1_1 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB1_2 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB1_3 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB1_4 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB1_5 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB1_6 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB1_7 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB2_0 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB2_1 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB2_2 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB2_3 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB2_4 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB2_5 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB2_6 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6
XMB2_7 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=2.61 as=5.22 pd=18.3 ps=36.6

* source switch A
* NMOS 36 / 0.15: 21 ohm, 43 mV at the 2.1 mA of both devices at tt,
* which the replica switch copies. It was not widened with the current.
* The LO buffer drives its gate, and at ss, 85 C and 1.62 V a 60 or 72 um
* switch slowed drv until the source node no longer rose past VDD/2; at
* 48 um the noise estimate fell only 0.02 dB.
* PMOS 14 / 0.35: lifts the node past VDD/2 within the half period at ss,
* 85 C and 1.62 V, where 12 um reached 0.78 V with the 18 um fingers.
XSNA src_a drv_p vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3
XSPA src_a drv_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2

* source switch B
XSNB src_b drv_n vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3
XSPB src_b drv_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2

.ends core
