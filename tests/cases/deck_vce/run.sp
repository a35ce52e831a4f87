deck_vce stand-in bench that the check runs
.include load.spice

* The header of the run sets level to 1.3 V, which must win over the default here.
.param level=1.0
Va1 a1 0 0.2
Va2 a2 0 {level}
Xa a1 a2 0 first
Xp a2 0 plain
Xl a2 0 load

.control
set filetype=ascii
set appendwrite
dc Va1 0.4 0.2 -0.1
write run.raw
.endc

.end
