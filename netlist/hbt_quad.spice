* hbt_quad
.subckt hbt_quad C1 B1 E1 C2 B2 E2 VSS
XQ1_1_1 C1 B1 E1 VSS npn13G2 Nx=1
XQ1_2_2 C1 B1 E1 VSS npn13G2 Nx=1
XQ2_1_2 C2 B2 E2 VSS npn13G2 Nx=1
XQ2_2_1 C2 B2 E2 VSS npn13G2 Nx=1
XD0_0 VSS VSS VSS VSS npn13G2 Nx=1
XD0_1 VSS VSS VSS VSS npn13G2 Nx=1
XD0_2 VSS VSS VSS VSS npn13G2 Nx=1
XD0_3 VSS VSS VSS VSS npn13G2 Nx=1
XD1_0 VSS VSS VSS VSS npn13G2 Nx=1
XD1_3 VSS VSS VSS VSS npn13G2 Nx=1
XD2_0 VSS VSS VSS VSS npn13G2 Nx=1
XD2_3 VSS VSS VSS VSS npn13G2 Nx=1
XD3_0 VSS VSS VSS VSS npn13G2 Nx=1
XD3_1 VSS VSS VSS VSS npn13G2 Nx=1
XD3_2 VSS VSS VSS VSS npn13G2 Nx=1
XD3_3 VSS VSS VSS VSS npn13G2 Nx=1
.ends
