* model bench, part 3: model/tia.va with the parameters of this corner
* (written by model/extract.py) on the bench photodiode and the ADC's 2 pF, as
* the transistors sit in benches/common.inc: one receiver at each gain setting,
* with that setting's parameters (the receivers' lines written by
* model/extract.py). Zt from 1 kHz to 1 GHz. Filled in and run by
* model/extract.py (the model compiled by OpenVAF into the run folder).
.include @HEADER@
.include benches/photodiode.spice
.include @PARAMS@
Vdd vdd 0 {vdd}
* each receiver's increments start at zero: its solver starts at its input's level
@RECEIVERS@
.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
option numdgt=9
op
ac dec 20 1e3 1e9
@ZTDATA@
.endc
.end
