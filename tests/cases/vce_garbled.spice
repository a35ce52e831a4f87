* A muldiv whose HBT line has lost its nodes.
.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
XQ1 npn13G2 Nx=1
.ends
