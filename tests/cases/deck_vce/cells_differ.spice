* a shared subcircuit written twice, the second time with its device on another emitter
.subckt core C E B VSS
XQ1 C B E VSS npn13G2 Nx=1
.ends
.subckt first IN OUT VSS
Xc OUT IN VSS VSS core
.ends
.subckt core C E B VSS
XQ1 C B VSS VSS npn13G2 Nx=1
.ends
