* flicker: the whole receiver in 10 uA of ambient carrying 1 uA peak of 120 Hz
* lamp flicker (a sine on the photocurrent), with pulses on top. The transient
* starts from its own operating point at 10 uA (the servo solved at DC); the
* flicker starts there from zero phase and is left 2 ms to settle. Then, over
* two flicker periods (2 to 18.7 ms), a group every 500 us from 2.05 ms (34, so the
* second period meets other phases than the first): one 0.5 uA x 1 us pulse and
* the train's 0.1, 0.3 and 1 uA x 1 us pulses, 20 us apart (10 ns edges).
* meas.flicker takes each pulse's step on a local sloped baseline, the least
* room of the devices d1 and x move (net voltages and bench replicas,
* benches/core_replicas.inc) and the excursions of d1 and x over 2-18.7 ms.
* Timing here and in the post's arguments (signoff/tia.toml) go together.
.include benches/common.inc
.include benches/core_replicas.inc
.include benches/flicker_stimulus.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
.save v(out) v(vdd) v(xdut.d1) v(xdut.x) v(xdut.xcore.xs) v(xdut.out1) v(xdut.xcore.s1) v(xdut.xcore.s5)
.save @m.xr1.msky130_fd_pr__nfet_01v8[vdsat] @m.xr4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xr3.msky130_fd_pr__pfet_01v8[vdsat] @m.xr2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xr5.msky130_fd_pr__nfet_01v8[vdsat] @m.xr5c.msky130_fd_pr__nfet_01v8[vdsat]
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* pulse edges are breakpoints of their sources. Gear: with trapezoidal steps
* of 2 us out rings point to point by ~0.5 mV and a 0.1 uA pulse misreads by
* 0.8 dB; gear at 2 us agrees with trapezoidal at 0.2 us within 0.01 dB
* (tt, no flicker) at a seventh of the points.
option method=gear
tran 2u 18.7m
let vout = v(out)
let d1 = v(xdut.d1)
let x = v(xdut.x)
let r_m1 = v(xdut.xcore.s1) - @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
let r_m4 = v(xdut.d1) - v(xdut.xcore.s1) - @m.xr4.msky130_fd_pr__nfet_01v8[vdsat]
let r_m3 = v(vdd) - v(xdut.d1) - @m.xr3.msky130_fd_pr__pfet_01v8[vdsat]
let r_m2 = v(xdut.out1) - v(xdut.xcore.xs) - @m.xr2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let r_m5 = v(xdut.xcore.s5) - @m.xr5.msky130_fd_pr__nfet_01v8[vdsat]
let r_m5c = v(xdut.xcore.xs) - v(xdut.xcore.s5) - @m.xr5c.msky130_fd_pr__nfet_01v8[vdsat]
wrdata flicker.txt vout d1 x r_m1 r_m4 r_m3 r_m2 r_m5 r_m5c
.endc
.end
