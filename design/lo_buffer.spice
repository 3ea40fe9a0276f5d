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
* ss and -40 C. Two thirds of the second inverter, whose gate it drives.
* At half the second inverter mid swung only 0.27 to 1.38 V at ss_cold,
* the LO-loss flag stayed at 0.85 V and the footers left drv stuck high.
XN out in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

.ends lo_first

.subckt lo_second in out flag vdd vss

* second inverter
* Load is one core switch inverter, the replica switch and wire, about
* 110 fF. PMOS 12 / 0.35 for a fast drv rise, which brings the incoming
* pair on before the outgoing one is released.
XN out in foot vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
XP out in vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* footer, off without an LO
* 9 / 0.15 also slows the drv fall, which gives the make-before-break
* overlap of about 10 % of the period
XF foot flag vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.31 as=2.61 pd=9.58 ps=19.2

.ends lo_second
