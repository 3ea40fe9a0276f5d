tone -- one RF tone into the 2.5 MHz IF, frequency, LO level and mode set

* ============================================================================
* tone.sp -- IF tone gain against RF frequency and LO level
* ============================================================================

.include ../design/estuary_mixer.spice

* timing, tone and switches
* The LO follows the RF 2.5 MHz below it, so every run reads the same IF.
* -40 dBm available from the 50 ohm port is 3.162 mV incident.
.param fif       = 2.5e6
.param frf       = 2.4025e9
.param flo       = {frf - fif}
.param lo_peak   = 0.3
.param mode_high = 1
.param tsettle   = 300n
.param vport     = 3.1623m

* supply and static pins
VDD   vdd     0 {vdd}
VREF  vref_s  0 0.45
RREF  vref_s  vref 1k
VMODE mode_s  0 {vdd*mode_high}
RMODE mode_s  mode 1k
VT3   trim3_s 0 {vdd}
RT3   trim3_s trim3 1k
RT2   0 trim2 1k
RT1   0 trim1 1k
RT0   0 trim0 1k

* LO from 50 ohm per side
VLOP  lo_p_s 0 sin(0 {lo_peak}  {flo})
VLON  lo_n_s 0 sin(0 {-lo_peak} {flo})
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
BIFI  if_i 0 v = (v(if_p) - v(if_n))*cos(2*pi*{fif}*time)
BIFQ  if_q 0 v = (v(if_p) - v(if_n))*sin(2*pi*{fif}*time)
.meas tran if_i_avg avg v(if_i) from={tsettle} to={tsettle + 1/fif}
.meas tran if_q_avg avg v(if_q) from={tsettle} to={tsettle + 1/fif}
.meas tran if_amplitude_v param='2*sqrt(if_i_avg^2 + if_q_avg^2)'
.meas tran gain_if_db param='20*log10(if_amplitude_v/vport)'

* settings echoed, so that a run shows the point it was made at
.meas tran rf_frequency_hz param='frf'
.meas tran lo_frequency_hz param='flo'
.meas tran lo_peak_v       param='lo_peak'
.meas tran mode_level      param='mode_high'

.tran 10p {tsettle + 1/fif}

.save if_p if_n if_i if_q

.control
set num_threads=1
.endc

.end
