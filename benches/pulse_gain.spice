* pulse_gain: each setting's test pulses beside its own Zt at 1 MHz, zero
* ambient: 1.5 uA x 1 us and 3 uA x 0.5 us at 25 kOhm (strong and short: a
* pulse moves x by its charge over C2 at any gain), 1 uA at 50, 0.25 uA at 200
* and 0.1 uA x 1 us at 500 kOhm. 10 ns edges through the photodiode model.
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
.param amp1={setting == 25 ? 1.5u : setting == 50 ? 1u : setting == 200 ? 0.25u : 0.1u}
.param amp2={setting == 25 ? 3u : 0}
Iph vdd pdj dc 0 ac 1 pwl(0 0 5u 0 5.01u {amp1} 6u {amp1} 6.01u 0 25u 0 25.01u {amp2} 25.5u {amp2} 25.51u 0)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach setting 25 50 200 500
  alterparam setting = $setting
  reset
  op
  ac lin 3 0.9e6 1.1e6
  let zt_re = real(v(out))
  let zt_im = imag(v(out))
  wrdata ac1m_{$setting}k.txt zt_re zt_im
  tran 5n 30u
  let vout = v(out)
  wrdata pulse_{$setting}k.txt vout
end
.endc
.end
