startup -- settling of every self-biased node after a supply ramp

* ============================================================================
* startup.sp -- start-up after a 1 us supply ramp
* ============================================================================

.include ../design/estuary_mixer.spice

* timing
* The supply and vref ramp from 0 in 1 us with the LO parked. The LO is
* switched on at tlo, after the ramp. The run ends at tend.
.param flo   = 2.4e9
.param tramp = 1u
.param tlo   = 1.2u
.param tend  = 4u

* supply and static pins
VDD   vdd     0 pwl(0 0 {tramp} {vdd})
VREF  vref_s  0 pwl(0 0 {tramp} 0.45)
RREF  vref_s  vref 1k
BMODE mode_s  0 v = v(vdd)
RMODE mode_s  mode 1k
BT3   trim3_s 0 v = v(vdd)
RT3   trim3_s trim3 1k
RT2   0 trim2 1k
RT1   0 trim1 1k
RT0   0 trim0 1k

* LO, 0.3 V peak per side from 50 ohm, parked until tlo
VLOP  lo_p_s 0 sin(0  0.3 {flo} {tlo})
VLON  lo_n_s 0 sin(0 -0.3 {flo} {tlo})
RLOP  lo_p_s lo_p 50
RLON  lo_n_s lo_n 50
VLOON lo_on  0 pwl(0 0 {tlo+2n} 0 {tlo+2.01n} 1)

* RF port terminated by the floating source
RRFP  rf_p rf_s 25
RRFN  rf_s rf_n 25

* mixer and next-stage load
Xdut  rf_p rf_n lo_p lo_n if_p if_n vref mode trim3 trim2 trim1 trim0 vdd 0 estuary_mixer
XCLP  if_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN  if_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ----------------------------------------------------------------------------
* Bench-side observers
* ----------------------------------------------------------------------------

* LO-period averages
* Two 5 ns RC sections remove the LO ripple from the output common mode and
* from the two inverter-1 bias nodes, which carry the coupled LO itself.
BCM   cm_raw  0 v = (v(if_p) + v(if_n))/2
RCM1  cm_raw  cm_mid 5k
CCM1  cm_mid  0 1p
RCM2  cm_mid  cm 5k
CCM2  cm      0 1p
BBP   bp_raw  0 v = v(xdut.xlo.xphase_p.bias)
RBP1  bp_raw  bp_mid 5k
CBP1  bp_mid  0 1p
RBP2  bp_mid  bias_p 5k
CBP2  bias_p  0 1p
BBN   bn_raw  0 v = v(xdut.xlo.xphase_n.bias)
RBN1  bn_raw  bn_mid 5k
CBN1  bn_mid  0 1p
RBN2  bn_mid  bias_n 5k
CBN2  bias_n  0 1p

* switching timers
* Each timer charges at 1 V/ns and is cleared while its source node is
* fully low (under 0.1 V) or fully high (over vdd/2), so it reads the time
* in ns since that level was last reached, up to 5 ns. A node that misses a
* level in any LO period lets its timer pass 0.5 ns.
BLA   0 low_a  i = 1m*(1 - u(0.1 - v(xdut.xcore.src_a)))*u(5 - v(low_a)) - u(0.1 - v(xdut.xcore.src_a))*v(low_a)/10
CLA   low_a  0 1p
BHA   0 high_a i = 1m*(1 - u(v(xdut.xcore.src_a) - v(vdd)/2))*u(5 - v(high_a)) - u(v(xdut.xcore.src_a) - v(vdd)/2)*v(high_a)/10
CHA   high_a 0 1p
BLB   0 low_b  i = 1m*(1 - u(0.1 - v(xdut.xcore.src_b)))*u(5 - v(low_b)) - u(0.1 - v(xdut.xcore.src_b))*v(low_b)/10
CLB   low_b  0 1p
BHB   0 high_b i = 1m*(1 - u(v(xdut.xcore.src_b) - v(vdd)/2))*u(5 - v(high_b)) - u(v(xdut.xcore.src_b) - v(vdd)/2)*v(high_b)/10
CHB   high_b 0 1p

.tran 10p {tend}
.save lo_on vdd vref cm xdut.vb bias_p bias_n low_a high_a low_b high_b xdut.xbias.rep xdut.rdf

* ----------------------------------------------------------------------------
* Settling time
* ----------------------------------------------------------------------------

* The figure is the last time at which any node is off its intended
* operating point: I_ref within 2 % of vref/Rrep (rep within 2 % of vref),
* replica drain and output common mode within 20 mV of VDD - 0.9 V, each
* inverter-1 bias within 10 mV of its final value, and, once the LO is on,
* both source nodes reaching both levels in every LO period. A run that
* ends unsettled prints no figure, so the row fails.
.control
set num_threads=1
run
linearize lo_on vdd vref cm xdut.vb bias_p bias_n low_a high_a low_b high_b xdut.xbias.rep xdut.rdf
let last = length(time) - 1
let target = vdd - 0.9
let bad_ref = abs(v(xdut.xbias.rep) - v(vref)) gt 0.02*v(vref)
let bad_rep = abs(v(xdut.rdf) - target) gt 0.02
let bad_cm = abs(cm - target) gt 0.02
let bad_lo = (abs(bias_p - bias_p[last]) gt 0.01) + (abs(bias_n - bias_n[last]) gt 0.01)
let bad_sw = v(lo_on)*((low_a gt 0.5) + (high_a gt 0.5) + (low_b gt 0.5) + (high_b gt 0.5))
let bad = bad_ref + bad_rep + bad_cm + bad_lo + bad_sw
let bad = bad + (v(lo_on) lt 0.5)

* last sample at which anything is off, for each check and for all
let samples = vector(length(time))
foreach check bad_ref bad_rep bad_cm bad_lo bad_sw
  let lastoff = time[vecmax(({$check} gt 0)*samples)]*1e6
  echo "startup: $check last off at $&lastoff us"
end
let settled_index = vecmax((bad gt 0)*samples)
let tsettle = time[settled_index]
let margin = time[last] - tsettle
if margin lt 1u
  echo "startup: not settled 1 us before the end of the run"
else
  let settle_us = tsettle*1e6
  echo "settle_us = $&settle_us"
end
let drop_end = vdd[last] - cm[last]
let vb_end = v(xdut.vb)[last]
echo "startup: drop at the end $&drop_end V, vb $&vb_end V"
.endc

.end
