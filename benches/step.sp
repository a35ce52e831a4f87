muldiv overshoot of I4 over a sequence of input steps

* The sequence plays thirteen cases in slots of one hold each. Case k holds its low level in slot
* 3k, steps up at the start of slot 3k+1 and back down at the start of slot 3k+2, and the other
* two inputs stay at the levels listed. The slot between cases carries any change of those.
*
* case   input  from to     I1   I2   I3
*    0   I1      5u to 10u      -  10u  10u
*    1   I1      5u to 10u      -   1u   1u
*    2   I1     10u to 20u      -   1u  10u
*    3   I1     50u to 100u     -   1u  10u
*    4   I1     10u to 20u      -  10u  10u
*    5   I1     50u to 100u     -  10u  10u
*    6   I1     10u to 20u      -  20u  10u
*    7   I1     50u to 100u     -  20u  10u
*    8   I2      5u to 20u    10u    -  10u
*    9   I2     20u to 100u   10u    -  10u
*   10   I3      5u to 20u    10u  10u    -
*   11   I3     20u to 100u   10u  10u    -
*   12   I1      0  to 10u      -  10u  10u
* the hold h is set in the control section
.param h=1 edge=5n

Vdd vdd 0 {vdd}
Ii1 i1 0 PWL(0 5u
+ {1*h} 5u {1*h+edge} 10u
+ {2*h} 10u {2*h+edge} 5u
+ {4*h} 5u {4*h+edge} 10u
+ {5*h} 10u {5*h+edge} 5u
+ {6*h} 5u {6*h+edge} 10u
+ {7*h} 10u {7*h+edge} 20u
+ {8*h} 20u {8*h+edge} 10u
+ {9*h} 10u {9*h+edge} 50u
+ {10*h} 50u {10*h+edge} 100u
+ {11*h} 100u {11*h+edge} 50u
+ {12*h} 50u {12*h+edge} 10u
+ {13*h} 10u {13*h+edge} 20u
+ {14*h} 20u {14*h+edge} 10u
+ {15*h} 10u {15*h+edge} 50u
+ {16*h} 50u {16*h+edge} 100u
+ {17*h} 100u {17*h+edge} 50u
+ {18*h} 50u {18*h+edge} 10u
+ {19*h} 10u {19*h+edge} 20u
+ {20*h} 20u {20*h+edge} 10u
+ {21*h} 10u {21*h+edge} 50u
+ {22*h} 50u {22*h+edge} 100u
+ {23*h} 100u {23*h+edge} 50u
+ {24*h} 50u {24*h+edge} 10u
+ {36*h} 10u {36*h+edge} 0
+ {37*h} 0 {37*h+edge} 10u
+ {38*h} 10u {38*h+edge} 0)

Ii2 i2 0 PWL(0 10u
+ {3*h} 10u {3*h+edge} 1u
+ {12*h} 1u {12*h+edge} 10u
+ {18*h} 10u {18*h+edge} 20u
+ {24*h} 20u {24*h+edge} 5u
+ {25*h} 5u {25*h+edge} 20u
+ {26*h} 20u {26*h+edge} 5u
+ {27*h} 5u {27*h+edge} 20u
+ {28*h} 20u {28*h+edge} 100u
+ {29*h} 100u {29*h+edge} 20u
+ {30*h} 20u {30*h+edge} 10u)

Ii3 i3 0 PWL(0 10u
+ {3*h} 10u {3*h+edge} 1u
+ {6*h} 1u {6*h+edge} 10u
+ {30*h} 10u {30*h+edge} 5u
+ {31*h} 5u {31*h+edge} 20u
+ {32*h} 20u {32*h+edge} 5u
+ {33*h} 5u {33*h+edge} 20u
+ {34*h} 20u {34*h+edge} 100u
+ {35*h} 100u {35*h+edge} 20u
+ {36*h} 20u {36*h+edge} 10u)

Ibias ibias 0 5u
Vout i4 0 1.5
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 muldiv

.control
set num_threads=1
set filetype=ascii
set appendwrite
set wr_singlescale
set wr_vecnames

* At slow_cold, holds of 0.5 us gave the same overshoot as holds of 1 us, and I4 moved by at
* most 1.1 % of its step over the last fifth of a hold, in case 11 with I4 near 1 uA. The time
* step stays at 5 ns, because 20 ns gave 14 % of numerical ringing on the same sequence.
let hold = 0.5u
let window = 0.2*hold
let stop = 39*hold
alterparam h = $&hold
reset

let overshoot_pct = 0
let residue_pct = 0
foreach ibias 4u 5u 6u
  alter Ibias dc = $ibias
  tran 5n $&stop 0 5n
  write pins.raw v(i1) v(i2) v(i3)
  let i4 = -i(vout)
  wrdata i4.txt i4
  let case = 0
  while case lt 13
    let up_at = (3*case + 1)*hold
    let down_at = (3*case + 2)*hold
    let end_at = (3*case + 3)*hold
    let up_from = up_at - window
    let down_from = down_at - window
    let end_from = end_at - window
    meas tran before avg i4 from=$&up_from to=$&up_at
    meas tran after avg i4 from=$&down_from to=$&down_at
    meas tran back avg i4 from=$&end_from to=$&end_at
    meas tran top1 max i4 from=$&up_at to=$&down_at
    meas tran bottom1 min i4 from=$&up_at to=$&down_at
    meas tran top2 max i4 from=$&down_at to=$&end_at
    meas tran bottom2 min i4 from=$&down_at to=$&end_at
    meas tran late1_top max i4 from=$&down_from to=$&down_at
    meas tran late1_bottom min i4 from=$&down_from to=$&down_at
    meas tran late2_top max i4 from=$&end_from to=$&end_at
    meas tran late2_bottom min i4 from=$&end_from to=$&end_at

    * each overshoot in the direction of its edge, so that a falling I4 reads the same way
    let rise = after - before
    let up = ((rise gt 0)*(top1 - after) + (rise lt 0)*(after - bottom1))/abs(rise)*100
    let down = ((rise gt 0)*(back - bottom2) + (rise lt 0)*(top2 - back))/abs(rise)*100
    let residue = (late1_top - late1_bottom + late2_top - late2_bottom)/abs(rise)*100
    echo "case $&case at IBIAS $ibias: I4 $&before to $&after, overshoot $&up % rising, $&down % falling, residue $&residue %"
    let overshoot_pct = (up gt overshoot_pct) ? up : overshoot_pct
    let overshoot_pct = (down gt overshoot_pct) ? down : overshoot_pct
    let residue_pct = (residue gt residue_pct) ? residue : residue_pct
    let case = case + 1
  end
end

print overshoot_pct
print residue_pct
.endc

.end
