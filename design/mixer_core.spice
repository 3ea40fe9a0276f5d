* ============================================================================
* mixer_core.spice -- core and load, the drawn cell
* ============================================================================

.include core.spice
.include load.spice

.subckt mixer_core gate_p gate_n drv_p drv_n if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss

Xcore gate_p gate_n drv_p drv_n if_p if_n src_a src_b vdd vss core
Xload if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss load

* wire load estimates
* Removed once the layout is extracted. The source nodes are nets of this
* cell, so benches probe them by one name on the schematic and on the
* extracted netlist.
CWGP gate_p vss 15f
CWGN gate_n vss 15f
CWDP drv_p  vss 10f
CWDN drv_n  vss 10f
CWIP if_p   vss 15f
CWIN if_n   vss 15f
CWSA src_a  vss 30f
CWSB src_b  vss 30f

.ends mixer_core
