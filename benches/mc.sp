muldiv trimmed and untrimmed transfer error of one mismatch sample

Vdd vdd 0 {vdd}

* TRIM[5:0], one source a bit, at the default code 100000
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* Point 0 is the trim point I1 = I2 = I3 = 10 uA. Points 1 to 9 are I1 and I2 over 1, 4.5
* and 20 uA at I3 = 10 uA, given as log10 of amperes. The point sweep steps by a quarter, and
* only whole values are points.
Vk k 0 0
Bi1 i1s 0 I = pow(10, pwl(v(k), 0, -5.00000, 1, -6.00000, 2, -5.34679, 3, -4.69897, 4, -4.69897, 5, -5.34679, 6, -6.00000, 7, -6.00000, 8, -5.34679, 9, -4.69897))
Bi2 i2s 0 I = pow(10, pwl(v(k), 0, -5.00000, 1, -6.00000, 2, -6.00000, 3, -6.00000, 4, -5.34679, 5, -5.34679, 6, -5.34679, 7, -4.69897, 8, -4.69897, 9, -4.69897))
Ii3 i3s 0 10u
* IBIAS is a parameter with a default of 5 uA, so that make crossings can set it with --at.
.param ibias=5u
Ibias ibias 0 {ibias}

* each input current drawn out of its pin through a meter
Vin1 i1 i1s 0
Vin2 i2 i2s 0
Vin3 i3 i3s 0

Vout i4 0 1.5
Xdut i1 i2 i3 i4 ibias t5 t4 t3 t2 t1 t0 vdd 0 muldiv

* Solve to a relative tolerance of 1e-4, because at the default the operating point at code 26
* of sample 259 of 300 did not converge on the extracted cell at typical.
.option reltol=1e-4

.control
set num_threads=1
set filetype=ascii
set appendwrite

* Vectors made before the first analysis belong to the constant plot, which every later
* analysis can read and update, while a vector made after an analysis stays in its plot.
let untrimmed = 0
let trimmed = 0
let default_trim_pct = 0
let wanted = 0
let first = 0
let supply = 0
let best = 1e3
let trim_code = 0
let trimmed_point_pct = 0
let code = 0
let at_code = 0
let high5 = 0
let high4 = 0
let high3 = 0
let high2 = 0
let high1 = 0
let high0 = 0

* errors at the default code 100000; point 0 is the trim point
dc Vk 0 9 0.25
write pins.raw v(i1) v(i2) v(i3)
let untrimmed = 100*(-i(vout)*i(vin3)/(i(vin1)*i(vin2)) - 1)
let default_trim_pct = untrimmed[0]

* The trim search reads the scale error at the default code, computes the code that the
* nominal segment weights call for, and keeps the best of the five codes around it. I4 goes
* as 1/(0.8 + code/160). Each code is its own operating point, because a sweep that moves
* several bits at once stopped on a loop HBT in some samples.
let wanted = floor((1 + default_trim_pct/100 - 0.8)*160 + 0.5)
let first = (wanted lt 2) ? 0 : ((wanted gt 61) ? 59 : wanted - 2)
let supply = v(vdd)[0]
let best = 1e3
let trim_code = first
let trimmed_point_pct = 0
let code = first
alter Vk dc = 0
while code le first + 4
  let high5 = supply*(floor(code/32) - 2*floor(code/64))
  let high4 = supply*(floor(code/16) - 2*floor(code/32))
  let high3 = supply*(floor(code/8) - 2*floor(code/16))
  let high2 = supply*(floor(code/4) - 2*floor(code/8))
  let high1 = supply*(floor(code/2) - 2*floor(code/4))
  let high0 = supply*(code - 2*floor(code/2))
  alter Vt5 dc = $&high5
  alter Vt4 dc = $&high4
  alter Vt3 dc = $&high3
  alter Vt2 dc = $&high2
  alter Vt1 dc = $&high1
  alter Vt0 dc = $&high0
  op
  let at_code = 100*(-i(vout)*i(vin3)/(i(vin1)*i(vin2)) - 1)
  if abs(at_code) lt best
    let best = abs(at_code)
    let trim_code = code
    let trimmed_point_pct = at_code
  end
  let code = code + 1
end

* errors over the points at the chosen code
let high5 = supply*(floor(trim_code/32) - 2*floor(trim_code/64))
let high4 = supply*(floor(trim_code/16) - 2*floor(trim_code/32))
let high3 = supply*(floor(trim_code/8) - 2*floor(trim_code/16))
let high2 = supply*(floor(trim_code/4) - 2*floor(trim_code/8))
let high1 = supply*(floor(trim_code/2) - 2*floor(trim_code/4))
let high0 = supply*(trim_code - 2*floor(trim_code/2))
alter Vt5 dc = $&high5
alter Vt4 dc = $&high4
alter Vt3 dc = $&high3
alter Vt2 dc = $&high2
alter Vt1 dc = $&high1
alter Vt0 dc = $&high0
dc Vk 0 9 0.25
write pins.raw v(i1) v(i2) v(i3)
let trimmed = 100*(-i(vout)*i(vin3)/(i(vin1)*i(vin2)) - 1)

* signed error of largest magnitude over points 1 to 9
let error_pct = 0
let untrimmed_error_pct = 0
let index = 1
while index le 9
  let row = 4*index
  let at_trimmed = trimmed[row]
  let at_untrimmed = untrimmed[row]
  echo "point $&index: error $&at_trimmed % trimmed, $&at_untrimmed % at the default code"
  let error_pct = (abs(at_trimmed) gt abs(error_pct)) ? at_trimmed : error_pct
  let untrimmed_error_pct = (abs(at_untrimmed) gt abs(untrimmed_error_pct)) ? at_untrimmed : untrimmed_error_pct
  let index = index + 1
end

print default_trim_pct trim_code trimmed_point_pct
print error_pct
print untrimmed_error_pct
.endc

.end
