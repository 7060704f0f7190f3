* Common bench set-up: the receiver with the bench photodiode on in, the
* ADC's 2 pF sampling capacitor on out, en through 1 kOhm from a source.
* Benches set the photocurrent with `alter Iph` and open a loop by altering the
* AC magnitude of its probe sources in tia (zero = loops closed).
.include spice/tia.spice
.include benches/photodiode.spice
Xdut vdd 0 en in out tia
Xpd vdd in pdj photodiode
Cadc out 0 2p
Ren en_s en 1k
