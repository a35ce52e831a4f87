* A flat muldiv in the form of the wired extraction: each loop unit's base and emitter reach the
* junction's net through resistors, one of Q4's through two in series, and a dummy stays on VSS.
.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
X1 c1n a_q1_1 e_q1_1 VSS npn13g2 nx=1
X2 b b_q2_1 f_q2_1 VSS npn13g2 nx=1
X3 a a_q3_1 f_q3_1 VSS npn13g2 nx=1
X4 c4n b_q4_1 e_q4_1 VSS npn13g2 nx=1
X5 VSS VSS VSS VSS npn13g2 nx=1
X6 rpb rpb f VSS npn13g2 nx=1
Rwire1 a a_q1_1 40.2
Rwire2 e e_q1_1 10.9
Rwire3 b b_q2_1 45.1
Rwire4 f f_q2_1 10.6
Rwire5 a a_q3_1 48.0
Rwire6 f f_q3_1 11.0
Rwire7 b b_q4_1 50.3
Rwire8 e_w1 e_q4_1 8.5
Rwire9 e e_w1 2.1
.ends
