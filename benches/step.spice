* step: the ambient servo's large-signal recovery, with 0.5 uA x 1 us pulses
* (10 ns edges) every 100 us from 50 us throughout. Three runs, each from its
* own operating point:
*  ambient: 0 -> 20 -> 0 uA of ambient with 100 us edges (up 0.5-0.6 ms, down
*    3.5-3.6 ms), to 6.5 ms; its first 0.5 ms is the settled state at zero;
*  ref20: 20 uA from the start, to 0.5 ms: the settled state at 20 uA;
*  wake: 20 uA of light with en low from the start, en high at 0.5 ms (10 ns
*    edge), to 3.5 ms.
* meas.step holds each plateau to the settled state at its ambient. d1's DC
* level at 0 and 20 uA, solved with 20 uA reached in 1 uA steps (larger steps
* stall the solver at ss_cold), goes to step_dc.txt, so that a settled state
* whose transient began from another operating point is refused. The sink
* current is XMs's drain current in amb_sink. Timing here and in the post's
* arguments (signoff/tia.toml) go together.
.include benches/common.inc
.param a0=0 a1=20u e0=1 pulse_scale=1
Vdd vdd 0 {vdd}
Ven en_s 0 pwl(0 {e0*vdd} 0.5m {e0*vdd} 0.50001m {vdd})
Iph vdd pdj dc 0 pwl(0 {a0} 0.5m {a0} 0.6m {a1} 3.5m {a1} 3.6m {a0})
Ipl vdd pdj pulse(0 {0.5u*pulse_scale} 50u 10n 10n 0.99u 100u)
.save v(out) v(xdut.d1) @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
* gear: trapezoidal steps of 2 us ring point to point on out (see flicker)
.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* the step counter lives in the const plot, which every later plot can see
let iv = 0
tran 2u 6.5m
let vout = v(out)
let d1 = v(xdut.d1)
let isink = @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
wrdata step_ambient.txt vout d1 isink
* d1 at DC, 0 and 20 uA
op
let d1dc = v(xdut.d1)
set d1dc0 = "$&d1dc"
while iv < 20e-6 - 1e-9
  let iv = iv + 1e-6
  alter Iph dc = $&iv
  op
end
let d1dc = v(xdut.d1)
set d1dc20 = "$&d1dc"
echo "d1_dc0_v = $d1dc0"
echo "d1_dc20_v = $d1dc20"
echo "d1_dc0_v = $d1dc0" > step_dc.txt
echo "d1_dc20_v = $d1dc20" >> step_dc.txt
* ref20
alterparam a0=20u
reset
tran 2u 0.5m
let vout = v(out)
let d1 = v(xdut.d1)
let isink = @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
wrdata step_ref20.txt vout d1 isink
* wake
alterparam e0=0
reset
tran 2u 3.5m
let vout = v(out)
let d1 = v(xdut.d1)
let isink = @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
wrdata step_wake.txt vout d1 isink
.endc
.end
