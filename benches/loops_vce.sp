loops V_CE over the error benches' points and the power-up ramps

.option itl2=200

* Each source holds its dc value in the dc sweep and rises from zero in the transient runs.
.param rise=1u
Vdd vdd 0 DC {vdd} PWL(0 0 {rise} {vdd})
Vsupply supply 0 DC 1 PWL(0 0 {rise} 1)
Varrival arrival 0 DC 1 PWL(0 0 {rise + 20u} 0 {rise + 21u} 1)

* One dc sweep of the point index k visits the points of the geomean bench (0 to 24, I1 and I2
* over 1, 2, 4.5, 10 and 20 uA) and of the sqrecip bench (0 to 11), then holds the sqrecip loop
* at I1 = I2 = 10 uA from point 12 on, where the ramps run at point 16. Currents are log10 of
* amperes. Each sink follows its current only while its pin stays above about 0.2 V, so that
* the loops can be powered from zero supply.
Vk k 0 0
Bg1 g1 0 I = v(supply)*0.5*(1 + tanh((v(g1) - 0.15)/0.05))*pow(10, pwl(v(k),
+ 0, -6.00000, 1, -5.69897, 2, -5.34679, 3, -5.00000, 4, -4.69897, 5, -4.69897, 6, -5.00000, 7, -5.34679,
+ 8, -5.69897, 9, -6.00000, 10, -6.00000, 11, -5.69897, 12, -5.34679, 13, -5.00000, 14, -4.69897, 15, -4.69897,
+ 16, -5.00000, 17, -5.34679, 18, -5.69897, 19, -6.00000, 20, -6.00000, 21, -5.69897, 22, -5.34679, 23, -5.00000,
+ 24, -4.69897))
Bg2 g2 0 I = v(supply)*0.5*(1 + tanh((v(g2) - 0.15)/0.05))*pow(10, pwl(v(k),
+ 0, -6.00000, 1, -6.00000, 2, -6.00000, 3, -6.00000, 4, -6.00000, 5, -5.69897, 6, -5.69897, 7, -5.69897,
+ 8, -5.69897, 9, -5.69897, 10, -5.34679, 11, -5.34679, 12, -5.34679, 13, -5.34679, 14, -5.34679, 15, -5.00000,
+ 16, -5.00000, 17, -5.00000, 18, -5.00000, 19, -5.00000, 20, -4.69897, 21, -4.69897, 22, -4.69897, 23, -4.69897,
+ 24, -4.69897))
Bs1 s1 0 I = v(supply)*0.5*(1 + tanh((v(s1) - 0.15)/0.05))*pow(10, pwl(v(k),
+ 0, -5.69897, 1, -5.52288, 2, -5.34679, 3, -5.18709, 4, -5.00000, 5, -4.85387, 6, -4.69897,
+ 7, -5.00000, 8, -5.00000, 9, -5.00000, 10, -5.00000, 11, -5.00000, 12, -5.00000))
Bs2 s2 0 I = v(supply)*0.5*(1 + tanh((v(s2) - 0.15)/0.05))*pow(10, pwl(v(k),
+ 0, -5.00000, 1, -5.00000, 2, -5.00000, 3, -5.00000, 4, -5.00000, 5, -5.00000, 6, -5.00000,
+ 7, -5.30103, 8, -5.15490, 9, -5.00000, 10, -4.85387, 11, -4.69897, 12, -5.00000))
Bgb gb 0 I = 5u*v(supply)*0.5*(1 + tanh((v(gb) - 0.15)/0.05))
Bsb sb 0 I = 5u*v(supply)*0.5*(1 + tanh((v(sb) - 0.15)/0.05))

* outputs held at 1.5 V, as in the error benches
Vgo g3 0 1.5
Vso s3 0 1.5
Xgeo g1 g2 g3 gb vdd 0 geomean
Xsq s1 s2 s3 sb vdd 0 sqrecip

* A second squaring-reciprocal loop at I1 = 4 uA, whose I2 of 16 uA, the divisor of its core,
* arrives 20 us after the supply, and whose output drives the IN pin of a copy_in as the input
* of a following cell would.
Bl1 l1 0 I = 4u*v(supply)*0.5*(1 + tanh((v(l1) - 0.15)/0.05))
Bl2 l2 0 I = 16u*v(arrival)*0.5*(1 + tanh((v(l2) - 0.15)/0.05))
Blb lb 0 I = 5u*v(supply)*0.5*(1 + tanh((v(lb) - 0.15)/0.05))
Xlate l1 l2 l3 lb vdd 0 sqrecip
Xload l3 lcas vdd 0 copy_in

.option method=gear trtol=1

* Save only the nets of the HBTs, the loop and the replica of each muldiv core, because with
* every net saved the raw file of one corner held 500 MB. The post fails on a net it needs and
* does not find here.
.save v(xgeo.xi3_core1.c1n) v(xgeo.xi3_core1.a) v(xgeo.xi3_core1.e) v(xgeo.xi3_core1.b)
+ v(xgeo.xi3_core1.f) v(xgeo.xi3_core1.c4n) v(xgeo.xi3_core1.rpb)
.save v(xsq.xi3_core1.c1n) v(xsq.xi3_core1.a) v(xsq.xi3_core1.e) v(xsq.xi3_core1.b)
+ v(xsq.xi3_core1.f) v(xsq.xi3_core1.c4n) v(xsq.xi3_core1.rpb)
.save v(xlate.xi3_core1.c1n) v(xlate.xi3_core1.a) v(xlate.xi3_core1.e) v(xlate.xi3_core1.b)
+ v(xlate.xi3_core1.f) v(xlate.xi3_core1.c4n) v(xlate.xi3_core1.rpb)

.control
set num_threads=1
set filetype=ascii
set appendwrite

dc Vk 0 24 0.25
write vce.raw

* ramps at point 16, I1 = I2 = 10 uA in both loops, run on until 4 us after the late I2 arrives
alter Vk dc = 16
foreach rise 1u 20u
  alterparam rise = $rise
  reset
  let stop = $rise + 25u
  tran 5n $&stop 0 10n
  write vce.raw
end
.endc

.end
