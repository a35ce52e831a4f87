deck_vce stand-in bench
Vdd vdd 0 3.3
Xa a1 a2 0 first
Xb b1 b2 0 second
.control
* an instance in the control section is not a cell of the bench
Xnot x y z first
.endc
.end
