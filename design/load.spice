* ============================================================================
* load.spice -- IF load, gain-mode switch and trim sink
* ============================================================================

.subckt load if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss

* common-mode resistors
* 1.47 k: sets VDD - VCM with the device, source and sink currents
XRCP vdd if_p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRCN vdd if_n vss sky130_fd_pr__res_high_po w=1.41 l=5.6

* PMOS current sources
* 40 units of 2 / 1 from vbp, 590 uA at tt; L = 1 for low flicker and a
* Vsg - Vt near 0.35 V, which keeps gm low. The 16 units above the first
* cut add their current to the core devices at the same drop, so R_CM and
* the sink keep their values. At 48 units the source node missed 0.1 V or
* VDD/2 at ss, 85 C and 1.62 V with a switch PMOS of 12, 16 or 20 um.
XMSP if_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=40 ad=11.6 as=12.2 pd=91.6 ps=96.2
XMSN if_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=40 ad=11.6 as=12.2 pd=91.6 ps=96.2

* gain-mode resistor
* Two halves joined by the switch in low mode. lvt because its gate drive
* is only VDD - VCM = 0.9 V; W 90 gives about 115 ohm at tt, scaled from
* the 170 ohm of a 60 um switch. L 1.65 rather than 2.05, because the
* added core current lowers the high-mode output resistance, and the step
* fell below 7.5 dB at tt.
XRDP if_p rd_p vss sky130_fd_pr__res_high_po w=1.41 l=1.65
XRDN rd_n if_n vss sky130_fd_pr__res_high_po w=1.41 l=1.65
XMD rd_p mode_b rd_n vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=9 ad=14.5 as=14.5 pd=103 ps=103

* mode inverter
XMIN mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim sink
* Unit 2 / 1 from vbn, 12.5 uA, over 15.6 k of res_high_po, so 0.2 V of
* degeneration cuts the sink's gm and flicker noise at the IF by about 3.
* Bit k is 2^k units, drawn interleaved by bit. Each switch scales with
* its bit, so every bit drops the same few tens of mV.

* positive side
XTP0 tp0 trim0 if_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP0_0 tp0 vbn vss sink_unit
XTP1 tp1 trim1 if_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP1_0 tp1 vbn vss sink_unit
XKP1_1 tp1 vbn vss sink_unit
XTP2 tp2 trim2 if_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKP2_0 tp2 vbn vss sink_unit
XKP2_1 tp2 vbn vss sink_unit
XKP2_2 tp2 vbn vss sink_unit
XKP2_3 tp2 vbn vss sink_unit
XTP3 tp3 trim3 if_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKP3_0 tp3 vbn vss sink_unit
XKP3_1 tp3 vbn vss sink_unit
XKP3_2 tp3 vbn vss sink_unit
XKP3_3 tp3 vbn vss sink_unit
XKP3_4 tp3 vbn vss sink_unit
XKP3_5 tp3 vbn vss sink_unit
XKP3_6 tp3 vbn vss sink_unit
XKP3_7 tp3 vbn vss sink_unit

* negative side
XTN0 tn0 trim0 if_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN0_0 tn0 vbn vss sink_unit
XTN1 tn1 trim1 if_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN1_0 tn1 vbn vss sink_unit
XKN1_1 tn1 vbn vss sink_unit
XTN2 tn2 trim2 if_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKN2_0 tn2 vbn vss sink_unit
XKN2_1 tn2 vbn vss sink_unit
XKN2_2 tn2 vbn vss sink_unit
XKN2_3 tn2 vbn vss sink_unit
XTN3 tn3 trim3 if_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN3_0 tn3 vbn vss sink_unit
XKN3_1 tn3 vbn vss sink_unit
XKN3_2 tn3 vbn vss sink_unit
XKN3_3 tn3 vbn vss sink_unit
XKN3_4 tn3 vbn vss sink_unit
XKN3_5 tn3 vbn vss sink_unit
XKN3_6 tn3 vbn vss sink_unit
XKN3_7 tn3 vbn vss sink_unit

* IF filter
* about 1 pF per side, with the next stage's 0.5 pF a pole near 50 MHz
XCFP if_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCFN if_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends load

* ----------------------------------------------------------------------------
* Trim sink unit
* ----------------------------------------------------------------------------

.subckt sink_unit drain vbn vss
XK drain vbn source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS source vss vss sky130_fd_pr__res_high_po w=0.69 l=32
.ends sink_unit
