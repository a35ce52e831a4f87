* muldiv
.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* loop: Q1 C1N A E, Q2 B B F, Q3 A A F, Q4 C4N B E
Xloop C1N A E B B F A A F C4N B E VSS hbt_loop
XQ4X1 C4N B E VSS npn13G2 Nx=1
XQ4X2 C4N B E VSS npn13G2 Nx=1
XQ4X3 C4N B E VSS npn13G2 Nx=1
XQ4X4 C4N B E VSS npn13G2 Nx=1
XQ4X5 C4N B E VSS npn13G2 Nx=1
XQ4X6 C4N B E VSS npn13G2 Nx=1
XQ4X7 C4N B E VSS npn13G2 Nx=1
XQ4X8 C4N B E VSS npn13G2 Nx=1
XQ4X9 C4N B E VSS npn13G2 Nx=1
XQ4X10 C4N B E VSS npn13G2 Nx=1
XQ4X11 C4N B E VSS npn13G2 Nx=1
XQ4X12 C4N B E VSS npn13G2 Nx=1
XQ4X13 C4N B E VSS npn13G2 Nx=1
XQ4X14 C4N B E VSS npn13G2 Nx=1
XQ4X15 C4N B E VSS npn13G2 Nx=1
XQ4X16 C4N B E VSS npn13G2 Nx=1

* input copies of I1 into node X and of I2 into node B
Xin1 I1 X VCAS VDD hv_mirror_p
Xin2 I2 B VCAS VDD hv_mirror_p

* I3 input side, 10 fingers of 6/3 um
XI3A1 N3I I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3A2 N3I I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3A3 N3I I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3A4 N3I I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3A5 N3I I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3A6 N3I I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3A7 N3I I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3A8 N3I I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3A9 N3I I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3A10 N3I I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3CA1 I3 VCAS N3I VDD sg13_hv_pmos w=10u l=1u ng=1
XI3CA2 I3 VCAS N3I VDD sg13_hv_pmos w=10u l=1u ng=1

* I3 copy into node A: a fixed 0.8 segment of 8 fingers behind an always-on switch
XI3F1 N3F I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F2 N3F I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F3 N3F I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F4 N3F I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F5 N3F I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F6 N3F I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F7 N3F I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F8 N3F I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XSWF N3O VSS N3F VDD sg13_hv_pmos w=32u l=0.5u ng=4

* trim segments of 0.2, 0.1, 0.05, 0.025, 0.0125 and 0.00625; the two smallest are series stacks
XT5A N35 I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XT5B N35 I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XT4A N34 I3 VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XT3A N33 I3 VDD VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT3B N33 I3 VDD VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT2A N32 I3 VDD VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT1A T1M I3 VDD VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT1B N31 I3 T1M VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT0A T0M1 I3 VDD VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT0B T0M2 I3 T0M1 VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT0C T0M3 I3 T0M2 VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT0D N30 I3 T0M3 VDD sg13_hv_pmos w=1.5u l=3u ng=1

* segment switches, each on while its TRIM bit is high, sized for an equal drop of about
* 30 mV at the rated 100 uA of I3 down to the 1 um least width
XSW5 N3O TRIMB5 N35 VDD sg13_hv_pmos w=8u l=0.5u ng=1
XSW4 N3O TRIMB4 N34 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XSW3 N3O TRIMB3 N33 VDD sg13_hv_pmos w=2u l=0.5u ng=1
XSW2 N3O TRIMB2 N32 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSW1 N3O TRIMB1 N31 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSW0 N3O TRIMB0 N30 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XIP5 TRIMB5 TRIM5 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XIN5 TRIMB5 TRIM5 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XIP4 TRIMB4 TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XIN4 TRIMB4 TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XIP3 TRIMB3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XIN3 TRIMB3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XIP2 TRIMB2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XIN2 TRIMB2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XIP1 TRIMB1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XIN1 TRIMB1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XIP0 TRIMB0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XIN0 TRIMB0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* shared output cascode of the I3 copy
XI3CB1 A VCAS N3O VDD sg13_hv_pmos w=10u l=1u ng=1
XI3CB2 A VCAS N3O VDD sg13_hv_pmos w=10u l=1u ng=1

* collector clamps of Q1 and Q4 with one gate bias
XCL1 X VC C1N VSS sg13_hv_nmos w=100u l=1u ng=10
XCL4 I4 VC C4N VSS sg13_hv_nmos w=400u l=1u ng=40

* follower from node X to the tail gate, then the wide tail at node E
XFOL VDD X G VSS sg13_hv_nmos w=4u l=1u ng=1
XTAIL E G VSS VSS sg13_hv_nmos w=80u l=1u ng=8

* series R-C compensation at node X
XRC X XC VSS rppd w=1u l=38u
XCC1 XC VSS cap_cmim w=18.3u l=18.3u
XCC2 XC VSS cap_cmim w=18.3u l=18.3u
XCC3 XC VSS cap_cmim w=18.3u l=18.3u
XCC4 XC VSS cap_cmim w=18.3u l=18.3u

* flipped voltage follower holding node F
XFV1 D VBF F VSS sg13_hv_nmos w=10u l=1u ng=1
XFV2 F D VSS VSS sg13_hv_nmos w=40u l=1u ng=4

* gate of the flipped voltage follower: a replica of its upper device over a wide diode
XVB1 VBF VBF VBL VSS sg13_hv_nmos w=10u l=1u ng=1
XVB2 VBL VBL VSS VSS sg13_hv_nmos w=40u l=1u ng=4

* clamp gate replica: one clamp-like diode over one npn13G2 diode standing on node F
XRP1 VC VC RPB VSS sg13_hv_nmos w=20u l=1u ng=2
XRPQ RPB RPB F VSS npn13G2 Nx=1

* bias from IBIAS: pmos diode and its copies
XBP0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP1 D IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP2 VBF IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP3 VC IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP4 NB IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP5 E IBIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1

* nmos sinks for the follower and the cascode gate
XBN0 NB NB VSS VSS sg13_hv_nmos w=5u l=2u ng=1
XBN1 G NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XBN2 VCAS NB VSS VSS sg13_hv_nmos w=5u l=2u ng=1
XBPC VCAS VCAS VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
.ends muldiv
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
* hv_mirror_p
.subckt hv_mirror_p IN OUT VCAS VDD
XA1 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XA2 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XA3 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XA4 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XA5 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XA6 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XB1 N2 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XB2 N2 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XB3 N2 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XB4 N2 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XB5 N2 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XB6 N2 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XCA1 IN VCAS N1 VDD sg13_hv_pmos w=10u l=1u ng=1
XCA2 IN VCAS N1 VDD sg13_hv_pmos w=10u l=1u ng=1
XCB1 OUT VCAS N2 VDD sg13_hv_pmos w=10u l=1u ng=1
XCB2 OUT VCAS N2 VDD sg13_hv_pmos w=10u l=1u ng=1
XD1 VDD VDD VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XD3 VDD VDD VDD VDD sg13_hv_pmos w=10u l=1u ng=1
XD4 VDD VDD VDD VDD sg13_hv_pmos w=10u l=1u ng=1
.ends
