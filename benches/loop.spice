* loop: gain of the capacitive feedback loop by double injection at the
* x - xc2 probe (voltage run, then current run), 1 Hz - 1 GHz, at 0 and 10 uA
* ambient, servo closed. meas.loop finds every unity crossing (F7), f_c and
* the d1 pole (F6), and T against A*beta at 100 kHz (F4).
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* Each ambient level is reached in steps of 0.5 uA from the one before,
* without a reset, so every operating point starts from a solved one (DC
* continuation; larger steps stall the solver at ss_cold).
* the step counter lives in the const plot (current before any analysis),
* which every later plot can see
let iv = 0
foreach ia 0 10
  while iv < $ia * 1e-6 - 1e-9
    let iv = iv + 0.5e-6
    alter Iph dc = $&iv
    op
  end
  * voltage-injection run: series probe AC 1 V, shunt probe off
  alter @v.xdut.vprb_x[acmag] = 1
  alter @i.xdut.iprb_x[acmag] = 0
  ac dec 20 1 1e9
  let vf_re = real(v(xdut.x))
  let vf_im = imag(v(xdut.x))
  let vr_re = real(v(xdut.xc2))
  let vr_im = imag(v(xdut.xc2))
  let ip_re = real(i(v.xdut.vprb_x))
  let ip_im = imag(i(v.xdut.vprb_x))
  let vin_re = real(v(in))
  let vin_im = imag(v(in))
  let vd1_re = real(v(xdut.d1))
  let vd1_im = imag(v(xdut.d1))
  wrdata loop_{$ia}_v.txt vf_re vf_im vr_re vr_im ip_re ip_im vin_re vin_im vd1_re vd1_im
  * current-injection run: shunt probe AC 1 A into the forward node
  alter @v.xdut.vprb_x[acmag] = 0
  alter @i.xdut.iprb_x[acmag] = 1
  ac dec 20 1 1e9
  let vf_re = real(v(xdut.x))
  let vf_im = imag(v(xdut.x))
  let vr_re = real(v(xdut.xc2))
  let vr_im = imag(v(xdut.xc2))
  let ip_re = real(i(v.xdut.vprb_x))
  let ip_im = imag(i(v.xdut.vprb_x))
  wrdata loop_{$ia}_i.txt vf_re vf_im vr_re vr_im ip_re ip_im
  alter @i.xdut.iprb_x[acmag] = 0
end
.endc
.end
