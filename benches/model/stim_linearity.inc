* Linearity record, zero ambient: 1 us pulses (10 ns edges) of 0.1 to 5 uA,
* one every 500 us from 100 us (the transistors recover from 5 uA within
* 180 us: doc/outside_ci.md, make overload). Times and amplitudes go with
* model/records.py.
Ia01 vdd pdj pulse(0 0.1u 0.1m 10n 10n 0.99u 1)
Ia05 vdd pdj pulse(0 0.5u 0.6m 10n 10n 0.99u 1)
Ia10 vdd pdj pulse(0 1u 1.1m 10n 10n 0.99u 1)
Ia15 vdd pdj pulse(0 1.5u 1.6m 10n 10n 0.99u 1)
Ia20 vdd pdj pulse(0 2u 2.1m 10n 10n 0.99u 1)
Ia25 vdd pdj pulse(0 2.5u 2.6m 10n 10n 0.99u 1)
Ia30 vdd pdj pulse(0 3u 3.1m 10n 10n 0.99u 1)
Ia40 vdd pdj pulse(0 4u 3.6m 10n 10n 0.99u 1)
Ia50 vdd pdj pulse(0 5u 4.1m 10n 10n 0.99u 1)
