* Photocurrent of the flicker bench (benches/flicker.spice), shared with the
* model's record of the same case (benches/model/record.spice): 10 uA of
* ambient with 1 uA peak of 120 Hz flicker, and from 2.05 ms a group every
* 500 us: one 0.5 uA x 1 us pulse and the train's 0.1, 0.3 and 1 uA x 1 us
* pulses, 20 us apart (10 ns edges). Current flows vdd -> pdj (into in).
* fl is the flicker's peak and pulse_scale scales every pulse (runs at other
* gain settings and flicker depths, outside CI).
.param fl=1u pulse_scale=1
Iph vdd pdj dc 10u sin(10u {fl} 120 0 0 0)
Ip05 vdd pdj pulse(0 {0.5u*pulse_scale} 2.05m 10n 10n 0.99u 500u)
Ip01 vdd pdj pulse(0 {0.1u*pulse_scale} 2.07m 10n 10n 0.99u 500u)
Ip03 vdd pdj pulse(0 {0.3u*pulse_scale} 2.09m 10n 10n 0.99u 500u)
Ip10 vdd pdj pulse(0 {1u*pulse_scale} 2.11m 10n 10n 0.99u 500u)
