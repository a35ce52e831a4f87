muldiv output current against the I4 pin voltage

Vdd vdd 0 {vdd}

Ii1 i1s 0 10u
Ii2 i2s 0 10u
Ii3 i3s 0 10u
Ibias ibias 0 5u

* each input current drawn out of its pin through a meter
Vin1 i1 i1s 0
Vin2 i2 i2s 0
Vin3 i3 i3s 0

Vout i4 0 1.5
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 muldiv

.control
set num_threads=1
set filetype=ascii
set appendwrite

* Vectors made before the first analysis belong to the constant plot, which outlives each analysis.
let supply = 0
op
let supply = v(vdd)

* Each sweep lowers the pin from VDD, so that every point starts from a saturated output. The
* knee is the pin voltage at which I4 has fallen 1 % below its value at VDD.
alter Ii1 dc = 1u
alter Ii2 dc = 1u
alter Ii3 dc = 10u
dc Vout $&supply 0 -0.02
write compliance.raw v(i4) i(vout)
let ratio = i(vout)/i(vout)[0]
meas dc knee_v when ratio=0.99 fall=1
let top = -i(vout)[0]
echo "point i1=1u i2=1u i3=10u i4_at_vdd=$&top knee_v=$&knee_v"

alter Ii1 dc = 10u
alter Ii2 dc = 10u
alter Ii3 dc = 10u
dc Vout $&supply 0 -0.02
write compliance.raw v(i4) i(vout)
let ratio = i(vout)/i(vout)[0]
meas dc knee_v when ratio=0.99 fall=1
let top = -i(vout)[0]
echo "point i1=10u i2=10u i3=10u i4_at_vdd=$&top knee_v=$&knee_v"

alter Ii1 dc = 20u
alter Ii2 dc = 20u
alter Ii3 dc = 10u
dc Vout $&supply 0 -0.02
write compliance.raw v(i4) i(vout)
let ratio = i(vout)/i(vout)[0]
meas dc knee_v when ratio=0.99 fall=1
let top = -i(vout)[0]
echo "point i1=20u i2=20u i3=10u i4_at_vdd=$&top knee_v=$&knee_v"

alter Ii1 dc = 20u
alter Ii2 dc = 20u
alter Ii3 dc = 1u
dc Vout $&supply 0 -0.02
write compliance.raw v(i4) i(vout)
let ratio = i(vout)/i(vout)[0]
meas dc knee_v when ratio=0.99 fall=1
let top = -i(vout)[0]
echo "point i1=20u i2=20u i3=1u i4_at_vdd=$&top knee_v=$&knee_v"
.endc

.end
