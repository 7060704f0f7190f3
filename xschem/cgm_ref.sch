v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cgm_ref: constant-gm (beta-multiplier) current reference, sources 5 uA into ibn, sinks 5 uA from ibp} 0 -260 0 0 0.4 0.4 {}
T {Core: M1 (1x) and M2 (8x) in weak inversion with R1 under M2, PMOS mirror M3/M4 (lvt). I*R1 ~ n*Vt*ln8, so gm(M1)*R1 stays put (1.33..1.42 over the five corners) while I moves with R1 and T.} 0 -200 0 0 0.25 0.25 {}
T {Low-voltage cascodes M2c, M3c, M6, M8 hold the mirror Vds against vdd; biased by replica diodes on resistors (M10 on R2 -> vnc, M12 on R3 -> vpc), so Ib*R tracks I*R1 across corners.} 0 -170 0 0 0.25 0.25 {}
T {The replicas run at a higher current density than the cascodes they bias, so M2, M3, M5 keep Vds >= 2-3 Vt even at 1 % of the final current (no stable low-current state).} 0 -140 0 0 0.25 0.25 {}
T {Start-up senses the DC state: flag x is pulled up by M14 (gate vnc) and down by M16 (gate nb). Zero state: vnc and nb low, x high, M18 pulls pb down and nb up, M15 pulls vpc down.} 0 -110 0 0 0.25 0.25 {}
T {Running: vnc = 0.8 V nearly shuts the pull-up (<= 33 nA at ff_hot), M16 holds x < 10 mV, M18 and M15 are off. en low: M13 opens the sense chain, M17 clamps x, M19-M22 park the gates.} 0 -80 0 0 0.25 0.25 {}
T {tt 1.8 V 27 C: Iout 5.02 uA into ibn, 5.00 uA from ibp, 18.2 uA supply with both outputs; ibn flat 0.2..1.3 V, ibp flat 0.25 V..vdd; +0.4..0.7 % from 1.62 to 1.98 V.} 0 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 200 0 0 {name=M1 W=10 L=2 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 170 0 0 {name=l1 lab=nb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 60 230 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 60 200 0 0 {name=l4 lab=vss}
T {core 1x unit: 2.5 uA, gm/ID 20 (weak inversion) so I*R1 = n*Vt*ln8; L=2 for matching, W*L = 20 um2} 110 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=M2 W=80 L=2 nf=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l5 lab=n2}
C {devices/lab_pin.sym} 920 200 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 960 230 0 0 {name=l7 lab=rs}
C {devices/lab_pin.sym} 960 200 0 0 {name=l8 lab=vss}
T {core 8x: 8 units of M1 (K=8: I*R1 = 71 mV at tt; sensitivity to the M3/M4 ratio is 1/ln8)} 1010 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 200 0 0 {name=M2c W=40 L=1 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 170 0 0 {name=l9 lab=pb}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l10 lab=vnc}
C {devices/lab_pin.sym} 1860 230 0 0 {name=l11 lab=n2}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l12 lab=vss}
T {cascode of M2: holds Vds(M2) = 0.15 V whatever vdd; 1/4 the current density of M10 gives +50 mV on Vds(M2) at any current level} 1910 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2740 200 0 0 {name=R1 L=26.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 170 0 0 {name=l13 lab=rs}
C {devices/lab_pin.sym} 2740 230 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l15 lab=vss}
T {R1 = 27.4 kOhm at tt (L=26.5; res_high_po_0p35 measures ~1.0 kOhm/um + 1 kOhm): sets gm(M1) and Iout = 5.0 uA at tt} 2810 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 460 0 0 {name=M3 W=24 L=2 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 490 0 0 {name=l16 lab=p3}
C {devices/lab_pin.sym} 20 460 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} 60 430 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 60 460 0 0 {name=l19 lab=vdd}
T {core PMOS unit: 2.5 uA, gm/ID 14, Vdsat 0.11 V; lvt so that pb = vdd - 0.53 V leaves room for M2c+M2+R1 at 1.62 V ss_cold} 110 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 460 0 0 {name=M3c W=24 L=1 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 490 0 0 {name=l20 lab=nb}
C {devices/lab_pin.sym} 920 460 0 0 {name=l21 lab=vpc}
C {devices/lab_pin.sym} 960 430 0 0 {name=l22 lab=p3}
C {devices/lab_pin.sym} 960 460 0 0 {name=l23 lab=vdd}
T {cascode of M3: removes vdd from Vds(M3); same type and current density as M6 so M3 and M5 see the same Vsd (0.26 V)} 1010 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 460 0 0 {name=M4 W=24 L=2 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 490 0 0 {name=l24 lab=pb}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} 1860 430 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1860 460 0 0 {name=l27 lab=vdd}
T {core PMOS diode: same unit as M3 (1:1 mirror)} 1910 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 460 0 0 {name=M5 W=48 L=2 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2760 490 0 0 {name=l28 lab=on}
C {devices/lab_pin.sym} 2720 460 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 2760 430 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2760 460 0 0 {name=l31 lab=vdd}
T {ibn mirror: 2 units of M4 -> 5 uA; Vsd 0.26 V vs Vdsat 0.11 V} 2810 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 720 0 0 {name=M6 W=48 L=1 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 750 0 0 {name=l32 lab=ibn}
C {devices/lab_pin.sym} 20 720 0 0 {name=l33 lab=vpc}
C {devices/lab_pin.sym} 60 690 0 0 {name=l34 lab=on}
C {devices/lab_pin.sym} 60 720 0 0 {name=l35 lab=vdd}
T {ibn cascode: Vdsat 0.07 V, Iout within 0.1 % for ibn 0.2..1.3 V; regular Vt (not lvt) keeps the en-low leakage into ibn < 0.1 nA at ff_hot} 110 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 720 0 0 {name=M7 W=21.2 L=2 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 690 0 0 {name=l36 lab=nn}
C {devices/lab_pin.sym} 920 720 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 960 750 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 960 720 0 0 {name=l39 lab=vss}
T {ibp mirror: 2 units of M1 plus 6 % (W=21.2) for the DIBL of M7 at Vds 0.17 V against M1 at 0.59 V} 1010 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 720 0 0 {name=M8 W=20 L=1 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 690 0 0 {name=l40 lab=ibp}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l41 lab=vnc}
C {devices/lab_pin.sym} 1860 750 0 0 {name=l42 lab=nn}
C {devices/lab_pin.sym} 1860 720 0 0 {name=l43 lab=vss}
T {ibp cascode: weak inversion, Vdsat 0.06 V, Iout within 0.5 % from ibp = 0.25 V up to vdd} 1910 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 720 0 0 {name=M9 W=24 L=4 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2760 750 0 0 {name=l44 lab=vnc}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 2760 690 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2760 720 0 0 {name=l47 lab=vdd}
T {vnc branch source: 1.4 uA from pb; L=4 (not the unit's 2) for low CLM since its Vsd follows vdd} 2810 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 980 0 0 {name=M10 W=2.5 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 950 0 0 {name=l48 lab=vnc}
C {devices/lab_pin.sym} 20 980 0 0 {name=l49 lab=vnc}
C {devices/lab_pin.sym} 60 1010 0 0 {name=l50 lab=ncs}
C {devices/lab_pin.sym} 60 980 0 0 {name=l51 lab=vss}
T {vnc replica diode of M8/M2c: 2x the current density of M8, so Vds(M7) = Ib*R2 + 30 mV = 0.17 V} 110 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 980 0 0 {name=R2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 950 0 0 {name=l52 lab=ncs}
C {devices/lab_pin.sym} 940 1010 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 920 980 0 0 {name=l54 lab=vss}
T {R2 = 100 kOhm (L=100): Ib*R2 = 0.14 V, tracks I*R1 over corners; sized so ibp works down to the 0.33 V its load gives at ss_cold} 1010 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 980 0 0 {name=M11 W=10 L=4 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 950 0 0 {name=l55 lab=vpc}
C {devices/lab_pin.sym} 1820 980 0 0 {name=l56 lab=nb}
C {devices/lab_pin.sym} 1860 1010 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1860 980 0 0 {name=l58 lab=vss}
T {vpc branch sink: 1.6 uA from nb; L=4 for low CLM since its Vds follows vdd} 1910 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 980 0 0 {name=M12 W=2 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1010 0 0 {name=l59 lab=vpc}
C {devices/lab_pin.sym} 2720 980 0 0 {name=l60 lab=vpc}
C {devices/lab_pin.sym} 2760 950 0 0 {name=l61 lab=pcs}
C {devices/lab_pin.sym} 2760 980 0 0 {name=l62 lab=vdd}
T {vpc replica diode of M6/M3c: 8x their current density so Vsd(M3, M5) >= n*Vt*ln8 even at low current (removes a stable state at 30 nA)} 2810 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 1240 0 0 {name=R3 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 1210 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 40 1270 0 0 {name=l64 lab=pcs}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l65 lab=vss}
T {R3 = 110 kOhm (L=110): Ib*R3 = 0.18 V, + M12 offset -> Vsd(M5) = 0.26 V; leaves ibn room up to vdd - 0.35 V} 110 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1240 0 0 {name=M13 W=0.42 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1270 0 0 {name=l66 lab=xe}
C {devices/lab_pin.sym} 920 1240 0 0 {name=l67 lab=enb}
C {devices/lab_pin.sym} 960 1210 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 960 1240 0 0 {name=l69 lab=vdd}
T {start-up enable: opens the sense chain while en is low} 1010 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1240 0 0 {name=M14 W=0.5 L=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1270 0 0 {name=l70 lab=x}
C {devices/lab_pin.sym} 1820 1240 0 0 {name=l71 lab=vnc}
C {devices/lab_pin.sym} 1860 1210 0 0 {name=l72 lab=xe}
C {devices/lab_pin.sym} 1860 1240 0 0 {name=l73 lab=vdd}
T {start-up pull-up: the longest single bin (L = 20 um); with vnc at its zero-state level it pulls x up, once vnc is up it passes tens of nA, well under the 0.25 uA of M16. One device, no floating series nodes: a chain of three left two pA nodes that stalled the operating-point solver of the whole receiver at ss_cold} 1910 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 1240 0 0 {name=M16 W=1 L=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1210 0 0 {name=l74 lab=x}
C {devices/lab_pin.sym} 2720 1240 0 0 {name=l75 lab=nb}
C {devices/lab_pin.sym} 2760 1270 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2760 1240 0 0 {name=l77 lab=vss}
T {start-up sense: a 1/10 copy of M1 sinks 0.25 uA when running, ~10x the worst pull-up, so x sits at < 10 mV} 2810 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1500 0 0 {name=M17 W=0.42 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1470 0 0 {name=l78 lab=x}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l79 lab=enb}
C {devices/lab_pin.sym} 60 1530 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 60 1500 0 0 {name=l81 lab=vss}
T {clamps x to vss while en is low: no injection when off} 110 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1500 0 0 {name=M18 W=1 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l82 lab=pb}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l83 lab=x}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l84 lab=nb}
C {devices/lab_pin.sym} 960 1500 0 0 {name=l85 lab=vss}
T {start-up injection pb -> nb while x is high (pulls pb down, nb up); Vgs = -nb once running: no current} 1010 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1500 0 0 {name=M15 W=1 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1470 0 0 {name=l86 lab=vpc}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l87 lab=x}
C {devices/lab_pin.sym} 1860 1530 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1860 1500 0 0 {name=l89 lab=vss}
T {start-up: pulls vpc down while x is high so the cascodes M3c/M6 conduct at once (vpc carries 0.7 pF of cascode gates)} 1910 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 1500 0 0 {name=M19 W=0.42 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1530 0 0 {name=l90 lab=pb}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l91 lab=en}
C {devices/lab_pin.sym} 2760 1470 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2760 1500 0 0 {name=l93 lab=vdd}
T {en low: pb to vdd (M3, M4, M5, M9 off); L=0.5 for low leakage when on} 2810 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1760 0 0 {name=M20 W=0.42 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1790 0 0 {name=l94 lab=vpc}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l95 lab=en}
C {devices/lab_pin.sym} 60 1730 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 60 1760 0 0 {name=l97 lab=vdd}
T {en low: vpc to vdd (cascodes M3c, M6 off)} 110 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1760 0 0 {name=M21 W=0.42 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1730 0 0 {name=l98 lab=nb}
C {devices/lab_pin.sym} 920 1760 0 0 {name=l99 lab=enb}
C {devices/lab_pin.sym} 960 1790 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 960 1760 0 0 {name=l101 lab=vss}
T {en low: nb to vss (M1, M2, M7, M11, M16 off)} 1010 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1760 0 0 {name=M22 W=0.42 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1730 0 0 {name=l102 lab=vnc}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l103 lab=enb}
C {devices/lab_pin.sym} 1860 1790 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1860 1760 0 0 {name=l105 lab=vss}
T {en low: vnc to vss (cascodes M2c, M8 off)} 1910 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 1760 0 0 {name=M23 W=0.84 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1790 0 0 {name=l106 lab=enb}
C {devices/lab_pin.sym} 2720 1760 0 0 {name=l107 lab=en}
C {devices/lab_pin.sym} 2760 1730 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 2760 1760 0 0 {name=l109 lab=vdd}
T {en inverter, pull-up (2x W of M24 for a centred threshold); no static current at rail inputs} 2810 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 2020 0 0 {name=M24 W=0.42 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1990 0 0 {name=l110 lab=enb}
C {devices/lab_pin.sym} 20 2020 0 0 {name=l111 lab=en}
C {devices/lab_pin.sym} 60 2050 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 60 2020 0 0 {name=l113 lab=vss}
T {en inverter, pull-down} 110 1980 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 2380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 240 2380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 440 2380 0 0 {name=p3 lab=en}
C {devices/opin.sym} 640 2380 0 0 {name=p4 lab=ibn}
C {devices/opin.sym} 840 2380 0 0 {name=p5 lab=ibp}
C {devices/capa.sym} 100 1600 0 0 {name=Cw_nb m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 100 1570 0 1 {name=lw_nb_p lab=nb}
C {devices/lab_pin.sym} 100 1630 0 1 {name=lw_nb_m lab=vss}
C {devices/capa.sym} 260 1600 0 0 {name=Cw_pb m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 260 1570 0 1 {name=lw_pb_p lab=pb}
C {devices/lab_pin.sym} 260 1630 0 1 {name=lw_pb_m lab=vss}
C {devices/capa.sym} 420 1600 0 0 {name=Cw_vnc m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 420 1570 0 1 {name=lw_vnc_p lab=vnc}
C {devices/lab_pin.sym} 420 1630 0 1 {name=lw_vnc_m lab=vss}
C {devices/capa.sym} 580 1600 0 0 {name=Cw_vpc m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 580 1570 0 1 {name=lw_vpc_p lab=vpc}
C {devices/lab_pin.sym} 580 1630 0 1 {name=lw_vpc_m lab=vss}
C {devices/capa.sym} 740 1600 0 0 {name=Cw_x m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 740 1570 0 1 {name=lw_x_p lab=x}
C {devices/lab_pin.sym} 740 1630 0 1 {name=lw_x_m lab=vss}
T {estimated wire loads on the long nets (nb, pb, vnc, vpc, x); they go once the block is drawn} 100 1520 0 0 0.25 0.25 {}
