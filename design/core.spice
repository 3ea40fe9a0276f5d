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
* NMOS 42 / 0.15 in six fingers: about 20 ohm at tt, and at ss, 85 C and
* 1.62 V it still takes the node under 0.1 V with the 3.2 mA of both
* devices, which 36 um missed once the PMOS below was strong enough for
* the high level. Wider loads drv, which the LO buffer must still take
* to both rails at ss, 85 C.
* PMOS 28 / 0.15, the standard device in four fingers: at L = 0.15 it
* gives about twice the current of the lvt device (whose shortest L is
* 0.35) for each fF of gate at 85 C and 1.7 times at -40 C. It lifts the
* node and its 99 fF of drawn wiring past VDD/2 within the half period at
* ss_cold and at ss, 85 C and 1.62 V, where 14 um of lvt missed the level
* at both and 16 to 20 um of lvt loaded drv until the low level was missed.
XSNA src_a drv_p vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.15 nf=6 ad=6.93 as=8.96 pd=44.0 ps=58.6
XSPA src_a drv_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.62 as=6.65 pd=29.3 ps=43.9

* source switch B
XSNB src_b drv_n vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.15 nf=6 ad=6.93 as=8.96 pd=44.0 ps=58.6
XSPB src_b drv_n vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.62 as=6.65 pd=29.3 ps=43.9

.ends core
