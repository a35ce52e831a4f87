rppd_array resistance ratio of B to A at 5 and 10 uA through each

* the units of each resistor in the signed-off cell, for the control block
.csparam units_a=4
.csparam units_b=15

Xdut a1 a2 b1 b2 0 rppd_array

* each resistor fed into its pin 1 and returned from its pin 2 through a meter
Ia 0 a1 5u
Ib 0 b1 5u
Va a2 0 0
Vb b2 0 0

.control
set num_threads=1

op
let ra_5u_kohm = 1e-3*(v(a1) - v(a2))/i(va)
let rb_5u_kohm = 1e-3*(v(b1) - v(b2))/i(vb)

alter Ia dc = 10u
alter Ib dc = 10u
op
let ra_10u_kohm = 1e-3*(v(a1) - v(a2))/i(va)
let rb_10u_kohm = 1e-3*(v(b1) - v(b2))/i(vb)

let nominal = units_b/units_a
let err_5u_pct = 100*((op1.rb_5u_kohm/op1.ra_5u_kohm)/nominal - 1)
let err_10u_pct = 100*((rb_10u_kohm/ra_10u_kohm)/nominal - 1)
let ra_5u_kohm = op1.ra_5u_kohm
let rb_5u_kohm = op1.rb_5u_kohm
let picks = vector(2)
let picks[0] = abs(err_5u_pct)
let picks[1] = abs(err_10u_pct)
let ratio_error_pct = vecmax(picks)
let mc_error_pct = err_10u_pct

print ra_5u_kohm rb_5u_kohm ra_10u_kohm rb_10u_kohm
print err_5u_pct err_10u_pct
print ratio_error_pct
print mc_error_pct
.endc

.end
