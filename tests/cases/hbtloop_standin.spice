* A stand-in for hbt_loop, used only to test the arithmetic of benches/hbtloop.sp. Each device
* is one ideal diode, so its emission slope is exactly V_T and its I_S is the parameter is1 to is4
* that the test sets.
.subckt hbt_loop C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 VSS
D1 B1 E1 diode1
D2 B2 E2 diode2
D3 B3 E3 diode3
D4 B4 E4 diode4
.model diode1 d is={is1} n=1
.model diode2 d is={is2} n=1
.model diode3 d is={is3} n=1
.model diode4 d is={is4} n=1
.ends
