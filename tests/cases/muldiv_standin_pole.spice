* A behavioural stand-in for muldiv, used only to test the arithmetic of the ac bench. Each
* input pin sits 1.3 V below VDD on a source whose current is the input current. I1*I2/I3
* charges a node loaded by a conductance 1/R and the capacitance pole_capacitance, and I4 is
* that node's voltage over R, which puts one pole at 1/(2*pi*R*pole_capacitance). R is
* pole_resistance, times slow while IBIAS is slow_ibias and I2 is slow_level.
.func matches(value, wanted) {abs(value - wanted) < 1e-3*wanted}
.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
Vsense1 VDD I1 1.3
Vsense2 VDD I2 1.3
Vsense3 VDD I3 1.3
Vsensebias VDD IBIAS 1.3
Bfeed VSS node I = i(Vsense1)*i(Vsense2)/i(Vsense3)
Bload node VSS I = v(node, VSS)/pole_resistance
+ /(matches(i(Vsensebias), slow_ibias) && matches(i(Vsense2), slow_level) ? slow : 1)
Cpole node VSS {pole_capacitance}
Bout I4 VSS I = v(node, VSS)/pole_resistance
+ /(matches(i(Vsensebias), slow_ibias) && matches(i(Vsense2), slow_level) ? slow : 1)
.ends
