* A stand-in muldiv for running the V_CE check in plain ngspice. Each HBT is two resistors of
* 1 Tohm, so that its V_CE is set by the sources and resistors around it alone. Q1 has its collector
* on the I1 pin, which lies 25 kohm below VDD, and Q4 on the I4 pin.
.subckt npn13G2 c b e bn Nx=1
Rce c e 1e12
Rbe b e 1e12
Rsub bn e 1e12
.ends

.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
R1 VDD I1 25k
R2 VDD I2 25k
R3 VDD I3 25k
RB VDD IBIAS 100k
VA A VSS 0.9
VB B VSS 0.95
VE E VSS 0.2
VF F VSS 0.25
XQ1 I1 A E VSS npn13G2 Nx=1
XQ2 B B F VSS npn13G2 Nx=1
XQ3 A A F VSS npn13G2 Nx=1
XQ4 I4 B E VSS npn13G2 Nx=1
XRPQ IBIAS IBIAS F VSS npn13G2 Nx=1
XD0 VSS VSS VSS VSS npn13G2 Nx=1
.ends
