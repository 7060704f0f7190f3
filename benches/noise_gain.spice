* noise_gain: input-referred current noise at 25, 50, 200 and 500 kOhm, zero
* ambient, referred to the photocurrent source (ngspice .noise), RMS over
* 100 kHz-10 MHz in meas.gain. Per-device contributions go to
* noise_contrib_<setting>k.txt for the datasheet's breakdown.
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach setting 25 50 200 500
  alterparam setting = $setting
  reset
  op
  noise v(out) Iph dec 20 1e5 1e7 1
  print all > noise_contrib_{$setting}k.txt
  setplot previous
  wrdata noise_{$setting}k.txt inoise_spectrum
end
.endc
.end
