v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buf: band-limiting capacitor on out1, NMOS source follower with self-cascode sink, drives the ADC 2 pF sampling capacitor} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=inp}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=vbn_buf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=Mf W=40 L=0.15 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {Mf follower: 100 uA at gm/ID ~15 (gm ~1.5 mS) puts the 2 pF ADC pole near 100 MHz, far above the 10-15 MHz closed-loop corner; lvt and W = 40 keep out1 - V_GS above the sink room} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mt W=64 L=0.5 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=vbn_buf}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=sc}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {Mt top of the self-cascode sink (common gate with Mb, 8x wider): raises r_out so Ab holds with the pulse (F5); wide so its V_DSAT leaves the sink 50 mV of room at ss, 1.62 V, 70 C with res and cap low} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=Mb W=8 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l9 lab=sc}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=vbn_buf}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 lab=vss}
T {Mb bottom of the self-cascode sink: sets the 100 uA from vbn_buf; long for matching to the line replica} 1160 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 0 0 0 {name=Cw_out m=1 value=20f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l14 lab=vss}
T {estimated wire load on out (20f); goes once the block is drawn} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=Cb model=cap_mim_m3_1 W=12.8 L=12.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l15 lab=inp}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l16 lab=vss}
T {Cb 340 fF band limit, outside the loop: with R2 (25 kOhm at tt) and the ~55 fF already on out1 it sets a 16 MHz pole, three times below the 47 MHz that the loop and this follower give, so the upper corner is 15 MHz at tt and 12.5 MHz at ss with res and cap high (R2 Cb up 24-28 %). Bottom plate on vss} 2160 -20 0 0 0.2 0.2 {}
