* tia: photodiode receiver of the pulse-oximetry chip, top level.
* Hand-written SPICE over the five xschem leaves (build/netlist/*.spice):
*   cgm_ref -> bias_dist -> tia_core, amb_sink, out_buf.
* Pins: vdd (1.62-1.98 V), vss, en (high = on), in (photodiode anode; its
* cathode is at vdd, photocurrent flows into in), out (ADC 2 pF),
* gain1-gain4 (thermometer code: none high 25 kOhm, gain1 50, gain1-2 100,
* gain1-3 200, all four 500 kOhm).
* The loops are joined through probe elements set by parameters, zero in
* normal use: x-xc2 (capacitive feedback loop) and d1-d1s (ambient servo), so
* the loop and servo benches break them on any netlist of the core (F4).
.subckt tia vdd vss en in out gain1 gain2 gain3 gain4 prb_xv=0 prb_xi=0 prb_dv=0 prb_di=0
Xref  vdd vss en ibn ibp cgm_ref
Xbias vdd vss en ibn ibp vbp_gb vbn_cas vbn_x vbn_xc vbn_buf ib_srv vg2 g2 d1 wake bias_dist
Xcore vdd vss in d1 g2 x xc2 out1 vbp_gb vbn_cas vbn_x vbn_xc gain1 gain2 gain3 gain4 tia_core
Xamb  vdd vss en in d1s ib_srv wake amb_sink
Xbuf  vdd vss out1 out vbn_buf out_buf
* loop probes (Middlebrook double injection): series V, shunt I into the
* forward node; both zero unless a bench sets their AC magnitudes
Vprb_x x xc2 dc 0 ac {prb_xv}
Iprb_x vss x dc 0 ac {prb_xi}
Vprb_d d1 d1s dc 0 ac {prb_dv}
Iprb_d vss d1 dc 0 ac {prb_di}
* estimated wire loads on the nets between blocks (go once the top is drawn)
Cw_in   in   vss 40f
Cw_d1s  d1s  vss 20f
Cw_out1 out1 vss 20f
Cw_g2   g2   vss 10f
Cw_gb   vbp_gb  vss 20f
Cw_cas  vbn_cas vss 20f
Cw_vx   vbn_x   vss 20f
Cw_vxc  vbn_xc  vss 20f
Cw_buf  vbn_buf vss 20f
Cw_srv  ib_srv  vss 20f
Cw_d1   d1      vss 15f
.ends tia
