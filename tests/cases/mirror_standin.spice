* A behavioural stand-in for hv_mirror_p, used only to test the arithmetic of benches/mirror.sp.
* IN sits 1.3 V below VDD and OUT sources the input current scaled by (1 + error), where the
* error (parameters low, mid and high, set by the test) steps at 5 uA and 15 uA so that the
* points at 1, 10 and 20 uA can be told apart.
.subckt hv_mirror_p IN OUT VCAS VDD
Vsense VDD IN 1.3
Bout VDD OUT I = i(Vsense)*(1 + (i(Vsense) < 5u ? low : (i(Vsense) < 15u ? mid : high)))
Vmain VDD N1 0.35
.ends
* the bench's VCAS diode, as a resistor that drops 1 V at its 10 uA
.subckt sg13_hv_pmos D G S B w=1u l=1u ng=1
Rchannel S D 100k
.ends
