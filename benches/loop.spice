* loop: gain of the capacitive feedback loop by double injection at the
* x - xc2 probe (voltage run, then current run), 1 Hz - 1 GHz, at 0 and 10 uA
* ambient, servo closed. meas.loop finds every unity crossing (F7), f_c and
* the d1 pole (F6), and T against A*beta at 100 kHz (F4).
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc {iamb} ac 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach ia 0 10
  alterparam iamb = {$ia}e-6
  alterparam pxv = 1
  alterparam pxi = 0
  reset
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
  alterparam pxv = 0
  alterparam pxi = 1
  reset
  ac dec 20 1 1e9
  let vf_re = real(v(xdut.x))
  let vf_im = imag(v(xdut.x))
  let vr_re = real(v(xdut.xc2))
  let vr_im = imag(v(xdut.xc2))
  let ip_re = real(i(v.xdut.vprb_x))
  let ip_im = imag(i(v.xdut.vprb_x))
  wrdata loop_{$ia}_i.txt vf_re vf_im vr_re vr_im ip_re ip_im
end
.endc
.end
