* A behavioural stand-in for muldiv, used only to test the arithmetic of the transfer, wide and
* mc benches. Each input pin sits 1.3 V below VDD on a source whose current is the input
* current. The I4 pin sinks I1*I2/I3 times (1 + scale), divided by 0.8 + code/160 of the TRIM
* pins, and times (1 + first_error) at the point first_i1, first_i2, first_i3 and IBIAS
* first_ibias, and likewise for the second point. A point IBIAS of 0 matches every IBIAS.
.func matches(value, wanted) {abs(value - wanted) < 1e-3*wanted}
.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
Vsense1 VDD I1 1.3
Vsense2 VDD I2 1.3
Vsense3 VDD I3 1.3
Vsensebias VDD IBIAS 1.3
Bout I4 VSS I = i(Vsense1)*i(Vsense2)/i(Vsense3)*(1 + scale)
+ /(0.8 + (32*v(TRIM5, VSS) + 16*v(TRIM4, VSS) + 8*v(TRIM3, VSS) + 4*v(TRIM2, VSS)
+ + 2*v(TRIM1, VSS) + v(TRIM0, VSS))/(160*v(VDD, VSS)))
+ *(1 + (matches(i(Vsense1), first_i1) && matches(i(Vsense2), first_i2) && matches(i(Vsense3), first_i3)
+ && (first_ibias == 0 || matches(i(Vsensebias), first_ibias)) ? first_error : 0))
+ *(1 + (matches(i(Vsense1), second_i1) && matches(i(Vsense2), second_i2) && matches(i(Vsense3), second_i3)
+ && (second_ibias == 0 || matches(i(Vsensebias), second_ibias)) ? second_error : 0))
.ends
