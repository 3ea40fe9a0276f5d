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
* Four minimum-width devices a side, because at 0.42 um the kit's narrow-
* width effect puts the threshold about 80 mV under a 1 um device at
* ss and -40 C, which is worth more than the extra width.
XDP1 flag mid_n mid_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP2 flag mid_n mid_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP3 flag mid_n mid_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP4 flag mid_n mid_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN1 flag mid_p mid_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN2 flag mid_p mid_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN3 flag mid_p mid_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN4 flag mid_p mid_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flag hold from drv
* Once the footers conduct, drv toggles near rail to rail and lifts flag
* above the mid peak, which a small LO cannot reach. Without an LO both drv
* sit at the same level, so these stay off. L = 1 um keeps their leakage
* at ff_hot out of flag.
XHP flag drv_n drv_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHN flag drv_p drv_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flag pull-down
* 2.4 M, so a few hundred nA of detector current holds flag up. With about
* 90 fF of footer gates on flag, its time constant after LO loss is about
* 200 ns.
XRD flag vss vss sky130_fd_pr__res_high_po w=0.35 l=2400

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
* 520 fF against about 50 fF at the first-inverter gate, so about 0.9 of
* the LO reaches the gate at 2.4 GHz, with the high-pass corner near 70 MHz
XCC lo bias sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* self-bias feedback
* 51 k: about 4 k at the gate after division by 1 + A, and a loop
* crossing near 100 MHz, far below the LO
XRF bias mid vss sky130_fd_pr__res_high_po w=0.35 l=50

.ends lo_input

.subckt lo_first in out vdd vss

* first inverter, biased at its own trip point
* lvt both, since Vtn + |Vtp| of the standard devices is above 1.62 V at
* ss and -40 C. The PMOS threshold moves more than the NMOS one at ss and
* -40 C, so widening the NMOS alone buys the most gain there for the
* current it adds at tt. At 8 / 10 the small-signal gain at 2.4 GHz at
* ss_cold is 3.1 against 2.4 at 5 / 10, for 0.42 mA at tt against
* 0.34 mA. mid then sits 50 mV lower, nearer the second inverter's trip
* point, so a small LO still takes drv to both rails. Wider still (12 / 9)
* the drv duty moved enough to cost 0.5 dB of gain at the nominal LO.
XN out in vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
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
* make-before-break overlap. 30 um, because at a small LO flag reaches
* only about 1 V at ss_cold and a 15 um footer then left drv 0.35 V above
* vss.
XF foot flag vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.6 ps=61.2

.ends lo_second
