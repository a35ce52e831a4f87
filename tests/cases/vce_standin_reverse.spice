* The stand-in muldiv of vce_standin.spice with two HBTs more, whose emitters sit on pins that
* rise to VDD with no current in them: XRV on I1 over a base at F, and XRB on IBIAS over a base
* at E. V_E - V_B of XRB is greatest, 2.7999 V, at the 1 nA that stands for an absent IBIAS.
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
XRV VSS F I1 VSS npn13G2 Nx=1
XRB VSS E IBIAS VSS npn13G2 Nx=1
.ends
