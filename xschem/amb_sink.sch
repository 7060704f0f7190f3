v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amb_sink: input bias R_B from V_b1; type-2 ambient servo (two integrators, zeros from res_high_po and MIM), window path for large steps, PMOS V->I, 1:1 sink mirror; en clamp of in} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=d1s}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=ib_srv}
T {bias} -300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Mm W=2 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l1 lab=ib_srv}
C {devices/lab_pin.sym} -20 50 0 0 {name=l2 lab=ib_srv}
C {devices/lab_pin.sym} 20 80 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l4 lab=vss}
T {Mm master diode: takes the 1 uA servo bias from bias_dist} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mm2 W=2 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=pm}
C {devices/lab_pin.sym} -20 220 0 0 {name=l6 lab=ib_srv}
C {devices/lab_pin.sym} 20 250 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l8 lab=vss}
T {Mm2: 1 uA into the PMOS diode Mpm} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 50 0 0 {name=Mpm W=2 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 980 50 0 0 {name=l10 lab=pm}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l11 lab=pm}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l12 lab=vdd}
T {Mpm PMOS diode: feeds the V_b1 replica and the window bleeds} 1060 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=Mpb W=4 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 980 220 0 0 {name=l14 lab=pm}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l15 lab=vb1}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l16 lab=vdd}
T {Mpb: 2 uA into the V_b1 replica, far above the R_B current so the replica holds} 1060 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 50 0 0 {name=Mb1 W=1 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 20 0 1 {name=l17 lab=vb1}
C {devices/lab_pin.sym} 1980 50 0 0 {name=l18 lab=vb1}
C {devices/lab_pin.sym} 2020 80 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l20 lab=vss}
T {Mb1 replica of M1 at ~3x its current density: V_b1 sits ~40 mV above what M1 needs, so the sink idles at tens of nA} 2060 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 220 0 0 {name=Rbias L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 190 0 1 {name=l21 lab=vb1}
C {devices/lab_pin.sym} 2000 250 0 1 {name=l22 lab=in}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l23 lab=vss}
T {R_B ~0.6 MOhm from V_b1: sets the loop's low crossing f_L ~2-3 kHz; noise sqrt(4kT/R_B) ~0.16 pA/rtHz} 2060 200 0 0 0.2 0.2 {}
T {targets} -300 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=Mt W=2 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l24 lab=vt}
C {devices/lab_pin.sym} -20 450 0 0 {name=l25 lab=ib_srv}
C {devices/lab_pin.sym} 20 480 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l27 lab=vss}
T {Mt: ~1 uA through Rt} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 620 0 0 {name=Rt L=593 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 590 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 0 650 0 1 {name=l29 lab=vt}
C {devices/lab_pin.sym} -20 620 0 0 {name=l30 lab=vss}
T {Rt: d1 target vt = vdd - 0.6 V, the drop R1 should carry (M3 keeps its V_DSAT plus room); res_high_po like R1. The error divider ends here} 60 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 450 0 0 {name=Ct model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l31 lab=vt}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l32 lab=vdd}
T {Ct 0.8 pF: holds the target quiet} 1060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=Mt2 W=2 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 590 0 1 {name=l33 lab=vtl}
C {devices/lab_pin.sym} 980 620 0 0 {name=l34 lab=ib_srv}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l36 lab=vss}
T {Mt2 with Rt1-Rt3: a second string for the window thresholds, the clamp and OTA2's reference; the error divider pulls vt down when d1 is far off, and these must not move with it} 1060 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 450 0 0 {name=Rt1 L=464 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 420 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2000 480 0 1 {name=l38 lab=vth}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l39 lab=vss}
T {Rt1: vth = vt + 0.13 V, window top and OTA2's reference level} 2060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 620 0 0 {name=Rt2 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 590 0 1 {name=l40 lab=vth}
C {devices/lab_pin.sym} 2000 650 0 1 {name=l41 lab=vtq}
C {devices/lab_pin.sym} 1980 620 0 0 {name=l42 lab=vss}
T {Rt2: vtq, a copy of vt for the clamp} 2060 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 450 0 0 {name=Rt3 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 420 0 1 {name=l43 lab=vtq}
C {devices/lab_pin.sym} 3000 480 0 1 {name=l44 lab=vtl}
C {devices/lab_pin.sym} 2980 450 0 0 {name=l45 lab=vss}
T {Rt3: vtl = vt - 0.18 V, window bottom} 3060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 620 0 0 {name=Ct2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 590 0 1 {name=l46 lab=vth}
C {devices/lab_pin.sym} 3000 650 0 1 {name=l47 lab=vdd}
T {Ct2 0.8 pF} 3060 600 0 0 0.2 0.2 {}
T {tails} -300 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=Mdv W=0.5 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l48 lab=ndv}
C {devices/lab_pin.sym} -20 850 0 0 {name=l49 lab=ib_srv}
C {devices/lab_pin.sym} 20 880 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 850 0 1 {name=l51 lab=vss}
T {Mdv one unit of Mm: ~250 nA} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=Mpdv W=4 L=4 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l53 lab=ndv}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l54 lab=ndv}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l55 lab=vdd}
T {Mpdv 8 units, Mpdo 1 unit: the OTA tails are set by unit ratios, not by L} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 850 0 0 {name=Mpdo W=0.5 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 980 850 0 0 {name=l57 lab=ndv}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l58 lab=nd}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l59 lab=vdd}
T {Mpdo: ~30 nA} 1060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1020 0 0 {name=Mnd W=0.5 L=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 990 0 1 {name=l60 lab=nd}
C {devices/lab_pin.sym} 980 1020 0 0 {name=l61 lab=nd}
C {devices/lab_pin.sym} 1020 1050 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1020 1020 0 1 {name=l63 lab=vss}
T {Mnd tail master} 1060 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 850 0 0 {name=Mtl1 W=0.7 L=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 820 0 1 {name=l64 lab=tl1}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l65 lab=nd}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l67 lab=vss}
T {Mtl1 OTA1 tail ~40 nA: at least 13 nA a side at ss_cold (no branch under 10 nA)} 2060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1020 0 0 {name=Mtl2 W=0.7 L=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l68 lab=tl2}
C {devices/lab_pin.sym} 1980 1020 0 0 {name=l69 lab=nd}
C {devices/lab_pin.sym} 2020 1050 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2020 1020 0 1 {name=l71 lab=vss}
T {Mtl2 OTA2 tail, as Mtl1} 2060 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 850 0 0 {name=Mfb W=2 L=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 820 0 1 {name=l72 lab=f1}
C {devices/lab_pin.sym} 2980 850 0 0 {name=l73 lab=ib_srv}
C {devices/lab_pin.sym} 3020 880 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 3020 850 0 1 {name=l75 lab=vss}
T {Mfb follower bias ~0.4 uA: with Rd1 it lets OTA2 see the whole negative error} 3060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1020 0 0 {name=Mrb W=2 L=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 990 0 1 {name=l76 lab=r2}
C {devices/lab_pin.sym} 2980 1020 0 0 {name=l77 lab=ib_srv}
C {devices/lab_pin.sym} 3020 1050 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 3020 1020 0 1 {name=l79 lab=vss}
T {Mrb replica follower bias, as Mfb} 3060 1000 0 0 0.2 0.2 {}
T {OTA1: integrator 1 with the first zero, clamp} -300 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1250 0 0 {name=Ra1 L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1220 0 1 {name=l80 lab=d1s}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l81 lab=p}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l82 lab=vss}
T {Ra1:Rb1 = 3:1: OTA1 sees the error /4, which keeps C_z1 at 60 pF; its offset reaches d1 x4 (input pair 160 um2 for that)} 60 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1420 0 0 {name=Rb1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1390 0 1 {name=l83 lab=p}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l84 lab=vt}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l85 lab=vss}
T {Rb1: lower leg of the error divider, on vt itself, so that no string mismatch reaches d1 (no current at balance)} 60 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=Mi1a W=8 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1220 0 1 {name=l86 lab=da1}
C {devices/lab_pin.sym} 980 1250 0 0 {name=l87 lab=p}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l88 lab=tl1}
C {devices/lab_pin.sym} 1020 1250 0 1 {name=l89 lab=vss}
T {Mi1a, Mi1b OTA1 input pair, weak inversion (gm ~0.5 uS)} 1060 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1420 0 0 {name=Mi1b W=8 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1390 0 1 {name=l90 lab=v1}
C {devices/lab_pin.sym} 980 1420 0 0 {name=l91 lab=vt}
C {devices/lab_pin.sym} 1020 1450 0 1 {name=l92 lab=tl1}
C {devices/lab_pin.sym} 1020 1420 0 1 {name=l93 lab=vss}
T {Mi1b: v1 rises when d1 is above target (less sink)} 1060 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1250 0 0 {name=Ml1a W=4 L=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1220 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=l95 lab=da1}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l96 lab=da1}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l97 lab=vdd}
T {Ml1a, Ml1b mirror load, lvt so the pair keeps V_DS at ss_cold} 2060 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1420 0 0 {name=Ml1b W=4 L=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1390 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1980 1420 0 0 {name=l99 lab=da1}
C {devices/lab_pin.sym} 2020 1450 0 1 {name=l100 lab=v1}
C {devices/lab_pin.sym} 2020 1420 0 1 {name=l101 lab=vdd}
T {Ml1b mirror output} 2060 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1250 0 0 {name=Rz1 L=1100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1220 0 1 {name=l102 lab=v1}
C {devices/lab_pin.sym} 3000 1280 0 1 {name=l103 lab=c1}
C {devices/lab_pin.sym} 2980 1250 0 0 {name=l104 lab=vss}
T {R_z1 C_z1 = 66 us: the first zero sits on f_L; res_high_po and MIM like R_B and C2, so it follows f_L over the R and C corners} 3060 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1420 0 0 {name=Cz1 model=cap_mim_m3_1 W=173 L=173 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1390 0 1 {name=l105 lab=c1}
C {devices/lab_pin.sym} 3000 1450 0 1 {name=l106 lab=vss}
T {C_z1 60 pF: integrator 1} 3060 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1250 0 0 {name=Mk1 W=0.5 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 1220 0 1 {name=l107 lab=c1}
C {devices/lab_pin.sym} 3980 1250 0 0 {name=l108 lab=c1}
C {devices/lab_pin.sym} 4020 1280 0 1 {name=l109 lab=vtq}
C {devices/lab_pin.sym} 4020 1250 0 1 {name=l110 lab=vss}
T {Mk1, Mk2 clamp c1 to vtq +-~0.5 V, so a long overload stores a bounded error} 4060 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1420 0 0 {name=Mk2 W=0.5 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1390 0 1 {name=l111 lab=vtq}
C {devices/lab_pin.sym} 3980 1420 0 0 {name=l112 lab=vtq}
C {devices/lab_pin.sym} 4020 1450 0 1 {name=l113 lab=c1}
C {devices/lab_pin.sym} 4020 1420 0 1 {name=l114 lab=vss}
T {Mk2: lower clamp; regular Vt, so that c1 rests near its working level while en is low} 4060 1400 0 0 0.2 0.2 {}
T {follower and divider into OTA2} -300 1540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1650 0 0 {name=Mf1 W=2 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l116 lab=v1}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l117 lab=f1}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l118 lab=vss}
T {Mf1 follower: keeps the divider off v1, which would make integrator 1 leak} 60 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1820 0 0 {name=Mf2 W=2 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l120 lab=vth}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l121 lab=r2}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l122 lab=vss}
T {Mf2 replica follower from vth: centres v1's range, which moves ~0.3 V over 0-20 uA through OTA2's finite gain} 60 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1650 0 0 {name=Rd1 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1620 0 1 {name=l123 lab=f1}
C {devices/lab_pin.sym} 1000 1680 0 1 {name=l124 lab=t2}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l125 lab=vss}
T {Rd1:Rd2 = 9:1: OTA2 sees (v1 - vth)/10, the gain that places the crossing; OTA2's offset only moves v1} 1060 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1820 0 0 {name=Rd2 L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1790 0 1 {name=l126 lab=t2}
C {devices/lab_pin.sym} 1000 1850 0 1 {name=l127 lab=r2}
C {devices/lab_pin.sym} 980 1820 0 0 {name=l128 lab=vss}
T {Rd2: lower leg} 1060 1800 0 0 0.2 0.2 {}
T {OTA2: integrator 2 with the second zero, V->I drive} -300 1940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2050 0 0 {name=Mi2a W=8 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l129 lab=da2}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l130 lab=t2}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l131 lab=tl2}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l132 lab=vss}
T {Mi2a, Mi2b OTA2 input pair, lvt for the low input level} 60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2220 0 0 {name=Mi2b W=8 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l133 lab=v2}
C {devices/lab_pin.sym} -20 2220 0 0 {name=l134 lab=r2}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l135 lab=tl2}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l136 lab=vss}
T {Mi2b: v2 rises with v1 (less sink)} 60 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2050 0 0 {name=Ml2a W=4 L=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2020 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 980 2050 0 0 {name=l138 lab=da2}
C {devices/lab_pin.sym} 1020 2080 0 1 {name=l139 lab=da2}
C {devices/lab_pin.sym} 1020 2050 0 1 {name=l140 lab=vdd}
T {Ml2a, Ml2b mirror load} 1060 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2220 0 0 {name=Ml2b W=4 L=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2190 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 980 2220 0 0 {name=l142 lab=da2}
C {devices/lab_pin.sym} 1020 2250 0 1 {name=l143 lab=v2}
C {devices/lab_pin.sym} 1020 2220 0 1 {name=l144 lab=vdd}
T {Ml2b mirror output} 1060 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 2050 0 0 {name=Rz2 L=1750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 2020 0 1 {name=l145 lab=v2}
C {devices/lab_pin.sym} 2000 2080 0 1 {name=l146 lab=c2}
C {devices/lab_pin.sym} 1980 2050 0 0 {name=l147 lab=vss}
T {R_z2 C_z2 = 175 us: second zero near 0.9 kHz, a third of the crossing; R_z2 kept low because OTA2's noise current flows in it} 2060 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2220 0 0 {name=Cz2 model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2190 0 1 {name=l148 lab=c2}
C {devices/lab_pin.sym} 2000 2250 0 1 {name=l149 lab=vdd}
T {C_z2 100 pF to vdd, so v2 follows the supply like Mvi's source} 2060 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2050 0 0 {name=Cp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 2020 0 1 {name=l150 lab=v2}
C {devices/lab_pin.sym} 3000 2080 0 1 {name=l151 lab=vdd}
T {Cp 1 pF with Mvi's gate: pole near 60 kHz that filters OTA2 and R_z2 noise above 100 kHz} 3060 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2220 0 0 {name=Mr2 W=0.42 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2190 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 2980 2220 0 0 {name=l153 lab=en}
C {devices/lab_pin.sym} 3020 2250 0 1 {name=l154 lab=c2}
C {devices/lab_pin.sym} 3020 2220 0 1 {name=l155 lab=vdd}
T {Mr2: en low parks c2 at vdd (zero sink), so a wake-up starts from no sink} 3060 2200 0 0 0.2 0.2 {}
T {windows: large-signal path, idle inside d1's room} -300 2340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2450 0 0 {name=Mwht W=1 L=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l156 lab=twh}
C {devices/lab_pin.sym} -20 2450 0 0 {name=l157 lab=ib_srv}
C {devices/lab_pin.sym} 20 2480 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l159 lab=vss}
T {Mwht window tail ~0.2 uA} 60 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2620 0 0 {name=Mwh1 W=1 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l160 lab=nwa}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l161 lab=d1s}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l162 lab=twh}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l163 lab=vss}
T {Mwh1, Mwh2: d1 above vth steers the tail into Mwhd} 60 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2450 0 0 {name=Mwh2 W=1 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2420 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 980 2450 0 0 {name=l165 lab=vth}
C {devices/lab_pin.sym} 1020 2480 0 1 {name=l166 lab=twh}
C {devices/lab_pin.sym} 1020 2450 0 1 {name=l167 lab=vss}
T {Mwh2 reference side} 1060 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2620 0 0 {name=Mwhd W=2 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2590 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 980 2620 0 0 {name=l169 lab=nwa}
C {devices/lab_pin.sym} 1020 2650 0 1 {name=l170 lab=nwa}
C {devices/lab_pin.sym} 1020 2620 0 1 {name=l171 lab=vdd}
T {Mwhd diode: conducts only past the bleed, so the path is dead inside the window} 1060 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2450 0 0 {name=Mwhb W=0.5 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2420 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 1980 2450 0 0 {name=l173 lab=pm}
C {devices/lab_pin.sym} 2020 2480 0 1 {name=l174 lab=nwa}
C {devices/lab_pin.sym} 2020 2450 0 1 {name=l175 lab=vdd}
T {Mwhb bleed ~60 nA: the dead zone (about 30 mV past vth)} 2060 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2620 0 0 {name=Mwhm W=3.6 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2590 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 1980 2620 0 0 {name=l177 lab=nwa}
C {devices/lab_pin.sym} 2020 2650 0 1 {name=l178 lab=c2}
C {devices/lab_pin.sym} 2020 2620 0 1 {name=l179 lab=vdd}
T {Mwhm: pushes c2 up (sink falls at ~100 uA/ms)} 2060 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2450 0 0 {name=Mwhp W=0.42 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2420 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 2980 2450 0 0 {name=l181 lab=nwa}
C {devices/lab_pin.sym} 3020 2480 0 1 {name=l182 lab=v2}
C {devices/lab_pin.sym} 3020 2450 0 1 {name=l183 lab=vdd}
T {Mwhp: a tenth of it into v2, through R_z2: the window path gets the servo's zero, without which it rings against the plant's integrator} 3060 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2620 0 0 {name=Mhh W=0.5 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2590 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 2980 2620 0 0 {name=l185 lab=nwa}
C {devices/lab_pin.sym} 3020 2650 0 1 {name=l186 lab=tl1}
C {devices/lab_pin.sym} 3020 2620 0 1 {name=l187 lab=vdd}
T {Mhh: feeds OTA1's tail while the window is open, so integrator 1 holds and stores no error} 3060 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 2450 0 0 {name=Mwlt W=1 L=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 2420 0 1 {name=l188 lab=twl}
C {devices/lab_pin.sym} 3980 2450 0 0 {name=l189 lab=ib_srv}
C {devices/lab_pin.sym} 4020 2480 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 4020 2450 0 1 {name=l191 lab=vss}
T {Mwlt window tail ~0.2 uA} 4060 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 2620 0 0 {name=Mwl1 W=1 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 2590 0 1 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 3980 2620 0 0 {name=l193 lab=d1s}
C {devices/lab_pin.sym} 4020 2650 0 1 {name=l194 lab=twl}
C {devices/lab_pin.sym} 4020 2620 0 1 {name=l195 lab=vss}
T {Mwl1, Mwl2: d1 below vtl steers the tail into Mwld} 4060 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 2450 0 0 {name=Mwl2 W=1 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 2420 0 1 {name=l196 lab=nwb}
C {devices/lab_pin.sym} 4980 2450 0 0 {name=l197 lab=vtl}
C {devices/lab_pin.sym} 5020 2480 0 1 {name=l198 lab=twl}
C {devices/lab_pin.sym} 5020 2450 0 1 {name=l199 lab=vss}
T {Mwl2 reference side} 5060 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 2620 0 0 {name=Mwld W=2 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 2590 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 4980 2620 0 0 {name=l201 lab=nwb}
C {devices/lab_pin.sym} 5020 2650 0 1 {name=l202 lab=nwb}
C {devices/lab_pin.sym} 5020 2620 0 1 {name=l203 lab=vdd}
T {Mwld diode past the bleed} 5060 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 2450 0 0 {name=Mwlb W=0.5 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 2420 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 5980 2450 0 0 {name=l205 lab=pm}
C {devices/lab_pin.sym} 6020 2480 0 1 {name=l206 lab=nwb}
C {devices/lab_pin.sym} 6020 2450 0 1 {name=l207 lab=vdd}
T {Mwlb bleed ~60 nA} 6060 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 2620 0 0 {name=Mwlm W=2 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 2590 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 5980 2620 0 0 {name=l209 lab=nwb}
C {devices/lab_pin.sym} 6020 2650 0 1 {name=l210 lab=nwc}
C {devices/lab_pin.sym} 6020 2620 0 1 {name=l211 lab=vdd}
T {Mwlm, Mwln, Mwlo: turn the current round to pull c2 down} 6060 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 2450 0 0 {name=Mwln W=1 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 2420 0 1 {name=l212 lab=nwc}
C {devices/lab_pin.sym} 6980 2450 0 0 {name=l213 lab=nwc}
C {devices/lab_pin.sym} 7020 2480 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 7020 2450 0 1 {name=l215 lab=vss}
T {Mwln diode} 7060 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 2620 0 0 {name=Mwlo W=3.6 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 2590 0 1 {name=l216 lab=c2}
C {devices/lab_pin.sym} 6980 2620 0 0 {name=l217 lab=nwc}
C {devices/lab_pin.sym} 7020 2650 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 7020 2620 0 1 {name=l219 lab=vss}
T {Mwlo: pulls c2 down (sink rises)} 7060 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 2450 0 0 {name=Mwlp W=0.42 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 2420 0 1 {name=l220 lab=v2}
C {devices/lab_pin.sym} 7980 2450 0 0 {name=l221 lab=nwc}
C {devices/lab_pin.sym} 8020 2480 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 8020 2450 0 1 {name=l223 lab=vss}
T {Mwlp: a tenth into v2, as Mwhp} 8060 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 2620 0 0 {name=Mhl W=0.5 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 2590 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 7980 2620 0 0 {name=l225 lab=nwb}
C {devices/lab_pin.sym} 8020 2650 0 1 {name=l226 lab=tl1}
C {devices/lab_pin.sym} 8020 2620 0 1 {name=l227 lab=vdd}
T {Mhl: holds integrator 1, as Mhh} 8060 2600 0 0 0.2 0.2 {}
T {V->I and sink} -300 2740 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2850 0 0 {name=Rvi L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2820 0 1 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 0 2880 0 1 {name=l229 lab=svi}
C {devices/lab_pin.sym} -20 2850 0 0 {name=l230 lab=vss}
T {Rvi ~21 kOhm: degenerates Mvi so the servo gain does not follow the sunk current} 60 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3020 0 0 {name=Mvi W=64 L=1 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2990 0 1 {name=l231 lab=svi}
C {devices/lab_pin.sym} -20 3020 0 0 {name=l232 lab=v2}
C {devices/lab_pin.sym} 20 3050 0 1 {name=l233 lab=q1}
C {devices/lab_pin.sym} 20 3020 0 1 {name=l234 lab=svi}
T {Mvi: own well (no body effect), wide, so 20 uA plus I_off fits above OTA2's floor at ss_cold, 1.62 V} 60 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2850 0 0 {name=Rgo L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 2820 0 1 {name=l235 lab=ib_srv}
C {devices/lab_pin.sym} 1000 2880 0 1 {name=l236 lab=goff}
C {devices/lab_pin.sym} 980 2850 0 0 {name=l237 lab=vss}
T {Rgo, Cgo: filter the bias line of Moff} 1060 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3020 0 0 {name=Cgo model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2990 0 1 {name=l238 lab=goff}
C {devices/lab_pin.sym} 1000 3050 0 1 {name=l239 lab=vss}
T {Cgo 1.8 pF} 1060 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2850 0 0 {name=Moff W=8 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2820 0 1 {name=l240 lab=q1}
C {devices/lab_pin.sym} 1980 2850 0 0 {name=l241 lab=goff}
C {devices/lab_pin.sym} 2020 2880 0 1 {name=l242 lab=soff}
C {devices/lab_pin.sym} 2020 2850 0 1 {name=l243 lab=vss}
T {Moff offset current ~1.5 uA: keeps Mvi biased at zero ambient, so the gain holds there} 2060 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 3020 0 0 {name=Roff L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 2990 0 1 {name=l244 lab=vss}
C {devices/lab_pin.sym} 2000 3050 0 1 {name=l245 lab=soff}
C {devices/lab_pin.sym} 1980 3020 0 0 {name=l246 lab=vss}
T {Roff: degenerates Moff, which lowers its noise into q1} 2060 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2850 0 0 {name=Mqn W=16 L=1 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2820 0 1 {name=l247 lab=q1}
C {devices/lab_pin.sym} 2980 2850 0 0 {name=l248 lab=q1}
C {devices/lab_pin.sym} 3020 2880 0 1 {name=l249 lab=sq}
C {devices/lab_pin.sym} 3020 2850 0 1 {name=l250 lab=vss}
T {Mqn sink mirror diode, 1:1 with Ms: the V->I noise is not multiplied} 3060 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 3020 0 0 {name=Rqn L=5.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 2990 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 3000 3050 0 1 {name=l252 lab=sq}
C {devices/lab_pin.sym} 2980 3020 0 0 {name=l253 lab=vss}
T {Rqn = Rs} 3060 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 2850 0 0 {name=Cq model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 2820 0 1 {name=l254 lab=q1}
C {devices/lab_pin.sym} 4000 2880 0 1 {name=l255 lab=vss}
T {Cq 5 pF: with Mqn at the idle current a pole near 70 kHz filters the sink at zero ambient} 4060 2830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 3020 0 0 {name=Ms W=16 L=1 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 2990 0 1 {name=l256 lab=in}
C {devices/lab_pin.sym} 3980 3020 0 0 {name=l257 lab=q1}
C {devices/lab_pin.sym} 4020 3050 0 1 {name=l258 lab=ss}
C {devices/lab_pin.sym} 4020 3020 0 1 {name=l259 lab=vss}
T {Ms ambient sink at in: up to 20 uA, degenerated by Rs (room at in caps Rs near 6 kOhm)} 4060 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 2850 0 0 {name=Rs L=5.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5000 2820 0 1 {name=l260 lab=vss}
C {devices/lab_pin.sym} 5000 2880 0 1 {name=l261 lab=ss}
C {devices/lab_pin.sym} 4980 2850 0 0 {name=l262 lab=vss}
T {Rs: sink degeneration; its noise sets the noise with ambient} 5060 2830 0 0 0.2 0.2 {}
T {en clamp} -300 3140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3250 0 0 {name=Mip W=1 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3220 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} -20 3250 0 0 {name=l264 lab=en}
C {devices/lab_pin.sym} 20 3280 0 1 {name=l265 lab=enb}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l266 lab=vdd}
T {Mip, Min inverter: en_b for the input clamp} 60 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3420 0 0 {name=Min W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l267 lab=enb}
C {devices/lab_pin.sym} -20 3420 0 0 {name=l268 lab=en}
C {devices/lab_pin.sym} 20 3450 0 1 {name=l269 lab=vss}
C {devices/lab_pin.sym} 20 3420 0 1 {name=l270 lab=vss}
T {Min inverter pull-down} 60 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3250 0 0 {name=Mcl W=1 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3220 0 1 {name=l271 lab=in}
C {devices/lab_pin.sym} 980 3250 0 0 {name=l272 lab=enb}
C {devices/lab_pin.sym} 1020 3280 0 1 {name=l273 lab=vss}
C {devices/lab_pin.sym} 1020 3250 0 1 {name=l274 lab=vss}
T {Mcl holds in at vss while en is low, so light cannot lift M1's gate above the supply} 1060 3230 0 0 0.2 0.2 {}
T {estimated wire loads; they go once the block is drawn} -300 3540 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 3650 0 0 {name=Cw_in m=1 value=20f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 0 3620 0 1 {name=l275 lab=in}
C {devices/lab_pin.sym} 0 3680 0 1 {name=l276 lab=vss}
C {devices/capa.sym} 500 3650 0 0 {name=Cw_d1s m=1 value=20f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 500 3620 0 1 {name=l277 lab=d1s}
C {devices/lab_pin.sym} 500 3680 0 1 {name=l278 lab=vss}
C {devices/capa.sym} 1000 3650 0 0 {name=Cw_v1 m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1000 3620 0 1 {name=l279 lab=v1}
C {devices/lab_pin.sym} 1000 3680 0 1 {name=l280 lab=vss}
C {devices/capa.sym} 1500 3650 0 0 {name=Cw_v2 m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1500 3620 0 1 {name=l281 lab=v2}
C {devices/lab_pin.sym} 1500 3680 0 1 {name=l282 lab=vss}
