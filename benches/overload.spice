* overload: recovery after charge beyond the pulse train's (F3). Three runs,
* each with a 0.5 uA x 1 us probe pulse at 5 us as the baseline and 0.5 uA
* probes every 20 us after the overload (10 ns edges):
*  single5u: zero ambient, one 5 uA x 1 us pulse at 25 us,
*  train2x, train5x: 10 uA ambient, the train's 0.1, 0.3 and 1 uA pulses
*  (25, 45, 65 us) at twice and five times their height.
* meas.overload gives each run's recovery time to within 1 % of the baseline.
* Each run lasts 4 ms: after the single pulse the last 1 % takes milliseconds.
* Steps of at most 50 ns between the source breakpoints keep the probes within
* ~0.1 % of a 10 ns run.
.include benches/common.inc
.param amb=0 k=0 single=5u tp=45u
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iamb vdd pdj dc {amb}
Ibase vdd pdj pulse(0 0.5u 5u 10n 10n 0.99u 1)
Iprobe vdd pdj pulse(0 0.5u {tp} 10n 10n 0.99u 20u)
Isingle vdd pdj pulse(0 {single} 25u 10n 10n 0.99u 1)
Itr1 vdd pdj pulse(0 {k*0.1e-6} 25u 10n 10n 0.99u 1)
Itr2 vdd pdj pulse(0 {k*0.3e-6} 45u 10n 10n 0.99u 1)
Itr3 vdd pdj pulse(0 {k*1e-6} 65u 10n 10n 0.99u 1)
.save v(out)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 4m 0 50n
let vout = v(out)
wrdata ov_single5u.txt vout

alterparam amb=10u
alterparam single=0
alterparam tp=85u
alterparam k=2
reset
tran 10n 4m 0 50n
let vout = v(out)
wrdata ov_train2x.txt vout

alterparam k=5
reset
tran 10n 4m 0 50n
let vout = v(out)
wrdata ov_train5x.txt vout
.endc
.end
