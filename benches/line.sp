muldiv line sensitivity of I4 over the supply

Vdd vdd 0 {vdd}
Ii1 i1 0 10u
Ii2 i2 0 10u
Ii3 i3 0 10u
* IBIAS is a parameter with a default of 5 uA, so that make crossings can set it with --at.
.param ibias=5u
Ibias ibias 0 {ibias}
Vout i4 0 1.5
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 muldiv

.control
set num_threads=1
set filetype=ascii

dc Vdd 2.7 3.6 0.1
write pins.raw v(i1) v(i2) v(i3)
let i4 = -i(vout)
let supply = v(vdd)
let sens_pct_per_v = 0
let index = 0
while index lt length(i4) - 1
  let next = index + 1
  let slope = abs(i4[next] - i4[index])/(supply[next] - supply[index])/(0.5*(i4[next] + i4[index]))*100
  let from_v = supply[index]
  let to_v = supply[next]
  echo "VDD $&from_v to $&to_v V: $&slope %/V"
  let sens_pct_per_v = (slope gt sens_pct_per_v) ? slope : sens_pct_per_v
  let index = next
end

print sens_pct_per_v
.endc

.end
