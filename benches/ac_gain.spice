* ac_gain: transimpedance at each gain setting, zero ambient: the 100 kOhm
* setting first, then 25, 50, 200 and 500 kOhm (thermometer pins through
* 1 kOhm). meas.gain takes each setting's Zt at 1 MHz against the 100 kOhm
* run of the same deck, and both -3 dB corners.
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach setting 100 25 50 200 500
  alterparam setting = $setting
  reset
  op
  echo "x_{$setting}k_v = $&v(xdut.x)"
  ac dec 20 1 1e9
  let zt_re = real(v(out))
  let zt_im = imag(v(out))
  wrdata ac_{$setting}k.txt zt_re zt_im
end
.endc
.end
