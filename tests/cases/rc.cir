* RC low-pass, ideal R and C: corner 1/(2 pi R C) = 10.01 kHz; thermal noise of R,
* input-referred to V1, sqrt(4 k T R) = 12.87 nV/rtHz at 27 C; output noise kT/C in total
V1 in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 1.59n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 50 1 1g
let h_re = real(v(out))
let h_im = imag(v(out))
wrdata rc_ac.txt h_re h_im
noise v(out) V1 dec 50 1 1g
setplot noise1
wrdata rc_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
