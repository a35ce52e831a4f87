* rppd_array
.subckt rppd_array A1 A2 B1 B2 VSS
XD1 VSS VSS VSS rppd w=2u l=20u b=0
XB1 B1 NB1 VSS rppd w=2u l=20u b=0
XB2 NB2 NB1 VSS rppd w=2u l=20u b=0
XA1 A1 NA1 VSS rppd w=2u l=20u b=0
XB3 NB2 NB3 VSS rppd w=2u l=20u b=0
XB4 NB4 NB3 VSS rppd w=2u l=20u b=0
XB5 NB4 NB5 VSS rppd w=2u l=20u b=0
XA2 NA2 NA1 VSS rppd w=2u l=20u b=0
XB6 NB6 NB5 VSS rppd w=2u l=20u b=0
XB7 NB6 NB7 VSS rppd w=2u l=20u b=0
XB8 NB8 NB7 VSS rppd w=2u l=20u b=0
XB9 NB8 NB9 VSS rppd w=2u l=20u b=0
XB10 NB10 NB9 VSS rppd w=2u l=20u b=0
XA3 NA2 NA3 VSS rppd w=2u l=20u b=0
XB11 NB10 NB11 VSS rppd w=2u l=20u b=0
XB12 NB12 NB11 VSS rppd w=2u l=20u b=0
XB13 NB12 NB13 VSS rppd w=2u l=20u b=0
XA4 A2 NA3 VSS rppd w=2u l=20u b=0
XB14 NB14 NB13 VSS rppd w=2u l=20u b=0
XB15 NB14 B2 VSS rppd w=2u l=20u b=0
XD2 VSS VSS VSS rppd w=2u l=20u b=0
.ends
