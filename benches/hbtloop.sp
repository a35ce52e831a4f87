hbt_loop saturation-current product of the four devices

Xdut c1 c1 0 c2 c2 0 c3 c3 0 c4 c4 0 0 hbt_loop

* each device a diode fed from its own meter
V1 f1 c1 0
V2 f2 c2 0
V3 f3 c3 0
V4 f4 c4 0
I1 0 f1 10u
I2 0 f2 10u
I3 0 f3 10u
I4 0 f4 10u

.control
set num_threads=1

op
let vbe1 = v(c1)
let vbe2 = v(c2)
let vbe3 = v(c3)
let vbe4 = v(c4)
let i1_ua = 1e6*i(v1)
let i4_ua = 1e6*i(v4)

* the emission slope n*V_T of each device, from a second point at 12 uA
alter I1 dc = 12u
alter I2 dc = 12u
alter I3 dc = 12u
alter I4 dc = 12u
op
let step = ln(12/10)
let slope1 = (v(c1) - op1.vbe1)/step
let slope2 = (v(c2) - op1.vbe2)/step
let slope3 = (v(c3) - op1.vbe3)/step
let slope4 = (v(c4) - op1.vbe4)/step

* Divide by the mean slope rather than each device's own, because the area draw leaves the
* slope alone and a per-device slope would carry its convergence noise into each term.
let slope = (slope1 + slope2 + slope3 + slope4)/4
let is_ratio_pct = 100*(exp((op1.vbe1 + op1.vbe2 - op1.vbe3 - op1.vbe4)/slope) - 1)
let slope_mv = 1000*slope
let vbe1_mv = 1000*op1.vbe1
let vbe4_mv = 1000*op1.vbe4
let i1_ua = op1.i1_ua
let i4_ua = op1.i4_ua

print i1_ua i4_ua
print vbe1_mv vbe4_mv slope_mv
print is_ratio_pct
.endc

.end
