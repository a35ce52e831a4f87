squaring-reciprocal loop error over I1 and I2

.option itl2=200

Vdd vdd 0 {vdd}

* Points 0 to 6 take I1 over 2, 3, 4.5, 6.5, 10, 14 and 20 uA at I2 = 10 uA, and points 7 to 11
* take I2 over 5, 7, 10, 14 and 20 uA at I1 = 10 uA, as log10 of amperes. Only whole values of
* the point index k are points.
Vk k 0 0
Bi1 i1s 0 I = pow(10, pwl(v(k),
+ 0, -5.69897, 1, -5.52288, 2, -5.34679, 3, -5.18709, 4, -5.00000, 5, -4.85387, 6, -4.69897,
+ 7, -5.00000, 8, -5.00000, 9, -5.00000, 10, -5.00000, 11, -5.00000))
Bi2 i2s 0 I = pow(10, pwl(v(k),
+ 0, -5.00000, 1, -5.00000, 2, -5.00000, 3, -5.00000, 4, -5.00000, 5, -5.00000, 6, -5.00000,
+ 7, -5.30103, 8, -5.15490, 9, -5.00000, 10, -4.85387, 11, -4.69897))
Ibias ibias 0 5u

* each input current drawn out of its pin through a meter
Vin1 i1 i1s 0
Vin2 i2 i2s 0

* output pin held at 1.5 V
Vout i3 0 1.5
Xdut i1 i2 i3 ibias vdd 0 sqrecip

.control
set num_threads=1
set filetype=ascii

dc Vk 0 11 0.25
let err = 100*(-i(vout)*i(vin2)/(i(vin1)*i(vin1)) - 1)
let point = v(k)
let whole = abs(point - floor(point + 0.5)) lt 1e-6
let error_pct = vecmax(abs(err)*whole)

let drawn1 = i(vin1)
let drawn2 = i(vin2)
let output = -i(vout)
let index = 0
while index le 11
  let row = 4*index
  let at1 = drawn1[row]
  let at2 = drawn2[row]
  let at3 = output[row]
  let at_error = err[row]
  echo "point $&index: I1 $&at1 I2 $&at2 I3 $&at3 error $&at_error %"
  let index = index + 1
end

print error_pct
.endc

.end
