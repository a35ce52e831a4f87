* A behavioural stand-in for muldiv, used only to test the arithmetic of the line and bias
* benches. Each input pin sits 1.3 V below VDD on a source whose current is the input current.
* I4 is I1*I2/I3, raised by first_slope per volt while VDD climbs the 0.1 V above first_from,
* and likewise by second_slope above second_from. The supply carries the input currents and
* IBIAS, and beside them bias_gain times IBIAS, input_gain times each input current, bow times
* the square of I1/20 uA, and bump while IBIAS is bump_ibias.
.func matches(value, wanted) {abs(value - wanted) < 1e-3*wanted}
.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
Vsense1 VDD I1 1.3
Vsense2 VDD I2 1.3
Vsense3 VDD I3 1.3
Vsensebias VDD IBIAS 1.3
Bout I4 VSS I = i(Vsense1)*i(Vsense2)/i(Vsense3)
+ *(1 + first_slope*min(max(v(VDD, VSS) - first_from, 0), 0.1)
+ + second_slope*min(max(v(VDD, VSS) - second_from, 0), 0.1))
Bsupply VDD VSS I = bias_gain*i(Vsensebias) + input_gain*(i(Vsense1) + i(Vsense2) + i(Vsense3))
+ + bow*(i(Vsense1)/20u)*(i(Vsense1)/20u) + (matches(i(Vsensebias), bump_ibias) ? bump : 0)
.ends
