* muldiv
.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* loop: Q1 C1N A E, Q2 B B F, Q3 A A F, Q4 C4N B E
Xloop C1N A E B B F A A F C4N B E VSS hbt_loop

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
XGP5 TRIMB5 TRIM5 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XGN5 TRIMB5 TRIM5 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XGP4 TRIMB4 TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XGN4 TRIMB4 TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XGP3 TRIMB3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XGN3 TRIMB3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XGP2 TRIMB2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XGN2 TRIMB2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XGP1 TRIMB1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XGN1 TRIMB1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XGP0 TRIMB0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XGN0 TRIMB0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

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
Xcomp XC VSS cmim_array

* flipped voltage follower holding node F, at 3 IBIAS so that F and D slew fast enough on a
* step of I3 with the wiring that the layout hangs on them
XFV1A D VBF F VSS sg13_hv_nmos w=10u l=1u ng=1
XFV1B D VBF F VSS sg13_hv_nmos w=10u l=1u ng=1
XFV1C D VBF F VSS sg13_hv_nmos w=10u l=1u ng=1
XFV2 F D VSS VSS sg13_hv_nmos w=40u l=1u ng=4

* gate of the flipped voltage follower: its upper device scaled to IBIAS, over a wide diode
XVB1 VBF VBF VBL VSS sg13_hv_nmos w=10u l=1u ng=1
XVB2 VBL VBL VSS VSS sg13_hv_nmos w=40u l=1u ng=4

* clamp gate replica: one clamp-like diode over one npn13G2 diode standing on node F
XRP1 VC VC RPB VSS sg13_hv_nmos w=20u l=1u ng=2
XRPQ RPB RPB F VSS npn13G2 Nx=1

* bias from IBIAS: pmos diode and its copies
XBP0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP1A D IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP1B D IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP1C D IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP2 VBF IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP3 VC IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP4 NB IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP5 E IBIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1

* nmos sinks for the follower, at 0.4 IBIAS so that its source damps the node X loop, and for
* the cascode gate
XBN0 NB NB VSS VSS sg13_hv_nmos w=5u l=2u ng=1
XBN1 G NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XBN2 VCAS NB VSS VSS sg13_hv_nmos w=5u l=2u ng=1
XBPC VCAS VCAS VDD VDD sg13_hv_pmos w=1.25u l=2u ng=1
.ends muldiv
