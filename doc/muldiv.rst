Multiply-divide cell
====================

muldiv is a current-mode translinear cell of the IHP SG13G2 process. It sinks I4 = λ·I1·I2/I3 into its output pin, where I1, I2 and I3 are currents drawn out of its input pins and λ is set by a six-bit scale trim. At the default code 100000, λ = 1.

Four npn13G2 junctions of 16 units each form an emitter-coupled loop in one common-centroid array. Q2 and Q3 are diodes on a common emitter node held near 0.4 to 0.7 V by a flipped voltage follower. Q1 and Q4 share a second emitter node, the drain of a wide sg13_hv_nmos tail that a follower from Q1's collector drives, so that Q1 carries I1. The loop's junction voltages then give V_BE3 - V_BE1 = V_BE2 - V_BE4, and Q4 carries I1·I2/I3. Low-voltage cascode sg13_hv_pmos mirrors take the inputs, sg13_hv_nmos clamps hold V_CE of Q4 from a replica bias and of Q1 from its own base through a pmos follower, and every internal bias is derived from IBIAS. The cell is drawn on laygo2 templates and signed off on its extracted netlist with the loop's base and emitter wiring.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 16 24 48

   * - Port
     - Kind
     - Range
     - Notes
   * - I1, I2, I3
     - input current
     - 1 to 20 uA, rated 10 nA to 100 uA
     - The current flows out of the pin into its driver. The pin is the diode side of a low-voltage cascode sg13_hv_pmos mirror and sits 0.83 V below VDD at 10 uA at the typical corner and 27 C, in the transfer bench of the sign-off run at revision 51171e1.
   * - I4
     - output current
     - 0.05 to 400 uA
     - The current flows into the pin, which works from 1.2 V to VDD.
   * - IBIAS
     - bias current
     - 5 uA, from 4 to 6 uA
     - The current flows out of the pin into the bias source.
   * - TRIM5 to TRIM0
     - static digital
     - 0 or VDD
     - Scale trim. The default code is 100000.
   * - VDD
     - supply
     - 2.7 to 3.6 V
     -
   * - VSS
     - ground
     - 0 V
     - Substrate and every guard ring.

The subcircuit's port order is I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS, and the symbol, the LEF and the Verilog-A model keep it. The pin directions let an output of one cell drive an input of another directly, because an input pin stays at 1.2 V or more up to 100 uA, which is the output pin's compliance.

Operating conditions
--------------------

The specification holds at the nine corners below. Rows marked with three temperatures in the specification table are run at -40, 27 and 125 C at every corner, the others at the corner's own temperature.

.. include:: muldiv/corners.rst

Normal operation
----------------

Apply VDD, IBIAS and the three input currents in any order. The cell needs no reset or enable. Each input is a current drawn out of its pin by a source that can follow the pin's voltage, such as a transistor of the driving block or the output of another cell. The output pin must be held between 1.2 V and VDD by the load, which takes I4. The trim pins are static levels, tied to VSS or VDD or driven from a register, and they are read continuously.

Specification
-------------

.. include:: muldiv/specification.rst

Trim
----

Area mismatch of the 64 loop units scales the transfer law by a factor that does not depend on signal or temperature, so one trim at one point corrects it. The I3 copy into the loop is a fixed segment of 0.8 and six binary segments, which TRIM5 to TRIM0 switch in.

.. list-table::
   :header-rows: 1

   * - Bit
     - TRIM5
     - TRIM4
     - TRIM3
     - TRIM2
     - TRIM1
     - TRIM0
   * - Segment of the I3 copy
     - 0.2
     - 0.1
     - 0.05
     - 0.025
     - 0.0125
     - 0.00625

λ = 1/(0.8 + s), where s is the sum of the segments switched in, so λ runs from 1.25 at code 000000 to 1/1.19375 = 0.838 at code 111111, in steps of about 0.6 %.

The production trim is done at I1 = I2 = I3 = 10 uA, IBIAS = 5 uA, VDD = 3.3 V and 27 C, with the output pin at 1.5 V.

1. Measure I4 at the default code 100000 and compute the scale error e = I4/(I1·I2/I3) - 1.
2. Compute the code c = round((1 + e - 0.8)·160), which the nominal segment weights call for.
3. Measure the error at the five codes from c - 2 to c + 2, limited to 0 to 63, and keep the code of least magnitude.

The mc bench of the sign-off run does this on every mismatch sample and then measures the error over I1 and I2 in {1, 4.5, 20} uA at I3 = 10 uA.

.. include:: muldiv/trim.rst

Crossings of the ranges
-----------------------

The nine corners cross the process, supply and temperature ranges at their ends, and the transfer rows run at three temperatures at every corner. The crossings that they leave out are the HBTs against the MOS devices and the skewed MOS corners at the low supply, where node X and the input pins have the least room. ``make crossings`` runs the transfer bench at those four corners, at -40, 27 and 125 C and with IBIAS at 4, 5 and 6 uA.

.. include:: muldiv/crossings.rst

The bias, ac, step, vce, divide, kick and power-up benches take IBIAS = 4, 5 and 6 uA in the sign-off run. ``make crossings`` also runs the line, wide, mc and chained benches, which the sign-off runs at 5 uA alone, at 4 and 6 uA at every corner, and the table gives signoff's verdict on their rows there. The wide bench prints x_headroom_v, the least VDD - V(X) with I1 and then I2 up to 100 uA.

.. include:: muldiv/ibias.rst

Plots
-----

.. include:: muldiv/plots.rst

Outside the rated range
-----------------------

An input may fall to zero, at power-up or when its source is off. The emitter node of Q1 and Q4 then stays within about a diode drop of the bases, and no emitter-base junction sees more than reverse_veb's 0.9 V of reverse bias. The vce bench of the sign-off run at revision f113b49 gives 0.437 V at worst, at fast_hot. When I3 is absent or arrives late, a limit on the tail bounds I4. In the power-up bench of the sign-off run at revision f113b49, where I3 arrives 20 us after VDD, I1 and I2, I4 peaks at 856 uA at worst, under powerup_peak's 1 mA. When I4 drives the input of a following cell meanwhile, that input cannot carry the tail's limit, so the I4 pin collapses, Q4 saturates and node E falls towards ground. The clamp of Q1 follows Q1's base down, and in the chained bench of the same run, whose I4 drives a copy_in through the late arrival of I3 and its later fall to zero, the greatest V_CE of any HBT is 1.098 V, at fast_hot_high and -40 C, under vce_chained's 1.5 V. When IBIAS is absent once VDD has settled, node F and the bases stay near ground and the tail carries at most a few tens of microamperes. A supply ramp with IBIAS late and the inputs present is not held so. The input copies, whose cascodes take their bias from VCAS and not from IBIAS, push current into the loop before the follower biased from IBIAS can sink it, and the emitter-base junction of the replica diode XRPQ is reverse biased past reverse_veb's 0.9 V for part of a microsecond. That case fails the row, which the specification judges at DC.

Below 1.2 V on the output pin the cell still follows the law down to a knee between 0.59 and 0.87 V in the compliance run of the table below, where I4 has fallen 1 % below its value at VDD. Below the knee I4 collapses, and 0.1 to 0.25 V lower the pin reverses and sources current, some tens of microamperes at 0 V. A load that can pull the pin below 1.2 V should therefore not take I4 as a measure there. The specification holds no figure below 1.2 V. The table gives the compliance bench at three corners.

.. include:: muldiv/compliance.rst

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - schematic
     - netlist/muldiv.spice
     - drawn
   * - layout
     - build/gds/muldiv.gds
     - ``python -m virtloop.build muldiv``
   * - symbol
     - views/muldiv.sym
     - ``python -m virtloop.views symbol``
   * - LEF
     - views/muldiv.lef
     - Magic's lef write, from the layout
   * - Verilog-A model
     - views/muldiv.va
     - written from this page's figures, compiled by OpenVAF
