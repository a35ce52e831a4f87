* A small muldiv for the V_CE check: one unit of each loop junction in a subcircuit, a replica
* diode and a dummy, written with continuation lines, comments, mixed case and parameters.
.SUBCKT muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
Xloop C1N A E B B F A A F
+ C4N B E VSS quad ; loop: Q1 C1N A E, Q2 B B F, Q3 A A F, Q4 C4N B E
XRPQ RPB RPB F VSS npn13G2 Nx = 1
XBP0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
.ENDS muldiv

.subckt quad C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 VSS
xq1_1 C1 B1 E1 VSS npn13G2 Nx=1
* Q2 and Q3 are diodes
XQ2_1 C2 B2 E2
+ VSS NPN13G2 Nx=1 $ the collector is the base
XQ3_1 C3 B3 E3 VSS npn13G2 params: Nx=1
XQ4_1 C4 B4 E4 VSS npn13G2
XD0 VSS VSS VSS VSS npn13G2 Nx=1
.ends
