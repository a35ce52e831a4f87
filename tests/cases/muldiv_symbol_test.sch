v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {muldiv.sym} 0 0 0 0 {name=x1}
N -120 -100 -200 -100 {lab=I1}
N -120 -80 -200 -80 {lab=I2}
N -120 -60 -200 -60 {lab=I3}
N 120 0 200 0 {lab=I4}
N -120 -40 -200 -40 {lab=IBIAS}
N -120 0 -200 0 {lab=TRIM5}
N -120 20 -200 20 {lab=TRIM4}
N -120 40 -200 40 {lab=TRIM3}
N -120 60 -200 60 {lab=TRIM2}
N -120 80 -200 80 {lab=TRIM1}
N -120 100 -200 100 {lab=TRIM0}
N 0 -140 0 -200 {lab=VDD}
N 0 140 0 200 {lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p_I1 lab=I1}
C {ipin.sym} -200 -80 0 0 {name=p_I2 lab=I2}
C {ipin.sym} -200 -60 0 0 {name=p_I3 lab=I3}
C {opin.sym} 200 0 0 0 {name=p_I4 lab=I4}
C {ipin.sym} -200 -40 0 0 {name=p_IBIAS lab=IBIAS}
C {ipin.sym} -200 0 0 0 {name=p_TRIM5 lab=TRIM5}
C {ipin.sym} -200 20 0 0 {name=p_TRIM4 lab=TRIM4}
C {ipin.sym} -200 40 0 0 {name=p_TRIM3 lab=TRIM3}
C {ipin.sym} -200 60 0 0 {name=p_TRIM2 lab=TRIM2}
C {ipin.sym} -200 80 0 0 {name=p_TRIM1 lab=TRIM1}
C {ipin.sym} -200 100 0 0 {name=p_TRIM0 lab=TRIM0}
C {iopin.sym} 0 -200 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 200 0 0 {name=p_VSS lab=VSS}
