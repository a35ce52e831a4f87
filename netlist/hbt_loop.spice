* hbt_loop
.subckt hbt_loop C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 VSS
XQ1_1_1 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_1_4 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_1_5 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_1_8 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_4_2 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_4_3 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_4_6 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_4_7 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_5_2 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_5_3 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_5_6 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_5_7 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_8_1 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_8_4 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_8_5 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_8_8 C1 B1 E1 VSS npn13G2 Nx=1
XQ2_1_2 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_1_3 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_1_6 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_1_7 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_4_1 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_4_4 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_4_5 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_4_8 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_5_1 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_5_4 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_5_5 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_5_8 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_8_2 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_8_3 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_8_6 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_8_7 C2 B2 E2 VSS npn13G2 Nx=1
XQ3_2_1 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_2_4 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_2_5 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_2_8 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_3_2 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_3_3 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_3_6 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_3_7 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_6_2 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_6_3 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_6_6 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_6_7 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_7_1 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_7_4 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_7_5 C3 B3 E3 VSS npn13G2 Nx=1
XQ3_7_8 C3 B3 E3 VSS npn13G2 Nx=1
XQ4_2_2 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_2_3 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_2_6 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_2_7 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_3_1 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_3_4 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_3_5 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_3_8 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_6_1 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_6_4 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_6_5 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_6_8 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_7_2 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_7_3 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_7_6 C4 B4 E4 VSS npn13G2 Nx=1
XQ4_7_7 C4 B4 E4 VSS npn13G2 Nx=1
XD0_0 VSS VSS VSS VSS npn13G2 Nx=1
XD0_1 VSS VSS VSS VSS npn13G2 Nx=1
XD0_2 VSS VSS VSS VSS npn13G2 Nx=1
XD0_3 VSS VSS VSS VSS npn13G2 Nx=1
XD0_4 VSS VSS VSS VSS npn13G2 Nx=1
XD0_5 VSS VSS VSS VSS npn13G2 Nx=1
XD0_6 VSS VSS VSS VSS npn13G2 Nx=1
XD0_7 VSS VSS VSS VSS npn13G2 Nx=1
XD0_8 VSS VSS VSS VSS npn13G2 Nx=1
XD0_9 VSS VSS VSS VSS npn13G2 Nx=1
XD1_0 VSS VSS VSS VSS npn13G2 Nx=1
XD1_9 VSS VSS VSS VSS npn13G2 Nx=1
XD2_0 VSS VSS VSS VSS npn13G2 Nx=1
XD2_9 VSS VSS VSS VSS npn13G2 Nx=1
XD3_0 VSS VSS VSS VSS npn13G2 Nx=1
XD3_9 VSS VSS VSS VSS npn13G2 Nx=1
XD4_0 VSS VSS VSS VSS npn13G2 Nx=1
XD4_9 VSS VSS VSS VSS npn13G2 Nx=1
XD5_0 VSS VSS VSS VSS npn13G2 Nx=1
XD5_9 VSS VSS VSS VSS npn13G2 Nx=1
XD6_0 VSS VSS VSS VSS npn13G2 Nx=1
XD6_9 VSS VSS VSS VSS npn13G2 Nx=1
XD7_0 VSS VSS VSS VSS npn13G2 Nx=1
XD7_9 VSS VSS VSS VSS npn13G2 Nx=1
XD8_0 VSS VSS VSS VSS npn13G2 Nx=1
XD8_9 VSS VSS VSS VSS npn13G2 Nx=1
XD9_0 VSS VSS VSS VSS npn13G2 Nx=1
XD9_1 VSS VSS VSS VSS npn13G2 Nx=1
XD9_2 VSS VSS VSS VSS npn13G2 Nx=1
XD9_3 VSS VSS VSS VSS npn13G2 Nx=1
XD9_4 VSS VSS VSS VSS npn13G2 Nx=1
XD9_5 VSS VSS VSS VSS npn13G2 Nx=1
XD9_6 VSS VSS VSS VSS npn13G2 Nx=1
XD9_7 VSS VSS VSS VSS npn13G2 Nx=1
XD9_8 VSS VSS VSS VSS npn13G2 Nx=1
XD9_9 VSS VSS VSS VSS npn13G2 Nx=1
.ends
