* pair
.subckt pair C B E VSS
XQ1 C B E VSS npn13G2 Nx=1
XQ2 C B E VSS npn13G2 Nx=1
XM1 C B VSS VSS sg13_hv_nmos w=2u l=1u ng=1
.ends
