* linearity: pulse transimpedance against pulse amplitude, zero ambient.
* One 1 us pulse (10 ns edges) a run, from 0.1 uA (the small-signal
* reference) up to 6 uA; meas.linearity gives each transimpedance and the
* 1 dB compression point. The gain setting, the pulse width and a scale on
* every amplitude are parameters (setting, width_us, amp_scale), so the same
* sweep serves each setting.
.include benches/common.inc
.param amp_ua=0.1 amp_scale=1 width_us=1
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj pulse(0 {amp_ua*amp_scale*1e-6} 5u 10n 10n {width_us*1e-6 - 10n} 1)
.save v(out)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* amplitudes in uA; the post line lists the same
foreach a 0.1 0.5 1 1.5 2 2.5 3 4 5 6
  alterparam amp_ua = $a
  reset
  tran 5n 8u
  let vout = v(out)
  wrdata lin_{$a}.txt vout
end
.endc
.end
