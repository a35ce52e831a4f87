* A muldiv without HBTs.
.subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
XBP0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XBN0 I4 IBIAS VSS VSS sg13_hv_nmos w=5u l=2u ng=1
.ends
