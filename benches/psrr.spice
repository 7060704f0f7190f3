* psrr: supply rejection, zero ambient. Two receivers share vdd, which
* carries the AC source: Xdut with the photodiode's cathode on vdd (normal
* use), Xq with it on a quiet source at the same DC level. Each psrr figure is
* 20 log10 |v(vdd) / v(out)|: 0 dB means out follows the supply one to one,
* a negative figure means out moves more than the supply.
.include spice/tia.spice
.include benches/photodiode.spice
Vdd vdd 0 dc {vdd} ac 1
Vq vq 0 dc {vdd}
Ven en_s 0 {vdd}
* both at 100 kOhm
Rg100 en_s g100 1k

Xdut vdd 0 en in out g100 g100 0 0 tia
Xpd vdd in pdj photodiode
Cadc out 0 2p
Ren en_s en 1k
Iph vdd pdj dc 0

Xq vdd 0 enq inq outq g100 g100 0 0 tia
Xpdq vq inq pdjq photodiode
Cadcq outq 0 2p
Renq en_s enq 1k
Iphq vq pdjq dc 0

.control
ac dec 20 100 1e8
let psrr = -db(v(out)/v(vdd))
let psrr_quiet = -db(v(outq)/v(vdd))
meas ac psrr_1k_db find psrr at=1e3
meas ac psrr_100k_db find psrr at=1e5
meas ac psrr_1meg_db find psrr at=1e6
meas ac psrr_10meg_db find psrr at=1e7
meas ac psrr_quiet_1k_db find psrr_quiet at=1e3
meas ac psrr_quiet_100k_db find psrr_quiet at=1e5
meas ac psrr_quiet_1meg_db find psrr_quiet at=1e6
meas ac psrr_quiet_10meg_db find psrr_quiet at=1e7
.endc
.end
