* ============================================================================
* core.spice -- switched NMOS transconductor pairs
* ============================================================================

.subckt core gate_p gate_n drv_p drv_n if_p if_n src_a src_b vsh vdd vss

* pair A, on while drv_p is high
* 8 fingers of 12 / 0.25 per device: gm 15.5 mS at tt with the switch
* held; lvt for its low flicker noise. 18 um fingers gave 0.4 dB less
* noise but put the source nodes over the power budget, since each node
* is charged to near VDD once per LO period. Each device is
* written as its fingers, as the layout extracts, so the replica's single
* finger sees the same model; the kit scales its corner threshold shift
* with an instance's whole width. The fingers are interdigitated in one
* diffusion, so each has half a shared source strip and half a shared
* drain strip; the two MA1 fingers at the row ends have a whole drain
* strip each.
XMA1_0 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=1.74 pd=24.6 ps=12.3
XMA1_1 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA1_2 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA1_3 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA1_4 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA1_5 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA1_6 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA1_7 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=1.74 pd=24.6 ps=12.3
XMA2_0 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA2_1 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA2_2 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA2_3 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA2_4 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA2_5 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA2_6 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMA2_7 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3

* pair B, on while drv_n is high, drains crossed
XMB1_0 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB1_1 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB1_2 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB1_3 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB1_4 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB1_5 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB1_6 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB1_7 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB2_0 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB2_1 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB2_2 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB2_3 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB2_4 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB2_5 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB2_6 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3
XMB2_7 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=1.74 as=1.74 pd=12.3 ps=12.3

* source switch A
* NMOS 36 / 0.15 in six fingers: at ss, 85 C and 1.62 V it holds the node
* near 0.09 V with both devices conducting, under the 0.1 V that the
* start-up check asks. Wider costs LO buffer and crowbar power.
* PMOS 22 / 0.15, the standard device in four fingers, source and well on
* the rail vsh: at L = 0.15 it gives about twice the current of the lvt
* device (whose shortest L is 0.35) for each fF of gate at 85 C and 1.7
* times at -40 C. Its current for a given vsh sets how far over vb the
* node rises in a half period. At 20 um the node stopped 0.09 V over vb at
* ff, 1.62 V, 85 C with typical passives, the lowest of the corners and
* crossings run; 22 um lifts it to 0.15 V there for 0.17 mW at tt. A lower R_Q would lift vsh instead, but
* at ss, -40 C and 1.62 V vsh already sits 55 mV under VDD and the rail
* loop loses its gain (bias.spice).
XSNA src_a drv_p vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.94 as=7.68 pd=37.7 ps=50.3
XSPA src_a drv_p vsh vsh sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.63 as=5.23 pd=22.9 ps=34.4

* source switch B
XSNB src_b drv_n vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.94 as=7.68 pd=37.7 ps=50.3
XSPB src_b drv_n vsh vsh sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.63 as=5.23 pd=22.9 ps=34.4

.ends core
