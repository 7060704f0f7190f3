* ac: mid-band transimpedance at 1 MHz and both -3 dB corners, zero ambient;
* operating-point room (V_DS - V_DSAT) of the follower, buffer and its sink (F5).
* The follower's room is taken from net voltages and a bench replica's V_DSAT
* (benches/core_replicas.inc), so it holds on the extracted core too.
.include benches/common.inc
.include benches/core_replicas.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let room_m2  = v(xdut.out1) - v(xdut.xcore.xs) - @m.xr2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let room_buf = @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let room_snk = v(out) - @m.xdut.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat] - @m.xdut.xbuf.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let room_m2_mv = 1000*room_m2
let room_buf_mv = 1000*room_buf
let room_sink_mv = 1000*room_snk
let out1_v = v(xdut.out1)
let x_v = v(xdut.x)
let d1_v = v(xdut.d1)
let in_v = v(in)
echo "room_m2_mv = $&room_m2_mv"
echo "room_buf_mv = $&room_buf_mv"
echo "room_sink_mv = $&room_sink_mv"
echo "out1_v = $&out1_v"
echo "x_v = $&x_v"
echo "d1_v = $&d1_v"
echo "in_v = $&in_v"
ac dec 20 1 1e9
let zt_re = real(v(out))
let zt_im = imag(v(out))
wrdata ac.txt zt_re zt_im
.endc
.end
