* two stand-in loops that share one core, written twice as signoff writes a shared subcircuit
.subckt core C E B VSS
XQ1 C B E VSS npn13G2 Nx=1
XQ2 B B VSS VSS npn13G2 Nx=1
.ends
.subckt first IN OUT VSS
Xc OUT IN VSS VSS core
.ends
.subckt core C E B VSS
XQ1 C B E VSS npn13G2 Nx=1
XQ2 B B VSS VSS npn13G2 Nx=1
.ends
.subckt second IN OUT VSS
Xc OUT IN MID VSS core
Rw MID VSS 10
.ends
.subckt plain A B
R1 A B 1k
.ends
