iftone -- a 2.4025 GHz tone converted to the 2.5 MHz IF

* ============================================================================
* iftone.sp -- tone conversion into the 2.5 MHz IF
* ============================================================================

.include ../design/estuary_mixer.spice

* timing and tone
* -40 dBm available from the 50 ohm port is 3.162 mV incident, so the
* differential EMF is twice that. The IF is read over one whole IF period
* after the bias has settled.
.param flo     = 2.4e9
.param frf     = 2.4025e9
.param fif     = 2.5e6
.param tsettle = 300n
.param vport   = 3.1623m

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

* LO, 0.3 V peak per side from 50 ohm
VLOP  lo_p_s 0 sin(0  0.3 {flo})
VLON  lo_n_s 0 sin(0 -0.3 {flo})
RLOP  lo_p_s lo_p 50
RLON  lo_n_s lo_n 50

* RF tone, floating as behind a balun, 25 ohm per side
VRF   rf_a rf_b sin(0 {2*vport} {frf})
RRFP  rf_p rf_a 25
RRFN  rf_b rf_n 25

* mixer and next-stage load
Xdut  rf_p rf_n lo_p lo_n if_p if_n vref mode trim3 trim2 trim1 trim0 vdd 0 estuary_mixer
XCLP  if_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN  if_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* Fourier component at the IF
* Bench-side products of the IF with cosine and sine, averaged over one
* IF period.
BIFI  if_i 0 v = (v(if_p) - v(if_n))*cos(2*pi*{fif}*time)
BIFQ  if_q 0 v = (v(if_p) - v(if_n))*sin(2*pi*{fif}*time)
.meas tran if_i_avg avg v(if_i) from={tsettle} to={tsettle + 1/fif}
.meas tran if_q_avg avg v(if_q) from={tsettle} to={tsettle + 1/fif}
.meas tran if_amplitude_v param='2*sqrt(if_i_avg^2 + if_q_avg^2)'
.meas tran gain_if_db param='20*log10(if_amplitude_v/vport)'

.tran 10p {tsettle + 1/fif}

.save if_p if_n if_i if_q

.control
set num_threads=1
* KLU solves the same equations as the default sparse solver, in less
* CPU time on the extracted core. It breaks .noise, so it is set only in
* decks with no .noise analysis.
option klu
.endc

.end
