* loop_gain: the capacitive feedback loop by double injection at the x - xc2
* probe (as the loop bench), 1 Hz - 1 GHz, at 25, 50, 200 and 500 kOhm, each
* at 0 and 10 uA ambient. meas.gain takes every unity crossing.
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach setting 25 50 200 500
  alterparam setting = $setting
  reset
  * the step counter lives in the const plot, which every later plot can see
  setplot const
  let iv = 0
  op
  foreach ia 0 10
    * 10 uA in 0.5 uA steps from the solved point (DC continuation)
    while iv < $ia * 1e-6 - 1e-9
      let iv = iv + 0.5e-6
      alter Iph dc = $&iv
      op
    end
    alter @v.xdut.vprb_x[acmag] = 1
    alter @i.xdut.iprb_x[acmag] = 0
    ac dec 20 1 1e9
    let vf_re = real(v(xdut.x))
    let vf_im = imag(v(xdut.x))
    let vr_re = real(v(xdut.xc2))
    let vr_im = imag(v(xdut.xc2))
    let ip_re = real(i(v.xdut.vprb_x))
    let ip_im = imag(i(v.xdut.vprb_x))
    wrdata loop_{$setting}k_{$ia}_v.txt vf_re vf_im vr_re vr_im ip_re ip_im
    alter @v.xdut.vprb_x[acmag] = 0
    alter @i.xdut.iprb_x[acmag] = 1
    ac dec 20 1 1e9
    let vf_re = real(v(xdut.x))
    let vf_im = imag(v(xdut.x))
    let vr_re = real(v(xdut.xc2))
    let vr_im = imag(v(xdut.xc2))
    let ip_re = real(i(v.xdut.vprb_x))
    let ip_im = imag(i(v.xdut.vprb_x))
    wrdata loop_{$setting}k_{$ia}_i.txt vf_re vf_im vr_re vr_im ip_re ip_im
    alter @i.xdut.iprb_x[acmag] = 0
  end
  alter Iph dc = 0
end
.endc
.end
