* ============================================================================
* core.spice -- switched NMOS transconductor pairs
* ============================================================================

.subckt core gate_p gate_n drv_p drv_n if_p if_n vdd vss

* pair A, on while drv_p is high
* 8 units of 6 / 0.25 per device: 0.6 mA at gm/Id 12, gm 7.6 mS at tt;
* lvt for its low flicker noise. Each device is written as its eight
* fingers, as the layout will extract, so the replica's single unit sees
* the same model; an nf=8 instance takes the kit's width terms from the
* whole 48 um and left the core 20 mV off the replica at ss_cold. Areas
* share the strips of an eight-finger device with the drains outside.
XMA1_0 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA1_1 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA1_2 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA1_3 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA1_4 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA1_5 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA1_6 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA1_7 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA2_0 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA2_1 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA2_2 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA2_3 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA2_4 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA2_5 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA2_6 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMA2_7 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29

* pair B, on while drv_n is high, drains crossed
XMB1_0 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB1_1 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB1_2 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB1_3 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB1_4 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB1_5 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB1_6 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB1_7 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB2_0 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB2_1 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB2_2 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB2_3 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB2_4 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB2_5 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB2_6 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29
XMB2_7 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.09 as=0.87 pd=7.86 ps=6.29

* source switch A
* NMOS 24 / 0.15: 31 ohm, 37 mV at the 1.2 mA of both devices
* PMOS 8 / 0.35: only lifts the node past vb - Vt to turn the pair off
XSNA src_a drv_p vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
XSPA src_a drv_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* source switch B
XSNB src_b drv_n vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
XSPB src_b drv_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* wire load of the source nodes
* Estimate for the strap from both pairs to the switch drains. These nodes
* exist only here, so their wire load sits in this cell and not in
* mixer_core; both go once the core is drawn and extracted.
CWA src_a vss 20f
CWB src_b vss 20f

.ends core
