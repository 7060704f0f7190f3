* model bench, part 2: the blocks other than the core one at a time, each
* port held by a source at the whole receiver's operating point (the .param
* lines that model/extract.py writes from part 1). One port of a copy at a
* time carries an AC volt; the currents into the held ports and the voltages
* of the free nets give the model's small-signal parameters (operating-point
* gm, R and C; the servo's stages). The core is core.spice's. Filled in and
* run by model/extract.py from the project's root (@HEADER@, @NETLIST@, @DIR@
* as in rx.spice).
.include @HEADER@
.include @NETLIST@
.include @OPS@

Vdd vdd 0 {vdd}

* ---- out_buf: input driven, the ADC's 2 pF on out ----
Vbi bi 0 dc {op_out1} ac 1
Vvbuf vbuf 0 {op_vbuf}
Xb vdd 0 bi bo vbuf out_buf
Cb bo 0 2p

* ---- bias_dist: g2 driven (the pseudo-resistor), inputs and d1 held ----
Ven en 0 {op_en}
Vibn ibn 0 {op_ibn}
Vibp ibp 0 {op_ibp}
Vbg2 bg2 0 dc {op_g2} ac 1
Vdd1 bd1d 0 {op_d1}
Xd vdd 0 en ibn ibp dgb dcas dvx dvxc dbuf dsrv dvg2 bg2 bd1d dwake bias_dist

* ---- amb_sink: copy a (d1s driven: the servo), copy b (in driven: R_B), copy c
* (the servo at 10 uA: the V->I's conductance there)
Vsrv srv 0 {op_srv}
Vain ain 0 dc {op_in}
Vad1 ad1 0 dc {op_d1} ac 1
Xa vdd 0 en ain ad1 srv 0 amb_sink
Vbin bin 0 dc {op_in} ac 1
Vbd1 bd1 0 dc {op_d1}
Xbb vdd 0 en bin bd1 srv 0 amb_sink
* copy c at 10 uA of ambient: at DC its d1s follows what it sinks at in as the
* receiver's d1 would (10 mV per uA short of 10 uA), so its own servo settles
* there; for AC d1s is driven through 1 F and that path is open (1 GH)
Vcin cin 0 dc {op_in}
Bcdc cdc 0 v = {op_d1} - 1e4 * (i(Vcin) + 10u)
Lcdc cdc cd1 1e9
Ccac cd1 cac 1
Vcac cac 0 dc 0 ac 1
Xcc vdd 0 en cin cd1 srv 0 amb_sink
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
* servo stage levels and operating-point gm of the OTA pairs
let sv_vt = v(xa.vt)
let sv_vth = v(xa.vth)
let sv_vtl = v(xa.vtl)
let sv_vtq = v(xa.vtq)
let sv_c1 = v(xa.c1)
let sv_v1 = v(xa.v1)
let sv_v2 = v(xa.v2)
let sv_is = -i(vain)
let sv_gm1 = @m.xa.xmi1b.msky130_fd_pr__nfet_01v8[gm]
let sv_id1 = @m.xa.xmi1b.msky130_fd_pr__nfet_01v8[id]
let sv_gm2 = @m.xa.xmi2b.msky130_fd_pr__nfet_01v8_lvt[gm]
let sv_id2 = @m.xa.xmi2b.msky130_fd_pr__nfet_01v8_lvt[id]
let sv_vthk1 = @m.xa.xmk1.msky130_fd_pr__nfet_01v8_lvt[vth]
let sv_vthk2 = @m.xa.xmk2.msky130_fd_pr__nfet_01v8[vth]
let sv_in10 = -i(vcin)
print sv_in10 > @DIR@/blocks_op10.txt
print sv_vt sv_vth sv_vtl sv_vtq sv_c1 sv_v1 sv_v2 sv_is sv_gm1 sv_id1 sv_gm2 sv_id2 sv_vthk1 sv_vthk2 > @DIR@/blocks_op.txt
ac dec 10 0.01 1e9
* out_buf, bias_dist
let h_buf = v(bo)
let y_buf = -i(vbi)
let y_ps = -i(vbg2)
wrdata @DIR@/buf_bias.txt h_buf y_buf y_ps
* amb_sink: stage voltages per volt at d1s, sink current, input admittance
let h_p = v(xa.p)
let h_vt = v(xa.vt)
let h_v1 = v(xa.v1)
let h_t2 = v(xa.t2) - v(xa.r2)
let h_v2 = v(xa.v2)
let g_s = -i(vain)
let y_b = -i(vbin)
wrdata @DIR@/amb_ac.txt h_p h_vt h_v1 h_t2 h_v2 g_s y_b
* amb_sink at 10 uA: the V->I's v2 and the sink per volt at d1s
let h_v2_10 = v(xcc.v2)
let g_s_10 = -i(vcin)
wrdata @DIR@/amb_ac10.txt h_v2_10 g_s_10
.endc
.end
