startup -- settling of every self-biased node after a supply ramp

* ============================================================================
* startup.sp -- start-up after a 1 us supply ramp
* ============================================================================

.include ../design/estuary_mixer.spice

* timing
* The supply and vref ramp from 0 in 1 us with the LO parked. The LO is
* switched on at tlo, after the ramp. The run ends at tend, and a figure
* is printed only for a run settled 1 us before it, so any settling later
* than 2.5 us fails the row. The slowest corner, ss_cold, settles in 2.28 us.
.param flo   = 2.4e9
.param tramp = 1u
.param tlo   = 1.2u
.param tend  = 3.5u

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

* gate bias and source-node rail, same two sections
BVB   vb_raw  0 v = v(xdut.vb)
RVB1  vb_raw  vb_mid 5k
CVB1  vb_mid  0 1p
RVB2  vb_mid  vb_avg 5k
CVB2  vb_avg  0 1p
BSH   sh_raw  0 v = v(xdut.vsh)
RSH1  sh_raw  sh_mid 5k
CSH1  sh_mid  0 1p
RSH2  sh_mid  vsh_avg 5k
CSH2  vsh_avg 0 1p

* high level of the source nodes
* 0.1 V over the gate bias keeps the pairs cut off with the 58 mV per side
* of the largest two-tone RF on the gates. The higher of vb and its average
* is taken, so that neither the LO-rate residue on vb nor the filter's lag
* after the vb step at LO start lowers the level.
BHL   high_level 0 v = max(v(xdut.vb), v(vb_avg)) + 0.1

* switching timers
* Each timer charges at 1 V/ns and is cleared while its source node is
* fully low (under 0.1 V) or fully high (over high_level), so it reads the
* time in ns since that level was last reached, up to 5 ns. A node that
* misses a level in any LO period lets its timer pass 0.5 ns. The timers
* start 1 ps into the run, and 1 TOhm gives each a DC path, so the
* operating point has no floating node: with KLU a floating timer once
* stopped the operating point on an infinite value (failure note 5.6).
BLA   0 low_a  i = u(time - 1p)*(1m*(1 - u(0.1 - v(xdut.xcore.src_a)))*u(5 - v(low_a)) - u(0.1 - v(xdut.xcore.src_a))*v(low_a)/10)
RLA   low_a 0 1t
CLA   low_a  0 1p
BHA   0 high_a i = u(time - 1p)*(1m*(1 - u(v(xdut.xcore.src_a) - v(high_level)))*u(5 - v(high_a)) - u(v(xdut.xcore.src_a) - v(high_level))*v(high_a)/10)
RHA   high_a 0 1t
CHA   high_a 0 1p
BLB   0 low_b  i = u(time - 1p)*(1m*(1 - u(0.1 - v(xdut.xcore.src_b)))*u(5 - v(low_b)) - u(0.1 - v(xdut.xcore.src_b))*v(low_b)/10)
RLB   low_b 0 1t
CLB   low_b  0 1p
BHB   0 high_b i = u(time - 1p)*(1m*(1 - u(v(xdut.xcore.src_b) - v(high_level)))*u(5 - v(high_b)) - u(v(xdut.xcore.src_b) - v(high_level))*v(high_b)/10)
RHB   high_b 0 1t
CHB   high_b 0 1p

* Steps of at most 20 ps: against 10 ps the settling time moved by under
* 3 ns and the end drop by under 1 mV at tt, ss_cold, ff_hot and the
* startup_ss_hot point, for about a quarter less CPU (failure note 5.6).
.tran 10p {tend} 0 20p
.save lo_on vdd vref cm xdut.vb bias_p bias_n low_a high_a low_b high_b xdut.xbias.rep xdut.rdf vsh_avg xdut.vsh high_level xdut.xcore.src_a xdut.xcore.src_b

* ----------------------------------------------------------------------------
* Settling time
* ----------------------------------------------------------------------------

* The figure is the last time at which any node is off its intended
* operating point: I_ref within 2 % of vref/Rrep (rep within 2 % of vref),
* replica drain and output common mode within 20 mV of VDD - 0.9 V, each
* inverter-1 bias and vsh within 10 mV of its final value, and, once the LO
* is on, both source nodes reaching both levels in every LO period. A run
* that ends unsettled prints no figure, so the row fails.
.control
set num_threads=1
* KLU solves the same equations as the default sparse solver, in less
* CPU time on the extracted core. It breaks .noise, so it is set only in
* decks with no .noise analysis.
option klu
run
linearize lo_on vdd vref cm xdut.vb bias_p bias_n low_a high_a low_b high_b xdut.xbias.rep xdut.rdf vsh_avg xdut.vsh high_level xdut.xcore.src_a xdut.xcore.src_b
let last = length(time) - 1
let target = vdd - 0.9
let bad_ref = abs(v(xdut.xbias.rep) - v(vref)) gt 0.02*v(vref)
let bad_rep = abs(v(xdut.rdf) - target) gt 0.02
let bad_cm = abs(cm - target) gt 0.02
let bad_lo = (abs(bias_p - bias_p[last]) gt 0.01) + (abs(bias_n - bias_n[last]) gt 0.01)
let bad_vsh = abs(vsh_avg - vsh_avg[last]) gt 0.01
let bad_low = v(lo_on)*((low_a gt 0.5) + (low_b gt 0.5))
let bad_high = v(lo_on)*((high_a gt 0.5) + (high_b gt 0.5))
let bad_sw = bad_low + bad_high
let bad = bad_ref + bad_rep + bad_cm + bad_lo + bad_vsh + bad_sw
let bad = bad + (v(lo_on) lt 0.5)

* last sample at which anything is off, for each check and for all
let samples = vector(length(time))
foreach check bad_ref bad_rep bad_cm bad_lo bad_vsh bad_sw bad_low bad_high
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

* levels over the last 10 ns
* vsh ripple is peak to peak of the rail itself, the level its average.
let tail = time ge (time[last] - 10n)
let off = 1 - tail
let vsh_v = vsh_avg[last]
let vsh_ripple_mv = (vecmax(tail*v(xdut.vsh)) - vecmin(v(xdut.vsh) + off*10))*1e3
let low_a_v = vecmin(v(xdut.xcore.src_a) + off*10)
let low_b_v = vecmin(v(xdut.xcore.src_b) + off*10)
let high_a_v = vecmax(tail*v(xdut.xcore.src_a))
let high_b_v = vecmax(tail*v(xdut.xcore.src_b))
let high_level_v = vecmax(tail*high_level)
echo "vsh_v = $&vsh_v"
echo "vsh_ripple_mv = $&vsh_ripple_mv"
echo "startup: src_a $&low_a_v to $&high_a_v V, src_b $&low_b_v to $&high_b_v V, against 0.1 and $&high_level_v V"
.endc

.end
