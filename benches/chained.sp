muldiv V_CE of every HBT with I4 into the input of a following cell

* I4 drives the IN pin of a copy_in, a cascoded sg13_hv_pmos diode as a muldiv input pin is, so
* the pin falls as far as the tail draws where a voltage source would hold it.
.include ../netlist/copy_in.spice

* VDD, I1, I2 and IBIAS rise from zero in 1 us. I3 arrives 20 us later and falls to zero again
* from 30 us. Each input is drawn by a sink that follows its current only while its pin stays
* above about 0.2 V, as in the power-up bench.
.param ibias=5u
Vdd vdd 0 PWL(0 0 1u {vdd})
Vsupply supply 0 PWL(0 0 1u 1)
Varrival arrival 0 PWL(0 0 20u 0 25u 1 30u 1 35u 0)
Bi1 i1 0 I = 10u*v(supply)*0.5*(1 + tanh((v(i1) - 0.15)/0.05))
Bi2 i2 0 I = 10u*v(supply)*0.5*(1 + tanh((v(i2) - 0.15)/0.05))
Bi3 i3 0 I = 10u*v(arrival)*0.5*(1 + tanh((v(i3) - 0.15)/0.05))
Bbias ibias 0 I = {ibias}*v(supply)*0.5*(1 + tanh((v(ibias) - 0.15)/0.05))

Xload i4 vcas vdd 0 copy_in
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 muldiv

* Limit steps to 10 ns and let I3 take 5 us to arrive and to fall. With 20 ns the supply ramp
* stopped on a loop HBT at typical on the schematic, and with 1 us edges I3's arrival or fall
* stopped on a Q1 unit of the extracted cell at typical and skew_sf, while Q1 comes out of or
* goes into saturation. The edge does not move V_CE while I3 is absent.
.option method=gear trtol=1

.control
set num_threads=1
set filetype=ascii
set appendwrite

tran 5n 40u 0 10n
write chained.raw
.endc

.end
