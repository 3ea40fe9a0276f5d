twotone -- two tones at 2.4025 and 2.4035 GHz into the IF, low gain mode

* ============================================================================
* twotone.sp -- two-tone intermodulation, low gain mode
* ============================================================================

.include ../design/estuary_mixer.spice

* timing, tones and level
* pin_dbm is the available power of each tone from 50 ohm, and -40 dBm is
* 3.162 mV incident. The IF tones (2.5 and 3.5 MHz) and the IM3 products
* (1.5 and 4.5 MHz) are all whole multiples of 0.5 MHz, so one 2 us window
* after the bias has settled holds whole periods of each of them.
.param flo     = 2.4e9
.param f1      = 2.4025e9
.param f2      = 2.4035e9
.param fif1    = {f1 - flo}
.param fif2    = {f2 - flo}
* ngspice puts a brace expression into a B-source expression as bare text,
* so 2*pi*{2*fif1 - fif2}*time would read as 2*pi*2*fif1 - fif2*time. Each
* frequency of the Fourier products is therefore a parameter of its own.
.param fim3l   = {2*fif1 - fif2}
.param fim3u   = {2*fif2 - fif1}
.param ffloor  = {(fif1 + fif2)/2}
.param tsettle = 300n
.param twindow = 2u
.param tmax    = 10p
.param pin_dbm = -30
.param vport   = {3.1623m*pwr(10, (pin_dbm + 40)/20)}

* supply and static pins
VDD   vdd     0 {vdd}
VREF  vref_s  0 0.45
RREF  vref_s  vref 1k
RMODE 0 mode 1k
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

* two RF tones, floating as behind a balun, 25 ohm per side
VRF1  rf_a rf_m sin(0 {2*vport} {f1})
VRF2  rf_m rf_b sin(0 {2*vport} {f2})
RRFP  rf_p rf_a 25
RRFN  rf_b rf_n 25

* mixer and next-stage load
Xdut  rf_p rf_n lo_p lo_n if_p if_n vref mode trim3 trim2 trim1 trim0 vdd 0 estuary_mixer
XCLP  if_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN  if_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ----------------------------------------------------------------------------
* Fourier components of the IF
* ----------------------------------------------------------------------------

* IF filter
* Two 100 MHz poles take the LO ripple out of the IF before the products
* are averaged, and cost at most 0.02 dB at 4.5 MHz.
BIFD  if_diff 0 v = v(if_p) - v(if_n)
RLP1  if_diff if_lp1 1k
CLP1  if_lp1  0 1.5915p
BLPB  if_buf  0 v = v(if_lp1)
RLP2  if_buf  if_lp 1k
CLP2  if_lp   0 1.5915p

BF1I  f1_i  0 v = v(if_lp)*cos(2*pi*{fif1}*time)
BF1Q  f1_q  0 v = v(if_lp)*sin(2*pi*{fif1}*time)
BF2I  f2_i  0 v = v(if_lp)*cos(2*pi*{fif2}*time)
BF2Q  f2_q  0 v = v(if_lp)*sin(2*pi*{fif2}*time)
BIMLI iml_i 0 v = v(if_lp)*cos(2*pi*{fim3l}*time)
BIMLQ iml_q 0 v = v(if_lp)*sin(2*pi*{fim3l}*time)
BIMUI imu_i 0 v = v(if_lp)*cos(2*pi*{fim3u}*time)
BIMUQ imu_q 0 v = v(if_lp)*sin(2*pi*{fim3u}*time)
BFLI  fl_i  0 v = v(if_lp)*cos(2*pi*{ffloor}*time)
BFLQ  fl_q  0 v = v(if_lp)*sin(2*pi*{ffloor}*time)

.meas tran f1_i_avg  avg v(f1_i)  from={tsettle} to={tsettle + twindow}
.meas tran f1_q_avg  avg v(f1_q)  from={tsettle} to={tsettle + twindow}
.meas tran f2_i_avg  avg v(f2_i)  from={tsettle} to={tsettle + twindow}
.meas tran f2_q_avg  avg v(f2_q)  from={tsettle} to={tsettle + twindow}
.meas tran iml_i_avg avg v(iml_i) from={tsettle} to={tsettle + twindow}
.meas tran iml_q_avg avg v(iml_q) from={tsettle} to={tsettle + twindow}
.meas tran imu_i_avg avg v(imu_i) from={tsettle} to={tsettle + twindow}
.meas tran imu_q_avg avg v(imu_q) from={tsettle} to={tsettle + twindow}
.meas tran fl_i_avg  avg v(fl_i)  from={tsettle} to={tsettle + twindow}
.meas tran fl_q_avg  avg v(fl_q)  from={tsettle} to={tsettle + twindow}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.meas tran tone_dbm     param={pin_dbm}
.meas tran tone_port_mv param='1000*vport'
.meas tran fund_low_mv  param='2000*sqrt(f1_i_avg^2 + f1_q_avg^2)'
.meas tran fund_high_mv param='2000*sqrt(f2_i_avg^2 + f2_q_avg^2)'
.meas tran im3_low_mv   param='2000*sqrt(iml_i_avg^2 + iml_q_avg^2)'
.meas tran im3_high_mv  param='2000*sqrt(imu_i_avg^2 + imu_q_avg^2)'
.meas tran floor_mv     param='2000*sqrt(fl_i_avg^2 + fl_q_avg^2)'
.meas tran gain_low_db  param='20*log10(fund_low_mv/tone_port_mv)'

.tran 10p {tsettle + twindow} 0 {tmax}

.save if_p if_n if_lp f1_i f1_q f2_i f2_q iml_i iml_q imu_i imu_q fl_i fl_q

.control
set num_threads=1
.endc

.end
