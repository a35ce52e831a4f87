deck_vce stand-in bench that instantiates no cell
Vdd vdd 0 3.3
.end
