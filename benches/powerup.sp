muldiv peak I4 at power-up with I3 arriving late

* VDD rises from 0 in 1 us and I1 = I2 = 10 uA rise with it. I3 rises 20 us later, in 1 us.
* IBIAS rises either with VDD or with I3, as the bandgap that feeds I3 and IBIAS may start
* late. Each input is driven by a sink that follows its current only while its pin stays above
* about 0.2 V, as a real driver does, so the cell can be powered from zero supply.
.param level=5u late=0

Vdd vdd 0 PWL(0 0 1u {vdd})
Vsupply supply 0 PWL(0 0 1u 1)
Varrival arrival 0 PWL(0 0 20u 0 21u 1)
Bi1 i1 0 I = 10u*v(supply)*0.5*(1 + tanh((v(i1) - 0.15)/0.05))
Bi2 i2 0 I = 10u*v(supply)*0.5*(1 + tanh((v(i2) - 0.15)/0.05))
Bi3 i3 0 I = 10u*v(arrival)*0.5*(1 + tanh((v(i3) - 0.15)/0.05))
Bbias ibias 0 I = {level}*((1 - late)*v(supply) + late*v(arrival))*0.5*(1 + tanh((v(ibias) - 0.15)/0.05))

* Integrate by gear with a tight truncation tolerance, which shortens the steps as the tail
* starts and lets them grow to 10 ns while nothing moves. The trapezoidal method and the
* default tolerance stopped on a loop HBT at fast_hot or skew_fs on the extracted cell, and
* steps of up to 20 ns stopped on one during the supply ramp at fast_devices_slow_passives.
* The relative tolerance is 1e-4, because at the default the schematic stopped on a Q1 unit at
* 0.95 us into the ramp at typical.
.option method=gear trtol=1 reltol=1e-4

Vout i4 0 1.5
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 muldiv

.control
set num_threads=1
set filetype=ascii
set appendwrite

let peak_i4_ua = 0
let settled_error_pct = 0
foreach late 0 1
  foreach level 4u 5u 6u
    alterparam late = $late
    alterparam level = $level
    reset
    tran 5n 24u 0 10n
    let i4 = -i(vout)
    meas tran peak max i4
    meas tran settled avg i4 from=23u to=24u
    let peak_ua = 1e6*peak
    let error = 100*(settled/10u - 1)
    echo "IBIAS $level late $late: peak I4 $&peak_ua uA, I4 after I3 $&error % from 10 uA"
    let peak_i4_ua = (peak_ua gt peak_i4_ua) ? peak_ua : peak_i4_ua
    let settled_error_pct = (abs(error) gt abs(settled_error_pct)) ? error : settled_error_pct
    write pins.raw v(i1) v(i2) v(i3)
  end
end

print peak_i4_ua
print settled_error_pct
.endc

.end
