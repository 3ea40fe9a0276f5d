* ============================================================================
* lo_buffer.spice -- LO input buffers, two inverters per phase
* ============================================================================

.subckt lo_buffer lo_p lo_n drv_p drv_n vdd vss
Xchain_p lo_p drv_p vdd vss lo_chain
Xchain_n lo_n drv_n vdd vss lo_chain
.ends lo_buffer

.subckt lo_chain lo drv vdd vss
Xbias lo bias mid vdd vss lo_bias
Xfirst bias mid vdd vss lo_first
Xsecond mid drv vdd vss lo_second
.ends lo_chain

.subckt lo_bias lo bias mid vdd vss
XCC lo bias sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRF bias mid vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=500
.ends lo_bias

.subckt lo_first in out vdd vss
XN out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lo_first

.subckt lo_second in out vdd vss
XN out in vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends lo_second
