muldiv supply current at zero signal over IBIAS

Vdd vdd 0 {vdd}

* Points 0 to 5 are IBIAS of 4, 5 and 6 uA, each with all three inputs at 1 and at 20 uA.
* The sweep steps by a quarter, and only whole values of k are points.
Vk k 0 0
Bibias ibias 0 I = pwl(v(k), 0, 4u, 1, 4u, 2, 5u, 3, 5u, 4, 6u, 5, 6u)
Bi1 i1 0 I = pwl(v(k), 0, 1u, 1, 20u, 2, 20u, 3, 1u, 4, 1u, 5, 20u)
Bi2 i2 0 I = pwl(v(k), 0, 1u, 1, 20u, 2, 20u, 3, 1u, 4, 1u, 5, 20u)
Bi3 i3 0 I = pwl(v(k), 0, 1u, 1, 20u, 2, 20u, 3, 1u, 4, 1u, 5, 20u)
Vout i4 0 1.5
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 muldiv

.control
set num_threads=1
set filetype=ascii

dc Vk 0 5 0.25
write pins.raw v(i1) v(i2) v(i3)
let supply_ua = -1e6*i(vdd)

* rows of the 1 uA and the 20 uA point at each IBIAS
let iq_4u = (20*supply_ua[0] - supply_ua[4])/19
let iq_5u = (20*supply_ua[12] - supply_ua[8])/19
let iq_6u = (20*supply_ua[16] - supply_ua[20])/19
let iq_ua = (iq_4u gt iq_5u) ? iq_4u : iq_5u
let iq_ua = (iq_6u gt iq_ua) ? iq_6u : iq_ua

print iq_4u iq_5u iq_6u
print iq_ua
.endc

.end
