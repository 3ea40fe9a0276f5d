* ============================================================================
* core.spice -- switched NMOS transconductor pairs
* ============================================================================

.subckt core gate_p gate_n drv_p drv_n if_p if_n vdd vss

* pair A, on while drv_p is high
* W 48 / L 0.25: 0.6 mA at gm/Id 12, gm 7.6 mS at tt; lvt for low flicker
* Eight 6 um fingers with the drains outside, so the switched source node
* carries the smaller junction.
XMA1 if_p gate_p src_a vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=8 ad=8.70 as=6.96 pd=62.9 ps=50.3
XMA2 if_n gate_n src_a vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=8 ad=8.70 as=6.96 pd=62.9 ps=50.3

* pair B, on while drv_n is high, drains crossed
XMB1 if_p gate_n src_b vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=8 ad=8.70 as=6.96 pd=62.9 ps=50.3
XMB2 if_n gate_p src_b vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 nf=8 ad=8.70 as=6.96 pd=62.9 ps=50.3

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
