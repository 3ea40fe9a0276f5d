* ============================================================================
* mixer_core.spice -- core and load, the drawn cell
* ============================================================================

.include core.spice
.include load.spice

.subckt mixer_core gate_p gate_n drv_p drv_n if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss

Xcore gate_p gate_n drv_p drv_n if_p if_n src_a src_b vdd vss core
Xload if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss load

.ends mixer_core
