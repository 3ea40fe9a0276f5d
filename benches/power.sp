power -- supply power of each block, both gain modes

* ============================================================================
* power.sp -- supply power by block, both modes
* ============================================================================

.include ../design/rf_input.spice
.include ../design/lo_buffer.spice
.include ../design/mixer_core.spice
.include ../design/bias.spice

* timing and LO level
* High mode for one window after settling, then low mode. Each window is
* averaged over its last tavg, a whole number of LO periods. lo_amp is the
* LO peak per side, 0.15 V for the source-node rows at the small LO.
.param flo     = 2.4e9
.param tsettle = 300n
.param twin    = 30n
.param tavg    = {48/flo}
.param lo_amp  = 0.3

* supply with one ammeter per block
* The blocks are wired as in estuary_mixer, each on its own supply branch.
VDD   vdd 0 {vdd}
VILO  vdd vdd_lo   0
VICO  vdd vdd_core 0
VIBI  vdd vdd_bias 0

* The switch PMOS draw their charge through the rail in bias, so the rail's
* share is the current into mixer_core's vsh, taken from vdd by the pass
* device.
VISH  vsh vsh_core 0

* static pins
VREF  vref_s  0 0.45
RREF  vref_s  vref 1k
VMODE mode_s  0 pwl(0 {vdd} {tsettle+twin} {vdd} {tsettle+twin+10p} 0)
RMODE mode_s  mode 1k
VT3   trim3_s 0 {vdd}
RT3   trim3_s trim3 1k
RT2   0 trim2 1k
RT1   0 trim1 1k
RT0   0 trim0 1k

* LO from 50 ohm per side
VLOP  lo_p_s 0 sin(0  {lo_amp} {flo})
VLON  lo_n_s 0 sin(0 {-lo_amp} {flo})
RLOP  lo_p_s lo_p 50
RLON  lo_n_s lo_n 50

* RF port terminated by the floating source
RRFP  rf_p rf_s 25
RRFN  rf_s rf_n 25

* blocks
Xrf   rf_p rf_n gate_p gate_n vb 0 rf_input
Xlo   lo_p lo_n drv_p drv_n vdd_lo 0 lo_buffer
Xcore gate_p gate_n drv_p drv_n if_p if_n vb rdf vsh_core vbp vbn mode trim3 trim2 trim1 trim0 vdd_core 0 mixer_core
Xbias vref rdf vb vsh vbp vbn vdd_bias 0 bias

* next-stage load
XCLP  if_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN  if_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* block shares, then totals
.meas tran lo_high   avg i(VILO) from={tsettle+1*twin-tavg} to={tsettle+1*twin}
.meas tran core_high avg i(VICO) from={tsettle+1*twin-tavg} to={tsettle+1*twin}
.meas tran bias_high avg i(VIBI) from={tsettle+1*twin-tavg} to={tsettle+1*twin}
.meas tran lo_low    avg i(VILO) from={tsettle+2*twin-tavg} to={tsettle+2*twin}
.meas tran core_low  avg i(VICO) from={tsettle+2*twin-tavg} to={tsettle+2*twin}
.meas tran rail_high avg i(VISH) from={tsettle+1*twin-tavg} to={tsettle+1*twin}
.meas tran bias_low  avg i(VIBI) from={tsettle+2*twin-tavg} to={tsettle+2*twin}
.meas tran power_lo_buffer_mw  param='vdd*lo_high*1e3'
.meas tran power_mixer_core_mw param='vdd*core_high*1e3'
.meas tran power_bias_mw       param='vdd*bias_high*1e3'
.meas tran power_rail_mw       param='vdd*rail_high*1e3'
.meas tran power_high_mw param='vdd*(lo_high + core_high + bias_high)*1e3'
.meas tran power_low_mw  param='vdd*(lo_low + core_low + bias_low)*1e3'

.save vdd_lo vdd_core vdd_bias i(VILO) i(VICO) i(VIBI) i(VISH) vsh vb xcore.src_a xcore.src_b

* ----------------------------------------------------------------------------
* Rail and source-node levels, high-mode window
* ----------------------------------------------------------------------------

* Each source node must pass vb + 0.1 V and return under 0.1 V in every LO
* period of the window, so the figures are the worst period of both nodes.
* A measure that finds nothing keeps its preset, which fails its row.
.csparam flo = {flo}
.csparam tend = {tsettle+twin}
.csparam tavg = {tavg}
.csparam tstop = {tsettle+2*twin}

* The transient is started here and the block ends with quit, because
* ngspice -b otherwise runs it a second time and the param measures then
* read failed.
.control
set num_threads=1
* KLU solves the same equations as the default sparse solver, in less
* CPU time on the extracted core. It breaks .noise, so it is set only in
* decks with no .noise analysis.
option klu
tran 10p $&tstop

let period = 1/flo
let t0 = tend - tavg
let vsh_avg = 0
let vsh_top = 0
let vsh_bottom = 0
let vb_avg = 2
meas tran vsh_avg avg v(vsh) from=$&t0 to=$&tend
meas tran vsh_top max v(vsh) from=$&t0 to=$&tend
meas tran vsh_bottom min v(vsh) from=$&t0 to=$&tend
meas tran vb_avg avg v(vb) from=$&t0 to=$&tend

* worst period of both nodes
let high = 2
let low = 0
let k = 0
while k < floor(tavg/period + 0.5)
  let ta = t0 + k*period
  let tb = ta + period
  foreach node xcore.src_a xcore.src_b
    let peak = 0
    let trough = 2
    meas tran peak max v($node) from=$&ta to=$&tb
    meas tran trough min v($node) from=$&ta to=$&tb
    let high = peak lt high ? peak : high
    let low = trough gt low ? trough : low
  end
  let k = k + 1
end

let vsh_v = vsh_avg
let vsh_ripple_mv = (vsh_top - vsh_bottom)*1e3
let source_high_over_vb_v = high - vb_avg
let source_low_v = low
echo "vsh_v = $&vsh_v"
echo "vsh_ripple_mv = $&vsh_ripple_mv"
echo "source_high_over_vb_v = $&source_high_over_vb_v"
echo "source_low_v = $&source_low_v"
quit
.endc

.end
