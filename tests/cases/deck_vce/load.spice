* a resistive load for the stand-in bench that the check runs
.subckt load A B
R1 A B 10k
.ends
