* A behavioural stand-in for muldiv, used only to test the arithmetic of the power-up bench.
* Each input pin sits 1.3 V below VDD on a source whose current is the input current. I4 is
* I1*I2/I3 times (1 + settle_error) for I3 of 1 uA or more, falls linearly to zero with I3
* below 1 uA, and carries a pulse of on_peak at 1.5 us in a run with late = 0 and of late_peak
* at 22 us in a run with late = 1, each flat for 0.1 us and scaled by IBIAS over 5 uA.
.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
Vsense1 VDD I1 1.3
Vsense2 VDD I2 1.3
Vsense3 VDD I3 1.3
Vsensebias VDD IBIAS 1.3
Bout I4 VSS I = i(Vsense1)*i(Vsense2)/max(i(Vsense3), 1e-6)*min(1, i(Vsense3)/1e-6)*(1 + settle_error)
+ + i(Vsensebias)/5e-6*((1 - late)*on_peak*max(0, min(1, (1e-7 - abs(time - 1.5e-6))/5e-8))
+ + late*late_peak*max(0, min(1, (1e-7 - abs(time - 22e-6))/5e-8)))
.ends
