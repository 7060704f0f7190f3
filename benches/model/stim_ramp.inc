* Ambient ramp: 0 -> 20 uA at 0.25 uA/ms (1 ms to 81 ms), held to 101 ms, with
* a 0.5 uA x 1 us pulse every 1 ms from 0.5 ms.
Iph vdd pdj pwl(0 0 1m 0 81m 20u 101m 20u)
Ip vdd pdj pulse(0 0.5u 0.5m 10n 10n 0.99u 1m)
