geometric-mean loop power-up from zero supply

* VDD rises from 0 in 1 us, then in 20 us, with I1 = I2 = 10 uA and IBIAS = 5 uA rising with
* it. Each input is drawn by a sink that follows its current only while its pin stays above about
* 0.2 V, as a real driver does. The loop divides by a copy of its own output, so zero output is an
* operating point too; the output must leave it and settle near sqrt(I1*I2) = 10 uA.
.param rise=1u

Vdd vdd 0 PWL(0 0 {rise} {vdd})
Vsupply supply 0 PWL(0 0 {rise} 1)
Bi1 i1 0 I = 10u*v(supply)*0.5*(1 + tanh((v(i1) - 0.15)/0.05))
Bi2 i2 0 I = 10u*v(supply)*0.5*(1 + tanh((v(i2) - 0.15)/0.05))
Bbias ibias 0 I = 5u*v(supply)*0.5*(1 + tanh((v(ibias) - 0.15)/0.05))

* Integrate by gear with a tight truncation tolerance and steps of at most 10 ns, because with
* 20 ns the 1 us ramp stopped on a loop HBT at typical as the output left zero. The relative
* tolerance is 1e-4, because at the default the ramp stopped on the replica diode of the I3 core
* at slow_cold.
.option method=gear trtol=1 reltol=1e-4

Vout i3 0 1.5
Xdut i1 i2 i3 ibias vdd 0 geomean

.control
set num_threads=1
set filetype=ascii

let settled_error_pct = 0
let settling_us = 0
foreach rise 1u 20u
  alterparam rise = $rise
  reset
  let stop = $rise + 20u
  tran 5n $&stop 0 10n
  let i3 = -i(vout)
  let from = stop - 2u
  meas tran settled avg i3 from=$&from to=$&stop
  let error = 100*(settled/10u - 1)
  let within = abs(i3/10u - 1) lt 0.01
  let last = length(within) - 1
  let index = last
  while index gt 0 and within[index - 1]
    let index = index - 1
  end
  let settle_time = 1e6*(time[index] - $rise)
  echo "VDD rising in $rise: I3 $&error % from 10 uA at the end, within 1 % from $&settle_time us after VDD settled"
  let settled_error_pct = (abs(error) gt settled_error_pct) ? abs(error) : settled_error_pct
  let settling_us = (settle_time gt settling_us) ? settle_time : settling_us
end

print settled_error_pct
print settling_us
.endc

.end
