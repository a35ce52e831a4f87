* A behavioural stand-in for muldiv, used only to test the arithmetic of the step bench. Each
* input pin sits 1.3 V below VDD on a source whose current is the input current. A second-order
* section of natural frequency ring_frequency follows I1*I2/I3 at 1 V per uA and overshoots by
* the larger of rise and fall. I4 is I1*I2/I3 plus the section's excess over it, scaled so that
* a rising I4 overshoots by rise and a falling I4 by fall. I4 rings only while IBIAS is
* ring_ibias and I3 is ring_i3, where a value of 0 matches every current, and only from the
* time ring_after on.
.func matches(value, wanted) {abs(value - wanted) < 1e-3*wanted}
.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
* Give pi here, because numparam has none.
.param pi = 3.141592653589793
.param largest = {max(max(rise, fall), 0.01)}
.param zeta = {-ln(largest)/sqrt(pi*pi + ln(largest)*ln(largest))}
.param integrator_capacitance = {1/(2*pi*ring_frequency)}
Vsense1 VDD I1 1.3
Vsense2 VDD I2 1.3
Vsense3 VDD I3 1.3
Vsensebias VDD IBIAS 1.3
Bideal ideal VSS V = 1e6*i(Vsense1)*i(Vsense2)/i(Vsense3)

* x' = w*y and y' = w*(ideal - x - 2*zeta*y), each integrator a capacitance of 1/w
Bx VSS x I = v(y, VSS)
Cx x VSS {integrator_capacitance}
By VSS y I = v(ideal, VSS) - v(x, VSS) - 2*zeta*v(y, VSS)
Cy y VSS {integrator_capacitance}

Bout I4 VSS I = 1e-6*(v(ideal, VSS) + ((ring_ibias == 0 || matches(i(Vsensebias), ring_ibias))
+ && (ring_i3 == 0 || matches(i(Vsense3), ring_i3)) && time >= ring_after ? 1 : 0)
+ *(v(x, VSS) - v(ideal, VSS))*(v(x, VSS) > v(ideal, VSS) ? rise : fall)/largest)
.ends
