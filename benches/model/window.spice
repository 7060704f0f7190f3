* model bench, part 2b: the ambient servo's large-signal path, amb_sink alone
* with its ports held at the whole receiver's operating point (@OPS@), as in
* blocks.spice. Filled in and run by model/extract.py from the project's root.
*   copy w: d1s 0.25 V low from 20 us (the sink ramps up), 0.25 V high from
*           520 us (it ramps down): the windows' drive, lag and the V->I's law
*   copy s: d1s swept in DC about its level: each window's diode current
.include @HEADER@
.include @NETLIST@
.include @OPS@
Vdd vdd 0 {vdd}
Ven en 0 {op_en}
Vsrv srv 0 {op_srv}
Vwin win 0 dc {op_in}
Vwd1 wd1 0 dc {op_d1} pwl(0 {op_d1} 20u {op_d1} 21u {op_d1-0.25} 520u {op_d1-0.25} 521u {op_d1+0.25})
Xw vdd 0 en win wd1 srv amb_sink

Vsd1a sd1m 0 {op_d1}
Vsd1 sd1 sd1m dc 0
Vsin sin 0 dc {op_in}
Xs vdd 0 en sin sd1 srv amb_sink

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save all @m.xs.xmwhd.msky130_fd_pr__pfet_01v8[id] @m.xs.xmwld.msky130_fd_pr__pfet_01v8[id]
dc Vsd1 -0.45 0.45 0.005
let iwh = @m.xs.xmwhd.msky130_fd_pr__pfet_01v8[id]
let iwl = @m.xs.xmwld.msky130_fd_pr__pfet_01v8[id]
wrdata @DIR@/amb_win_dc.txt iwh iwl
tran 1u 620u
let is_w = -i(vwin)
let v2_w = v(xw.v2)
wrdata @DIR@/amb_win.txt is_w v2_w
.endc
.end
