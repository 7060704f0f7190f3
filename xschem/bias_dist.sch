v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dist: gate lines of the receiver core, buffer and servo from the reference currents ibn, ibp; en low: NMOS lines to vss, PMOS lines, vg2 and g2 to vdd} 0 -440 0 0 0.5 0.5 {}
T {vbp_gb and vbn_x: diode copies of M3 (one finger) and M5, each through a res_high_po RC filter (78 kHz and 20 kHz): above the corner the line noise falls as 1/f; referred to the input each adds ~0.05 pA/rtHz. Lines settle within ~40 us of the reference.} 0 -390 0 0 0.25 0.25 {}
T {vg2 = vdd * ~29/30 from a half-length top unit over fifteen res_high_po units, less the 0.13 uA replica current through the top unit: a ratio of like resistors, free of the reference current and the resistor corner; ~0.06-0.08 V below vdd over 1.62-1.98 V.} 0 -376 0 0 0.25 0.25 {}
T {The g2 pseudo-resistor pair takes its gate drive from a replica carrying a mirrored current, so its resistance follows a current, not off-current.} 0 -362 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=ibn}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=ibp}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=vbp_gb}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=vbn_cas}
C {devices/opin.sym} -400 -20 0 0 {name=p8 lab=vbn_x}
C {devices/opin.sym} -400 20 0 0 {name=p9 lab=vbn_xc}
C {devices/opin.sym} -400 60 0 0 {name=p10 lab=vbn_buf}
C {devices/opin.sym} -400 100 0 0 {name=p11 lab=ib_srv}
C {devices/opin.sym} -400 140 0 0 {name=p12 lab=vg2}
C {devices/iopin.sym} -400 180 0 0 {name=p13 lab=g2}
C {devices/ipin.sym} -400 220 0 0 {name=p14 lab=d1}
T {enable} -60 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MEP W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=en_b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {MEP W=0.84 L=0.15: en_b = not en} 110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -70 0 0 {name=MEN W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l8 lab=vss}
T {MEN W=0.42 L=0.15: en_b = not en} 110 -80 0 0 0.2 0.2 {}
T {reference loads (5 uA each)} 840 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MIN W=2 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l9 lab=ibn}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l10 lab=ibn}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l12 lab=vss}
T {MIN W=2 L=2: load of the reference: 5 uA; unit of the NMOS mirrors} 1010 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -70 0 0 {name=MIP W=4 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l13 lab=ibp}
C {devices/lab_pin.sym} 880 -70 0 0 {name=l14 lab=ibp}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l16 lab=vdd}
T {MIP W=4 L=2: load of the reference: 5 uA; unit of the PMOS mirrors} 1010 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=SIN W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l17 lab=ibn}
C {devices/lab_pin.sym} 880 60 0 0 {name=l18 lab=en_b}
C {devices/lab_pin.sym} 920 90 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 920 60 0 1 {name=l20 lab=vss}
T {SIN W=0.42 L=0.15: en low: NMOS mirrors off} 1010 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 190 0 0 {name=SIP W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l21 lab=ibp}
C {devices/lab_pin.sym} 880 190 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 920 160 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 920 190 0 1 {name=l24 lab=vdd}
T {SIP W=0.84 L=0.15: en low: PMOS mirrors off, ib_srv carries nothing} 1010 180 0 0 0.2 0.2 {}
T {vbp_gb: gate of M3 (200 uA)} 1740 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MGP W=4 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l25 lab=ngb}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l26 lab=ibp}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l28 lab=vdd}
T {MGP W=4 L=2: 1 PMOS unit: 5 uA into the sink diode} 1910 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -70 0 0 {name=MGN W=40 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l29 lab=ngb}
C {devices/lab_pin.sym} 1780 -70 0 0 {name=l30 lab=ngb}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l32 lab=vss}
T {MGN W=40 L=4: wide sink diode, VDSAT ~0.07 V: sinks work at 0.18 V (ss_cold)} 1910 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=SGN W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l33 lab=ngb}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l34 lab=en_b}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l36 lab=vss}
T {SGN W=0.42 L=0.15: en low: sink off} 1910 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 190 0 0 {name=MGS1 W=41.6 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l37 lab=dgb}
C {devices/lab_pin.sym} 1780 190 0 0 {name=l38 lab=ngb}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l40 lab=vss}
T {MGS1 W=41.6 L=4: 1 of 5 sinks, 5.2 uA each: W 4 % over MGN sets M3 at 200 uA (tt)} 1910 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MGS2 W=41.6 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l41 lab=dgb}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l42 lab=ngb}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l44 lab=vss}
T {MGS2 W=41.6 L=4: 1 of 5 sinks, 5.2 uA each: W 4 % over MGN sets M3 at 200 uA (tt)} 1910 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MGS3 W=41.6 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l45 lab=dgb}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l46 lab=ngb}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l48 lab=vss}
T {MGS3 W=41.6 L=4: 1 of 5 sinks, 5.2 uA each: W 4 % over MGN sets M3 at 200 uA (tt)} 1910 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 580 0 0 {name=MGS4 W=41.6 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l49 lab=dgb}
C {devices/lab_pin.sym} 1780 580 0 0 {name=l50 lab=ngb}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l52 lab=vss}
T {MGS4 W=41.6 L=4: 1 of 5 sinks, 5.2 uA each: W 4 % over MGN sets M3 at 200 uA (tt)} 1910 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 710 0 0 {name=MGS5 W=41.6 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l53 lab=dgb}
C {devices/lab_pin.sym} 1780 710 0 0 {name=l54 lab=ngb}
C {devices/lab_pin.sym} 1820 740 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 710 0 1 {name=l56 lab=vss}
T {MGS5 W=41.6 L=4: 1 of 5 sinks, 5.2 uA each: W 4 % over MGN sets M3 at 200 uA (tt)} 1910 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 840 0 0 {name=MGD W=10 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l57 lab=dgb}
C {devices/lab_pin.sym} 1780 840 0 0 {name=l58 lab=dgb}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1820 840 0 1 {name=l60 lab=vdd}
T {MGD W=10 L=2: one finger of M3 (W=10 L=2) at 25 uA: M3 = 8 x} 1910 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 970 0 0 {name=SGD W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l61 lab=dgb}
C {devices/lab_pin.sym} 1780 970 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 1820 940 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l64 lab=vdd}
T {SGD W=0.84 L=0.15: en low: line to vdd} 1910 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1100 0 0 {name=RGF L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l65 lab=dgb}
C {devices/lab_pin.sym} 1800 1130 0 1 {name=l66 lab=vbp_gb}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l67 lab=vss}
T {RGF 0p35 L=500: ~0.5 MOhm with CGB: 78 kHz, tau 2 us. Above the corner the line noise falls as 1/f while the input stage turns M1-referred noise into current as f: referred to the input it is flat, ~0.05 pA/rtHz} 1910 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1230 0 0 {name=CGB W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1200 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1800 1260 0 1 {name=l69 lab=vbp_gb}
T {CGB 45x45: 4.1 pF to vdd} 1910 1220 0 0 0.2 0.2 {}
T {vbn_x: gate of M5 (11 uA)} 2640 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=MXF W=4 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l70 lab=dx}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l71 lab=ibp}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l73 lab=vdd}
T {MXF W=4 L=2: 1 PMOS unit: 5 uA} 2810 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -70 0 0 {name=MXD W=1.95 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l74 lab=dx}
C {devices/lab_pin.sym} 2680 -70 0 0 {name=l75 lab=dx}
C {devices/lab_pin.sym} 2720 -40 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l77 lab=vss}
T {MXD W=1.95 L=4: copy of M5 (L=4); W sets M5 at 11 uA (tt)} 2810 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 60 0 0 {name=SXD W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l78 lab=dx}
C {devices/lab_pin.sym} 2680 60 0 0 {name=l79 lab=en_b}
C {devices/lab_pin.sym} 2720 90 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l81 lab=vss}
T {SXD W=0.42 L=0.15: en low: line to vss} 2810 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 190 0 0 {name=RXF L=1900 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 160 0 1 {name=l82 lab=dx}
C {devices/lab_pin.sym} 2700 220 0 1 {name=l83 lab=vbn_x}
C {devices/lab_pin.sym} 2680 190 0 0 {name=l84 lab=vss}
T {RXF 0p35 L=1900: ~1.9 MOhm with CX: 20 kHz, tau 8 us. M5 current noise reaches the input divided by G only, so this line is filtered lower: ~0.05 pA/rtHz input-referred} 2810 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 320 0 0 {name=CX W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 290 0 1 {name=l85 lab=vbn_x}
C {devices/lab_pin.sym} 2700 350 0 1 {name=l86 lab=vss}
T {CX 45x45: 4.1 pF to vss} 2810 310 0 0 0.2 0.2 {}
T {vbn_buf: buffer sink (100 uA)} 3540 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MUF W=4 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l87 lab=dbuf}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l88 lab=ibp}
C {devices/lab_pin.sym} 3620 -230 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l90 lab=vdd}
T {MUF W=4 L=2: 1 PMOS unit: 5 uA = 100 uA / 20} 3710 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -70 0 0 {name=MUT W=1.6 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l91 lab=dbuf}
C {devices/lab_pin.sym} 3580 -70 0 0 {name=l92 lab=dbuf}
C {devices/lab_pin.sym} 3620 -40 0 1 {name=l93 lab=mbuf}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l94 lab=vss}
T {MUT W=1.6 L=0.5: top of the buffer sink (32/0.5) / 20} 3710 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 60 0 0 {name=MUB W=1.6 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l95 lab=mbuf}
C {devices/lab_pin.sym} 3580 60 0 0 {name=l96 lab=dbuf}
C {devices/lab_pin.sym} 3620 90 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 3620 60 0 1 {name=l98 lab=vss}
T {MUB W=1.6 L=4: bottom (8/1): W/L / 20 as 1.6/4, wide to avoid the narrow-W shift} 3710 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 190 0 0 {name=RUB L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 160 0 1 {name=l99 lab=dbuf}
C {devices/lab_pin.sym} 3600 220 0 1 {name=l100 lab=vbn_buf}
C {devices/lab_pin.sym} 3580 190 0 0 {name=l101 lab=vss}
T {RUB 0p35 L=600: 0.5 MOhm, 180 kHz with CUB: the buffer sink adds its line noise to out directly, which counts 4x at 25 kOhm} 3710 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 320 0 0 {name=CUB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 290 0 1 {name=l102 lab=vbn_buf}
C {devices/lab_pin.sym} 3600 350 0 1 {name=l103 lab=vss}
T {CUB 30x30: 1.8 pF} 3710 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 450 0 0 {name=SUB W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 420 0 1 {name=l104 lab=vbn_buf}
C {devices/lab_pin.sym} 3580 450 0 0 {name=l105 lab=en_b}
C {devices/lab_pin.sym} 3620 480 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 3620 450 0 1 {name=l107 lab=vss}
T {SUB W=0.42 L=0.15: en low: line to vss} 3710 440 0 0 0.2 0.2 {}
T {vbn_cas: cascode M4} 4440 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -200 0 0 {name=MCF W=4 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -170 0 1 {name=l108 lab=dcas}
C {devices/lab_pin.sym} 4480 -200 0 0 {name=l109 lab=ibp}
C {devices/lab_pin.sym} 4520 -230 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 4520 -200 0 1 {name=l111 lab=vdd}
T {MCF W=4 L=2: 1 PMOS unit: 5 uA} 4610 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -70 0 0 {name=MCT W=2 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -100 0 1 {name=l112 lab=dcas}
C {devices/lab_pin.sym} 4480 -70 0 0 {name=l113 lab=dcas}
C {devices/lab_pin.sym} 4520 -40 0 1 {name=l114 lab=mcas}
C {devices/lab_pin.sym} 4520 -70 0 1 {name=l115 lab=vss}
T {MCT W=2 L=0.15: M4 / 50 at M4's 2.5 uA/um} 4610 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 60 0 0 {name=MCB W=0.42 L=1.2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l116 lab=mcas}
C {devices/lab_pin.sym} 4480 60 0 0 {name=l117 lab=dcas}
C {devices/lab_pin.sym} 4520 90 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 4520 60 0 1 {name=l119 lab=vss}
T {MCB W=0.42 L=1.2: triode: mcas ~0.25 V puts M1's drain at 0.27-0.32 V} 4610 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 190 0 0 {name=RCS L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 160 0 1 {name=l120 lab=dcas}
C {devices/lab_pin.sym} 4500 220 0 1 {name=l121 lab=vbn_cas}
C {devices/lab_pin.sym} 4480 190 0 0 {name=l122 lab=vss}
T {RCS 0p35 L=60: 50 kOhm: tau 0.13 us with CCS} 4610 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 320 0 0 {name=CCS W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 290 0 1 {name=l123 lab=vbn_cas}
C {devices/lab_pin.sym} 4500 350 0 1 {name=l124 lab=vss}
T {CCS 30x30: 1.8 pF} 4610 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 450 0 0 {name=SCS W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 420 0 1 {name=l125 lab=vbn_cas}
C {devices/lab_pin.sym} 4480 450 0 0 {name=l126 lab=en_b}
C {devices/lab_pin.sym} 4520 480 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 4520 450 0 1 {name=l128 lab=vss}
T {SCS W=0.42 L=0.15: en low: line to vss} 4610 440 0 0 0.2 0.2 {}
T {vbn_xc: cascode M5c} 5340 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -200 0 0 {name=MYF W=4 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -170 0 1 {name=l129 lab=dxc}
C {devices/lab_pin.sym} 5380 -200 0 0 {name=l130 lab=ibp}
C {devices/lab_pin.sym} 5420 -230 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 5420 -200 0 1 {name=l132 lab=vdd}
T {MYF W=4 L=2: 1 PMOS unit: 5 uA} 5510 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -70 0 0 {name=MYT W=2 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -100 0 1 {name=l133 lab=dxc}
C {devices/lab_pin.sym} 5380 -70 0 0 {name=l134 lab=dxc}
C {devices/lab_pin.sym} 5420 -40 0 1 {name=l135 lab=mxc}
C {devices/lab_pin.sym} 5420 -70 0 1 {name=l136 lab=vss}
T {MYT W=2 L=0.5: M5c / 2} 5510 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 60 0 0 {name=MYB W=0.8 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 30 0 1 {name=l137 lab=mxc}
C {devices/lab_pin.sym} 5380 60 0 0 {name=l138 lab=dxc}
C {devices/lab_pin.sym} 5420 90 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 5420 60 0 1 {name=l140 lab=vss}
T {MYB W=0.8 L=4: triode: M5's drain at its VDSAT + ~0.06-0.12 V, leaving the x cascode room for the train charge at 1.62 V} 5510 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5400 190 0 0 {name=RYS L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 160 0 1 {name=l141 lab=dxc}
C {devices/lab_pin.sym} 5400 220 0 1 {name=l142 lab=vbn_xc}
C {devices/lab_pin.sym} 5380 190 0 0 {name=l143 lab=vss}
T {RYS 0p35 L=60: 50 kOhm: tau 0.13 us with CYS} 5510 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 320 0 0 {name=CYS W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5400 290 0 1 {name=l144 lab=vbn_xc}
C {devices/lab_pin.sym} 5400 350 0 1 {name=l145 lab=vss}
T {CYS 30x30: 1.8 pF} 5510 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 450 0 0 {name=SYS W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 420 0 1 {name=l146 lab=vbn_xc}
C {devices/lab_pin.sym} 5380 450 0 0 {name=l147 lab=en_b}
C {devices/lab_pin.sym} 5420 480 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 5420 450 0 1 {name=l149 lab=vss}
T {SYS W=0.42 L=0.15: en low: line to vss} 5510 440 0 0 0.2 0.2 {}
T {ib_srv: 1 uA out} 6240 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -200 0 0 {name=MSV W=2 L=5.4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -170 0 1 {name=l150 lab=ib_srv}
C {devices/lab_pin.sym} 6280 -200 0 0 {name=l151 lab=ibp}
C {devices/lab_pin.sym} 6320 -230 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 6320 -200 0 1 {name=l153 lab=vdd}
T {MSV W=2 L=5.4: 1 uA = ibp / 5; long L keeps the ratio flat over corners} 6410 -210 0 0 0.2 0.2 {}
T {vg2 and the g2 pseudo-resistor} 7140 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 -200 0 0 {name=RV0 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 -230 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 7200 -170 0 1 {name=l155 lab=vg2}
C {devices/lab_pin.sym} 7180 -200 0 0 {name=l156 lab=vss}
T {RV0 0p35 L=50: top unit, half length (~50 kOhm) over fifteen ~100 kOhm units: vdd - vg2 ~ vdd/30, ratio of like resistors; x then idles ~0.7 V under vdd, room for the x sink at 1.62 V} 7310 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 -70 0 0 {name=RV1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 -100 0 1 {name=l157 lab=vg2}
C {devices/lab_pin.sym} 7200 -40 0 1 {name=l158 lab=nd1}
C {devices/lab_pin.sym} 7180 -70 0 0 {name=l159 lab=vss}
T {RV1-RV15 0p35 L=100: lower units, fifteen in series: ~1.2 uA total} 7310 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 60 0 0 {name=RV2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 30 0 1 {name=l160 lab=nd1}
C {devices/lab_pin.sym} 7200 90 0 1 {name=l161 lab=nd2}
C {devices/lab_pin.sym} 7180 60 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 190 0 0 {name=RV3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 160 0 1 {name=l163 lab=nd2}
C {devices/lab_pin.sym} 7200 220 0 1 {name=l164 lab=nd3}
C {devices/lab_pin.sym} 7180 190 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 320 0 0 {name=RV4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 290 0 1 {name=l166 lab=nd3}
C {devices/lab_pin.sym} 7200 350 0 1 {name=l167 lab=nd4}
C {devices/lab_pin.sym} 7180 320 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 450 0 0 {name=RV5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 420 0 1 {name=l169 lab=nd4}
C {devices/lab_pin.sym} 7200 480 0 1 {name=l170 lab=nd5}
C {devices/lab_pin.sym} 7180 450 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 580 0 0 {name=RV6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 550 0 1 {name=l172 lab=nd5}
C {devices/lab_pin.sym} 7200 610 0 1 {name=l173 lab=nd6}
C {devices/lab_pin.sym} 7180 580 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 710 0 0 {name=RV7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 680 0 1 {name=l175 lab=nd6}
C {devices/lab_pin.sym} 7200 740 0 1 {name=l176 lab=nd7}
C {devices/lab_pin.sym} 7180 710 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 840 0 0 {name=RV8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 810 0 1 {name=l178 lab=nd7}
C {devices/lab_pin.sym} 7200 870 0 1 {name=l179 lab=nd8}
C {devices/lab_pin.sym} 7180 840 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 970 0 0 {name=RV9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 940 0 1 {name=l181 lab=nd8}
C {devices/lab_pin.sym} 7200 1000 0 1 {name=l182 lab=nd9}
C {devices/lab_pin.sym} 7180 970 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 1100 0 0 {name=RV10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 1070 0 1 {name=l184 lab=nd9}
C {devices/lab_pin.sym} 7200 1130 0 1 {name=l185 lab=nd10}
C {devices/lab_pin.sym} 7180 1100 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 1230 0 0 {name=RV11 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 1200 0 1 {name=l187 lab=nd10}
C {devices/lab_pin.sym} 7200 1260 0 1 {name=l188 lab=nd11}
C {devices/lab_pin.sym} 7180 1230 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 1360 0 0 {name=RV12 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 1330 0 1 {name=l190 lab=nd11}
C {devices/lab_pin.sym} 7200 1390 0 1 {name=l191 lab=nd12}
C {devices/lab_pin.sym} 7180 1360 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 1490 0 0 {name=RV13 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 1460 0 1 {name=l193 lab=nd12}
C {devices/lab_pin.sym} 7200 1520 0 1 {name=l194 lab=nd13}
C {devices/lab_pin.sym} 7180 1490 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 1620 0 0 {name=RV14 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 1590 0 1 {name=l196 lab=nd13}
C {devices/lab_pin.sym} 7200 1650 0 1 {name=l197 lab=nd14}
C {devices/lab_pin.sym} 7180 1620 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 1750 0 0 {name=RV15 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 7200 1720 0 1 {name=l199 lab=nd14}
C {devices/lab_pin.sym} 7200 1780 0 1 {name=l200 lab=nbot}
C {devices/lab_pin.sym} 7180 1750 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7200 1880 0 0 {name=SVD W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 1850 0 1 {name=l202 lab=nbot}
C {devices/lab_pin.sym} 7180 1880 0 0 {name=l203 lab=en}
C {devices/lab_pin.sym} 7220 1910 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 7220 1880 0 1 {name=l205 lab=vss}
T {SVD W=0.84 L=0.15: en low: divider off, vg2 = vdd} 7310 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 2010 0 0 {name=CVG W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 7200 1980 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 7200 2040 0 1 {name=l207 lab=vg2}
T {CVG 20x20: 0.8 pF: vg2 follows vdd at high frequency} 7310 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 2140 0 0 {name=MPA W=1 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 2170 0 1 {name=l208 lab=vg2}
C {devices/lab_pin.sym} 7180 2140 0 0 {name=l209 lab=pg2}
C {devices/lab_pin.sym} 7220 2110 0 1 {name=l210 lab=mg2}
C {devices/lab_pin.sym} 7220 2140 0 1 {name=l211 lab=vdd}
T {MPA W=1 L=20: pseudo-resistor half, subthreshold} 7310 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 2270 0 0 {name=MPB W=1 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 2300 0 1 {name=l212 lab=mg2}
C {devices/lab_pin.sym} 7180 2270 0 0 {name=l213 lab=pg2}
C {devices/lab_pin.sym} 7220 2240 0 1 {name=l214 lab=g2}
C {devices/lab_pin.sym} 7220 2270 0 1 {name=l215 lab=vdd}
T {MPB W=1 L=20: pseudo-resistor half: ~0.6 GOhm pair, 54 Hz with Cc} 7310 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 2400 0 0 {name=MPR W=60 L=0.5 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 2430 0 1 {name=l216 lab=pg2}
C {devices/lab_pin.sym} 7180 2400 0 0 {name=l217 lab=pg2}
C {devices/lab_pin.sym} 7220 2370 0 1 {name=l218 lab=vg2}
C {devices/lab_pin.sym} 7220 2400 0 1 {name=l219 lab=vdd}
T {MPR W=60 L=0.5 nf=4: replica: gate drive of the pair from 0.13 uA} 7310 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 2530 0 0 {name=MPS W=0.5 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 2500 0 1 {name=l220 lab=pg2}
C {devices/lab_pin.sym} 7180 2530 0 0 {name=l221 lab=ibn}
C {devices/lab_pin.sym} 7220 2560 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 7220 2530 0 1 {name=l223 lab=vss}
T {MPS W=0.5 L=20: 0.13 uA from ibn: R tracks a current, not off-current} 7310 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 2660 0 0 {name=SPG W=0.84 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 2690 0 1 {name=l224 lab=pg2}
C {devices/lab_pin.sym} 7180 2660 0 0 {name=l225 lab=en}
C {devices/lab_pin.sym} 7220 2630 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 7220 2660 0 1 {name=l227 lab=vdd}
T {SPG W=0.84 L=0.15: en low: pair gate to vdd} 7310 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 2790 0 0 {name=MPY W=1 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 2820 0 1 {name=l228 lab=g2}
C {devices/lab_pin.sym} 7180 2790 0 0 {name=l229 lab=en}
C {devices/lab_pin.sym} 7220 2760 0 1 {name=l230 lab=vg2}
C {devices/lab_pin.sym} 7220 2790 0 1 {name=l231 lab=vdd}
T {MPY W=1 L=0.15: en low: g2 tied to vg2 (vdd while en is low), so it leaves from a defined point} 7310 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 2400 0 0 {name=Cw_ibn m=1 value=15f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 100 2370 0 1 {name=lw_ibn_p lab=ibn}
C {devices/lab_pin.sym} 100 2430 0 1 {name=lw_ibn_m lab=vss}
C {devices/capa.sym} 260 2400 0 0 {name=Cw_ibp m=1 value=20f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 260 2370 0 1 {name=lw_ibp_p lab=ibp}
C {devices/lab_pin.sym} 260 2430 0 1 {name=lw_ibp_m lab=vss}
C {devices/capa.sym} 420 2400 0 0 {name=Cw_ngb m=1 value=15f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 420 2370 0 1 {name=lw_ngb_p lab=ngb}
C {devices/lab_pin.sym} 420 2430 0 1 {name=lw_ngb_m lab=vss}
C {devices/capa.sym} 580 2400 0 0 {name=Cw_dgb m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 580 2370 0 1 {name=lw_dgb_p lab=dgb}
C {devices/lab_pin.sym} 580 2430 0 1 {name=lw_dgb_m lab=vss}
C {devices/capa.sym} 740 2400 0 0 {name=Cw_dx m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 740 2370 0 1 {name=lw_dx_p lab=dx}
C {devices/lab_pin.sym} 740 2430 0 1 {name=lw_dx_m lab=vss}
C {devices/capa.sym} 900 2400 0 0 {name=Cw_pg2 m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 900 2370 0 1 {name=lw_pg2_p lab=pg2}
C {devices/lab_pin.sym} 900 2430 0 1 {name=lw_pg2_m lab=vss}
T {estimated wire loads on the long nets (ibn, ibp, ngb, dgb, dx, pg2); they go once the block is drawn} 100 2320 0 0 0.25 0.25 {}
T {wake: g2 held at d1 + V_SG after supply-good rises, so that Cc starts with its working charge: 55 (ff_hot) to 86 us (ss_hot), 69 us at tt (wake bench, 10 us ramp)} 8900 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 2000 0 0 {name=MTC1 W=0.42 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9020 1970 0 1 {name=lwk1 lab=vdd}
C {devices/lab_pin.sym} 8980 2000 0 0 {name=lwk2 lab=ibp}
C {devices/lab_pin.sym} 9020 2030 0 1 {name=lwk3 lab=ntm}
C {devices/lab_pin.sym} 9020 2000 0 1 {name=lwk4 lab=vdd}
T {MTC1, MTC2 in series (L = 40 in all) ~25 nA from the reference into CTC: the wake hold of g2 ends 55-86 us after supply-good rises (wake bench)} 9060 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10000 2000 0 0 {name=MTC2 W=0.42 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10020 1970 0 1 {name=lwk5 lab=ntm}
C {devices/lab_pin.sym} 9980 2000 0 0 {name=lwk6 lab=ibp}
C {devices/lab_pin.sym} 10020 2030 0 1 {name=lwk7 lab=ntc}
C {devices/lab_pin.sym} 10020 2000 0 1 {name=lwk8 lab=vdd}
T {MTC2} 10060 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9000 2170 0 0 {name=CTC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 9000 2140 0 1 {name=lwk9 lab=ntc}
C {devices/lab_pin.sym} 9000 2200 0 1 {name=lwk10 lab=vss}
T {CTC 5 pF} 9060 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10000 2170 0 0 {name=MRC W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10020 2140 0 1 {name=lwk11 lab=ntc}
C {devices/lab_pin.sym} 9980 2170 0 0 {name=lwk12 lab=sgb}
C {devices/lab_pin.sym} 10020 2200 0 1 {name=lwk13 lab=vss}
C {devices/lab_pin.sym} 10020 2170 0 1 {name=lwk14 lab=vss}
T {MRC: empties CTC (hold on) until the supply is good (sgb low), and again when it fails or en falls} 10060 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 2340 0 0 {name=MIC1 W=0.42 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9020 2310 0 1 {name=lwk15 lab=vdd}
C {devices/lab_pin.sym} 8980 2340 0 0 {name=lwk16 lab=ntc}
C {devices/lab_pin.sym} 9020 2370 0 1 {name=lwk17 lab=wc}
C {devices/lab_pin.sym} 9020 2340 0 1 {name=lwk18 lab=vdd}
T {MIC1, MNC1 inverter: wc high while ntc is low; L = 1 keeps the crowbar current of the slow ramp to a few uA} 9060 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10000 2340 0 0 {name=MNC1 W=0.42 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10020 2310 0 1 {name=lwk19 lab=wc}
C {devices/lab_pin.sym} 9980 2340 0 0 {name=lwk20 lab=ntc}
C {devices/lab_pin.sym} 10020 2370 0 1 {name=lwk21 lab=vss}
C {devices/lab_pin.sym} 10020 2340 0 1 {name=lwk22 lab=vss}
T {MNC1} 10060 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 2510 0 0 {name=MIC2 W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9020 2480 0 1 {name=lwk23 lab=vdd}
C {devices/lab_pin.sym} 8980 2510 0 0 {name=lwk24 lab=wc}
C {devices/lab_pin.sym} 9020 2540 0 1 {name=lwk25 lab=wcb}
C {devices/lab_pin.sym} 9020 2510 0 1 {name=lwk26 lab=vdd}
T {MIC2, MNC2 inverter: wcb low while the hold is on} 9060 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10000 2510 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10020 2480 0 1 {name=lwk27 lab=wcb}
C {devices/lab_pin.sym} 9980 2510 0 0 {name=lwk28 lab=wc}
C {devices/lab_pin.sym} 10020 2540 0 1 {name=lwk29 lab=vss}
C {devices/lab_pin.sym} 10020 2510 0 1 {name=lwk30 lab=vss}
T {MNC2} 10060 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 2680 0 0 {name=MGQ W=4 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9020 2650 0 1 {name=lwk31 lab=vdd}
C {devices/lab_pin.sym} 8980 2680 0 0 {name=lwk32 lab=ibp}
C {devices/lab_pin.sym} 9020 2710 0 1 {name=lwk33 lab=gqs}
C {devices/lab_pin.sym} 9020 2680 0 1 {name=lwk34 lab=vdd}
T {MGQ ~5 uA (a copy of the reference) for the follower MGF, on only during the hold} 9060 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10000 2680 0 0 {name=MGE W=1 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10020 2650 0 1 {name=lwk35 lab=gqs}
C {devices/lab_pin.sym} 9980 2680 0 0 {name=lwk36 lab=wcb}
C {devices/lab_pin.sym} 10020 2710 0 1 {name=lwk37 lab=gq}
C {devices/lab_pin.sym} 10020 2680 0 1 {name=lwk38 lab=vdd}
T {MGE: the follower's current only while the hold is on (no current in operation)} 10060 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9000 2850 0 0 {name=MGF W=2 L=0.35 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9020 2820 0 1 {name=lwk39 lab=gq}
C {devices/lab_pin.sym} 8980 2850 0 0 {name=lwk40 lab=d1}
C {devices/lab_pin.sym} 9020 2880 0 1 {name=lwk41 lab=vss}
C {devices/lab_pin.sym} 9020 2850 0 1 {name=lwk42 lab=gq}
T {MGF lvt PMOS follower from d1 (own well): gq = d1 + V_SG, about g2's working distance above d1 (0.47-0.66 V over the corners)} 9060 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10000 2850 0 0 {name=MGW W=1 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10020 2820 0 1 {name=lwk43 lab=gq}
C {devices/lab_pin.sym} 9980 2850 0 0 {name=lwk44 lab=wcb}
C {devices/lab_pin.sym} 10020 2880 0 1 {name=lwk45 lab=g2}
C {devices/lab_pin.sym} 10020 2850 0 1 {name=lwk46 lab=vdd}
T {MGW, MGWN transmission gate: g2 held at d1 + V_SG while the hold is on: Cc takes its working charge at the en edge, whatever light pulls d1 to, instead of none (g2 = d1 = vdd while en is low)} 10060 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 3020 0 0 {name=MGWN W=1 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9020 2990 0 1 {name=lwk47 lab=g2}
C {devices/lab_pin.sym} 8980 3020 0 0 {name=lwk48 lab=wc}
C {devices/lab_pin.sym} 9020 3050 0 1 {name=lwk49 lab=gq}
C {devices/lab_pin.sym} 9020 3020 0 1 {name=lwk50 lab=vss}
T {MGWN: passes the low levels (d1 near 0 V with light)} 9060 3000 0 0 0.2 0.2 {}
T {supply-good: the reference running and the PMOS lines with room (sgc high): starts the g2 hold} 11800 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 11900 2000 0 0 {name=MSGP W=4 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11920 1970 0 1 {name=lsg0a lab=vdd}
C {devices/lab_pin.sym} 11880 2000 0 0 {name=lsg0b lab=ibp}
C {devices/lab_pin.sym} 11920 2030 0 1 {name=lsg0c lab=sgc}
C {devices/lab_pin.sym} 11920 2000 0 1 {name=lsg0d lab=vdd}
T {MSGP W=4 L=2: one PMOS unit, 5 uA once the ibp line has room: the PMOS lines reach their current only near 1.4 V at every corner, the NMOS side near 1.2 V} 11960 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12900 2000 0 0 {name=MSGN W=1.6 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12920 1970 0 1 {name=lsg1a lab=sgc}
C {devices/lab_pin.sym} 12880 2000 0 0 {name=lsg1b lab=ibn}
C {devices/lab_pin.sym} 12920 2030 0 1 {name=lsg1c lab=vss}
C {devices/lab_pin.sym} 12920 2000 0 1 {name=lsg1d lab=vss}
T {MSGN W=1.6 L=2: 0.8 of an NMOS unit: sgc rises (good) once the PMOS side carries 0.8 of its current} 12960 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11900 2170 0 0 {name=MSGE W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11920 2140 0 1 {name=lsg2a lab=sgc}
C {devices/lab_pin.sym} 11880 2170 0 0 {name=lsg2b lab=en_b}
C {devices/lab_pin.sym} 11920 2200 0 1 {name=lsg2c lab=vss}
C {devices/lab_pin.sym} 11920 2170 0 1 {name=lsg2d lab=vss}
T {MSGE W=0.42 L=0.15: en low: not good} 11960 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 12900 2170 0 0 {name=CSG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 12900 2140 0 1 {name=lsg3a lab=sgc}
C {devices/lab_pin.sym} 12900 2200 0 1 {name=lsg3b lab=vss}
T {CSG 10x10: 0.2 pF: a ramp with nothing biased leaves sgc low (not good)} 12960 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11900 2340 0 0 {name=MSGI1 W=0.42 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11920 2310 0 1 {name=lsg4a lab=vdd}
C {devices/lab_pin.sym} 11880 2340 0 0 {name=lsg4b lab=sgc}
C {devices/lab_pin.sym} 11920 2370 0 1 {name=lsg4c lab=sgb}
C {devices/lab_pin.sym} 11920 2340 0 1 {name=lsg4d lab=vdd}
T {MSGI1, MSGJ1 W=0.42 L=1 inverter: sgb high (g2 hold on) until the supply is good; L = 1 keeps the slow ramp's crowbar current small} 11960 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12900 2340 0 0 {name=MSGJ1 W=0.42 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12920 2310 0 1 {name=lsg5a lab=sgb}
C {devices/lab_pin.sym} 12880 2340 0 0 {name=lsg5b lab=sgc}
C {devices/lab_pin.sym} 12920 2370 0 1 {name=lsg5c lab=vss}
C {devices/lab_pin.sym} 12920 2340 0 1 {name=lsg5d lab=vss}
T {MSGJ1} 12960 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11900 2510 0 0 {name=MSGI2 W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 11920 2480 0 1 {name=lsg6a lab=vdd}
C {devices/lab_pin.sym} 11880 2510 0 0 {name=lsg6b lab=sgb}
C {devices/lab_pin.sym} 11920 2540 0 1 {name=lsg6c lab=sg}
C {devices/lab_pin.sym} 11920 2510 0 1 {name=lsg6d lab=vdd}
T {MSGI2, MSGJ2 W=0.42 L=0.15 inverter: sg high when the supply is good} 11960 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12900 2510 0 0 {name=MSGJ2 W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12920 2480 0 1 {name=lsg7a lab=sg}
C {devices/lab_pin.sym} 12880 2510 0 0 {name=lsg7b lab=sgb}
C {devices/lab_pin.sym} 12920 2540 0 1 {name=lsg7c lab=vss}
C {devices/lab_pin.sym} 12920 2510 0 1 {name=lsg7d lab=vss}
T {MSGJ2} 12960 2490 0 0 0.2 0.2 {}
