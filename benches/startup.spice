* startup: the reference leaves its zero state. Three runs (F8):
*  10 us supply ramp 0 -> vdd, en following the supply (locked rows),
*  1 ms supply ramp, en following,
*  supply up, en low for 50 us then high with a 10 ns edge.
* iref = the reference's output current: the drain current of bias_dist's
* input diode MIN, which carries the whole ibn line (a schematic device, so
* its name holds with the core extracted).
.include benches/common.inc
.param v0=0 tr=10u te=10u e1=1 te2=10.001u
Vdd vdd 0 pwl(0 {v0*vdd} {tr} {vdd})
Ven en_s 0 pwl(0 0 {te} {e1*vdd} {te2} {vdd})
Iph vdd pdj dc 0
.save @m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8[id]
* gear integration: with trapezoidal steps the reference current wanders by
* a few % after the en edge while every node has settled
.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20n 100u
let iref = @m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8[id]
wrdata startup_10u.txt iref
alterparam tr=1m
alterparam te=1m
alterparam te2=1.000001m
reset
tran 200n 1.2m
let iref = @m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8[id]
wrdata startup_1m.txt iref
alterparam v0=1
alterparam tr=1u
alterparam e1=0
alterparam te=50u
alterparam te2=50.01u
reset
tran 20n 150u
let iref = @m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8[id]
wrdata startup_en.txt iref
.endc
.end
