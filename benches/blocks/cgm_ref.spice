* cgm_ref block test: start-up from zero, settling, supply current, off current
* Run from a folder that holds hdr.spice (benches/blocks/header.sh CORNER) and
* cgm_ref.spice (netlisted from xschem/cgm_ref.sch with top_is_subckt=1).
*
* Four copies of the block, each with its own supply and loads, in one run:
*   X1  vdd ramps 0 -> vdd in 10 us, en tied to the ramping supply; ends at 100 us
*   X2  vdd ramps 0 -> vdd in 1 ms,  en tied to the ramping supply; judged to 1.1 ms
*   X3  vdd up, en low for 50 us, then en steps high with a 10 ns edge; ends at 150 us
*   X4  vdd and en held high: DC operating point only (must not be the zero state)
* Iout is the current into the load on ibn: a diode-connected nfet_01v8 W=2 L=2
* (the next block's input device). ibp is loaded by a diode-connected pfet_01v8
* W=4 L=2 from vdd. Each block's vdd pin is fed through its own 0 V ammeter.
* The ramp run uses uic so that X1 and X2 start with every node at 0 V; the en
* run starts from its DC state (supply up, en low).
* The .op of X4 finds the running state even with the start-up devices M18 and
* M15 removed from the netlist (checked: 4.07 uA at ss_cold, while all three
* transients then stay at pA), so it is the transients that show the zero
* state is left; the .op only shows that it is not where the solver lands.

.include hdr.spice
.include cgm_ref.spice

* ---- X1: 10 us supply ramp
V1 s1 0 PWL(0 0 10u {vdd})
VP1 s1 vd1 0
X1 vd1 0 s1 ibn1 ibp1 cgm_ref
VN1 ibn1 dn1 0
XN1 dn1 dn1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
VB1 dp1 ibp1 0
XP1 dp1 dp1 s1 s1 sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* ---- X2: 1 ms supply ramp
V2 s2 0 PWL(0 0 1m {vdd})
VP2 s2 vd2 0
X2 vd2 0 s2 ibn2 ibp2 cgm_ref
VN2 ibn2 dn2 0
XN2 dn2 dn2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
VB2 dp2 ibp2 0
XP2 dp2 dp2 s2 s2 sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* ---- X3: supply up, en low for 50 us, then a 10 ns edge
V3 s3 0 DC {vdd}
VE3 en3 0 PWL(0 0 50u 0 50.01u {vdd})
VP3 s3 vd3 0
X3 vd3 0 en3 ibn3 ibp3 cgm_ref
VN3 ibn3 dn3 0
XN3 dn3 dn3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
VB3 dp3 ibp3 0
XP3 dp3 dp3 s3 s3 sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* ---- X4: DC, en high (operating point check)
V4 s4 0 DC {vdd}
VP4 s4 vd4 0
X4 vd4 0 s4 ibn4 ibp4 cgm_ref
VN4 ibn4 dn4 0
XN4 dn4 dn4 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
VB4 dp4 ibp4 0
XP4 dp4 dp4 s4 s4 sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* X4's nodes start from the zero state (core gates at their off rails, start-up
* flag low) for the first iterations of the operating point
.nodeset v(x4.nb)=0 v(x4.pb)={vdd} v(x4.vnc)=0 v(x4.vpc)={vdd} v(x4.x)=0

.options method=gear
* Gear integration: with the default trapezoidal rule the branch current of
* the 0 V ammeter on ibn wandered by up to 2 % for 100 us after the en edge
* while the load diode's own drain current and every node voltage were settled
* to 1e-5 (a known weakness of the trapezoidal rule, which does not damp
* the error in capacitive currents)

.control
set num_threads=1
set noaskquit

* DC operating point with en high: the current must not be the zero state
op
let iop_ua = i(VN4)*1e6
let iop_ibp_ua = i(VB4)*1e6
let idd_op_ua = (i(VP4) + i(VB4))*1e6
print iop_ua iop_ibp_ua idd_op_ua

* Run 1, uic: X1 and X2 start with every node at 0 V and their supplies at 0 V
save all @m.x1.xm13.msky130_fd_pr__pfet_01v8[id] @m.x1.xm18.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.xm15.msky130_fd_pr__nfet_01v8[id]
tran 20n 1.1m 0 50n uic

* 1) 10 us ramp: window from 30 us (20 us after the ramp) to 100 us
meas tran i1_fin find i(VN1) at=100u
meas tran i1_max max i(VN1) from=30u to=100u
meas tran i1_min min i(VN1) from=30u to=100u
let iref_final_ua = i1_fin*1e6
let iref_err_pct = 100*max(abs(i1_max - i1_fin), abs(i1_min - i1_fin))/abs(i1_fin)

* 2a) 1 ms ramp: window from 1.02 ms to 1.1 ms
meas tran i2_fin find i(VN2) at=1.1m
meas tran i2_max max i(VN2) from=1.02m to=1.1m
meas tran i2_min min i(VN2) from=1.02m to=1.1m
let iref_final_1ms_ua = i2_fin*1e6
let iref_err_1ms_pct = 100*max(abs(i2_max - i2_fin), abs(i2_min - i2_fin))/abs(i2_fin)

* start-up timing: time to 90 % of the final current (10 us ramp, en edge) and
* the supply at which the 1 ms ramp reaches 50 % of its final current
let thr1 = 0.9*i1_fin
meas tran t1_90 when i(VN1)=$&thr1 cross=1
let t_start_ramp_us = t1_90*1e6
let thr2 = 0.5*i2_fin
meas tran t2_50 when i(VN2)=$&thr2 cross=1
meas tran vdd_start find v(s2) at=$&t2_50
let vdd_start_v = vdd_start

* 3a) supply current once settled (X1 at 100 us): the block's vdd pin plus the
*     current it sinks from ibp, so both outputs are counted
meas tran ivdd1 find i(VP1) at=100u
meas tran iibp1 find i(VB1) at=100u
let idd_ua = (ivdd1 + iibp1)*1e6
let ibp_final_ua = iibp1*1e6
*     start-up path once running (X1 at 100 us): the sense chain (through the
*     enable switch M13) plus the injection devices M18 and M15
meas tran ist13 find @m.x1.xm13.msky130_fd_pr__pfet_01v8[id] at=100u
meas tran ist18 find @m.x1.xm18.msky130_fd_pr__nfet_01v8[id] at=100u
meas tran ist15 find @m.x1.xm15.msky130_fd_pr__nfet_01v8[id] at=100u
let istart_na = (abs(ist13) + abs(ist18) + abs(ist15))*1e9
print iref_err_pct iref_final_ua
print iref_err_1ms_pct iref_final_1ms_ua
print idd_ua ibp_final_ua istart_na
print t_start_ramp_us vdd_start_v

* Run 2, from the DC state at t = 0 (supply up, en low, so the block is off):
* uic is not used here, since it would start the device-internal nodes at 0 V
* under a supply that is already up, which is not a state the block can be in
tran 20n 150u 0 50n

* 2b) en edge at 50 us: window from 70 us to 150 us
meas tran i3_fin find i(VN3) at=150u
meas tran i3_max max i(VN3) from=70u to=150u
meas tran i3_min min i(VN3) from=70u to=150u
let iref_final_en_ua = i3_fin*1e6
let iref_err_en_pct = 100*max(abs(i3_max - i3_fin), abs(i3_min - i3_fin))/abs(i3_fin)
let thr3 = 0.9*i3_fin
meas tran t3_90 when i(VN3)=$&thr3 cross=1
let t_start_en_us = (t3_90 - 50u)*1e6

* 3b) off current: en low, vdd up (X3 at 45 us), the larger of ibn and ibp
meas tran ioffn find i(VN3) at=45u
meas tran ioffp find i(VB3) at=45u
meas tran iddoff find i(VP3) at=45u
let ioff_na = max(abs(ioffn), abs(ioffp))*1e9
let idd_off_na = iddoff*1e9

print iref_err_en_pct iref_final_en_ua t_start_en_us
print ioff_na idd_off_na
.endc
.end
