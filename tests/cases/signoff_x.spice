* probe, extracted by Magic
.subckt probe A X VSS
X0 X A VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=1u
Cw0 X A 8e-15
Cw1 X__t1 VSS 2e-15
Cw2 A VSS 1e-14
Cw3 X X__t1 3e-15
Rw0 X X__t1 12.5
.ends probe
