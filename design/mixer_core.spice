* ============================================================================
* mixer_core.spice -- core and load, the drawn cell
* ============================================================================

.include core.spice
.include load.spice

.subckt mixer_core gate_p gate_n drv_p drv_n if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss

Xcore gate_p gate_n drv_p drv_n if_p if_n vdd vss core
Xload if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss load

* wire load estimates
* Removed once the layout is extracted.
CWGP gate_p vss 15f
CWGN gate_n vss 15f
CWDP drv_p  vss 10f
CWDN drv_n  vss 10f
CWIP if_p   vss 15f
CWIN if_n   vss 15f

.ends mixer_core
