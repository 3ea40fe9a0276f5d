gain -- conversion gain at DC IF, both gain modes

* ============================================================================
* gain.sp -- conversion gain at DC IF, both modes
* ============================================================================

.include ../design/estuary_mixer.spice

* timing
* The bias settles for tsettle, then the RF phase steps 0, 90, 180 and
* 270 deg every twin in high mode and again in low mode. Each window is
* averaged over its last tavg, a whole number of LO periods.
.param flo      = 2.4e9
.param tsettle  = 300n
.param twin     = 30n
.param tavg     = {30/flo}
.param vrf      = 10m

* supply and static pins
VDD   vdd    0 {vdd}
VREF  vref_s 0 0.45
RREF  vref_s vref 1k
VMODE mode_s 0 pwl(0 {vdd} {tsettle+4*twin} {vdd} {tsettle+4*twin+100p} 0)
RMODE mode_s mode 1k
VT3   trim3_s 0 {vdd}
RT3   trim3_s trim3 1k
RT2   0 trim2 1k
RT1   0 trim1 1k
RT0   0 trim0 1k

* LO, 0.3 V peak per side from 50 ohm
VLOP  lo_p_s 0 sin(0  0.3 {flo})
VLON  lo_n_s 0 sin(0 -0.3 {flo})
RLOP  lo_p_s lo_p 50
RLON  lo_n_s lo_n 50

* RF, coherent with the LO
* A floating source, as behind a balun, so no DC block hangs on vb. vrf
* is the differential EMF and the incident port voltage is vrf/2. The
* phase index steps once per window.
VPH   phase 0 pwl(0 0
+ {tsettle+1*twin} 0 {tsettle+1*twin+10p} 1
+ {tsettle+2*twin} 1 {tsettle+2*twin+10p} 2
+ {tsettle+3*twin} 2 {tsettle+3*twin+10p} 3
+ {tsettle+4*twin} 3 {tsettle+4*twin+10p} 0
+ {tsettle+5*twin} 0 {tsettle+5*twin+10p} 1
+ {tsettle+6*twin} 1 {tsettle+6*twin+10p} 2
+ {tsettle+7*twin} 2 {tsettle+7*twin+10p} 3)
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
.meas tran window4 avg v(if_diff) from={tsettle+5*twin-tavg} to={tsettle+5*twin}
.meas tran window5 avg v(if_diff) from={tsettle+6*twin-tavg} to={tsettle+6*twin}
.meas tran window6 avg v(if_diff) from={tsettle+7*twin-tavg} to={tsettle+7*twin}
.meas tran window7 avg v(if_diff) from={tsettle+8*twin-tavg} to={tsettle+8*twin}

* gain from the 0/180 and 90/270 differences
.meas tran gain_high_db param='20*log10(sqrt((window0-window2)^2 + (window1-window3)^2)/vrf)'
.meas tran gain_low_db  param='20*log10(sqrt((window4-window6)^2 + (window5-window7)^2)/vrf)'
.meas tran gain_step_db param='gain_high_db - gain_low_db'

* output common mode and LO drive in the last window
.meas tran if_p_avg  avg v(if_p) from={tsettle+8*twin-tavg} to={tsettle+8*twin}
.meas tran if_n_avg  avg v(if_n) from={tsettle+8*twin-tavg} to={tsettle+8*twin}
.meas tran cm_drop_v param='vdd - (if_p_avg + if_n_avg)/2'
.meas tran drv_min_v min v(xdut.drv_p) from={tsettle+8*twin-tavg} to={tsettle+8*twin}
.meas tran drv_max_v max v(xdut.drv_p) from={tsettle+8*twin-tavg} to={tsettle+8*twin}

.tran 10p {tsettle+8*twin}

.save if_p if_n if_diff xdut.drv_p

.control
set num_threads=1
* KLU solves the same equations as the default sparse solver, in less
* CPU time on the extracted core. It breaks .noise, so it is set only in
* decks with no .noise analysis.
option klu
.endc

.end
