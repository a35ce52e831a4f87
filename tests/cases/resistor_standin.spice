* A behavioural stand-in for rppd_array, used only to test the arithmetic of benches/resistor.sp.
* A is 4 kohm. B is 15 kohm scaled by (1 + error), where the error (parameters low and high, set
* by the test) steps at 7.5 uA so that the points at 5 and 10 uA can be told apart.
.subckt rppd_array A1 A2 B1 B2 VSS
RA A1 A2 4k
Vsense B1 BS 0
BB BS B2 V = i(Vsense)*15k*(1 + (i(Vsense) < 7.5u ? low : high))
.ends
