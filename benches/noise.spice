* noise: input-referred current noise density, referred to the photocurrent
* source, RMS over 100 kHz-10 MHz at 0 and 10 uA ambient (ngspice .noise; the
* ambient's own shot noise is not in it: the bench source is noiseless).
* First a lone R2 (res_high_po_0p35, L = 24.3) against an ideal resistor of
* the measured value at the same temperature: thermal noise must agree (F10).
* Per-device integrated contributions go to noise_contrib.txt (F11).
* The whole-band output noise at out (1 kHz-1 GHz, zero ambient) is what one
* ADC sample sees. Its spectrum goes to noise_wb.txt.
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc 0 ac 1
* F10: lone R2 and its ideal twin, each fed by a 1 uA source
XRlone rl 0 0 sky130_fd_pr__res_high_po_0p35 L=24.3
Il 0 rl dc 1u ac 1
Rid ri 0 20k
Ii 0 ri dc 1u ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* the step counter lives in the const plot, which every later plot can see
let iv = 0
noise v(out) Iph dec 20 1e5 1e7 1
print all > noise_contrib.txt
setplot previous
wrdata noise.txt inoise_spectrum
* whole band at out: a sweep of many points leaves its integrated plot current
noise v(out) Iph dec 20 1e3 1e9
setplot previous
wrdata noise_wb.txt onoise_spectrum inoise_spectrum
* 10 uA reached in 0.5 uA steps from the solved zero-ambient point (DC
* continuation; larger steps stall the solver at ss_cold)
while iv < 10e-6 - 1e-9
  let iv = iv + 0.5e-6
  alter Iph dc = $&iv
  op
end
noise v(out) Iph dec 20 1e5 1e7 1
print all > noise_amb_contrib.txt
setplot previous
wrdata noise_amb.txt inoise_spectrum
* F10: the lone R2 against an ideal resistor of its measured value
op
let r2_ohm = v(rl)/1e-6
echo "r2_ohm = $&r2_ohm"
alter Rid = $&r2_ohm
noise v(rl) Il lin 1 1e6 1e6
let nl = onoise_spectrum
set nlv = "$&nl"
noise v(ri) Ii lin 1 1e6 1e6
let r2_noise_ratio = $nlv/onoise_spectrum
echo "r2_noise_ratio = $&r2_noise_ratio"
.endc
.end
