* Loops with a known loop gain, each broken by the bench probe
*   Vprb FWD RET ac {va} ; Iprb 0 FWD ac {ia}
* FWD is the side the loop drives, RET the side that feeds it. A resistor Rb bridges
* the break, so the network is not unilateral (signal flows from FWD back to RET).
* Every feedback path around the driving source passes the break, so the return
* ratio of that source is the loop gain T the double injection must give.

* Stand-in for the TIA loop: band-pass, two unity crossings.
*   beta = s Rhp Chp / (1 + s Rhp Chp)        (RET -> in)
*   A1   = -gm1 R1 / (1 + s R1 C1)            (in -> d1)
*   T    = -A1 * beta * gm2 / Ym,  Ym = 1/Ro + s Co + 1/(Rhp + 1/(s Chp))
.subckt tialoop f r in d1 gm2=1m
Chp r in 10n
Rhp in 0 15.9k
G1 d1 0 in 0 1m
R1 d1 0 10k
C1 d1 0 1.59p
G2 0 f d1 0 {gm2}
Ro f 0 10k
Co f 0 159p
Rb f r 300
.ends

* Stand-in for the servo loop: integrator with a second pole on the RET side.
*   T = pol * gm / Ym / (1 + s R2 C2),  Ym = 1/Rs + s Cs + 1/(R2 + 1/(s C2))
* pol = -1 swaps the sign of the loop (positive feedback).
.subckt servoloop f r gm=1u pol=1
G1 f 0 c 0 {pol*gm}
Cs f 0 1n
Rs f 0 1g
R2 r c 100k
C2 c 0 100p
Rb f r 10k
.ends

Xl0  f_loop_0 r_loop_0 in_loop_0 d1_loop_0 tialoop gm2=1m
Xl10 f_loop_10 r_loop_10 in_loop_10 d1_loop_10 tialoop gm2=0.3m
Xs0  f_servo_0 r_servo_0 servoloop gm=2u
Xs1  f_servo_1 r_servo_1 servoloop gm=3u
Xs10 f_servo_10 r_servo_10 servoloop gm=10u
Xs20 f_servo_20 r_servo_20 servoloop gm=30u
Xswap f_servo_swap r_servo_swap servoloop gm=2u pol=-1
Xweak f_servo_weak r_servo_weak servoloop gm=1p

Vprb_loop_0 f_loop_0 r_loop_0 dc 0 ac 0
Iprb_loop_0 0 f_loop_0 dc 0 ac 0
Vprb_loop_10 f_loop_10 r_loop_10 dc 0 ac 0
Iprb_loop_10 0 f_loop_10 dc 0 ac 0
Vprb_servo_0 f_servo_0 r_servo_0 dc 0 ac 0
Iprb_servo_0 0 f_servo_0 dc 0 ac 0
Vprb_servo_1 f_servo_1 r_servo_1 dc 0 ac 0
Iprb_servo_1 0 f_servo_1 dc 0 ac 0
Vprb_servo_10 f_servo_10 r_servo_10 dc 0 ac 0
Iprb_servo_10 0 f_servo_10 dc 0 ac 0
Vprb_servo_20 f_servo_20 r_servo_20 dc 0 ac 0
Iprb_servo_20 0 f_servo_20 dc 0 ac 0
Vprb_servo_swap f_servo_swap r_servo_swap dc 0 ac 0
Iprb_servo_swap 0 f_servo_swap dc 0 ac 0
Vprb_servo_weak f_servo_weak r_servo_weak dc 0 ac 0
Iprb_servo_weak 0 f_servo_weak dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* voltage run (va = 1), then current run (ia = 1) of every loop, written as the
* benches write them; the TIA stand-ins also carry v(in) and v(d1)
foreach n loop_0 loop_10
  alter vprb_$n ac=1
  ac dec 50 1 1g
  let vf_re = real(v(f_$n))
  let vf_im = imag(v(f_$n))
  let vr_re = real(v(r_$n))
  let vr_im = imag(v(r_$n))
  let ip_re = real(i(vprb_$n))
  let ip_im = imag(i(vprb_$n))
  let vin_re = real(v(in_$n))
  let vin_im = imag(v(in_$n))
  let vd1_re = real(v(d1_$n))
  let vd1_im = imag(v(d1_$n))
  wrdata {$n}_v.txt vf_re vf_im vr_re vr_im ip_re ip_im vin_re vin_im vd1_re vd1_im
  alter vprb_$n ac=0
  alter iprb_$n ac=1
  ac dec 50 1 1g
  let vf_re = real(v(f_$n))
  let vf_im = imag(v(f_$n))
  let vr_re = real(v(r_$n))
  let vr_im = imag(v(r_$n))
  let ip_re = real(i(vprb_$n))
  let ip_im = imag(i(vprb_$n))
  wrdata {$n}_i.txt vf_re vf_im vr_re vr_im ip_re ip_im
  alter iprb_$n ac=0
end
foreach n servo_0 servo_1 servo_10 servo_20 servo_swap servo_weak
  alter vprb_$n ac=1
  ac dec 50 1 1g
  let vf_re = real(v(f_$n))
  let vf_im = imag(v(f_$n))
  let vr_re = real(v(r_$n))
  let vr_im = imag(v(r_$n))
  let ip_re = real(i(vprb_$n))
  let ip_im = imag(i(vprb_$n))
  wrdata {$n}_v.txt vf_re vf_im vr_re vr_im ip_re ip_im
  alter vprb_$n ac=0
  alter iprb_$n ac=1
  ac dec 50 1 1g
  let vf_re = real(v(f_$n))
  let vf_im = imag(v(f_$n))
  let vr_re = real(v(r_$n))
  let vr_im = imag(v(r_$n))
  let ip_re = real(i(vprb_$n))
  let ip_im = imag(i(vprb_$n))
  wrdata {$n}_i.txt vf_re vf_im vr_re vr_im ip_re ip_im
  alter iprb_$n ac=0
end
.endc
.end
