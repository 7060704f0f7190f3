* The receiver with the bench photodiode on in, the ADC's 2 pF sampling
* capacitor on out, en and the gain pins gain1-gain4 through 1 kOhm from
* sources. A bench adds those sources (benches/common.inc: a fixed setting).
.include spice/tia.spice
.include benches/photodiode.spice
Xdut vdd 0 en in out gain1 gain2 gain3 gain4 tia
Xpd vdd in pdj photodiode
Cadc out 0 2p
Ren en_s en 1k
Rgain1 gain1_s gain1 1k
Rgain2 gain2_s gain2 1k
Rgain3 gain3_s gain3 1k
Rgain4 gain4_s gain4 1k
