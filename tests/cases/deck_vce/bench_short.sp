deck_vce stand-in bench with an instance short of a node
Xa a1 0 first
.end
