* ============================================================================
* mixer_core.spice -- core, load and replica, the drawn cell
* ============================================================================

.include core.spice
.include load.spice
.include replica.spice

* The schematic has none of the drawn wiring, so only the extracted cell
* is the sign-off view.
.subckt mixer_core gate_p gate_n drv_p drv_n if_p if_n vb rdf vsh vbp vbn mode trim3 trim2 trim1 trim0 vdd vss

Xcore    gate_p gate_n drv_p drv_n if_p if_n src_a src_b vsh vdd vss core
Xload    if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss load
Xreplica src_a src_b vb vbp vbn rdf vdd vss replica

.ends mixer_core
