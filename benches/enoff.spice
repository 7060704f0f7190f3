* enoff: supply current with en low and no light, at the 500 kOhm setting (every
* gain pin high) and at 25 kOhm (none): the gain pins' drivers, soft starts and
* ramp sources draw nothing while the bias is off.
.include benches/common.inc
Vdd vdd 0 {vdd}
Ven en_s 0 0
Iph vdd pdj dc 0
.control
foreach setting 500 25
  alterparam setting = $setting
  reset
  op
  let idd = -1e6*i(vdd)
  echo "idd_off_{$setting}k_ua = $&idd"
end
.endc
.end
