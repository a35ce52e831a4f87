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
