v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_core: capacitive-feedback TIA core (M1/M4 + R1/M3 load, Cc, follower M2, C1/C2 feedback, R2, cascoded x sink M5/M5c)} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=d1}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=g2}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=x}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=xc2}
C {devices/opin.sym} -300 -60 0 0 {name=p8 lab=out1}
C {devices/ipin.sym} -300 -40 0 0 {name=p9 lab=vbp_gb}
C {devices/ipin.sym} -300 -20 0 0 {name=p10 lab=vbn_cas}
C {devices/ipin.sym} -300 0 0 0 {name=p11 lab=vbn_x}
C {devices/ipin.sym} -300 20 0 0 {name=p12 lab=vbn_xc}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 W=400 L=0.5 nf=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=s1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {M1 input: 250 uA at gm/ID ~20 (gm1 ~5 mS) so its thermal noise x wC_in stays near 0.45 pA/rtHz; gate area 200 um2 for flicker at 100 kHz} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 W=100 L=0.15 nf=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=d1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=vbn_cas}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=s1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {M4 cascode: short and wide so its source pole at s1 is far above the loop (gm4/C ~ GHz) and M1 Vds ~0.25 V} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M3 W=80 L=2 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l9 lab=d1}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=vbp_gb}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 lab=vdd}
T {M3 gain-boost source: 4/5 of I1 (200 uA) at gm/ID ~3: long so its noise gm3 and flicker stay low, Vsd 0.5 V above its 0.3 V Vdsat} 1160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R1 L=5.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l14 lab=d1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=vss}
T {R1 10 kOhm: carries 1/5 of I1 (50 uA, 0.5 V); sets A = gm1 R1 ~ 28} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=Cc model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 1 {name=l16 lab=g2}
C {devices/lab_pin.sym} 100 230 0 1 {name=l17 lab=d1}
T {Cc 5 pF: >> gate of M2 so d1 reaches g2 whole; with the pseudo-resistor its high-pass stays below f_L/10. Bottom plate (c1) on d1, the lower-impedance side} 160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M2 W=20 L=0.5 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l18 lab=out1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l19 lab=g2}
C {devices/lab_pin.sym} 620 230 0 1 {name=l20 lab=x}
C {devices/lab_pin.sym} 620 200 0 1 {name=l21 lab=vss}
T {M2 follower: I2 ~11 uA at gm/ID ~20 (gm2 ~210 uS) puts the loop pole gm2/(2pi(C1+C2)) near 2 MHz, f_c ~ T0 x that ~ 30 MHz; lvt for room under out1} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 200 0 0 {name=R2 L=24.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l23 lab=out1}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l24 lab=vss}
T {R2 24 kOhm: Zt = G R2 eta Ab ~ 99 dBOhm with G = 5; V_R2 = I2 R2 ~ 0.26 V of output room} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M5c W=4 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l26 lab=vbn_xc}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l27 lab=s5}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l28 lab=vss}
T {M5c cascode of the x sink: keeps r_x high so r_x C1 stays far below f_L (F7); holds M5 drain at ~0.3 V} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M5 W=4 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l29 lab=s5}
C {devices/lab_pin.sym} 80 400 0 0 {name=l30 lab=vbn_x}
C {devices/lab_pin.sym} 120 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 400 0 1 {name=l32 lab=vss}
T {M5 x sink: 11 uA at low gm/ID (~6, gm5 ~60 uS): its current noise reaches the input divided by G only, so keep gm5 small; long for matching and flicker} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C1_0 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 1 {name=l33 lab=x}
C {devices/lab_pin.sym} 600 430 0 1 {name=l34 lab=vss}
T {C1: 28 units of 0.5 pF, C1 = 14 pF = (G-1) C2 for G = 5; separate instances for the common-centroid array and mismatch} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=C1_1 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l35 lab=x}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C1_2 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l37 lab=x}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C1_3 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 570 0 1 {name=l39 lab=x}
C {devices/lab_pin.sym} 100 630 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C1_4 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 1 {name=l41 lab=x}
C {devices/lab_pin.sym} 600 630 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=C1_5 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l43 lab=x}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C1_6 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l45 lab=x}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=C1_7 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 770 0 1 {name=l47 lab=x}
C {devices/lab_pin.sym} 100 830 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=C1_8 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 1 {name=l49 lab=x}
C {devices/lab_pin.sym} 600 830 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=C1_9 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l51 lab=x}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=C1_10 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 770 0 1 {name=l53 lab=x}
C {devices/lab_pin.sym} 1600 830 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1000 0 0 {name=C1_11 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 970 0 1 {name=l55 lab=x}
C {devices/lab_pin.sym} 100 1030 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C1_12 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 1 {name=l57 lab=x}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1000 0 0 {name=C1_13 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l59 lab=x}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=C1_14 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l61 lab=x}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1200 0 0 {name=C1_15 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1170 0 1 {name=l63 lab=x}
C {devices/lab_pin.sym} 100 1230 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C1_16 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l65 lab=x}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1200 0 0 {name=C1_17 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l67 lab=x}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=C1_18 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l69 lab=x}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1400 0 0 {name=C1_19 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1370 0 1 {name=l71 lab=x}
C {devices/lab_pin.sym} 100 1430 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=C1_20 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1370 0 1 {name=l73 lab=x}
C {devices/lab_pin.sym} 600 1430 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1400 0 0 {name=C1_21 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l75 lab=x}
C {devices/lab_pin.sym} 1100 1430 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1400 0 0 {name=C1_22 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1370 0 1 {name=l77 lab=x}
C {devices/lab_pin.sym} 1600 1430 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1600 0 0 {name=C1_23 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1570 0 1 {name=l79 lab=x}
C {devices/lab_pin.sym} 100 1630 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=C1_24 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l81 lab=x}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1600 0 0 {name=C1_25 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l83 lab=x}
C {devices/lab_pin.sym} 1100 1630 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1600 0 0 {name=C1_26 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1570 0 1 {name=l85 lab=x}
C {devices/lab_pin.sym} 1600 1630 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1800 0 0 {name=C1_27 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1770 0 1 {name=l87 lab=x}
C {devices/lab_pin.sym} 100 1830 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1800 0 0 {name=C2_0 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1770 0 1 {name=l89 lab=in}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l90 lab=xc2}
T {C2: 7 units, 3.5 pF so the stacked train charge moves x <= 0.45 V at cap low (F3); top plate on in, bottom plate on the low-impedance x side} 660 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1800 0 0 {name=C2_1 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1770 0 1 {name=l91 lab=in}
C {devices/lab_pin.sym} 1100 1830 0 1 {name=l92 lab=xc2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1800 0 0 {name=C2_2 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1770 0 1 {name=l93 lab=in}
C {devices/lab_pin.sym} 1600 1830 0 1 {name=l94 lab=xc2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2000 0 0 {name=C2_3 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1970 0 1 {name=l95 lab=in}
C {devices/lab_pin.sym} 100 2030 0 1 {name=l96 lab=xc2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2000 0 0 {name=C2_4 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1970 0 1 {name=l97 lab=in}
C {devices/lab_pin.sym} 600 2030 0 1 {name=l98 lab=xc2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2000 0 0 {name=C2_5 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1970 0 1 {name=l99 lab=in}
C {devices/lab_pin.sym} 1100 2030 0 1 {name=l100 lab=xc2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2000 0 0 {name=C2_6 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1970 0 1 {name=l101 lab=in}
C {devices/lab_pin.sym} 1600 2030 0 1 {name=l102 lab=xc2}
