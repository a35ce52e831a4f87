muldiv trimmed and untrimmed transfer error of one mismatch sample

Vdd vdd 0 {vdd}

* TRIM[5:0] follows the code voltage, one bit a source. Each bit ramps over the last code
* before it changes, so that a sweep of the code in quarter steps moves every node smoothly
* and takes whole codes at whole values.
Vcode code 0 32
Bt5 t5 0 V = v(vdd)*(min(max((v(code) - 64*floor(v(code)/64)) - 31, 0), 1) - min(max((v(code) - 64*floor(v(code)/64)) - 63, 0), 1))
Bt4 t4 0 V = v(vdd)*(min(max((v(code) - 32*floor(v(code)/32)) - 15, 0), 1) - min(max((v(code) - 32*floor(v(code)/32)) - 31, 0), 1))
Bt3 t3 0 V = v(vdd)*(min(max((v(code) - 16*floor(v(code)/16)) - 7, 0), 1) - min(max((v(code) - 16*floor(v(code)/16)) - 15, 0), 1))
Bt2 t2 0 V = v(vdd)*(min(max((v(code) - 8*floor(v(code)/8)) - 3, 0), 1) - min(max((v(code) - 8*floor(v(code)/8)) - 7, 0), 1))
Bt1 t1 0 V = v(vdd)*(min(max((v(code) - 4*floor(v(code)/4)) - 1, 0), 1) - min(max((v(code) - 4*floor(v(code)/4)) - 3, 0), 1))
Bt0 t0 0 V = v(vdd)*(min(max((v(code) - 2*floor(v(code)/2)) - 0, 0), 1) - min(max((v(code) - 2*floor(v(code)/2)) - 1, 0), 1))

* Point 0 is the trim point I1 = I2 = I3 = 10 uA. Points 1 to 9 are I1 and I2 over 1, 4.5
* and 20 uA at I3 = 10 uA, given as log10 of amperes. The point sweep steps by a quarter, and
* only whole values are points.
Vk k 0 0
Bi1 i1s 0 I = pow(10, pwl(v(k), 0, -5.00000, 1, -6.00000, 2, -5.34679, 3, -4.69897, 4, -4.69897, 5, -5.34679, 6, -6.00000, 7, -6.00000, 8, -5.34679, 9, -4.69897))
Bi2 i2s 0 I = pow(10, pwl(v(k), 0, -5.00000, 1, -6.00000, 2, -6.00000, 3, -6.00000, 4, -5.34679, 5, -5.34679, 6, -5.34679, 7, -4.69897, 8, -4.69897, 9, -4.69897))
Ii3 i3s 0 10u
Ibias ibias 0 5u

* each input current drawn out of its pin through a meter
Vin1 i1 i1s 0
Vin2 i2 i2s 0
Vin3 i3 i3s 0

Vout i4 0 1.5
Xdut i1 i2 i3 i4 ibias t5 t4 t3 t2 t1 t0 vdd 0 muldiv

.control
set num_threads=1

* errors at the default code 100000; point 0 is the trim point
dc Vk 0 9 0.25
let untrimmed = 100*(-i(vout)*i(vin3)/(i(vin1)*i(vin2)) - 1)
let default_trim_pct = untrimmed[0]

* The trim search reads the scale error at the default code, computes the code that the
* nominal segment weights call for, and keeps the best of the five codes around it. I4 goes
* as 1/(0.8 + code/160).
let wanted = floor((1 + default_trim_pct/100 - 0.8)*160 + 0.5)
let first = (wanted lt 2) ? 0 : ((wanted gt 61) ? 59 : wanted - 2)
let last = first + 4
alter Vk dc = 0
dc Vcode $&first $&last 0.25
let trim_err = 100*(-i(vout)*i(vin3)/(i(vin1)*i(vin2)) - 1)
let codes = v(code)
let whole = abs(codes - floor(codes + 0.5)) lt 1e-6
let best = vecmin(abs(trim_err) + 1e3*(1 - whole))
let trim_code = vecmax((abs(trim_err) le best)*whole*(codes + 1)) - 1
let trimmed_point_pct = vecmax((abs(trim_err) le best)*whole*(trim_err + 1e3)) - 1e3

* errors over the points at the chosen code
alter Vcode dc = $&trim_code
dc Vk 0 9 0.25
let trimmed = 100*(-i(vout)*i(vin3)/(i(vin1)*i(vin2)) - 1)

* Each dc run opens a new plot, so the first two are named: dc1 at the default code, dc2 the search.
let untrimmed = dc1.untrimmed
let default_trim_pct = dc1.default_trim_pct
let trim_code = dc2.trim_code
let trimmed_point_pct = dc2.trimmed_point_pct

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
