* model bench, part 3: model/tia.va with the parameters of this corner
* (@PARAMS@, written by model/extract.py) on the bench photodiode and the
* ADC's 2 pF, as the transistors sit in benches/common.inc. Zt from 1 kHz to
* 1 GHz. Filled in and run by model/extract.py (@OSDI@: the model compiled by
* OpenVAF into the run folder).
.include @HEADER@
.include benches/photodiode.spice
.include @PARAMS@
Vdd vdd 0 {vdd}
Iph vdd pdj dc 0 ac 1
Xpd vdd in pdj photodiode
N1 vdd 0 in out rx
* the model's increments start at zero: start the solver at the input's level
.nodeset v(in)={in0} v(pdj)={in0}
Cadc out 0 2p
.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let m_in = v(in)
let m_out = v(out)
print m_in m_out > @DIR@/model_op.txt
ac dec 20 1e3 1e9
let zt_re = real(v(out))
let zt_im = imag(v(out))
wrdata @DIR@/model_ac.txt zt_re zt_im
.endc
.end
