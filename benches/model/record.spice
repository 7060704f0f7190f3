* model records: model/tia.va with this corner's parameters (@PARAMS@) on the
* bench photodiode and the ADC's 2 pF, under one stimulus (@STIM@: photocurrent
* sources from vdd into pdj). Records too long for the transistors. Filled in
* and run by model/records.py (@TRAN@: the transient; @NAME@: the record's
* file; @FLHZ@: the flicker frequency that a stimulus may use).
.include @HEADER@
.include benches/photodiode.spice
.include @PARAMS@
.param rec_fl_hz=@FLHZ@
.include @STIM@
Vdd vdd 0 {vdd}
Xpd vdd in pdj photodiode
N1 vdd 0 in out rx
Cadc out 0 2p
.nodeset v(in)={in0} v(pdj)={in0}
.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
* ten digits: the 1 s records need 0.1 us at 1 s
option numdgt=10
* gear, as the transistors' flicker bench (pulse edges are breakpoints)
option method=gear
tran @TRAN@
let vout = v(out)
let d1 = v(n1#d1)
let x = v(n1#x)
wrdata @DIR@/@NAME@.txt vout d1 x
.endc
.end
