* core_ac: the ac bench's transimpedance sweep on the drawn core. signoff
* supplies tia_core; the other four leaves come from their netlists. The
* room figures of benches/ac.spice read device probes inside the core,
* which the extracted core renames, so this deck keeps the sweep alone.
.include build/netlist/cgm_ref.spice
.include build/netlist/bias_dist.spice
.include build/netlist/amb_sink.spice
.include build/netlist/out_buf.spice
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 20 1 1e9
let zt_re = real(v(out))
let zt_im = imag(v(out))
wrdata ac.txt zt_re zt_im
.endc
.end
