* train: the whole receiver at 10 uA ambient with pulses of 0.1, 0.3 and
* 1 uA x 1 us (10 ns edges), 20 us apart; meas.train gives the lowest and
* highest pulse transimpedance. The least V_DS - V_DSAT over the run of M1, M4,
* M5 and M5's cascode shows whether the stacked charge leaves them room (F3),
* from net voltages and bench replicas (benches/core_replicas.inc).
.include benches/common.inc
.include benches/core_replicas.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj pwl(0 10u 5u 10u 5.01u 10.1u 5.99u 10.1u 6u 10u 25u 10u 25.01u 10.3u 25.99u 10.3u 26u 10u 45u 10u 45.01u 11u 45.99u 11u 46u 10u)
.save v(out)
.save v(xdut.xcore.s1) v(xdut.d1) v(xdut.xcore.xs) v(xdut.xcore.s5)
.save @m.xr1.msky130_fd_pr__nfet_01v8[vdsat] @m.xr4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xr5.msky130_fd_pr__nfet_01v8[vdsat] @m.xr5c.msky130_fd_pr__nfet_01v8[vdsat]
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 50u
let vout = v(out)
wrdata train.txt vout
let r1 = v(xdut.xcore.s1) - @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
let r4 = v(xdut.d1) - v(xdut.xcore.s1) - @m.xr4.msky130_fd_pr__nfet_01v8[vdsat]
let r5 = v(xdut.xcore.s5) - @m.xr5.msky130_fd_pr__nfet_01v8[vdsat]
let r5c = v(xdut.xcore.xs) - v(xdut.xcore.s5) - @m.xr5c.msky130_fd_pr__nfet_01v8[vdsat]
meas tran m1r min r1
meas tran m4r min r4
meas tran m5r min r5
meas tran m5cr min r5c
let room_m1_mv = 1000*m1r
let room_m4_mv = 1000*m4r
let room_m5_mv = 1000*m5r
let room_m5c_mv = 1000*m5cr
echo "room_m1_mv = $&room_m1_mv"
echo "room_m4_mv = $&room_m4_mv"
echo "room_m5_mv = $&room_m5_mv"
echo "room_m5c_mv = $&room_m5c_mv"
.endc
.end
