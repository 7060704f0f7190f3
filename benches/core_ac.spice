* core_ac: the ac bench on the drawn core. signoff supplies tia_core alone,
* so the other four leaves come from their netlists.
.include build/netlist/cgm_ref.spice
.include build/netlist/bias_dist.spice
.include build/netlist/amb_sink.spice
.include build/netlist/out_buf.spice
.include benches/ac.spice
