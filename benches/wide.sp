muldiv transfer error with I1, then I2, swept from 10 nA to 100 uA

Vdd vdd 0 {vdd}

* Points 0 to 12 sweep I1 up at I2 = 10 uA, points 13 to 25 sweep I2 down at I1 = 10 uA,
* I3 stays at 10 uA. The currents are given as log10 of amperes and move geometrically between
* points. The sweep steps by a quarter, and only whole values of k are points.
Vk k 0 0
Bi1 i1s 0 I = pow(10, pwl(v(k),
+ 0, -8.00000, 1, -7.69897, 2, -7.30103, 3, -7.00000, 4, -6.69897, 5, -6.30103, 6, -6.00000, 7, -5.69897, 8, -5.30103, 9, -5.00000, 10, -4.69897,
+ 11, -4.30103, 12, -4.00000, 13, -5.00000, 25, -5.00000))
Bi2 i2s 0 I = pow(10, pwl(v(k),
+ 0, -5.00000, 12, -5.00000, 13, -4.00000, 14, -4.30103, 15, -4.69897, 16, -5.00000, 17, -5.30103, 18, -5.69897, 19, -6.00000, 20, -6.30103,
+ 21, -6.69897, 22, -7.00000, 23, -7.30103, 24, -7.69897, 25, -8.00000))
Ii3 i3s 0 10u
* IBIAS is a parameter with a default of 5 uA, so that make crossings can set it with --at.
.param ibias=5u
Ibias ibias 0 {ibias}

* each input current drawn out of its pin through a meter
Vin1 i1 i1s 0
Vin2 i2 i2s 0
Vin3 i3 i3s 0

Vout i4 0 1.5
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 muldiv

.control
set num_threads=1
set filetype=ascii

dc Vk 0 25 0.25
write pins.raw v(i1) v(i2) v(i3)
let err = 100*(-i(vout)*i(vin3)/(i(vin1)*i(vin2)) - 1)
let point = v(k)
let whole = abs(point - floor(point + 0.5)) lt 1e-6
let error_pct = vecmax(abs(err)*whole)
let x_headroom_v = vecmin(v(vdd) - v(xdut.x) + 10*(1 - whole))

let drawn1 = i(vin1)
let drawn2 = i(vin2)
let index = 0
while index le 25
  let row = 4*index
  let at1 = drawn1[row]
  let at2 = drawn2[row]
  let at_error = err[row]
  echo "point $&index: I1 $&at1 I2 $&at2 error $&at_error %"
  let index = index + 1
end

print error_pct
print x_headroom_v
.endc

.end
