* The receiver with the bench photodiode on in, the ADC's 2 pF sampling
* capacitor on out and en through 1 kOhm from a source. A bench adds its
* own drive of the gain pins gain1-gain4 (benches/common.inc: fixed setting).
.include spice/tia.spice
.include benches/photodiode.spice
Xdut vdd 0 en in out gain1 gain2 gain3 gain4 tia
Xpd vdd in pdj photodiode
Cadc out 0 2p
Ren en_s en 1k
