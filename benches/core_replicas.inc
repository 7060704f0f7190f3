* Bench replicas of the core's devices, for V_DSAT from net voltages.
* Each replica has the model, W, L and nf of its device in tia_core; unity
* VCVS copy the DUT's nets onto its terminals. A VCVS draws no current from
* what it senses, so the replicas do not load the receiver: they are the
* bench's measuring instruments, not parts between the IP's blocks. The nets
* exist on the schematic and on the extracted core alike, while the core's own
* devices are renumbered by extraction. Under mismatch a replica takes its own
* draw: it gives the nominal device's V_DSAT at the DUT's voltages.
* Rooms (V_DS - V_DSAT; V_SD - V_DSAT for M3) are formed by the benches:
*   M1  s1 - vdsat(xr1)          M4  d1 - s1 - vdsat(xr4)
*   M3  vdd - d1 - |vdsat(xr3)|  M2  out1 - xs - vdsat(xr2)
*   M5  s5 - vdsat(xr5)          M5c xs - s5 - vdsat(xr5c)
* (xs: the follower's source, which R_s joins to x at the low gains)
* terminal copies
Ec_in   rp_in   0 in            0 1
Ec_s1   rp_s1   0 xdut.xcore.s1 0 1
Ec_d1   rp_d1   0 xdut.d1       0 1
Ec_vdd  rp_vdd  0 vdd           0 1
Ec_cas  rp_cas  0 xdut.vbn_cas  0 1
Ec_gb   rp_gb   0 xdut.vbp_gb   0 1
Ec_g2   rp_g2   0 xdut.g2       0 1
Ec_xs   rp_xs   0 xdut.xcore.xs 0 1
Ec_out1 rp_out1 0 xdut.out1     0 1
Ec_s5   rp_s5   0 xdut.xcore.s5 0 1
Ec_vx   rp_vx   0 xdut.vbn_x    0 1
Ec_vxc  rp_vxc  0 xdut.vbn_xc   0 1
* M1 input
Xr1 rp_s1 rp_in 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=40 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* M4 cascode
Xr4 rp_d1 rp_cas rp_s1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* M3 load
Xr3 rp_d1 rp_gb rp_vdd rp_vdd sky130_fd_pr__pfet_01v8 L=2 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* M2 follower
Xr2 rp_out1 rp_g2 rp_xs 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* M5c x sink cascode
Xr5c rp_xs rp_vxc rp_s5 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* M5 x sink
Xr5 rp_s5 rp_vx 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
