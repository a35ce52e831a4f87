muldiv transfer error after a kick of I1 at the bottom of its range

Vdd vdd 0 {vdd}

* I1 sits at 10 nA, the least input that the datasheet rates, and rises by 20 % for 0.2 us at
* 5 us. I2 and I3 stay at 10 uA.
Ii1 i1s 0 PWL(0 10n 5u 10n 5.005u 12n 5.2u 12n 5.205u 10n)
Ii2 i2s 0 10u
Ii3 i3s 0 10u
Ibias ibias 0 5u

* each input current drawn out of its pin through a meter
Vin1 i1 i1s 0
Vin2 i2 i2s 0
Vin3 i3 i3s 0

Vout i4 0 1.2
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 muldiv

.control
set num_threads=1
set filetype=ascii
set appendwrite

* Read I4 from 100 to 110 us after the kick. Steps of 50 ns take 36 points in each period of a
* ring near 0.55 MHz, the node X loop's crossover at this input, and gave the errors of steps of
* 10 ns to within 1 % of their value.
let from = 105u
let to = 115u
let error_pct = 0
foreach ibias 4u 5u 6u
  alter Ibias dc = $ibias
  tran 50n $&to 0 50n
  write pins.raw v(i1) v(i2) v(i3)
  let i4 = -i(vout)
  let ideal = i(vin1)*i(vin2)/i(vin3)
  meas tran top max i4 from=$&from to=$&to
  meas tran bottom min i4 from=$&from to=$&to
  meas tran expected avg ideal from=$&from to=$&to
  let high = abs(top/expected - 1)*100
  let low = abs(bottom/expected - 1)*100
  let worst = (high gt low) ? high : low
  echo "IBIAS $ibias: I4 from $&bottom to $&top against $&expected, error $&worst %"
  let error_pct = (worst gt error_pct) ? worst : error_pct
end

print error_pct
.endc

.end
