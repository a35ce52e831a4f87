* copy_out
.subckt copy_out IN VCAS OUT VDD VSS
XA1 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XA2 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XA3 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XA4 N1 IN VDD VDD sg13_hv_pmos w=10u l=3u ng=1
XC1 P VCAS N1 VDD sg13_hv_pmos w=10u l=1u ng=1
XC2 P VCAS N1 VDD sg13_hv_pmos w=10u l=1u ng=1

* nmos mirror with a stacked-diode cascode
XN3A P P M VSS sg13_hv_nmos w=10u l=1u ng=1
XN3B P P M VSS sg13_hv_nmos w=10u l=1u ng=1
XN1A M M VSS VSS sg13_hv_nmos w=10u l=3u ng=1
XN1B M M VSS VSS sg13_hv_nmos w=10u l=3u ng=1
XN1C M M VSS VSS sg13_hv_nmos w=10u l=3u ng=1
XN1D M M VSS VSS sg13_hv_nmos w=10u l=3u ng=1
XN4A OUT P S VSS sg13_hv_nmos w=10u l=1u ng=1
XN4B OUT P S VSS sg13_hv_nmos w=10u l=1u ng=1
XN2A S M VSS VSS sg13_hv_nmos w=10u l=3u ng=1
XN2B S M VSS VSS sg13_hv_nmos w=10u l=3u ng=1
XN2C S M VSS VSS sg13_hv_nmos w=10u l=3u ng=1
XN2D S M VSS VSS sg13_hv_nmos w=10u l=3u ng=1
.ends
