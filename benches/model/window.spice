* model bench, part 2b: the ambient servo's large-signal path, amb_sink alone
* with its ports held at the whole receiver's operating point (@OPS@), as in
* blocks.spice. Filled in and run by model/extract.py from the project's root.
*   copy w: d1s stepped low from the first step (the sink ramps up), high from the
*           second step (it ramps down), by the steps and times model/extract.py
*           gives (WINDOW_RUN): the windows' drive, lag and the V->I's law, and
*           each window's share into v2 (its mirror's two outputs)
*   copy s: d1s swept in DC about its level: each window's diode current
.include @HEADER@
.include @NETLIST@
.include @OPS@
Vdd vdd 0 {vdd}
Ven en 0 {op_en}
Vsrv srv 0 {op_srv}
Vwin win 0 dc {op_in}
Vwd1 wd1 0 dc {op_d1} pwl(0 {op_d1} @TLOW@ {op_d1} {@TLOW@+@EDGE@} {op_d1-@DLOW@}
+ @THIGH@ {op_d1-@DLOW@} {@THIGH@+@EDGE@} {op_d1+@DHIGH@})
Xw vdd 0 en win wd1 srv 0 amb_sink
* corners every 50 ns for 3 us after each edge: time points where the windows'
* mirrors answer (their lags are read there), 1 us steps elsewhere
Vtick tick 0 pwl(@TICKS@)

Vsd1a sd1m 0 {op_d1}
Vsd1 sd1 sd1m dc 0
Vsin sin 0 dc {op_in}
Xs vdd 0 en sin sd1 srv 0 amb_sink

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save all @m.xs.xmwhd.msky130_fd_pr__pfet_01v8[id] @m.xs.xmwld.msky130_fd_pr__pfet_01v8[id]
save @m.xw.xmwhm.msky130_fd_pr__pfet_01v8[id] @m.xw.xmwhp.msky130_fd_pr__pfet_01v8[id]
save @m.xw.xmwlo.msky130_fd_pr__nfet_01v8[id] @m.xw.xmwlp.msky130_fd_pr__nfet_01v8[id]
dc Vsd1 -0.45 0.45 0.005
let iwh = @m.xs.xmwhd.msky130_fd_pr__pfet_01v8[id]
let iwl = @m.xs.xmwld.msky130_fd_pr__pfet_01v8[id]
wrdata @DIR@/amb_win_dc.txt iwh iwl
tran 1u @TEND@
let is_w = -i(vwin)
let v2_w = v(xw.v2)
* upper window: Mwhm into c2, Mwhp into v2; lower: Mwlo, Mwlp
let iwh_c2 = @m.xw.xmwhm.msky130_fd_pr__pfet_01v8[id]
let iwh_v2 = @m.xw.xmwhp.msky130_fd_pr__pfet_01v8[id]
let iwl_c2 = @m.xw.xmwlo.msky130_fd_pr__nfet_01v8[id]
let iwl_v2 = @m.xw.xmwlp.msky130_fd_pr__nfet_01v8[id]
wrdata @DIR@/amb_win.txt is_w v2_w iwh_c2 iwh_v2 iwl_c2 iwl_v2
.endc
.end
