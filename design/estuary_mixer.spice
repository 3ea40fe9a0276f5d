* ============================================================================
* estuary_mixer.spice -- mixer top level
* ============================================================================

.include rf_input.spice
.include lo_buffer.spice
.include mixer_core.spice
.include bias.spice

.subckt estuary_mixer rf_p rf_n lo_p lo_n if_p if_n vref mode trim3 trim2 trim1 trim0 vdd vss

Xrf   rf_p rf_n gate_p gate_n vb vss rf_input
Xlo   lo_p lo_n drv_p drv_n vdd vss lo_buffer
Xcore gate_p gate_n drv_p drv_n if_p if_n vb rdf vsh vbp vbn mode trim3 trim2 trim1 trim0 vdd vss mixer_core
Xbias vref rdf vb vsh vbp vbn vdd vss bias

.ends estuary_mixer
