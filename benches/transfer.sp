muldiv transfer error over the input grid

* Every device current is saved, because the reference reads each loop junction's collector
* current from transfer.raw.
.option savecurrents

* Give each point of the sweep 200 iterations, because on the extracted cell the sweep stopped on a
* loop HBT at fast_hot_high and -40 C, and the sweeps of the double_area and i3_mirror_2to1 faults
* at slow_cold_high and skew_sf, with the default 50.
.option itl2=200

Vdd vdd 0 {vdd}

* One dc sweep of the point index k visits every point, because each point then starts from
* the last one and costs about a thirtieth of a fresh operating point. Points 0 to 24 are the
* grid of I1 and I2 over 1, 2, 4.5, 10 and 20 uA at I3 = 10 uA, in a serpentine order. The
* currents are given as log10 of amperes (-6 is 1 uA, -5.34679 is 4.5 uA) and move
* geometrically between points. The sweep steps k by a quarter, and only whole values of k
* are points: the steps between them keep the solver out of gmin stepping, which took four
* times as many solver iterations when k stepped by 1. IBIAS = 4 and 6 uA and the divide
* points are in the divide bench, so that a fault that this bench must catch simulates one sweep.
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
Bi3 i3s 0 I = pow(10, pwl(v(k),
+ 0, -5.00000, 1, -5.00000, 2, -5.00000, 3, -5.00000, 4, -5.00000, 5, -5.00000, 6, -5.00000, 7, -5.00000,
+ 8, -5.00000, 9, -5.00000, 10, -5.00000, 11, -5.00000, 12, -5.00000, 13, -5.00000, 14, -5.00000, 15, -5.00000,
+ 16, -5.00000, 17, -5.00000, 18, -5.00000, 19, -5.00000, 20, -5.00000, 21, -5.00000, 22, -5.00000, 23, -5.00000,
+ 24, -5.00000))
* IBIAS is a parameter with a default of 5 uA, so that make crossings can set it with --at.
* signoff writes its parameters after the deck, and the last .param wins.
.param ibias=5u
Ibias ibiass 0 {ibias}

* each input current drawn out of its pin through a meter
Vin1 i1 i1s 0
Vin2 i2 i2s 0
Vin3 i3 i3s 0
Vbias ibias ibiass 0

* output pin held at 1.5 V, default trim code 100000
Vout i4 0 1.5
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 muldiv

.control
set num_threads=1
set filetype=ascii

dc Vk 0 24 0.25
write transfer.raw
let err = 100*(-i(vout)*i(vin3)/(i(vin1)*i(vin2)) - 1)
let point = v(k)
let whole = abs(point - floor(point + 0.5)) lt 1e-6
let error_pct = vecmax(abs(err)*whole)

* room left above node X for the cascoded I1 copy
let x_headroom_v = vecmin(v(vdd) - v(xdut.x) + 10*(1 - whole))
let drawn1 = i(vin1)
let drawn2 = i(vin2)
let drawn3 = i(vin3)
let bias = @ibias[dc]
let index = 0
while index le 24
  let row = 4*index
  let at1 = drawn1[row]
  let at2 = drawn2[row]
  let at3 = drawn3[row]
  let at_error = err[row]
  echo "point $&index at IBIAS $&bias: I1 $&at1 I2 $&at2 I3 $&at3 error $&at_error %"
  let index = index + 1
end

print error_pct
print x_headroom_v
.endc

.end
