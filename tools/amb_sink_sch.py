"""Writes xschem/amb_sink.sch from the device table below (the schematic is
generated: edit the table, then run `python3 tools/amb_sink_sch.py xschem/amb_sink.sch`
and `make netlist`). Each device carries the reason for its size; the drawing
places every device with a lab_pin on each terminal, grouped as the table is."""
import sys
AD = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
      'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
      'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0 mult=1')
N, P, NL, PL, R, C = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt', 'res', 'cap'
dev = []
def m(kind, name, d, g, s, b, W, L, nf, note): dev.append((kind, name, (d, g, s, b), dict(W=W, L=L, nf=nf), note))
def r(name, bot, top, L, note): dev.append((R, name, (bot, top), dict(L=L), note))
def c(name, top, bot, W, note): dev.append((C, name, (top, bot), dict(W=W), note))
groups = []
def group(title): groups.append((len(dev), title))

group("bias")
m(N,'Mm','ib_srv','ib_srv','vss','vss',2,4,1,"Mm master diode: takes the 1 uA servo bias from bias_dist")
m(N,'Mm2','pm','ib_srv','vss','vss',2,4,1,"Mm2: 1 uA into the PMOS diode Mpm")
m(P,'Mpm','pm','pm','vdd','vdd',2,1,1,"Mpm PMOS diode: feeds the V_b1 replica and the window bleeds")
m(P,'Mpb','vb1','pm','vdd','vdd',4,1,1,"Mpb: 2 uA into the V_b1 replica, far above the R_B current so the replica holds")
m(N,'Mb1','vb1','vb1','vss','vss',1,0.5,1,"Mb1 replica of M1 at ~3x its current density: V_b1 sits ~40 mV above what M1 needs, so the sink idles at tens of nA")
r('Rbias','in','vb1',600,"R_B ~0.6 MOhm from V_b1: sets the loop's low crossing f_L ~2-3 kHz; noise sqrt(4kT/R_B) ~0.16 pA/rtHz")
group("targets")
m(N,'Mt','vt','ib_srv','vss','vss',2,4,1,"Mt: ~1 uA through Rt")
r('Rt','vt','vdd',593,"Rt: d1 target vt = vdd - 0.6 V, the drop R1 should carry (M3 keeps its V_DSAT plus room); res_high_po like R1. The error divider ends here")
c('Ct','vt','vdd',20,"Ct 0.8 pF: holds the target quiet")
m(N,'Mt2','vtl','ib_srv','vss','vss',2,4,1,"Mt2 with Rt1-Rt3: a second string for the window thresholds, the clamp and OTA2's reference; the error divider pulls vt down when d1 is far off, and these must not move with it")
r('Rt1','vth','vdd',464,"Rt1: vth = vt + 0.13 V, window top and OTA2's reference level")
r('Rt2a','vtc','vth',30,"Rt2a: vtc = vth - 30 mV, where c1 rests at 10 uA of ambient (OTA2's finite gain moves it from vth at zero to vth - 60 mV at 20 uA): the wake preset of c1")
r('Rt2b','vtq','vtc',100,"Rt2b: vtq, a copy of vt for the clamp")
r('Rt3','vtl','vtq',180,"Rt3: vtl = vt - 0.18 V, window bottom")
c('Ct2','vth','vdd',20,"Ct2 0.8 pF")
group("tails")
m(N,'Mdv','ndv','ib_srv','vss','vss',0.5,4,1,"Mdv one unit of Mm: ~250 nA")
m(P,'Mpdv','ndv','ndv','vdd','vdd',4,4,8,"Mpdv 8 units, Mpdo 1 unit: the OTA tails are set by unit ratios, not by L")
m(P,'Mpdo','nd','ndv','vdd','vdd',0.5,4,1,"Mpdo: ~30 nA")
m(N,'Mnd','nd','nd','vss','vss',0.5,8,1,"Mnd tail master")
m(N,'Mtl1','tl1','nd','vss','vss',0.7,8,1,"Mtl1 OTA1 tail ~40 nA: at least 13 nA a side at ss_cold (no branch under 10 nA)")
m(N,'Mtl2','tl2','nd','vss','vss',0.7,8,1,"Mtl2 OTA2 tail, as Mtl1")
m(N,'Mfb','f1','ib_srv','vss','vss',2,8,1,"Mfb follower bias ~0.4 uA: with Rd1 it lets OTA2 see the whole negative error")
m(N,'Mrb','r2','ib_srv','vss','vss',2,8,1,"Mrb replica follower bias, as Mfb")
group("OTA1: integrator 1 with the first zero, clamp")
r('Ra1','p','d1s',1500,"Ra1:Rb1 = 3:1: OTA1 sees the error /4, which keeps C_z1 at 60 pF; its offset reaches d1 x4 (input pair 160 um2 for that)")
r('Rb1','vt','p',500,"Rb1: lower leg of the error divider, on vt itself, so that no string mismatch reaches d1 (no current at balance)")
m(N,'Mi1a','da1','p','tl1','vss',8,20,1,"Mi1a, Mi1b OTA1 input pair, weak inversion (gm ~0.5 uS)")
m(N,'Mi1b','v1','vt','tl1','vss',8,20,1,"Mi1b: v1 rises when d1 is above target (less sink)")
m(PL,'Ml1a','da1','da1','vdd','vdd',4,8,1,"Ml1a, Ml1b mirror load, lvt so the pair keeps V_DS at ss_cold")
m(PL,'Ml1b','v1','da1','vdd','vdd',4,8,1,"Ml1b mirror output")
r('Rz1','c1','v1',1100,"R_z1 C_z1 = 66 us: the first zero sits on f_L; res_high_po and MIM like R_B and C2, so it follows f_L over the R and C corners")
c('Cz1','c1','vdd',173,"C_z1 60 pF: integrator 1; to vdd, the rail c1 works near, so a supply step or ramp carries it along")
m(NL,'Mk1','c1','c1','vtq','vss',0.5,4,1,"Mk1, Mk2 clamp c1 to vtq +-~0.5 V, so a long overload stores a bounded error")
m(N,'Mk2','vtq','vtq','c1','vss',0.5,4,1,"Mk2: lower clamp; regular Vt, so that c1 rests near its working level while en is low")
group("follower and divider into OTA2")
m(NL,'Mf1','vdd','v1','f1','vss',2,2,1,"Mf1 follower: keeps the divider off v1, which would make integrator 1 leak")
m(NL,'Mf2','vdd','vth','r2','vss',2,2,1,"Mf2 replica follower from vth: centres v1's range, which moves ~0.3 V over 0-20 uA through OTA2's finite gain")
r('Rd1','t2','f1',2000,"Rd1:Rd2 = 9:1: OTA2 sees (v1 - vth)/10, the gain that places the crossing; OTA2's offset only moves v1")
r('Rd2','r2','t2',220,"Rd2: lower leg")
group("OTA2: integrator 2 with the second zero, V->I drive")
m(NL,'Mi2a','da2','t2','tl2','vss',8,20,1,"Mi2a, Mi2b OTA2 input pair, lvt for the low input level")
m(NL,'Mi2b','v2','r2','tl2','vss',8,20,1,"Mi2b: v2 rises with v1 (less sink)")
m(PL,'Ml2a','da2','da2','vdd','vdd',4,8,1,"Ml2a, Ml2b mirror load")
m(PL,'Ml2b','v2','da2','vdd','vdd',4,8,1,"Ml2b mirror output")
r('Rz2','c2','v2',1750,"R_z2 C_z2 = 175 us: second zero near 0.9 kHz, a third of the crossing; R_z2 kept low because OTA2's noise current flows in it")
c('Cz2','c2','vdd',224,"C_z2 100 pF to vdd, so v2 follows the supply like Mvi's source")
c('Cp','v2','vdd',22,"Cp 1 pF with Mvi's gate: pole near 60 kHz that filters OTA2 and R_z2 noise above 100 kHz")
group("windows: large-signal path, idle inside d1's room")
m(N,'Mwht','twh','ib_srv','vss','vss',1,10,1,"Mwht window tail ~0.2 uA")
m(N,'Mwh1','nwa','d1s','twh','vss',1,2,1,"Mwh1, Mwh2: d1 above vth steers the tail into Mwhd")
m(N,'Mwh2','vdd','vth','twh','vss',1,2,1,"Mwh2 reference side")
m(P,'Mwhd','nwa','nwa','vdd','vdd',2,1,1,"Mwhd diode: conducts only past the bleed, so the path is dead inside the window")
m(P,'Mwhb','nwa','pm','vdd','vdd',0.5,4,1,"Mwhb bleed ~60 nA: the dead zone (about 30 mV past vth)")
m(P,'Mwhm','c2','nwa','vdd','vdd',10.8,1,2,"Mwhm: pushes c2 up with 3x Mwlo's pull (the sink falls at ~90 uA/ms at tt with d1 0.25 V high), so 20 -> 0 uA recovers within 1 ms at ss_cold; a lower window as strong overshoots d1 into M3 under flicker")
m(P,'Mwhp','v2','nwa','vdd','vdd',1.26,1,1,"Mwhp: a tenth of it into v2, through R_z2: the window path gets the servo's zero, without which it rings against the plant's integrator")
m(P,'Mhh','tl1','nwa','vdd','vdd',0.5,1,1,"Mhh: feeds OTA1's tail while the window is open, so integrator 1 holds and stores no error")
m(N,'Mwlt','twl','ib_srv','vss','vss',1,10,1,"Mwlt window tail ~0.2 uA")
m(N,'Mwl1','vdd','d1s','twl','vss',1,2,1,"Mwl1, Mwl2: d1 below vtl steers the tail into Mwld")
m(N,'Mwl2','nwb','vtl','twl','vss',1,2,1,"Mwl2 reference side")
m(P,'Mwld','nwb','nwb','vdd','vdd',2,1,1,"Mwld diode past the bleed")
m(P,'Mwlb','nwb','pm','vdd','vdd',0.5,4,1,"Mwlb bleed ~60 nA")
m(P,'Mwlm','nwc','nwb','vdd','vdd',2,1,1,"Mwlm, Mwln, Mwlo: turn the current round to pull c2 down")
m(N,'Mwln','nwc','nwc','vss','vss',1,1,1,"Mwln diode")
m(N,'Mwlo','c2','nwc','vss','vss',3.6,1,1,"Mwlo: pulls c2 down (sink rises)")
m(N,'Mwlp','v2','nwc','vss','vss',0.42,1,1,"Mwlp: a tenth into v2, as Mwhp")
m(P,'Mhl','tl1','nwb','vdd','vdd',0.5,1,1,"Mhl: holds integrator 1, as Mhh")
group("V->I and sink")
r('Rvi','svi','vdd',20,"Rvi ~21 kOhm: degenerates Mvi so the servo gain does not follow the sunk current")
m(PL,'Mvi','q1','v2','svi','svi',64,1,8,"Mvi: own well (no body effect), wide, so 20 uA plus I_off fits above OTA2's floor at ss_cold, 1.62 V")
r('Rgo','goff','ib_srv',1000,"Rgo, Cgo: filter the bias line of Moff")
c('Cgo','goff','vss',30,"Cgo 1.8 pF")
m(N,'Moff','q1','goff','soff','vss',8,4,1,"Moff offset current ~1.5 uA: keeps Mvi biased at zero ambient, so the gain holds there")
r('Roff','soff','vss',25,"Roff: degenerates Moff, which lowers its noise into q1")
m(N,'Mqn','q1','q1','sq','vss',16,1,2,"Mqn sink mirror diode, 1:1 with Ms: the V->I noise is not multiplied")
r('Rqn','sq','vss',5.3,"Rqn = Rs")
c('Cq','q1','vss',50,"Cq 5 pF: with Mqn at the idle current a pole near 70 kHz filters the sink at zero ambient")
m(N,'Ms','in','q1','ss','vss',16,1,2,"Ms ambient sink at in: up to 20 uA, degenerated by Rs (room at in caps Rs near 6 kOhm)")
r('Rs','ss','vss',5.3,"Rs: sink degeneration; its noise sets the noise with ambient")
group("wake: c2 and v2 preset to the zero-sink edge, c1 to vtc, after en rises and after supply-good rises (bias_dist's wake pulse); lengths from the wake bench (10 us ramp, zero ambient, five corners)")
def timer(what, names, node, out, outb, cap_w, cap_pf, lasts):
    """A preset timer: ~20 nA from Mpm's copy into a MIM; en low or the wake pulse
    (bias_dist: supply-good rising) empties it; two inverters give out (high) and
    outb (low) while the ramp is under the threshold. Its length goes as C vdd / I_ref."""
    src, cap, rst, rsw, ip1, in1, ip2, in2 = names
    m(P,src,node,'pm','vdd','vdd',0.42,20,1,f"{src} ~20 nA into {cap}: preset {what} ends {lasts} after a 10 us supply ramp (wake bench)")
    c(cap,node,'vss',cap_w,f"{cap} {cap_pf} pF")
    m(N,rst,node,'enb','vss','vss',0.42,0.15,1,f"{rst}: en low empties {cap} (preset on)")
    m(N,rsw,node,'wake','vss','vss',0.42,0.15,1,f"{rsw}: the wake pulse empties {cap} as the supply turns good, and again after each dip below supply-good's falling trip; an edge, not a level, so the operating point sees the timer run out")
    m(P,ip1,out,node,'vdd','vdd',0.42,1,1,f"{ip1}, {in1} inverter: {out} high while {node} is low; L = 1 keeps the crowbar current of the slow ramp to a few uA")
    m(N,in1,out,node,'vss','vss',0.42,1,1,in1)
    m(P,ip2,outb,out,'vdd','vdd',0.42,0.15,1,f"{ip2}, {in2} inverter: {outb} low while preset {what} is on")
    m(N,in2,outb,out,'vss','vss',0.42,0.15,1,in2)
timer("A (c2, v2; once the bias lines have settled)", ('Mta','Cta','Mra','Mrwa','Mia','Mna','Mib','Mnb'), 'nta', 'wa', 'wab', 41, 3.4, "77 us (ff_cold) to 119 us (ss_hot), 89 us at tt,")
timer("B (c1; once vth has settled)", ('Mtb','Ctb','Mrb2','Mrwb','Mic','Mnc','Mid','Mnd2'), 'ntb', 'wb', 'wbb', 52, 5.4, "122 us (ff_cold) to 189 us (ss_hot), 142 us at tt,")
r('Rvr','svr','vdd',20,"Rvr, Mvr, Mor, Ror: replica of the V->I at its offset current, on only during preset A (1.9 uA): nr is v2 at the zero-sink edge")
m(PL,'Mvr','nr','nr','svr','svr',64,1,8,"Mvr diode, as Mvi: its gm (~30 uS) settles C_z2 in ~5 us")
m(N,'Mor','nr','goff','sor','vss',8,4,1,"Mor, as Moff")
m(N,'Mors','sor','wa','sro','vss',4,0.15,1,"Mors: the replica's current only while preset A is on")
r('Ror','sro','vss',25,"Ror, as Roff")
m(P,'Msc2','c2','wab','nr','vdd',2,0.5,1,"Msc2, Msv2: c2 and v2 to nr; wide, since on a slow ramp the preset starts at ~1.3 V with c2 mid-rail (0.42/1 passed ~0.1 uA there at ss_cold and c2 never reached nr); off leakage still far under OTA2's 20 nA. With en low nr sits at vdd (no bias): c2 parks at zero sink, as before")
m(P,'Msv2','v2','wab','nr','vdd',2,0.5,1,"Msv2")
m(P,'Msc1','c1','wbb','vtc','vdd',2,0.5,1,"Msc1, as Msc2: c1 to vtc, its working level at 10 uA, so a wake starts with integrator 1 near rest, not where it drifted while unbiased")
group("en clamp")
m(P,'Mip','enb','en','vdd','vdd',1,0.15,1,"Mip, Min inverter: en_b for the input clamp")
m(N,'Min','enb','en','vss','vss',0.5,0.15,1,"Min inverter pull-down")
m(N,'Mcl','in','enb','vss','vss',1,0.5,1,"Mcl holds in at vss while en is low, so light cannot lift M1's gate above the supply")

wires = [('Cw_in','in',20),('Cw_d1s','d1s',20),('Cw_v1','v1',10),('Cw_v2','v2',10)]
out = []
out.append('v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}')
out.append('T {amb_sink: input bias R_B from V_b1; type-2 ambient servo (two integrators, zeros from res_high_po and MIM), window path for large steps, PMOS V->I, 1:1 sink mirror; wake presets; en clamp of in. Generated by tools/amb_sink_sch.py} 0 -260 0 0 0.4 0.4 {}')
for i,(dirn,lab) in enumerate([('iopin','vdd'),('iopin','vss'),('ipin','en'),('iopin','in'),('ipin','d1s'),('iopin','ib_srv'),('ipin','wake')]):
    out.append(f'C {{devices/{dirn}.sym}} -300 {-200+20*i} 0 0 {{name=p{i+1} lab={lab}}}')
k = 0
def lab(x, y, flip, name):
    global k; k += 1
    return f'C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{k} lab={name}}}'
gi = 0; row = -1; col = 0
for i,(kind,name,t,p,note) in enumerate(dev):
    while gi < len(groups) and groups[gi][0] == i:
        row += 1; col = 0
        out.append(f'T {{{groups[gi][1]}}} -300 {row*400-60} 0 0 0.3 0.3 {{}}')
        gi += 1
    x = col*600; y = row*400 + 100 + (col % 2)*150
    x = (col//2)*1000 + (col%2)*0; y = row*400 + 50 + (col%2)*170
    col += 1
    if kind in (N,P,NL,PL):
        d,g,s,b = t
        mdl = kind
        out.append(f'C {{sky130_fd_pr/{mdl}.sym}} {x} {y} 0 0 {{name={name} W={p["W"]} L={p["L"]} nf={p["nf"]} {AD} model={mdl} spiceprefix=X}}')
        top, bot = (d, s) if kind in (N,NL) else (s, d)
        out += [lab(x+20,y-30,1,top), lab(x-20,y,0,g), lab(x+20,y+30,1,bot), lab(x+20,y,1,b)]
    elif kind == R:
        bot, top = t
        out.append(f'C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 {{name={name} L={p["L"]} model=res_high_po_0p35 spiceprefix=X mult=1}}')
        out += [lab(x,y-30,1,top), lab(x,y+30,1,bot), lab(x-20,y,0,'vss')]
    else:
        top, bot = t
        out.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={p["W"]} L={p["W"]} MF=1 spiceprefix=X}}')
        out += [lab(x,y-30,1,top), lab(x,y+30,1,bot)]
    out.append(f'T {{{note}}} {x+60} {y-20} 0 0 0.2 0.2 {{}}')
row += 1
out.append(f'T {{estimated wire loads; they go once the block is drawn}} -300 {row*400-60} 0 0 0.3 0.3 {{}}')
for j,(name,net,val) in enumerate(wires):
    x = j*500; y = row*400 + 50
    out.append(f'C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={val}f footprint=1206 device="estimated wire load"}}')
    out += [lab(x,y-30,1,net), lab(x,y+30,1,'vss')]
open(sys.argv[1],'w').write('\n'.join(out)+'\n')
print(len(dev), 'devices')
