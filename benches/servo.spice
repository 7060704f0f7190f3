* servo: gain of the ambient-current servo loop by double injection at the
* d1 - d1s probe (voltage run, then current run), 1 Hz - 10 MHz, at 0, 1, 10
* and 20 uA ambient, TIA loop closed. meas.servo gives the worst phase margin
* over 0-10 uA, the 20 uA margin, each crossover and the phase at 10 Hz (F1).
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc {iamb} ac 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach ia 0 1 10 20
  alterparam iamb = {$ia}e-6
  alterparam pdv = 1
  alterparam pdi = 0
  reset
  ac dec 20 1 1e7
  let vf_re = real(v(xdut.d1))
  let vf_im = imag(v(xdut.d1))
  let vr_re = real(v(xdut.d1s))
  let vr_im = imag(v(xdut.d1s))
  let ip_re = real(i(v.xdut.vprb_d))
  let ip_im = imag(i(v.xdut.vprb_d))
  wrdata servo_{$ia}_v.txt vf_re vf_im vr_re vr_im ip_re ip_im
  alterparam pdv = 0
  alterparam pdi = 1
  reset
  ac dec 20 1 1e7
  let vf_re = real(v(xdut.d1))
  let vf_im = imag(v(xdut.d1))
  let vr_re = real(v(xdut.d1s))
  let vr_im = imag(v(xdut.d1s))
  let ip_re = real(i(v.xdut.vprb_d))
  let ip_im = imag(i(v.xdut.vprb_d))
  wrdata servo_{$ia}_i.txt vf_re vf_im vr_re vr_im ip_re ip_im
end
.endc
.end
