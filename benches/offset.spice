* offset: the servo's offset referred to d1, d1 minus its target at zero
* ambient (S3), from the operating point alone, since its row runs over 30
* mismatch samples (the servo bench prints the same figure at the corners).
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Iph vdd pdj dc 0
.control
op
let d1off = 1000*(v(xdut.d1) - v(xdut.xamb.vt))
echo "d1_offset_mv = $&d1off"
.endc
.end
