* Common bench set-up: the receiver with the bench photodiode on in, the
* ADC's 2 pF sampling capacitor on out, en through 1 kOhm from a source.
* Parameters (set in the bench or by alterparam): iamb = DC photocurrent,
* pxv/pxi/pdv/pdi = AC magnitudes of the loop probes (zero = loops closed).
.include spice/tia.spice
.include benches/photodiode.spice
.param iamb=0 pxv=0 pxi=0 pdv=0 pdi=0
Xdut vdd 0 en in out tia prb_xv={pxv} prb_xi={pxi} prb_dv={pdv} prb_di={pdi}
Xpd vdd in pdj photodiode
Cadc out 0 2p
Ren en_s en 1k
