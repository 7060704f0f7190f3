* model bench, part 1: the whole receiver (transistors) at the corner.
* Filled in and run by model/extract.py from the project's root: @HEADER@,
* @NETLIST@ (the corner's models and the cells under test, from signoff) and
* @DIR@ (the run folder) are replaced by their paths.
* Prints the operating point (block ports, servo nodes) and the soft limits
* from the core's net voltages and the bench replicas' V_DSAT; writes the
* transimpedance from 1 kHz to 1 GHz (the transistors' figure at 1 MHz, and
* the -3 dB corner for the closed-form comparison), at the nominal gain setting
* (100 kOhm, benches/common.inc); then Zt at the other settings compared.
.include @HEADER@
.include @NETLIST@
.include benches/common.inc
.include benches/core_replicas.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
* block ports
let op_in = v(in)
let op_d1 = v(xdut.d1)
let op_g2 = v(xdut.g2)
let op_x = v(xdut.x)
let op_out1 = v(xdut.out1)
let op_out = v(out)
let op_gb = v(xdut.vbp_gb)
let op_cas = v(xdut.vbn_cas)
let op_vx = v(xdut.vbn_x)
let op_vxc = v(xdut.vbn_xc)
let op_vbuf = v(xdut.vbn_buf)
let op_srv = v(xdut.ib_srv)
let op_vg2 = v(xdut.vg2)
let op_ibn = v(xdut.ibn)
let op_ibp = v(xdut.ibp)
let op_en = v(en)
* soft limits: where M4 and M3 leave saturation (d1), where M5's cascode does (x)
let lim_d1_lo = v(xdut.xcore.s1) + @m.xr4.msky130_fd_pr__nfet_01v8[vdsat]
let lim_d1_hi = v(vdd) - abs(@m.xr3.msky130_fd_pr__pfet_01v8[vdsat])
let lim_x_lo = v(xdut.xcore.s5) + @m.xr5c.msky130_fd_pr__nfet_01v8[vdsat]
print op_in op_d1 op_g2 op_x op_out1 op_out op_gb op_cas op_vx op_vxc op_vbuf op_srv op_vg2 op_ibn op_ibp op_en > @DIR@/rx_op.txt
print lim_d1_lo lim_d1_hi lim_x_lo >> @DIR@/rx_op.txt
ac dec 20 1e3 1e9
let zt_re = real(v(out))
let zt_im = imag(v(out))
wrdata @DIR@/rx_ac.txt zt_re zt_im
* the gain settings the model is compared at (their lines written by
* model/extract.py): the gain pins' sources altered to each setting's code,
* and Zt near 1 MHz
@SETTINGRUNS@
.endc
.end
