* ============================================================================
* lo_buffer.spice -- LO inverter chains and LO-loss detector
* ============================================================================

.subckt lo_buffer lo_p lo_n drv_p drv_n vdd vss

Xphase_p lo_p drv_p mid_p flag vdd vss lo_phase
Xphase_n lo_n drv_n mid_n flag vdd vss lo_phase

* LO-loss detector
* Each PMOS conducts only while its own mid sits a threshold above the
* other, so flag charges on a toggling LO and ignores any common level.
* Without an LO, flag leaks away through XRD, the second inverters lose
* their pull-down and both drv rest at vdd with both pairs conducting.
XDP flag mid_n mid_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN flag mid_p mid_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flag hold
* 300 k on 35 fF plus the footer gates, about 20 ns to fall after LO loss
XCF flag vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRD flag vss vss sky130_fd_pr__res_high_po w=0.35 l=300

.ends lo_buffer

* ============================================================================
* One phase: coupling, self-biased first inverter, driver
* ============================================================================

.subckt lo_phase lo drv mid flag vdd vss
Xinput  lo bias mid vdd vss lo_input
Xfirst  bias mid vdd vss    lo_first
Xsecond mid drv flag vdd vss lo_second
.ends lo_phase

.subckt lo_input lo bias mid vdd vss

* coupling capacitor
* 295 fF against about 45 fF at the first-inverter gate, so 0.93 of the
* LO reaches the gate at 2.4 GHz, with the high-pass corner near 125 MHz
XCC lo bias sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* self-bias feedback
* 51 k: about 4 k at the gate after division by 1 + A, and a loop
* crossing near 100 MHz, far below the LO
XRF bias mid vss sky130_fd_pr__res_high_po w=0.35 l=50

.ends lo_input

.subckt lo_first in out vdd vss

* first inverter, biased at its own trip point
* lvt both, since Vtn + |Vtp| of the standard devices is above 1.62 V at
* ss and -40 C. Sized for the gate of the second inverter at a fanout of
* 1.5. The LO-loss flag charges to the mid peak less a PMOS threshold, so
* mid must swing near both rails; at a fanout of 2 (3 / 6 driving 6 / 12)
* it stayed at 0.85 V at ss_cold and the footers left drv stuck high.
XN out in vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.2
XP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

.ends lo_first

.subckt lo_second in out flag vdd vss

* second inverter
* Load is one core switch inverter, the replica switch and wire, about
* 110 fF. The stacked pull-down is wide, because at ss, 85 C and 1.62 V
* drv must still reach both rails within a half period. At 6 / 12 it
* stopped at 0.27 V and the source nodes rose only to 0.61 V; with the
* PMOS at 16 the crowbar current held drv at 0.16 V.
XN out in foot vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XP out in vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2

* footer, off without an LO
* In series with the driver it also slows the drv fall, which gives the
* make-before-break overlap; its width was not measured again after the
* second inverter was widened
XF foot flag vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=2 ad=2.18 as=4.35 pd=15.6 ps=31.2

.ends lo_second
