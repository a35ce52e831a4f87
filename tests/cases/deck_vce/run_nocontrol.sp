deck_vce stand-in bench without a control section
Va1 a1 0 0.2
Va2 a2 0 1.0
Xa a1 a2 0 first
.end
