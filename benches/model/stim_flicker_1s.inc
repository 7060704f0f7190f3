* One second of 0.5 uA x 1 us LED pulses at 100 Hz (from 50 ms) under 10 uA of
* ambient with 1 uA peak of lamp flicker at rec_fl_hz (120 Hz or 100 Hz).
Iph vdd pdj dc 10u sin(10u 1u {rec_fl_hz} 0 0 0)
Ip vdd pdj pulse(0 0.5u 50m 10n 10n 0.99u 10m)
