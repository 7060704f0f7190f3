* servo: gain of the ambient-current servo loop by double injection at the
* d1 - d1s probe (voltage run, then current run), 1 Hz - 10 MHz, at 0, 1, 10
* and 20 uA ambient, TIA loop closed. meas.servo gives the worst phase margin
* over 0-10 uA, the 20 uA margin, each crossover and the phase at 10 Hz (F1).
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
* servo offset referred to d1: d1 minus its target at zero ambient (S3)
op
let d1off = 1000*(v(xdut.d1) - v(xdut.xamb.vt))
echo "d1_offset_mv = $&d1off"
foreach ia 0 1 10 20
  while iv < $ia * 1e-6 - 1e-9
    let iv = iv + 0.5e-6
    alter Iph dc = $&iv
    op
  end
  * voltage-injection run: series probe AC 1 V, shunt probe off
  alter @v.xdut.vprb_d[acmag] = 1
  alter @i.xdut.iprb_d[acmag] = 0
  ac dec 20 1 1e7
  let vf_re = real(v(xdut.d1))
  let vf_im = imag(v(xdut.d1))
  let vr_re = real(v(xdut.d1s))
  let vr_im = imag(v(xdut.d1s))
  let ip_re = real(i(v.xdut.vprb_d))
  let ip_im = imag(i(v.xdut.vprb_d))
  wrdata servo_{$ia}_v.txt vf_re vf_im vr_re vr_im ip_re ip_im
  * current-injection run: shunt probe AC 1 A into the forward node
  alter @v.xdut.vprb_d[acmag] = 0
  alter @i.xdut.iprb_d[acmag] = 1
  ac dec 20 1 1e7
  let vf_re = real(v(xdut.d1))
  let vf_im = imag(v(xdut.d1))
  let vr_re = real(v(xdut.d1s))
  let vr_im = imag(v(xdut.d1s))
  let ip_re = real(i(v.xdut.vprb_d))
  let ip_im = imag(i(v.xdut.vprb_d))
  wrdata servo_{$ia}_i.txt vf_re vf_im vr_re vr_im ip_re ip_im
  alter @i.xdut.iprb_d[acmag] = 0
end
.endc
.end
