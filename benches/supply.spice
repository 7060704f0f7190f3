* supply: vdd ramps 0 -> vdd in 10 us with en following; supply current is
* the mean over the last 2 ms of a 10 ms run at zero ambient (the ambient
* servo has settled by then), taken from the transient, and the reference
* must carry at least 0.5 uA (F8). The servo's state (c2, d1) is printed, and
* the wake-up time: when d1 last crosses 50 mV from its final value.
.include benches/common.inc
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en_s 0 pwl(0 0 10u {vdd})
Iph vdd pdj dc 0
* the reference current: drain current of bias_dist's input diode MIN
.save all @m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8[id]
* gear integration: with trapezoidal steps the reference current wanders by
* a few % after the en edge while every node has settled
.options method=gear
.control
tran 5u 10m
let isup = -i(Vdd)
meas tran idd avg isup from=8m to=10m
meas tran iref find @m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8[id] at=10m
meas tran c2_end find v(xdut.xamb.c2) at=10m
meas tran d1_end find v(xdut.d1) at=10m
meas tran d1_5ms find v(xdut.d1) at=5m
let thr = d1_end + 0.05
meas tran twake when v(xdut.d1)=$&thr cross=last
let idd_ua = idd*1e6
let iref_ua = iref*1e6
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
echo "c2_end_v = $&c2_end"
echo "d1_end_v = $&d1_end"
echo "d1_5ms_v = $&d1_5ms"
let wake_ms = twake*1e3
echo "wake_ms = $&wake_ms"
.endc
.end
