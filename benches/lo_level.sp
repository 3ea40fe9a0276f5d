lo_level -- high-mode gain at a small LO and at the nominal LO

* ============================================================================
* lo_level.sp -- high-mode gain at 0.15 and 0.3 V LO per side
* ============================================================================

.include ../design/estuary_mixer.spice

* timing and levels
* The mixer starts with the small LO, so the LO-loss flag has to charge
* from it as it would when such an LO arrives. The LO then steps to the
* nominal level, and the bias loops settle again for tstep, because the
* drv edges and with them vb move with the LO level. The RF phase steps 0,
* 90, 180 and 270 deg every twin at each level, and each window is
* averaged over its last tavg, a whole number of LO periods.
.param flo      = 2.4e9
.param lo_small = 0.15
.param lo_nom   = 0.3
.param tsettle  = 300n
.param twin     = 30n
.param tstep    = 100n
.param tavg     = {30/flo}
.param vrf      = 10m

* supply and static pins
VDD   vdd     0 {vdd}
VREF  vref_s  0 0.45
RREF  vref_s  vref 1k
VMODE mode_s  0 {vdd}
RMODE mode_s  mode 1k
VT3   trim3_s 0 {vdd}
RT3   trim3_s trim3 1k
RT2   0 trim2 1k
RT1   0 trim1 1k
RT0   0 trim0 1k

* LO from 50 ohm per side, stepped after the fourth window
VAMP  lo_amp  0 pwl(0 {lo_small} {tsettle+4*twin} {lo_small} {tsettle+4*twin+100p} {lo_nom})
BLOP  lo_p_s  0 v = v(lo_amp)*sin(2*pi*{flo}*time)
BLON  lo_n_s  0 v = -v(lo_amp)*sin(2*pi*{flo}*time)
RLOP  lo_p_s  lo_p 50
RLON  lo_n_s  lo_n 50

* RF, coherent with the LO, floating as behind a balun
VPH   phase 0 pwl(0 0
+ {tsettle+1*twin} 0 {tsettle+1*twin+10p} 1
+ {tsettle+2*twin} 1 {tsettle+2*twin+10p} 2
+ {tsettle+3*twin} 2 {tsettle+3*twin+10p} 3
+ {tsettle+4*twin} 3 {tsettle+4*twin+10p} 0
+ {tstep+tsettle+5*twin} 0 {tstep+tsettle+5*twin+10p} 1
+ {tstep+tsettle+6*twin} 1 {tstep+tsettle+6*twin+10p} 2
+ {tstep+tsettle+7*twin} 2 {tstep+tsettle+7*twin+10p} 3)
BRF   rf_a rf_b v = {vrf}*sin(2*pi*{flo}*time + pi/2*v(phase))
RRFP  rf_p rf_a 25
RRFN  rf_b rf_n 25

* differential IF for the measures
BIFD  if_diff 0 v = v(if_p) - v(if_n)

* mixer and next-stage load
Xdut  rf_p rf_n lo_p lo_n if_p if_n vref mode trim3 trim2 trim1 trim0 vdd 0 estuary_mixer
XCLP  if_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN  if_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* IF per window
.meas tran window0 avg v(if_diff) from={tsettle+1*twin-tavg} to={tsettle+1*twin}
.meas tran window1 avg v(if_diff) from={tsettle+2*twin-tavg} to={tsettle+2*twin}
.meas tran window2 avg v(if_diff) from={tsettle+3*twin-tavg} to={tsettle+3*twin}
.meas tran window3 avg v(if_diff) from={tsettle+4*twin-tavg} to={tsettle+4*twin}
.meas tran window4 avg v(if_diff) from={tstep+tsettle+5*twin-tavg} to={tstep+tsettle+5*twin}
.meas tran window5 avg v(if_diff) from={tstep+tsettle+6*twin-tavg} to={tstep+tsettle+6*twin}
.meas tran window6 avg v(if_diff) from={tstep+tsettle+7*twin-tavg} to={tstep+tsettle+7*twin}
.meas tran window7 avg v(if_diff) from={tstep+tsettle+8*twin-tavg} to={tstep+tsettle+8*twin}

* gain at each level from the 0/180 and 90/270 differences
.meas tran gain_015_db    param='20*log10(sqrt((window0-window2)^2 + (window1-window3)^2)/vrf)'
.meas tran gain_030_db    param='20*log10(sqrt((window4-window6)^2 + (window5-window7)^2)/vrf)'
.meas tran gain_change_db param='abs(gain_030_db - gain_015_db)'

* LO drive at each level, in the last window before the step and the last one
.meas tran drv_min_015_v min v(xdut.drv_p) from={tsettle+4*twin-tavg} to={tsettle+4*twin}
.meas tran drv_max_015_v max v(xdut.drv_p) from={tsettle+4*twin-tavg} to={tsettle+4*twin}
.meas tran drv_min_030_v min v(xdut.drv_p) from={tstep+tsettle+8*twin-tavg} to={tstep+tsettle+8*twin}
.meas tran drv_max_030_v max v(xdut.drv_p) from={tstep+tsettle+8*twin-tavg} to={tstep+tsettle+8*twin}
.meas tran drv_n_min_015_v min v(xdut.drv_n) from={tsettle+4*twin-tavg} to={tsettle+4*twin}
.meas tran flag_015_v      avg v(xdut.xlo.flag) from={tsettle+4*twin-tavg} to={tsettle+4*twin}

* settings echoed, so that a run shows the point it was made at
.meas tran lo_frequency_hz param='flo'
.meas tran lo_small_v      param='lo_small'
.meas tran lo_nominal_v    param='lo_nom'

.tran 10p {tstep+tsettle+8*twin}

.save if_p if_n if_diff xdut.drv_p xdut.drv_n xdut.xlo.flag

.control
set num_threads=1
* KLU solves the same equations as the default sparse solver, in less
* CPU time on the extracted core. It breaks .noise, so it is set only in
* decks with no .noise analysis.
option klu
.endc

.end
