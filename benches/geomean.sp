geometric-mean loop error over the input grid

.option itl2=200

Vdd vdd 0 {vdd}

* One dc sweep of the point index k visits the grid of I1 and I2 over 1, 2, 4.5, 10 and 20 uA in
* a serpentine order, as the muldiv transfer bench does. Only whole values of k are points.
Vk k 0 0
Bi1 i1s 0 I = pow(10, pwl(v(k),
+ 0, -6.00000, 1, -5.69897, 2, -5.34679, 3, -5.00000, 4, -4.69897, 5, -4.69897, 6, -5.00000, 7, -5.34679,
+ 8, -5.69897, 9, -6.00000, 10, -6.00000, 11, -5.69897, 12, -5.34679, 13, -5.00000, 14, -4.69897, 15, -4.69897,
+ 16, -5.00000, 17, -5.34679, 18, -5.69897, 19, -6.00000, 20, -6.00000, 21, -5.69897, 22, -5.34679, 23, -5.00000,
+ 24, -4.69897))
Bi2 i2s 0 I = pow(10, pwl(v(k),
+ 0, -6.00000, 1, -6.00000, 2, -6.00000, 3, -6.00000, 4, -6.00000, 5, -5.69897, 6, -5.69897, 7, -5.69897,
+ 8, -5.69897, 9, -5.69897, 10, -5.34679, 11, -5.34679, 12, -5.34679, 13, -5.34679, 14, -5.34679, 15, -5.00000,
+ 16, -5.00000, 17, -5.00000, 18, -5.00000, 19, -5.00000, 20, -4.69897, 21, -4.69897, 22, -4.69897, 23, -4.69897,
+ 24, -4.69897))
Ibias ibias 0 5u

* each input current drawn out of its pin through a meter
Vin1 i1 i1s 0
Vin2 i2 i2s 0

* output pin held at 1.5 V
Vout i3 0 1.5
Xdut i1 i2 i3 ibias vdd 0 geomean

.control
set num_threads=1
set filetype=ascii

dc Vk 0 24 0.25
let err = 100*(-i(vout)/sqrt(i(vin1)*i(vin2)) - 1)
let point = v(k)
let whole = abs(point - floor(point + 0.5)) lt 1e-6
let error_pct = vecmax(abs(err)*whole)

let drawn1 = i(vin1)
let drawn2 = i(vin2)
let index = 0
while index le 24
  let row = 4*index
  let at1 = drawn1[row]
  let at2 = drawn2[row]
  let at_error = err[row]
  echo "point $&index: I1 $&at1 I2 $&at2 error $&at_error %"
  let index = index + 1
end

print error_pct
.endc

.end
