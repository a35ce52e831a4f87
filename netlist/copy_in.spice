* copy_in
* IN sits one pmos diode below VDD, as a muldiv input pin does, so that a core's I4 can drive it.
.subckt copy_in IN VCAS VDD VSS
XA1 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XA2 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XA3 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XA4 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XC1 IN VCAS N1 VDD sg13_hv_pmos w=10u l=1u ng=1
XC2 IN VCAS N1 VDD sg13_hv_pmos w=10u l=1u ng=1

* cascode gate, as in muldiv, from a diode fed by a long nmos whose gate sits at VDD
XBPC VCAS VCAS VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1
XVW VCAS VDD VSS VSS sg13_hv_nmos w=0.3u l=60u ng=1
.ends
