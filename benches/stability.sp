stability -- loop gain of the bias loops and the LO input stage
* ============================================================================
* stability.sp -- phase margins of the IP's feedback loops
* ============================================================================

.include ../design/rf_input.spice
.include ../design/mixer_core.spice
.include ../design/bias.spice
.include ../design/lo_buffer.spice

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------

VDD   vdd   0 {vdd}
VREFS vrefs 0 0.45
RVREF vrefs vref 1k

VHI hi 0 {vdd}
RM  hi mode  1k
RT3 hi trim3 1k
RT2 0  trim2 1k
RT1 0  trim1 1k
RT0 0  trim0 1k

* switch state held at DC through the driver resistance
* drvn = 0 holds pair A on; drvn = 1 is the LO-absent state, both pairs on
.param drvn = 0
VDP dps 0 {vdd}
RDP dps drv_p 50
VDN dns 0 {drvn*vdd}
RDN dns drv_n 50

* ----------------------------------------------------------------------------
* Bias, rebuilt from its own blocks with a break at each amplifier output
* ----------------------------------------------------------------------------

* Same wiring as the bias subcircuit, with OTA 2 closed on the replica in
* mixer_core below and the rail amplifier broken ahead of its pass device.
* The series source and the shunt current source at each break carry no DC,
* so the operating point is the closed-loop one.
X1 vref rep  o1 pb vdd 0 bias_ota1
X2 rdf  cref o2 pb vdd 0 bias_ota2
XC vg   rep  pb vbp vbn cref vdd 0 bias_current
XR vb   vsh  o4 vbp vbn vdd 0 bias_rail_amp
XS pg   vsh  vdd 0 bias_rail_pass

VI1 vg  o1 dc 0 ac 0
II1 0   o1 dc 0 ac 0
VI2 vb  o2 dc 0 ac 0
II2 0   o2 dc 0 ac 0
VI4 pg  o4 dc 0 ac 0
II4 0   o4 dc 0 ac 0

* rail load
* With pair A held on, the switching load of the source nodes stands as
* its average, over the largest that the power bench reads with the core
* extracted (0.95 mA at tt, 0.92 mA at ss_cold, 1.03 mA at ss, 85 C,
* 1.62 V). In the LO-absent state the rail carries only its own reference
* and minimum load.
.param iload = 1.05m
ILOAD vsh 0 {(1-drvn)*iload}

* ----------------------------------------------------------------------------
* Mixer core with the replica, and loads
* ----------------------------------------------------------------------------

XM gate_p gate_n drv_p drv_n if_p if_n vb rdf vsh vbp vbn mode trim3 trim2 trim1 trim0 vdd 0 mixer_core
XCLP if_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN if_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* RF input with the source floating, as behind a balun
* A grounded DC block at the port would hang on vb through the termination
* and hide OTA 2's real load.
XRF rf_p rf_n gate_p gate_n vb 0 rf_input
RSP rf_p rf_s 25
RSN rf_n rf_s 25

* ----------------------------------------------------------------------------
* LO input stage, phase p broken at the inverter-1 gate
* ----------------------------------------------------------------------------

* The LO source is parked with its 50 ohm in place. x_p is the bias node on
* the feedback side and y_p the gate. flag is driven from the bench: vdd in
* the LO-present state, 0 in the LO-absent one, as the detector leaves it.
* Each drv carries a 75 fF MIM for the switch inverters it drives; the
* inverter-1 loop ends at mid, so drv loads it only through inverter 2.
VLOP     lo_s_p 0 0
VLON     lo_s_n 0 0
RLOP     lo_s_p lo_p 50
RLON     lo_s_n lo_n 50
VFLAG    flag 0 {(1-drvn)*vdd}
Xinput_p lo_p x_p mid_p vdd 0 lo_input
VI3      y_p x_p dc 0 ac 0
II3      0   x_p dc 0 ac 0
Xfirst_p y_p mid_p vdd 0 lo_first
Xsecond_p mid_p lo_drv_p flag vdd 0 lo_second
Xphase_n lo_n lo_drv_n mid_n flag vdd 0 lo_phase
XCDP     lo_drv_p 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCDN     lo_drv_n 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ----------------------------------------------------------------------------
* Loop gain, Middlebrook double injection
* ----------------------------------------------------------------------------

* T = (Tv Ti - 1) / (Tv + Ti + 2) from one voltage and one current
* injection at the same break. A loop without a unity-gain crossing, or with
* positive feedback at DC, leaves its figure unprinted, so the row fails.
.control
set num_threads=1
save v(o1) v(vg) vi1#branch v(o2) v(vb) vi2#branch v(x_p) v(y_p) vi3#branch v(o4) v(pg) vi4#branch v(rdf) v(cref) v(xr.q)

* one voltage and one current run per loop, in each switch state
let ota2_error = unitvec(2)*0
let rail_error = unitvec(2)*0
foreach state 0 1
  alterparam drvn = $state
  reset
  op
  let ota2_error[$state] = abs(v(rdf) - v(cref))*1e3
  let rail_error[$state] = abs(v(xr.q) - v(vb))*1e3
  alter vi1 acmag = 1
  ac dec 20 1 20g
  set pv1_$state = $curplot
  alter vi1 acmag = 0
  alter ii1 acmag = 1
  ac dec 20 1 20g
  set pi1_$state = $curplot
  alter ii1 acmag = 0
  alter vi2 acmag = 1
  ac dec 20 1 20g
  set pv2_$state = $curplot
  alter vi2 acmag = 0
  alter ii2 acmag = 1
  ac dec 20 1 20g
  set pi2_$state = $curplot
  alter ii2 acmag = 0
  alter vi3 acmag = 1
  ac dec 20 1 20g
  set pv3_$state = $curplot
  alter vi3 acmag = 0
  alter ii3 acmag = 1
  ac dec 20 1 20g
  set pi3_$state = $curplot
  alter ii3 acmag = 0
  alter vi4 acmag = 1
  ac dec 20 1 20g
  set pv4_$state = $curplot
  alter vi4 acmag = 0
  alter ii4 acmag = 1
  ac dec 20 1 20g
  set pi4_$state = $curplot
  alter ii4 acmag = 0
end

* loop gains: a = pair A on (rail at full load), b = LO absent
let tv = -{$pv1_0}.v(o1)/{$pv1_0}.v(vg)
let ib = {$pi1_0}.vi1#branch
let ti = -(1+ib)/ib
let t1a = (tv*ti-1)/(tv+ti+2)
let tv = -{$pv1_1}.v(o1)/{$pv1_1}.v(vg)
let ib = {$pi1_1}.vi1#branch
let ti = -(1+ib)/ib
let t1b = (tv*ti-1)/(tv+ti+2)
let tv = -{$pv2_0}.v(o2)/{$pv2_0}.v(vb)
let ib = {$pi2_0}.vi2#branch
let ti = -(1+ib)/ib
let t2a = (tv*ti-1)/(tv+ti+2)
let tv = -{$pv2_1}.v(o2)/{$pv2_1}.v(vb)
let ib = {$pi2_1}.vi2#branch
let ti = -(1+ib)/ib
let t2b = (tv*ti-1)/(tv+ti+2)
let tv = -{$pv3_0}.v(x_p)/{$pv3_0}.v(y_p)
let ib = {$pi3_0}.vi3#branch
let ti = -(1+ib)/ib
let t3a = (tv*ti-1)/(tv+ti+2)
let tv = -{$pv3_1}.v(x_p)/{$pv3_1}.v(y_p)
let ib = {$pi3_1}.vi3#branch
let ti = -(1+ib)/ib
let t3b = (tv*ti-1)/(tv+ti+2)
let tv = -{$pv4_0}.v(o4)/{$pv4_0}.v(pg)
let ib = {$pi4_0}.vi4#branch
let ti = -(1+ib)/ib
let t4a = (tv*ti-1)/(tv+ti+2)
let tv = -{$pv4_1}.v(o4)/{$pv4_1}.v(pg)
let ib = {$pi4_1}.vi4#branch
let ti = -(1+ib)/ib
let t4b = (tv*ti-1)/(tv+ti+2)

* crossings and margins
* A failed meas keeps the value it had, so each crossing is preset to -1.
let ok = 1
let pm = unitvec(8)*0
let index = 0
foreach loop t1a t1b t2a t2b t3a t3b t4a t4b
  let mag_{$loop} = mag({$loop})
  let ph_{$loop} = 180/pi*cph({$loop})
  let dc = real({$loop}[0])
  if dc <= 1
    echo "stability: loop $loop has no gain or positive feedback at DC"
    let ok = 0
  end
  let ugf_{$loop} = -1
  meas ac ugf_{$loop} when mag_{$loop}=1 fall=1
  let crossing = ugf_{$loop}
  if crossing > 0
    meas ac phu_{$loop} find ph_{$loop} at=ugf_{$loop}
    let pm[index] = 180+phu_{$loop}
    let gdb = 20*log10(dc)
    let umhz = crossing/1e6
    let margin = pm[index]
    echo "loop $loop: dc_gain_db = $&gdb ugf_mhz = $&umhz pm_deg = $&margin"
  else
    echo "stability: loop $loop has no unity-gain crossing"
    let ok = 0
  end
  let index = index+1
end

if ok = 1
  let pm1 = vecmin(pm[0,1])
  let pm2 = vecmin(pm[2,3])
  let pm3 = vecmin(pm[4,5])
  let pm4 = vecmin(pm[6,7])
  let pmall = vecmin(pm)
  echo "pm_ota1_deg = $&pm1"
  echo "pm_ota2_deg = $&pm2"
  echo "pm_lo_input_deg = $&pm3"
  echo "pm_rail_deg = $&pm4"
  let ota2_worst = vecmax(ota2_error)
  echo "ota2_error_mv = $&ota2_worst"
  let rail_load = rail_error[0]
  let rail_idle = rail_error[1]
  echo "rail_error_load_mv = $&rail_load"
  echo "rail_error_idle_mv = $&rail_idle"
  echo "phase_margin_deg = $&pmall"
end
.endc

.end
