* wake: power-up of the receiver with en tied to the supply, and the servo
* after a supply step. 0.5 uA x 1 us pulses (10 ns edges) every 100 us from
* 50 us throughout. Runs, each from its own operating point:
*  ref0, ref20: supply up, 0 and 20 uA of ambient, to 0.5 ms: the settled
*    states (d1's DC levels in wake_dc.txt);
*  r10u_0u, r10u_20u: supply 0 -> vdd in 10 us, en following, to 2 ms;
*  r1m_0u, r1m_20u: supply 0 -> vdd in 1 ms, en following, to 3 ms;
*  refup: supply at vdd + 0.1 V, zero ambient, to 0.5 ms (settled state);
*  vstep: supply vdd -> vdd + 0.1 V in 1 us at 0.2 ms, zero ambient, to 1.2 ms;
*  dip: supply vdd -> 0.8 V in 1 ms from 0.1 ms, back to vdd in 10 us at
*    1.2 ms, zero ambient, to 1.5 ms: supply-good's falling trip, and the
*    presets running again after the return (rearm_*_us, each from sg's rise).
* meas.step holds each plateau to the settled state at its ambient and supply.
* Supply-good (bias_dist's sg, high = good) is read against v(vdd): its rising
* trip on the 1 ms ramp at zero ambient, its falling trip in dip; the preset
* timers' lengths from the 10 us ramp at zero ambient (amb_sink's two from the
* end of the ramp, bias_dist's g2 hold from sg rising). Timing here and in the post's
* arguments (signoff/tia.toml) go together.
.include benches/common.inc
.param a0=0 f0=0 tr=10u g=0 ts=10 dv=0.1 tf=20 vf=0.8 tb=30
* f0: the run starts at f0 x vdd; g = 1: the whole run at vdd + dv; a supply
* step of dv at ts; a fall to vf from tf over 1 ms, back to vdd at tb in 10 us
Vdd vdd 0 dc {vdd+g*dv} pwl(0 {f0*vdd+g*dv} {tr} {vdd+g*dv} {ts} {vdd+g*dv} {ts+1u} {vdd+dv} {tf} {vdd} {tf+1m} {vf} {tb} {vf} {tb+10u} {vdd})
Ven en_s 0 dc {vdd+g*dv} pwl(0 {f0*vdd+g*dv} {tr} {vdd+g*dv} {ts} {vdd+g*dv} {ts+1u} {vdd+dv} {tf} {vdd} {tf+1m} {vf} {tb} {vf} {tb+10u} {vdd})
Iph vdd pdj dc {a0}
Ipl vdd pdj pulse(0 0.5u 50u 10n 10n 0.99u 100u)
.save v(out) v(vdd) v(xdut.d1) @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
.save v(xdut.xbias.sg) v(xdut.xamb.wab) v(xdut.xamb.wbb) v(xdut.xbias.wcb)
* gear: trapezoidal steps of 2 us ring point to point on out (see flicker)
.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* d1 at DC, supply up, at 0 and 20 uA and at vdd + dv, each solved afresh. A
* solution with the presets on (the timers caught mid-way, as a failed
* operating point leaves them) is no settled state: its line is written so
* that meas.step refuses it.
alterparam f0=1
reset
op
let d1dc = v(xdut.d1)
let on = v(xdut.xamb.wab) - 0.5*v(vdd)
set d1dc0 = "$&d1dc"
if on < 0
  set d1dc0 = "presets-on"
end
alterparam a0=20u
reset
op
let d1dc = v(xdut.d1)
let on = v(xdut.xamb.wab) - 0.5*v(vdd)
set d1dc20 = "$&d1dc"
if on < 0
  set d1dc20 = "presets-on"
end
alterparam a0=0
alterparam g=1
reset
op
let d1dc = v(xdut.d1)
let on = v(xdut.xamb.wab) - 0.5*v(vdd)
set d1dcup = "$&d1dc"
if on < 0
  set d1dcup = "presets-on"
end
echo "d1_dc0_v = $d1dc0" > wake_dc.txt
echo "d1_dc20_v = $d1dc20" >> wake_dc.txt
echo "d1_dcup_v = $d1dcup" >> wake_dc.txt
* refup
tran 2u 0.5m
let vout = v(out)
let d1 = v(xdut.d1)
let isink = @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
wrdata wake_refup.txt vout d1 isink
* ref0
alterparam g=0
reset
tran 2u 0.5m
let vout = v(out)
let d1 = v(xdut.d1)
let isink = @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
wrdata wake_ref0.txt vout d1 isink
* vstep
alterparam ts=0.2m
reset
tran 2u 1.2m
let vout = v(out)
let d1 = v(xdut.d1)
let isink = @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
wrdata wake_vstep.txt vout d1 isink
* dip (the step's corner points go before the fall's: a step of zero at 50 us)
alterparam dv=0
alterparam ts=0.05m
alterparam tf=0.1m
alterparam tb=1.2m
reset
tran 2u 1.5m
let sgx = v(xdut.xbias.sg) - 0.5*v(vdd)
let wax = v(xdut.xamb.wab) - 0.5*v(vdd)
let wbx = v(xdut.xamb.wbb) - 0.5*v(vdd)
let wcx = v(xdut.xbias.wcb) - 0.5*v(vdd)
meas tran tsg_fall when sgx=0 fall=1
meas tran vsg_fall find v(vdd) at=tsg_fall
meas tran tsg_back when sgx=0 rise=last
meas tran ta_back when wax=0 rise=last
meas tran tb_back when wbx=0 rise=last
meas tran tc_back when wcx=0 rise=last
set vsgfall = "$&vsg_fall"
let rearm_a = (ta_back - tsg_back)*1e6
let rearm_b = (tb_back - tsg_back)*1e6
let rearm_c = (tc_back - tsg_back)*1e6
set rearma = "$&rearm_a"
set rearmb = "$&rearm_b"
set rearmc = "$&rearm_c"
* ref20
alterparam ts=10
alterparam tf=20
alterparam tb=30
alterparam a0=20u
reset
tran 2u 0.5m
let vout = v(out)
let d1 = v(xdut.d1)
let isink = @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
wrdata wake_ref20.txt vout d1 isink
* r10u_20u
alterparam f0=0
reset
tran 2u 2m
let vout = v(out)
let d1 = v(xdut.d1)
let isink = @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
wrdata wake_r10u_20u.txt vout d1 isink
* r1m_20u
alterparam tr=1m
reset
tran 2u 3m
let vout = v(out)
let d1 = v(xdut.d1)
let isink = @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
wrdata wake_r1m_20u.txt vout d1 isink
* r1m_0u
alterparam a0=0
reset
tran 2u 3m
let sgx = v(xdut.xbias.sg) - 0.5*v(vdd)
meas tran tsg_rise when sgx=0 rise=last
meas tran vsg_rise find v(vdd) at=tsg_rise
set vsgrise = "$&vsg_rise"
let vout = v(out)
let d1 = v(xdut.d1)
let isink = @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
wrdata wake_r1m_0u.txt vout d1 isink
* r10u_0u
alterparam tr=10u
reset
tran 2u 2m
let sgx = v(xdut.xbias.sg) - 0.5*v(vdd)
let wax = v(xdut.xamb.wab) - 0.5*v(vdd)
let wbx = v(xdut.xamb.wbb) - 0.5*v(vdd)
let wcx = v(xdut.xbias.wcb) - 0.5*v(vdd)
meas tran tsg_10u when sgx=0 rise=last
meas tran ta_end when wax=0 rise=last
meas tran tb_end when wbx=0 rise=last
meas tran tc_end when wcx=0 rise=last
let vout = v(out)
let d1 = v(xdut.d1)
let isink = @m.xdut.xamb.xms.msky130_fd_pr__nfet_01v8[id]
wrdata wake_r10u_0u.txt vout d1 isink
let sg_hyst_mv = ($vsgrise - $vsgfall)*1e3
let preset_a_us = (ta_end - 10e-6)*1e6
let preset_b_us = (tb_end - 10e-6)*1e6
let hold_g2_us = (tc_end - tsg_10u)*1e6
echo "sg_rise_v = $vsgrise"
echo "sg_fall_v = $vsgfall"
echo "sg_hyst_mv = $&sg_hyst_mv"
echo "preset_a_us = $&preset_a_us"
echo "preset_b_us = $&preset_b_us"
echo "hold_g2_us = $&hold_g2_us"
echo "rearm_a_us = $rearma"
echo "rearm_b_us = $rearmb"
echo "rearm_hold_us = $rearmc"
.endc
.end
