* hv_mirror_n
.subckt hv_mirror_n IN OUT VCAS VSS
XA1 N1 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XA2 N1 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XA3 N1 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XA4 N1 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XB1 N2 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XB2 N2 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XB3 N2 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XB4 N2 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XB5 N2 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XB6 N2 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XB7 N2 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XB8 N2 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XCA1 IN VCAS N1 VSS sg13_hv_nmos w=10u l=1u ng=1
XCA2 IN VCAS N1 VSS sg13_hv_nmos w=10u l=1u ng=1
XCA3 IN VCAS N1 VSS sg13_hv_nmos w=10u l=1u ng=1
XCA4 IN VCAS N1 VSS sg13_hv_nmos w=10u l=1u ng=1
XCB1 OUT VCAS N2 VSS sg13_hv_nmos w=10u l=1u ng=1
XCB2 OUT VCAS N2 VSS sg13_hv_nmos w=10u l=1u ng=1
XCB3 OUT VCAS N2 VSS sg13_hv_nmos w=10u l=1u ng=1
XCB4 OUT VCAS N2 VSS sg13_hv_nmos w=10u l=1u ng=1
XCB5 OUT VCAS N2 VSS sg13_hv_nmos w=10u l=1u ng=1
XCB6 OUT VCAS N2 VSS sg13_hv_nmos w=10u l=1u ng=1
XCB7 OUT VCAS N2 VSS sg13_hv_nmos w=10u l=1u ng=1
XCB8 OUT VCAS N2 VSS sg13_hv_nmos w=10u l=1u ng=1
XD1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XD2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XD3 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XD4 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
.ends
