* muldiv
.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* loop: Q1 C1N A E, Q2 B B F, Q3 A A F, Q4 C4N B E
Xloop C1N A E B B F A A F C4N B E VSS hbt_loop

* input copies of I1 into node X and of I2 into node B
Xin1 I1 X VCAS VDD hv_mirror_p
Xin2 I2 B VCAS VDD hv_mirror_p

* Cascode gate of every input mirror, from a diode fed by a long nmos whose gate sits at VDD, so
* that the inputs take their currents whether IBIAS is present or not. Its 1.7 to 2.2 V below VDD
* keeps the I1 and I2 mirrors' cascodes, 2 fingers of 10/1 um, from pushing the mirror devices
* into triode at 100 uA, and leaves node X the room it needs.
XBPC VCAS VCAS VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1
XVW VCAS VDD VSS VSS sg13_hv_nmos w=0.3u l=60u ng=1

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
XI3CA1 I3 VCAS N3I VDD sg13_hv_pmos w=10u l=0.5u ng=1
XI3CA2 I3 VCAS N3I VDD sg13_hv_pmos w=10u l=0.5u ng=1
XI3CA3 I3 VCAS N3I VDD sg13_hv_pmos w=10u l=0.5u ng=1
XI3CA4 I3 VCAS N3I VDD sg13_hv_pmos w=10u l=0.5u ng=1

* The copy's gates reach I3 through XI3R, whose resistance and the gates' capacitance delay
* the copy by some nanoseconds, because a copy that followed a fast step of I3 lifted node F
* faster than the flipped follower could hold it, and I4 undershot by 30 to 40 %.
XI3R I3G VSS I3 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* I3 copy into node A: a fixed 0.8 segment of 8 fingers and six trim segments of 0.2, 0.1,
* 0.05, 0.025, 0.0125 and 0.00625, all draining into N3O; the two smallest are series stacks
XI3F1 N3O I3G VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F2 N3O I3G VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F3 N3O I3G VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F4 N3O I3G VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F5 N3O I3G VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F6 N3O I3G VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F7 N3O I3G VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XI3F8 N3O I3G VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XT5A N3O T5G VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XT5B N3O T5G VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XT4A N3O T4G VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XT3A N3O T3G VDD VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT3B N3O T3G VDD VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT2A N3O T2G VDD VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT1A T1M T1G VDD VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT1B N3O T1G T1M VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT0A T0M1 T0G VDD VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT0B T0M2 T0G T0M1 VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT0C T0M3 T0G T0M2 VDD sg13_hv_pmos w=1.5u l=3u ng=1
XT0D N3O T0G T0M3 VDD sg13_hv_pmos w=1.5u l=3u ng=1

* gate switches: each segment's gate follows I3G while its TRIM bit is high and sits at VDD
* while it is low, so that no switch carries the copied current
XSW5 T5G TRIMB5 I3G VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPU5 T5G TRIM5 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSW4 T4G TRIMB4 I3G VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPU4 T4G TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSW3 T3G TRIMB3 I3G VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPU3 T3G TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSW2 T2G TRIMB2 I3G VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPU2 T2G TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSW1 T1G TRIMB1 I3G VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPU1 T1G TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSW0 T0G TRIMB0 I3G VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPU0 T0G TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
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
XI3CB1 A VCAS N3O VDD sg13_hv_pmos w=10u l=0.5u ng=1
XI3CB2 A VCAS N3O VDD sg13_hv_pmos w=10u l=0.5u ng=1
XI3CB3 A VCAS N3O VDD sg13_hv_pmos w=10u l=0.5u ng=1
XI3CB4 A VCAS N3O VDD sg13_hv_pmos w=10u l=0.5u ng=1

* collector clamps of Q1 and Q4, Q4's with its gate from the replica below
XCL1 X VC1 C1N VSS sg13_hv_nmos w=100u l=1u ng=10
XCL4 I4 VC C4N VSS sg13_hv_nmos w=400u l=1u ng=40

* follower from node X to the tail gate through XCG, then the wide tail at node E
XFOL VDD X S VSS sg13_hv_nmos w=4u l=1u ng=1
XCG S VL G VSS sg13_hv_nmos w=4u l=1u ng=1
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

* A small current from the cascode gate line lifts D when IBIAS is absent, so that once VDD has
* settled XFV2 holds node F and with it the bases near ground, and no emitter-base junction is
* reverse biased.
XWD D VCAS VDD VDD sg13_hv_pmos w=0.5u l=24u ng=1

* gate of the flipped voltage follower: its upper device scaled to IBIAS, over a wide diode
XVB1 VBF VBF VBL VSS sg13_hv_nmos w=10u l=1u ng=1
XVB2 VBL VBL VSS VSS sg13_hv_nmos w=40u l=1u ng=4

* clamp gate replica: one clamp-like diode over one npn13G2 diode standing on node F
XRP1 VC VC RPB VSS sg13_hv_nmos w=20u l=1u ng=2
XRPQ RPB RPB F VSS npn13G2 Nx=1

* XCL1's gate VC1 follows the base of Q1 through a pmos source follower in an n-well of its own.
* With I3 absent the tail can draw more than the input pin of a following cell carries, the I4
* pin collapses, Q4 saturates and pulls node E towards ground, and C1N, held at a gate voltage
* above ground, would leave Q1 the whole difference. Q1's base stays within a diode drop of
* node E, so C1N follows node E down.
* XPA is 3 um long so that VC1 keeps XCL1 in triode while node X sits highest, at I1 = 10 nA.
* At the edge of conduction XCL1 and the capacitance on C1N would put a pole under the crossover
* of the node X loop.
XBP6 VC1 IBIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XPA VSS A VC1 VC1 sg13_hv_pmos w=2u l=3u ng=1

* Hold VC1 with the gate of an nmos as a capacitor of about 1 pF, because a step of I1 to 100 uA
* kicks XCL1's gate through its gate-source capacitance faster than the follower's 0.4 IBIAS
* recovers, and I4 then overshot by 18 % at slow_cold on the extracted cell.
XDC VSS VC1 VSS VSS sg13_hv_nmos w=25u l=8u ng=1

* bias from IBIAS: pmos diode and its copies
XBP0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP1A D IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP1B D IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP1C D IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP2 VBF IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP3 VC IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP4 VL IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBP5 K IBIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1

* Tail limit: XCG is a copy of XCGR at 0.4 of its current, so the tail gate can rise no higher
* than the gate of XTRR, a copy of the tail at about 1/110 that carries IBIAS. A missing I3
* then draws about 460 to 840 uA over IBIAS = 4 to 6 uA, and the follower's source, not the
* tail gate, takes up the step when the limit is reached.
XCGR VL VL GR VSS sg13_hv_nmos w=10u l=1u ng=1
XTRR GR GR VSS VSS sg13_hv_nmos w=2u l=3.3u ng=1

* Without IBIAS a weak current from the cascode gate line keeps VL up, so that the tail can
* still carry a few tens of microamperes and no node is left to float.
XWV VL VCAS VDD VDD sg13_hv_pmos w=0.5u l=48u ng=1

* The keep-alive current of 0.4 IBIAS reaches node E through a follower whose gate is the
* clamp gate, so that E rises at most to about the bases when an input falls to zero.
XKE K VC E VSS sg13_hv_nmos w=8u l=1u ng=1

* sink for the follower, at 0.4 IBIAS so that its source damps the node X loop
XBN1 G GR VSS VSS sg13_hv_nmos w=0.8u l=3.3u ng=1
.ends muldiv
