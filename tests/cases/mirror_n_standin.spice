* A behavioural stand-in for hv_mirror_n, used only to test the arithmetic of benches/mirror_n.sp.
* IN sits 0.6 V above VSS and OUT sinks twice the input current scaled by (1 + error), where the
* error (parameters low, mid and high, set by the test) steps at 5 uA and 15 uA so that the
* points at 1, 10 and 20 uA can be told apart.
.subckt hv_mirror_n IN OUT VCAS VSS
Vsense IN VSS 0.6
Bout OUT VSS I = 2*i(Vsense)*(1 + (i(Vsense) < 5u ? low : (i(Vsense) < 15u ? mid : high)))
Vmain N1 VSS 0.25
.ends
* the bench's VCAS diode, as a resistor that drops 1 V at its 10 uA
.subckt sg13_hv_nmos D G S B w=1u l=1u ng=1
Rchannel D S 100k
.ends
