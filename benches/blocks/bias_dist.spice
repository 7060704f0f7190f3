* Block bench of bias_dist (bias distribution of the receiver core, output
* buffer and ambient-current servo). Run from a folder that holds hdr.spice
* (benches/blocks/header.sh CORNER) and bias_dist.spice (netlisted from
* xschem/bias_dist.sch), as
*   cd RUNDIR && ngspice -b PROJECT/benches/blocks/bias_dist.spice
* Each line is loaded with copies of its loads; figures print as name = value:
*   i_*_ua         current in each load (M3, M4, M5, buffer sink, servo diode)
*   v_s1, v_s5     drains of M1 and M5 (below the cascodes)
*   vg2_below_vdd  vdd - vg2;  rps_mohm: vg2-g2 resistance at 1 Hz, g2 = vg2
*   rf_*_gohm      filter resistance of vbp_gb and vbn_x at their operating point
*   idd_ua         the block's own supply current (the 1 uA sourced into ib_srv excluded)
*   vn_*_nv        noise density of vbp_gb and vbn_x at 100 kHz and 1 MHz
*   off_*          en low: line voltages and load currents
*   t_set_*_us     time after en rises until a line stays within 1 mV of its
*                  final value (g2: within 2 mV of vg2; currents: within 1 %)
.include hdr.spice
.include bias_dist.spice

* supplies: the block's own (vdd) and the loads' (vddl), so idd is the block's
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
* en: dc value for .op, pwl for the transient (low, rises at 2 us)
Ven en 0 dc {vdd} pwl(0 0 2u 0 2.01u {vdd})
* reference currents (ideal, bench only): 5 uA into ibn, 5 uA out of ibp
Iibn 0 ibn 5u
Iibp ibp 0 5u
* input source for .noise only (not connected to the block)
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

* d1 (the wake hold's follower) on M4's drain
X1 vdd 0 en ibn ibp vbp_gb vbn_cas vbn_x vbn_xc vbn_buf ib_srv vg2 g2 d4 wake1 bias_dist

* M3: gain-boost source, drain at vdd-0.5 V
XM3 d3 vbp_gb vddl vddl sky130_fd_pr__pfet_01v8 W=80 L=2 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
Vd3 d3 0 {vdd-0.5}
* M1 + cascode M4, M4's drain at 1.3 V; M1's gate servoed (ideal, bench only) so
* that M1 carries the core's 250 uA at every corner (0.62 V at tt)
XM4 d4 vbn_cas s1 0 sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM1 s1 g1 0 0 sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=40 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
Vd4 d4s 0 1.3
Vm4 d4s d4 0
Bg1 g1a 0 V = max(0, min(1.2, 0.62 + 2e4*(250e-6 - i(Vm4))))
Rg1 g1a g1 100k
Cg1 g1 0 10p
* M5 + cascode M5c, M5c's drain (the follower output x) at 0.95 V
XM5C x5 vbn_xc s5 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM5 s5 vbn_x 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
Vx x 0 0.95
Vm5 x x5 0
* follower M2 (gate load of g2; stand-in size) and Cc from the M4 drain
XM2 vddl g2 x 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
Cc g2 d4 5p
* output buffer sink: self-cascode, top drain at 0.8 V
XMBT bo vbn_buf mb 0 sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMBB mb vbn_buf 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
Vbo bo 0 0.8
* servo input: diode-connected nfet W=2 L=4
Vsv ib_srv sv 0
XMSV sv sv 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* second copy for R_ps: g2 driven by a source at vg2 (dc set in .control), ac 1
Vdd2 vdd2 0 {vdd}
Iibn2 0 ibn2 5u
Iibp2 ibp2 0 5u
X2 vdd2 0 vdd2 ibn2 ibp2 gb2 cas2 vx2 xc2 buf2 srv2 vg2b g2t d1t wake2 bias_dist
Vd1t d1t 0 1.2
Vsrv2 srv2 0 0.7
Vg2t g2t 0 dc 1.55 ac 1
* and vbp_gb, vbn_x held at their operating points for the filter resistance
Vgbt gb2 0 dc 0.4 ac 0
Vxt vx2 0 dc 0.85 ac 0

.control
set num_threads=1
* GMIN across every junction would put pA artifacts on the GOhm nodes
option gmin=1e-15
option numdgt=7
* ---- en high: operating point
op
let i_m3_ua = i(vd3)*1e6
let i_m4_ua = i(vm4)*1e6
let i_m5_ua = i(vm5)*1e6
let i_buf_ua = -i(vbo)*1e6
let i_srv_ua = i(vsv)*1e6
let v_s1 = v(s1)
let v_s5 = v(s5)
let v_g1 = v(g1)
let vg2_below_vdd = v(vdd) - v(vg2)
let g2_minus_vg2_mv = (v(g2) - v(vg2))*1e3
let idd_pin_ua = -i(vdd)*1e6
let idd_ua = idd_pin_ua - i_srv_ua
let vbp_gb = v(vbp_gb)
let vbn_cas = v(vbn_cas)
let vbn_x = v(vbn_x)
let vbn_xc = v(vbn_xc)
let vbn_buf = v(vbn_buf)
let vg2 = v(vg2)
let ib_srv_v = v(ib_srv)
let m5_vds_minus_vdsat = v(s5) - @m.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let m1_vds_minus_vdsat = v(s1) - @m.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let gb_line_offset_mv = (v(vbp_gb) - v(x1.dgb))*1e3
let x_line_offset_mv = (v(vbn_x) - v(x1.dx))*1e3
print i_m3_ua i_m4_ua i_m5_ua i_buf_ua i_srv_ua v_s1 v_s5 v_g1 vg2_below_vdd g2_minus_vg2_mv idd_ua idd_pin_ua
print vbp_gb vbn_cas vbn_x vbn_xc vbn_buf vg2 ib_srv_v m5_vds_minus_vdsat m1_vds_minus_vdsat gb_line_offset_mv x_line_offset_mv
* line voltages for the filter-resistance test
set op_gb = $&vbp_gb
set op_x = $&vbn_x
let op_vg2b = v(vg2b)
* ---- R_ps: g2 of the second copy held at its vg2; the filter resistance of
* vbp_gb and vbn_x with the lines held at their operating points
alter vgbt dc = $op_gb
alter vxt dc = $op_x
alter vg2t dc = $&op_vg2b
op
let op_vg2b = v(vg2b)
alter vg2t dc = $&op_vg2b
ac lin 1 1 1
let rps_mohm = 1/real(-i(vg2t))/1e6
let f_hp_hz = 1/(2*pi*rps_mohm*1e6*5e-12)
print rps_mohm f_hp_hz
alter vg2t acmag = 0
alter vgbt acmag = 1
ac lin 1 1 1
let rf_gb_gohm = 1/real(-i(vgbt))/1e9
print rf_gb_gohm
alter vgbt acmag = 0
alter vxt acmag = 1
ac lin 1 1 1
let rf_x_gohm = 1/real(-i(vxt))/1e9
print rf_x_gohm
* ---- line noise
noise v(vbp_gb) vnin dec 1 100k 1Meg
setplot previous
let vn_gb_100k_nv = onoise_spectrum[0]*1e9
let vn_gb_1m_nv = onoise_spectrum[1]*1e9
print vn_gb_100k_nv vn_gb_1m_nv
noise v(vbn_x) vnin dec 1 100k 1Meg
setplot previous
let vn_x_100k_nv = onoise_spectrum[0]*1e9
let vn_x_1m_nv = onoise_spectrum[1]*1e9
print vn_x_100k_nv vn_x_1m_nv
* ---- en low (off_idd_ua is the bench's ideal 5 uA out of ibp, now drawn from vdd
* through the switch that ties ibp to vdd; the block itself draws nA)
alter ven dc = 0
op
let off_vbp_gb = v(vbp_gb)
let off_vbn_cas = v(vbn_cas)
let off_vbn_x = v(vbn_x)
let off_vbn_xc = v(vbn_xc)
let off_vbn_buf = v(vbn_buf)
let off_vg2 = v(vg2)
let off_g2 = v(g2)
let off_i_m3_ua = i(vd3)*1e6
let off_i_m4_ua = i(vm4)*1e6
let off_i_m5_ua = i(vm5)*1e6
let off_i_buf_ua = -i(vbo)*1e6
let off_i_srv_ua = i(vsv)*1e6
let off_idd_ua = -i(vdd)*1e6
print off_vbp_gb off_vbn_cas off_vbn_x off_vbn_xc off_vbn_buf off_vg2 off_g2
print off_i_m3_ua off_i_m4_ua off_i_m5_ua off_i_buf_ua off_i_srv_ua off_idd_ua
* ---- wake-up: en rises at 2 us
let half = v(vdd)/2
set halfv = $&half
tran 20n 100u
* settled = within 1 mV (currents: 1 %) of the value at the end of the run
let nend = length(time)-1
let e_gb = abs(v(vbp_gb) - v(vbp_gb)[nend])
let e_cas = abs(v(vbn_cas) - v(vbn_cas)[nend])
let e_x = abs(v(vbn_x) - v(vbn_x)[nend])
let e_xc = abs(v(vbn_xc) - v(vbn_xc)[nend])
let e_buf = abs(v(vbn_buf) - v(vbn_buf)[nend])
let e_g2 = abs(v(g2) - v(vg2))
let e_im3 = abs(i(vd3)/i(vd3)[nend] - 1)
let e_im5 = abs(i(vm5)/i(vm5)[nend] - 1)
meas tran t_gb when e_gb=1m cross=last
meas tran t_cas when e_cas=1m cross=last
meas tran t_x when e_x=1m cross=last
meas tran t_xc when e_xc=1m cross=last
meas tran t_buf when e_buf=1m cross=last
meas tran t_g2 when e_g2=2m cross=last
meas tran t_im3 when e_im3=0.01 cross=last
meas tran t_im5 when e_im5=0.01 cross=last
let t_set_gb_us = (t_gb-2u)*1e6
let t_set_cas_us = (t_cas-2u)*1e6
let t_set_x_us = (t_x-2u)*1e6
let t_set_xc_us = (t_xc-2u)*1e6
let t_set_buf_us = (t_buf-2u)*1e6
let t_set_g2_us = (t_g2-2u)*1e6
let t_set_i_m3_us = (t_im3-2u)*1e6
let t_set_i_m5_us = (t_im5-2u)*1e6
let g2_err_end_mv = (v(g2)[nend] - v(vg2)[nend])*1e3
print t_set_gb_us t_set_cas_us t_set_x_us t_set_xc_us t_set_buf_us t_set_g2_us t_set_i_m3_us t_set_i_m5_us g2_err_end_mv
.endc
.end
