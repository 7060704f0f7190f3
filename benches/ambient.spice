* ambient: mid-band transimpedance with 10 uA DC photocurrent minus its
* zero-ambient value; |V(d1)/I| at 120 Hz at 10 uA (F2); with en low and
* 10 uA of light, the input stays below the supply (room vdd - V(in)).
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc 0 ac 1
.control
ac dec 20 10 1e8
meas ac z0 find vdb(out) at=1e6
set z0val = "$&z0"
* 10 uA reached in 1 uA steps from the solved zero-ambient point (DC
* continuation; larger steps stall the solver at ss_cold)
foreach iv 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6 9e-6 10e-6
  alter Iph dc = $iv
  op
end
ac dec 20 10 1e8
meas ac z10 find vdb(out) at=1e6
meas ac d1i find vdb(xdut.d1) at=120
let zt_shift_db = z10 - $z0val
let d1_per_i_120_dbohm = d1i
echo "zt_shift_db = $&zt_shift_db"
echo "zt_0_dbohm = $z0val"
echo "zt_10u_dbohm = $&z10"
echo "d1_per_i_120_dbohm = $&d1_per_i_120_dbohm"
alter Ven dc=0
op
let vin_off_v = v(in)
let vin_off_room_v = v(vdd) - v(in)
echo "vin_off_v = $&vin_off_v"
echo "vin_off_room_v = $&vin_off_room_v"
.endc
.end
