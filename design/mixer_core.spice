* ============================================================================
* mixer_core.spice -- core, load and replica, the drawn cell
* ============================================================================

.include core.spice
.include load.spice
.include replica.spice

* The schematic has none of the drawn wiring and no replica stub. The
* trim bench on it reads an untrimmed drop of 0.855 V at tt against
* 0.901 V with the cell extracted, so only the extracted cell is the
* sign-off view. The trim search takes the schematic back to 0.895 V.
.subckt mixer_core gate_p gate_n drv_p drv_n if_p if_n vb rdf vsh vbp vbn mode trim3 trim2 trim1 trim0 vdd vss

Xcore    gate_p gate_n drv_p drv_n if_p if_n src_a src_b vsh vdd vss core
Xload    if_p if_n vbp vbn mode trim3 trim2 trim1 trim0 vdd vss load
Xreplica drv_p drv_n vb vbp vbn rdf vsh vdd vss replica

.ends mixer_core
