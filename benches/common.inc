* Common bench set-up: the receiver with the bench photodiode on in, the
* ADC's 2 pF sampling capacitor on out, en and the gain pins through 1 kOhm
* from sources. The gain setting (kOhm) is a parameter: 100 unless a bench
* sets it (alterparam setting, then reset).
* Benches set the photocurrent with `alter Iph` and open a loop by altering the
* AC magnitude of its probe sources in tia (zero = loops closed).
.include benches/receiver.inc
* gain pins, thermometer code
.param setting=100
Vgain1 gain1_s 0 {setting >= 50 ? vdd : 0}
Vgain2 gain2_s 0 {setting >= 100 ? vdd : 0}
Vgain3 gain3_s 0 {setting >= 200 ? vdd : 0}
Vgain4 gain4_s 0 {setting >= 500 ? vdd : 0}
