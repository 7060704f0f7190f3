* pulse: the whole receiver with one 0.5 uA x 1 us LED pulse (10 ns edges)
* through the photodiode into 2 pF, zero ambient. meas.pulse takes the output
* step over the input step.
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj pulse(0 0.5u 5u 10n 10n 0.99u 1)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5n 8u
let vout = v(out)
wrdata pulse.txt vout
.endc
.end
