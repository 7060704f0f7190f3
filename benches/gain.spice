* gain: the setting changed between pulses, 100 -> 500 -> 25 -> 100 kOhm,
* edges at 60, 220 and 380 us (10 ns, through 1 kOhm), zero ambient. Pulses of
* 1 us every 20 us from 10 us, 0.2 uA at 100 and 25 kOhm and 0.1 uA at
* 500 kOhm, small enough that their charge does not stack on C2 at 25 kOhm.
* Each setting's Zt at 1 MHz is taken first, with the pins held (the dc
* values; alterparam setting). meas.gain times each edge's settling.
.include benches/receiver.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
.param setting=100
Vgain1 gain1_s 0 dc {setting >= 50 ? vdd : 0} pwl(0 {vdd} 220u {vdd} 220.01u 0 380u 0 380.01u {vdd})
Vgain2 gain2_s 0 dc {setting >= 100 ? vdd : 0} pwl(0 {vdd} 220u {vdd} 220.01u 0 380u 0 380.01u {vdd})
Vgain3 gain3_s 0 dc {setting >= 200 ? vdd : 0} pwl(0 0 60u 0 60.01u {vdd} 220u {vdd} 220.01u 0)
Vgain4 gain4_s 0 dc {setting >= 500 ? vdd : 0} pwl(0 0 60u 0 60.01u {vdd} 220u {vdd} 220.01u 0)
* pulse train times its amplitude in each setting's stretch (the B source's pwl
* carries its last slope on past its last point, hence the point at 1 s)
Vtrain train 0 pulse(0 1 10u 10n 10n 0.99u 20u)
Bph vdd pdj I = v(train) * pwl(time, 0, 0.2u, 60u, 0.2u, 60.01u, 0.1u, 220u, 0.1u, 220.01u, 0.2u, 1, 0.2u)
Iac vdd pdj dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach setting 100 500 25
  alterparam setting = $setting
  reset
  op
  ac lin 3 0.9e6 1.1e6
  let zt_re = real(v(out))
  let zt_im = imag(v(out))
  wrdata ac1m_{$setting}k.txt zt_re zt_im
end
alterparam setting = 100
reset
tran 10n 540u
let vout = v(out)
let out1 = v(xdut.out1)
let vsup = v(vdd)
wrdata gain.txt vout out1 vsup
.endc
.end
