v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amb_sink: input bias R_B from V_b1; ambient-current servo: d1 against a replica target, OTA into Cs (returned to a replica of the V->I), PMOS V->I, x16 sink mirror; en clamp of in} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=d1s}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=ib_srv}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mm W=2 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=ib_srv}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=ib_srv}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {Mm master diode: takes the 1 uA servo bias from bias_dist; the mirrors here copy it (L=4 for matching: the d1 target rides on Mt)} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mm2 W=2 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=pm}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=ib_srv}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {Mm2: 1 uA into the PMOS diode Mpm} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=Mpm W=2 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l9 lab=pm}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=pm}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 lab=vdd}
T {Mpm PMOS diode (1 uA) for the V_b1 replica feed} 1160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mpb W=4 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l13 lab=vb1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=pm}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=vdd}
T {Mpb: 2 uA into the V_b1 replica, far above the R_B current so the replica holds} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=Mb1 W=1 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l17 lab=vb1}
C {devices/lab_pin.sym} 80 200 0 0 {name=l18 lab=vb1}
C {devices/lab_pin.sym} 120 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l20 lab=vss}
T {Mb1 replica of M1 (same L) at ~3x its current density: V_b1 sits ~40 mV above the gate voltage M1 needs, so the servo always sinks a small idle current (tens of nA)} 160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 200 0 0 {name=Rbias L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l21 lab=vb1}
C {devices/lab_pin.sym} 600 230 0 1 {name=l22 lab=in}
C {devices/lab_pin.sym} 580 200 0 0 {name=l23 lab=vss}
T {R_B ~0.6 MOhm input bias from V_b1: sets the loop low crossing f_L = 1/(2 pi A R_B C2) ~ 2-3 kHz; noise sqrt(4kT/R_B) ~ 0.16 pA/rtHz} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=Mt W=2 L=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l24 lab=vt}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l25 lab=ib_srv}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l27 lab=vss}
T {Mt: 1 uA through Rt sets the d1 target} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 200 0 0 {name=Rt L=650 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l29 lab=vt}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l30 lab=vss}
T {Rt: target for d1 = vdd - ~0.55 V, the drop R1 should carry: M3 needs its V_DSAT (0.35-0.41 V) plus room (res_high_po like R1, so it follows R1 over corners)} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=Ct model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 370 0 1 {name=l31 lab=vt}
C {devices/lab_pin.sym} 100 430 0 1 {name=l32 lab=vdd}
T {Ct 0.8 pF: holds the target quiet} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=Ra L=2570 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l33 lab=d1s}
C {devices/lab_pin.sym} 600 430 0 1 {name=l34 lab=p}
C {devices/lab_pin.sym} 580 400 0 0 {name=l35 lab=vss}
T {Ra and Rb (~20:1): the error (d1 - target) reaches the OTA divided by 20, which slows the integrator 20x without a sub-nA OTA; loads d1 with ~2.6 MOhm, >200x R1} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 400 0 0 {name=Rb L=127 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l36 lab=p}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l37 lab=vt}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l38 lab=vss}
T {Rb: lower leg of the error divider} 1160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=Md1 W=0.5 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l39 lab=pd1}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l40 lab=ib_srv}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l42 lab=vss}
T {Md1: ~25 nA (1 uA x W/L ratio) for the tail chain; W=0.5 (the 0.42 bin fails at ss)} 1660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=Mpd W=70 L=1 nf=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 630 0 1 {name=l43 lab=pd1}
C {devices/lab_pin.sym} 80 600 0 0 {name=l44 lab=pd1}
C {devices/lab_pin.sym} 120 570 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 120 600 0 1 {name=l46 lab=vdd}
T {Mpd PMOS diode of the tail chain (wide: divides the next mirror)} 160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=Mpo W=0.5 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l47 lab=nd2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l48 lab=pd1}
C {devices/lab_pin.sym} 620 570 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 1 {name=l50 lab=vdd}
T {Mpo: ~0.15 nA (W/L 1/2800 of Mpd) sets the OTA tail; W=0.5 (the 0.42 bin fails at ss)} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=Mnd W=0.42 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l51 lab=nd2}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l52 lab=nd2}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l54 lab=vss}
T {Mnd NMOS diode at ~0.15 nA} 1160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mtl W=0.42 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l55 lab=tl}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l56 lab=nd2}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l58 lab=vss}
T {Mtl OTA tail ~0.15 nA: pair gm ~2 nS; with the /20 divider and Cs the servo crosses at 0.5-1.0 kHz at 20 uA, at most f_L/3 (F1)} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=Mpa W=4 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 1 {name=l59 lab=da}
C {devices/lab_pin.sym} 80 800 0 0 {name=l60 lab=p}
C {devices/lab_pin.sym} 120 830 0 1 {name=l61 lab=tl}
C {devices/lab_pin.sym} 120 800 0 1 {name=l62 lab=vss}
T {Mpa input pair, d1 side (mirror diode side): 8 um2 so the OTA offset (~3 mV sigma) stays well under the 25 mV that the /20 divider passes at most} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Mpb2 W=4 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l63 lab=vc}
C {devices/lab_pin.sym} 580 800 0 0 {name=l64 lab=vt}
C {devices/lab_pin.sym} 620 830 0 1 {name=l65 lab=tl}
C {devices/lab_pin.sym} 620 800 0 1 {name=l66 lab=vss}
T {Mpb2 input pair, target side (output side): vc rises when d1 is above target (less sink)} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=Mla W=2 L=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l67 lab=da}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l68 lab=da}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l70 lab=vdd}
T {Mla mirror diode of the OTA load: 16 um2 for matching (the mirror sets most of the OTA offset, which the /20 divider multiplies at d1); its pole stays above ~5 kHz} 1160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=Mlb W=2 L=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l71 lab=vc}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l72 lab=da}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l74 lab=vdd}
T {Mlb mirror output into vc} 1660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1000 0 0 {name=Cs model=cap_mim_m3_1 W=173 L=173 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 970 0 1 {name=l75 lab=vc}
C {devices/lab_pin.sym} 100 1030 0 1 {name=l76 lab=vrep}
T {Cs 60 pF integrating capacitor to vrep: uncharged at power-up, so vc starts at vrep, near its zero-ambient point; with ~0.1 nS effective gm (pair gm / 20) the servo crosses below f_L/3 at every ambient level} 160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=Mrep W=160 L=4 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l77 lab=vrep}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l78 lab=vrep}
C {devices/lab_pin.sym} 620 970 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l80 lab=vdd}
T {Mrep replica of Mvi at 10x its width and ~12 nA: vrep is a vc at which the sink stays near its zero-ambient idle; 1/gm ~0.4 MOhm keeps the Cs return stiff (zero above 10 kHz)} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=Mrs W=0.5 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l81 lab=vrep}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l82 lab=ib_srv}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l84 lab=vss}
T {Mrs: ~12 nA from the 1 uA master (W/L / 20) through the replica} 1160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=Mvr W=0.42 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l85 lab=vc}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l87 lab=vrep}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l88 lab=vdd}
T {Mvr: en low ties vc to vrep, so a wake-up starts near the zero-ambient point} 1660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1200 0 0 {name=Mvi W=16 L=4 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l89 lab=q}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l90 lab=vc}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l91 lab=svi}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l92 lab=vdd}
T {Mvi PMOS V->I referred to vdd, like the OTA output range: zero sink with vc near vdd, full sink ~0.9 V below; degenerated so the servo gain does not follow the sunk current (F1)} 160 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1200 0 0 {name=Rvi L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l94 lab=svi}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l95 lab=vss}
T {Rvi: V->I gain ~1/Rvi; 20 uA of sink (x16) within the OTA output range at 1.62 V} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=Mqn W=1 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l96 lab=q}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l98 lab=sq}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l99 lab=vss}
T {Mqn sink-mirror diode (degenerated like the sink, ratio 1:16)} 1160 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1200 0 0 {name=Rqn L=210 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l100 lab=sq}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l102 lab=vss}
T {Rqn: 16x Rs, so the 1:16 mirror is set by the resistors} 1660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1400 0 0 {name=Rf L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1370 0 1 {name=l103 lab=q}
C {devices/lab_pin.sym} 100 1430 0 1 {name=l104 lab=qf}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l105 lab=vss}
T {Rf with Cf: low-pass on the sink gate, so the V->I noise x16 is filtered above ~40 kHz} 160 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=Cf model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1370 0 1 {name=l106 lab=qf}
C {devices/lab_pin.sym} 600 1430 0 1 {name=l107 lab=vss}
T {Cf 5 pF: sink gate filter} 660 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1400 0 0 {name=Ms W=16 L=1 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l108 lab=in}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l109 lab=qf}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l110 lab=ss}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l111 lab=vss}
T {Ms ambient sink at in: up to 20 uA, degenerated by Rs (headroom at in ~0.6 V caps Rs near 10 kOhm)} 1160 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1400 0 0 {name=Rs L=5.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1370 0 1 {name=l112 lab=ss}
C {devices/lab_pin.sym} 1600 1430 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l114 lab=vss}
T {Rs: sink degeneration; its noise sets the noise with ambient} 1660 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1600 0 0 {name=Mip W=1 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l115 lab=enb}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l116 lab=en}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 120 1600 0 1 {name=l118 lab=vdd}
T {Mip/Min inverter: en_b for the input clamp} 160 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=Min W=0.5 L=0.15 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l119 lab=enb}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l120 lab=en}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l122 lab=vss}
T {Min inverter pull-down} 660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1600 0 0 {name=Mcl W=1 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l123 lab=in}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l124 lab=enb}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l126 lab=vss}
T {Mcl input clamp: holds in at vss while en is low, so the photodiode cannot lift M1 gate above the supply in ambient light; L=0.5 keeps its off-leakage at in small} 1160 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1600 0 0 {name=Cw_in m=1 value=20f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1600 1570 0 1 {name=l127 lab=in}
C {devices/lab_pin.sym} 1600 1630 0 1 {name=l128 lab=vss}
T {estimated wire load on in (20f); goes once the block is drawn} 1660 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1800 0 0 {name=Cw_vc m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 100 1770 0 1 {name=l129 lab=vc}
C {devices/lab_pin.sym} 100 1830 0 1 {name=l130 lab=vss}
T {estimated wire load on vc (10f); goes once the block is drawn} 160 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1800 0 0 {name=Cw_d1s m=1 value=20f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 600 1770 0 1 {name=l131 lab=d1s}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l132 lab=vss}
T {estimated wire load on d1s (20f); goes once the block is drawn} 660 1780 0 0 0.2 0.2 {}
