* cmim_array
.subckt cmim_array T VSS
XC1 T VSS cap_cmim w=25.88u l=25.88u
XC2 T VSS cap_cmim w=25.88u l=25.88u
.ends
