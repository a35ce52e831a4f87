deck_vce stand-in bench whose only cell holds no HBT
Vdd vdd 0 3.3
Xp vdd 0 plain
.end
