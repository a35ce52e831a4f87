Design review
=============

The design review examined the plan (virtloop architecture) and the locked specification before any schematic or layout was drawn. It worked ordinary operation, limits and mode changes, and the budgets, by hand and against the kit's model files, and found the nine faults below. Every fix is now part of the plan and the specification, and no limit was eased.

The last column gives the state of this repository when the page was written. A test or run that does not exist yet is marked so, with the pending row that holds it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - HBTs of the bandgap and the loops could pass the V_CE rating unchecked.
     - Behind pmos loads the Brokaw core collectors sit about 1 V below VDD and the emitters near 0.5 V, so V_CE reaches 1.8 V at 3.3 V and 2.1 V at 3.6 V and 125 C, beyond the 1.6 V breakdown. Only muldiv carried a vce_max row, and signoff judges no device voltage by itself.
     - high
     - Both core collectors get sg13_hv_nmos cascode clamps. The bandgap and loops specifications gain a binding vce_max row, judged at every DC point and through the start-up ramps.
     - ``virtloop.checks.vce`` is the vce command bench of ``muldiv.toml``, with its tests in ``tests/test_vce.py`` (1.49 V and 1.51 V in both orders, a netlist without HBTs, a garbled line, a missing file, and one operating point of the cell against a hand sum of V_BE values). In the muldiv sign-off run of this page's revision, on the wired netlist, the greatest V_CE is 1.02 V at slow_cold_high. The loops and bandgap configurations do not exist yet, held by ``loops:*`` and ``bandgap:*``.
   * - 2
     - The ideal-law reference could never disagree with the simulation.
     - With each junction's I_S taken from its own I_C and V_BE and I4 predicted from the loop currents, Kirchhoff's voltage law around the loop makes the prediction equal the simulated I_C4 for any area, corner or fault. The double_area fault and the 0.05 % recomputation would pass whatever the cell did.
     - high
     - Predict I4 from the pin currents that the bench applies, and compare each extracted I_S with the model card's saturation current times the unit count (the plan, section Independent reference).
     - ``virtloop.checks.reference`` runs after every transfer run and ``tests/test_reference.py`` tests it on committed raw output. The recomputed figures equal the printed ones, a halved I_S4 gives a predicted error of 100 %, and the i3_mirror_2to1 run lies a factor of 1.99 to 2.00 from its prediction. Two of its tests stay in as expected failures, held by ``virtloop:reference:muldiv``: each junction's I_S lies 9 to 12 % below the card's saturation current times 16 instead of within 2 %, because the kit's VBIC card divides the collector current by q_b, and the double_area run agrees with its own prediction within 0.40 % on the grid but only within 2.8 % at the divide points, where Q4's doubled base current is no longer cancelled. Both faults are caught by transfer_error in the muldiv sign-off run.
   * - 3
     - Input mirror mismatch left after a one-point trim breaks mismatch_3sigma.
     - A 12/2 um sg13_hv_pmos pair has σΔV_th of 1.3 mV. With gm/I near 15/V at 1 uA and 6/V at 10 uA, a trim at 10 uA leaves 1.2 % per mirror at 1 uA, and I1 and I2 together reach about 5 % at 3σ against the row's 4 %.
     - high
     - Mirror devices of 60/3 um with matched centroids give about 0.5 % per mirror and 2.3 % at 3σ. The design target for the 40-sample run is 3.2 %. ``netlist/hv_mirror_p.spice`` draws each side as six 10/3 um units, which ``virtloop/primitives/hv_mirror.py`` interdigitates.
     - ``test_the_mirror_pattern_is_symmetric`` in ``tests/test_generators.py`` checks that both sides' fingers share one mean position. ``benches/mirror.sp`` judges mirror_mismatch in ``signoff/primitives.toml``. In the primitives sign-off run of this page's revision (40 samples at the typical corner, extracted), the signed error at 10 uA has a mean ± 3σ of -1.44 % to +1.26 % against the row's 1.5 %. The I1, I2 and I3 copies of ``netlist/muldiv.spice`` use the same 60/3 um devices. ``benches/mc.sp`` prints the error at each point, trimmed and at the default code. In the muldiv sign-off run of this page's revision (40 samples at the typical corner, schematic), mismatch_3sigma is -2.58 % to +2.38 % after the trim, inside the 3.2 % design target. The 300-sample make mc run has not been run, held by ``virtloop:mc:muldiv_300``.
   * - 4
     - Node X sat about 0.2 V above the plan.
     - The sg13_hv_nmos follower from node X has its body at VSS. At ss and -40 C its V_GS rises from 0.90 V to 1.14 V at 1 V of source voltage, node X reaches 2.2 V, and the cascoded I1 copy at 20 uA leaves saturation at 2.7 V.
     - high
     - Driving the tail from node X directly was simulated and rejected, because V_CE of Q1 then follows the tail's V_GS and reached 1.7 V at I1 = I2 = 20 uA. The follower stays, the tail is wide so that its V_GS stays near 0.7 V, and Q1 and Q4 are clamped from one replica bias. Node X is then at most 1.9 V at slow_cold (the plan, section Loop).
     - The transfer bench prints x_headroom_v, the least VDD - V(X) over its points. In the muldiv sign-off run of this page's revision, on the extracted cell, it is 0.65 V at slow_cold and -40 C, and transfer_error and line_sensitivity are met at every corner (1.82 % and 0.157 %/V at worst). ``make crossings`` runs the transfer bench at four crossings of the ranges that the nine corners do not hold, at -40, 27 and 125 C and IBIAS = 4, 5 and 6 uA, and prints x_headroom_v at each. In its run on the layout of this page's revision the least VDD - V(X) is 0.90 V, at ss devices with bcs HBTs, -40 C and IBIAS = 6 uA, and every point meets transfer_error and pin_transfer. The same target runs the wide bench, whose inputs reach 100 uA, at IBIAS = 4 and 6 uA at every corner, where the least VDD - V(X) is 0.77 V at slow_cold and IBIAS = 6 uA. The four crossings themselves run the transfer bench alone, whose grid stops at 20 uA.
   * - 5
     - The mismatch row did not say that the trim is searched.
     - The mc bench searched the trim in every sample while the locked row was silent about it. Untrimmed, 16 units per junction give about 15 % at 3σ.
     - medium
     - mismatch_3sigma names the one-point trim at I1 = I2 = I3 = 10 uA. The stretch row mismatch_untrimmed holds the figure at the default code, and the datasheet gives the procedure and both figures.
     - ``benches/mc.sp`` reads the scale error at the default code, computes the code that the nominal segment weights call for, keeps the best of the five codes around it, and prints error_pct and untrimmed_error_pct. In the muldiv sign-off run of this page's revision, on the extracted cell, the untrimmed figure is -13.50 % to +16.97 % at 3σ, a miss of the stretch row held in ``signoff/pending``, and the trimmed one -2.54 % to +2.91 %. The datasheet is not written yet, held by ``virtloop:views:muldiv_datasheet``.
   * - 6
     - Binding loop rows had no layout to be judged on.
     - signoff judges rows on extracted netlists, and the plan drew the loops only in the next release, so geomean_error, sqrecip_error and vce_max of loops would have failed every release.
     - medium
     - The geometric-mean and squaring-reciprocal loops are laid out in step 2, right after their schematics pass.
     - ``signoff/loops.toml``, the loop schematics and their layouts do not exist yet, so no loops run is possible. They are held by ``loops:*``, ``virtloop:release:geomean_layout`` and ``virtloop:release:sqrecip_layout``.
   * - 7
     - Two planned layout faults might not be faults.
     - An I4 wire on Metal2 or Metal3 crossing a VSS strap on Metal4 touches nothing, and a cut in a meshed node B leaves the net whole.
     - low
     - layout_short is a Metal3 shape overlapping both the I4 wire and a VSS wire on Metal3. layout_open cuts node B's single spine to the Q4 bases.
     - signoff's faults check. layout_short and layout_open are patches on the cell's generator and the loop array's, each caught by lvs, whose log names the shorted ports I4 and VSS and the unmatched nets a and b.
   * - 8
     - The CI time budget did not hold on one core.
     - muldiv alone needs about 175 simulator runs beside DRC, LVS and extraction, and the bandgap's 1 ms start-up ramps and klayout-pex had no allowance.
     - medium
     - Every signoff run is timed on one core on its first layout, sweeps are thinned before corners are dropped, and klayout-pex gets 5 minutes. The plan's split comes to about 45 minutes (the plan, section Build, sign-off and CI).
     - ``.ci/run`` prints the duration of each step it runs. The primitives sign-off run of this page's revision took 52 s on one core (``taskset -c 0``). The muldiv run on the schematic took 946 s on two cores, of which 323 s were the two faults. The loops and bandgap runs are not timed, because their cells are not built (``loops:*``, ``bandgap:*``).
   * - 9
     - A merged extraction would multiply the HBT mismatch.
     - If extraction merges a junction's 16 units into one device, that junction takes a single 10 % area draw in place of 16, and loop_scale_spread no longer reflects the layout.
     - medium
     - Each loop unit stays its own npn13G2 instance in every simulated netlist, and a tool that merges them gets a ``tool:`` row. ``netlist/hbt_loop.spice`` holds the 64 loop units and 36 dummies as separate instances without m=.
     - ``test_every_loop_unit_stays_its_own_instance`` in ``tests/test_extraction.py`` runs signoff extract on hbt_loop and counts 16 npn13G2 instances per emitter and 36 dummies. ``test_every_loop_unit_of_the_cell_stays_its_own_instance`` counts the 64 loop units, the replica diode and the 36 dummies in signoff's extraction of muldiv, each its own instance. The same count on the loops is not written yet, because they have no layout (``loops:*``). ``benches/hbtloop.sp`` judges loop_scale_spread in ``signoff/primitives.toml``. In the primitives sign-off run of this page's revision, σ over 40 samples of the extracted hbt_loop is 4.76 %, beside 5 % by hand for 16 separate units per device (2 · 10 %/√16) and about 20 % for merged junctions.

Second review
-------------

A second reading of the plan and the specification, without simulation, gave the five cases below. The plan now carries each fix. The cases of the multiply-divide cell run on its schematic in the muldiv sign-off run of this page's revision. The bandgap is not built yet, and the ``bandgap:*`` row of ``signoff/pending`` names its case.

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The step figure stopped where the node X loop is slowest.
     - The node X loop crosses over near gm_tail·I1/(I1 + I4)/C, so it is fastest when Q1 carries most of the tail. A step of I1 at 20 uA with I2 = 1 uA nearly doubles the crossover against the 10 uA case, and the plan's feasibility deck overshot 31 % on a 50 to 100 uA step at the typical corner. Transfer and wide are DC benches, so ringing there passes them.
     - high
     - The step figure takes the greatest overshoot over I1 steps of 5 to 10, 10 to 20 and 50 to 100 uA at I2 = 1, 10 and 20 uA, and node X is compensated for the 100 uA step.
     - ``benches/step.sp`` plays the I1 steps of 5 to 10 uA at I2 = I3 = 10 and 1 uA, and of 10 to 20 and 50 to 100 uA at I2 = 1, 10 and 20 uA, at every corner and IBIAS = 4, 5 and 6 uA. The greatest overshoot on the extracted cell at this page's revision is 9.57 % at fast_hot.
   * - 11
     - A bandgap that stays off, or gives the wrong current, met its rows.
     - A Brokaw core left in its zero-current state already sits at its final value when VDD crosses 2.7 V, so its settling time is near zero. Tempco and PSRR are relative, so 6 uA in place of 10 uA passes them too.
     - high
     - After each start-up ramp, and at every DC corner, the I3 and IBIAS outputs must lie within 20 % of 10 uA and 5 uA.
     - The bandgap and its benches are not built yet, held by ``bandgap:*``.
   * - 12
     - Division was never tested away from I3 = 10 uA.
     - I1 = I2 = 20 uA with I3 = 1 uA asks for 400 uA at I4 and 420 uA in the tail. The feasibility deck gave -8.1 % at the typical corner and -56 % at fast_hot, because a Q4 clamp sized for 40 uA let Q4 saturate. At I3 = 20 uA and 125 C, collector-substrate leakage of the 50 nA output gave +2.7 %.
     - high
     - Q4's clamp, the replica, the tail and node X are sized for 420 uA with V_CE of Q4 at least 0.3 V at every corner. The unit's Nx is chosen from both divide points. The transfer bench adds divide_error_pct over I1, I2 in {1, 20} uA at I3 = 1 and 20 uA, a row of the project's own configuration.
     - ``benches/divide.sp`` prints divide_error_pct, held by the divide_error row of ``signoff/muldiv.toml``. On the wired netlist at this page's revision it is met at every corner and temperature, 4.52 % at worst (slow_cold_high, -40 C), against 3.82 % on Magic's netlist of the previous revision, which held no wiring (row 27). The Q4 clamp is 400/1 um, and the vce bench reads at least 0.41 V on every loop unit at the divide points.
   * - 13
     - No bench excited node F.
     - The flipped voltage follower at node F has a fixed bias while its loop gain rises with I2 + I3. Only I1 was ever stepped, and I1 reaches node F only through Q1's base current.
     - medium
     - The step bench also steps I2 and I3, from 5 to 20 uA and from 20 to 100 uA, and takes the greatest overshoot of I4.
     - ``benches/step.sp`` steps I2 and I3 from 5 to 20 uA and from 20 to 100 uA. No ringing showed on the schematic. On the extracted cell case 11, I3 stepped from 20 to 100 uA, rang until the fix of row 19 and undershot again until the fix of row 41. At this page's revision it overshoots at most 6.62 % (slow_cold_high).
   * - 14
     - The IBIAS range of the port table was never run.
     - All inner bias comes from IBIAS, rated from 4 to 6 uA, yet every bench ran at 5 uA. A cell drawing 55 uA at 5 uA draws about 66 uA at 6 uA, and the node X follower loses a fifth of its bias at 4 uA.
     - medium
     - The bias, vce, step and transfer benches report their worst value over IBIAS = 4, 5 and 6 uA in CI, and make crossings runs the transfer bench at both limits at each crossing.
     - The transfer, bias, ac, step and vce benches take their worst value over IBIAS = 4, 5 and 6 uA. On the extracted cell at this page's revision the supply current is 50.4 uA at worst, at IBIAS = 6 uA. make crossings runs the line, wide and mc benches, which CI runs at 5 uA alone, at 4 and 6 uA at every corner. In its run at revision 288def2 every binding row of the three benches holds there, line_sensitivity at 0.158 %/V, wide_range at 5.33 % and mismatch_3sigma at 2.93 % at worst.

Review of the second review's fixes
-----------------------------------

The fixes of rows 10 to 14 were run again on the plan's feasibility deck, and four more cases turned up. Each was run on the cell's schematic with the project's own bench, in the muldiv sign-off run of this page's revision.

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - A larger capacitor at node X cannot settle the 100 uA step inside the rows.
     - With a capacitor alone, 4 pF overshot 20.2 % on the 50 to 100 uA step at IBIAS = 4 uA and left 5.05 MHz at fast_hot. The follower's bias alone discharges the tail gate on the falling edge.
     - high
     - Node X has 10 kOhm of rppd in series with 2 pF of cap_cmim. The follower ran at 0.8·IBIAS on the schematic and runs at 0.4·IBIAS since row 20, counted in the bias row.
     - The step and ac benches at every corner and IBIAS = 4, 5 and 6 uA. On the extracted cell at this page's revision the greatest overshoot is 9.63 % (fast_hot) and the least bandwidth 6.47 MHz (fast_hot_high). The stretch row bandwidth_low is missed at 0.999 MHz, held in ``signoff/pending``.
   * - 16
     - The transfer row failed at IBIAS = 4 uA, and no bench read the smallest V_CE.
     - With the replica of the feasibility deck, fast_hot at IBIAS = 4 uA gave -5.35 % at I1 = I2 = 20 uA, I3 = 10 uA, with V_CE of Q4 at 0.10 V, because the clamp gates fell with IBIAS while node F rose.
     - high
     - The clamp gates come from a replica of one clamp-like nmos diode over one npn13G2 diode standing on node F, so each clamped collector follows its base and node F. The transfer bench runs at IBIAS = 4, 5 and 6 uA, and the vce bench prints loop_min_v, held by the loop_min_vce row of ``signoff/muldiv.toml`` at 0.3 V or more.
     - On the extracted cell at this page's revision transfer_error is 1.82 % at worst (fast_hot_high, 125 C). On the schematic the point of the case gave -0.02 % at fast_hot, 125 C and IBIAS = 4 uA. loop_min_v is 0.41 V at worst (fast_hot). The row holds where every input is from 1 to 100 uA and the I4 pin from 1.2 V to VDD. Over the whole vce range the least loop V_CE, loop_min_wide_v, is 0.15 V on the extracted cell, because a diode-connected junction at 10 nA and a clamped one with the pin at 1.0 V sit below 0.3 V whatever the replica does.
   * - 17
     - The CI budget had not been recounted for the larger benches.
     - One ten-step sequence took 17 to 24 s on one core on the ideal deck, so 27 of them would cost 8 to 11 minutes before the real mirrors were added.
     - medium
     - The step sequence was timed on the first schematic. Holds of 0.5 us gave the same overshoot as holds of 1 us at slow_cold, so the holds are 0.5 us, and no case or corner was dropped.
     - One step bench run of three sequences took 32.8 s at slow_cold on one core (``taskset -c 1``). The whole step row took 281 s of simulation over the nine corners. ``.ci/run`` prints each sign-off run's duration.
   * - 18
     - The step sequence had dropped the specification's own case and the worst measured one.
     - The row names I1 from 5 to 10 uA at I2 = I3 = 1 uA, and the 50 to 100 uA step overshot most at I2 = 20 uA in the feasibility deck, yet neither was in the sequence.
     - low
     - The sequence holds both cases of the row and the I1 steps at I2 = 1, 10 and 20 uA.
     - ``benches/step.sp``, cases 0 to 7, and ``tests/test_muldiv_benches.py`` for the overshoot arithmetic on both edges.

Findings on the extracted cell
------------------------------

The cell's layout was then signed off on signoff's extraction, and five more cases turned up. Each figure comes from ``signoff run signoff/muldiv.toml`` on the extracted cell at this page's revision unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - The wiring of nodes F and D made node F jump on a step of I3.
     - On the first extraction, I3 stepped from 20 to 100 uA at I1 = I2 = 10 uA drove I4 to -1.3 uA for a few nanoseconds, 60.2 % of overshoot at slow_cold_high and IBIAS = 6 uA. Node F carries 253 fF of wire and node D 79 fF, and the follower's pmos source at IBIAS could not slew D before Q3's extra current had lifted F, with B and E riding on it. On a probe deck of that step alone, removing those two nets' wire capacitance from the extracted netlist brought the overshoot to 10 %, while removing it from the other large nets, in groups, left the case failing.
     - high
     - XBP1 and XFV1 have three fingers each, so the flipped voltage follower runs at 3·IBIAS at the replica's current density. The supply current rises by 2·IBIAS.
     - On the extracted cell at this page's revision the greatest overshoot is 9.57 % (fast_hot, case 7 at IBIAS = 4 uA) and the supply current 50.4 uA at worst (slow_cold_high, IBIAS = 6 uA).
   * - 20
     - The node X loop rang on the extracted cell.
     - With the fix of row 19, I1 stepped from 10 to 20 uA at I2 = 1 uA and I3 = 10 uA overshot 25.7 % at slow_cold_high and IBIAS = 6 uA. A probe deck showed the case near the edge of stability, 40 % with the follower's bias doubled and 2,584 % with the series resistor doubled, and steady with the capacitor doubled, for which the area has no room.
     - high
     - The follower from node X runs at 0.4·IBIAS. Its source then slews the tail gate more slowly and damps the loop, and the bandwidth rose (6.72 MHz against 6.50 MHz at 0.6·IBIAS, fast_hot_high, ``signoff sim`` of the step and ac benches on both variants).
     - On the extracted cell at this page's revision the greatest overshoot is 9.63 % (fast_hot) and the least bandwidth 6.47 MHz (fast_hot_high).
   * - 21
     - The emitters of the loop array reached their pins through some tens of ohms.
     - Each unit's emitter went through a 200 nm Metal2 track and a 200 nm Metal3 trunk, 53 ohm for Q4's farthest unit and 67 ohm for the worst unit by a hand count. At the divide point I1 = I2 = 20 uA, I3 = 1 uA, 400 uA in Q4 would drop several millivolts, tens of percent of I4. signoff's extraction gives the wires to an npn13G2 no resistance, so no run showed it.
     - high
     - Each row of the array has a Metal4 strap for each of its two emitter nets, and the straps of a net end on a Metal5 bar beside the array. The cell joins the bars of Q1 and Q4 into node E and those of Q2 and Q3 into node F.
     - The cell is now signed off on its extraction with these wires counted from the GDS (row 27).
   * - 22
     - Two benches did not converge on the extracted cell.
     - The ac bench's operating point at IBIAS = 6 uA and I1 = I2 = 1 uA failed at slow_devices_fast_passives, and the transfer sweep stopped on a loop HBT at fast_hot_high and -40 C. A run that stops gives no value, so a spec fault whose runs stop is not caught.
     - medium
     - The transfer bench gives each sweep point 200 iterations and the ac bench shunts every node with 1 Tohm, each in its own deck, over the 10 Tohm of ``signoff/muldiv.toml``. The same settings for every bench stopped other runs: 1 Tohm the transfer sweeps of the double_area and i3_mirror_2to1 faults, 1 Tohm with 200 iterations the vce bench at fast_hot_high, and 100 Gohm the reference, which reads the pin currents.
     - Every run of the sign-off gave its values.
   * - 23
     - The layout differs from the plan's floorplan in two points.
     - The plan asks for interdigitated rows with dummies at both ends and an n-well guard ring round each pmos row, and for the extraction with "rc".
     - low
     - The matched devices of the cell sit in the mirror and loop primitives, which have both. The cell's rows have no end dummies, and its two pmos rows share one ntap1 bar. The extraction is capacitance only, because "rc" gives the npn13G2 wires no resistance while it doubled each run's time.
     - README, section Layout of the multiply-divide cell.

Review of the signed-off cell
-----------------------------

A review of the signed-off cell on its extracted netlist, outside the cases of its benches, found three faults that every binding row had let through, and a review of the bandgap's plan added a fourth. Rows 27, 29 and 40 are the gaps that the sign-off itself left: the loop's wiring, the run's share of CI and the trim search. Each case was first rebuilt as a bench of the project's own and confirmed on the extracted cell of the previous layout with a plain ngspice deck, at the named corner and IBIAS = 5 uA unless stated. The figures after the fix come from ``signoff run signoff/muldiv.toml`` on the extracted cell at this page's revision.

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 26 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - An input at zero reverse biased the emitter-base junctions of Q1 and Q4.
     - With I1 swept to 0 and I2 = I3 = 10 uA, the keep-alive current drove node E to VDD, and V_E - V_B of Q1 and Q4 reached 2.04 V at typical and 2.63 V at fast_hot_high, against the npn13G2's emitter-base breakdown of 1.0 to 1.6 V.
     - high
     - The keep-alive current of 0.4·IBIAS reaches node E through an nmos follower whose gate is the clamp gate, so node E rises at most to about the bases. Without IBIAS there is no keep-alive current, and a weak current from the cascode gate line lifts the gate of the flipped follower's lower device, which then holds node F and the bases near ground.
     - The vce bench reads reverse_veb_v, the greatest V_E - V_B of any HBT with each input from 0 to 100 uA and IBIAS at 4, 5 and 6 uA or absent, taken as 1 nA, held at 0.9 V by the row reverse_veb. On the extracted cell the greatest is 0.437 V at fast_hot, on a unit of Q2 with I2 at zero, and 0.293 V at typical, on a unit of Q4 with I1 at zero. The plain deck of the review, on the extracted cell of this page's revision, now gives 0.280 V at typical and 0.214 V at fast_hot_high with I1 falling to zero. The fault keepalive_unheld, XKE as a diode, gives 1.63 V at typical and is caught by reverse_veb. The step bench's case 12 steps I1 from zero to 10 uA, and its overshoot is at most 1.42 % (slow_cold, IBIAS = 6 uA) against the stability row's 20 %.
   * - 25
     - The input pins could not carry the rated 100 uA.
     - At slow_cold and IBIAS = 4 uA the I3 pin fell to 0.96 V at 80 uA and to -0.61 V at 100 uA, and the I1 pin to -0.65 V at 100 uA, because the narrow cascodes under a fixed VCAS pushed the mirror devices into triode. The transfer error at I1 = I2 = 10 uA, I3 = 100 uA was +8.0 %.
     - high
     - The I3 input and its copy have cascodes of four fingers of 10/0.5 um, and VCAS comes from a 0.5/10 um pmos diode fed by a 0.3/60 um nmos whose gate sits at VDD, which keeps VDD - VCAS inside the window where the pin and the copies both hold. The trim segments are switched at their gates, so no switch carries the copied current.
     - Every bench that forces an input current prints pin_min_v, held at 1.2 V by a row of its own. On the extracted cell the least is 1.324 V, in the step bench at slow_devices_fast_passives. The plain deck of the review, on the extracted cell of this page's revision, now gives the I3 pin 1.44 V at 80 uA and 1.39 V at 100 uA, the I1 pin 1.38 V at 100 uA, and a transfer error of -0.94 % at I1 = I2 = 10 uA, I3 = 100 uA. The fault cascode_gate_high, a VCAS diode a third as long, takes the I1 pin to -2.87 V in the wide bench and is caught by pin_wide. The transfer bench's divide points gained I3 = 50 and 100 uA with I1 = I2 = 20 uA, inside divide_error.
   * - 26
     - With I3 absent the output sank milliamperes.
     - I1 = I2 = 10 uA and I3 = 0 gave I4 = 5.73 mA at typical, and a 20 us late I3 at power-up held I4 there for the whole gap.
     - high
     - The follower from node X reaches the tail gate through XCG, a copy of XCGR at 0.4 of its current, and XCGR stands on XTRR, a copy of the tail at about 1/110 that carries IBIAS. The tail gate rises no higher than XTRR's gate. A first limit that capped the follower's drain current overshot its own value by up to 35 % on a 1 us supply ramp, because the charge of the follower's drain node reached the tail gate, and it was replaced.
     - The power-up bench raises VDD, I1 and I2 from zero in 1 us and I3 20 us later, with IBIAS on time and with I3, and prints peak_i4_ua, held at 1 mA by the row powerup_peak. On the wired netlist the greatest is 856.1 uA (slow_cold_high), and I4 settles within 0.19 % of 10 uA once I3 has arrived. The plain deck of the review, on the extracted cell of this page's revision, gives 536, 669 and 801 uA at IBIAS = 4, 5 and 6 uA with I3 = 0 at typical. The fault limit_reference_long, a limit reference three times as long, gives 1947 uA in the power-up bench at typical on the schematic.
   * - 27
     - The loop's emitter wires were in no simulated netlist.
     - Neither signoff's extraction nor klayout-pex gives the wires to an npn13G2 any resistance. With a uniform 14.8 ohm, a hand count of the farthest Q4 unit, in series with every loop unit's emitter, the divide point I1 = I2 = 20 uA, I3 = 1 uA moved from -3.69 % to -5.07 % at slow_cold and -40 C, past the divide row.
     - high
     - ``virtloop.wiring`` counts each loop unit's base and emitter path from the GDS and writes them into Magic's netlist, and ``signoff/muldiv.toml`` signs the cell off on that netlist through its ``extracted`` key (README, section Wiring of the loop). Each emitter rises through two columns of three Via2 cuts, and each Via3 connection has two columns, where one Via2 cut had been 9 ohm of the path.
     - ``tests/test_wiring.py`` checks the count of one base path of hbt_loop against a hand count of its squares and cuts (82.25 ohm both), a second Via2 cut that reads lower, a cut emitter that names its unit, and the 64 units of the wired netlist, each with its own emitter node and resistors. On the wired netlist of the single-cut layout, ``signoff sim signoff/muldiv.toml transfer --corner slow_cold`` gave a divide error of 5.27 % at -40 C. In the muldiv sign-off run of this page's revision, on the wired netlist, divide_error is met at every corner, 4.52 % at worst (slow_cold_high, -40 C). That leaves 0.48 % of margin, short of the 1 % that the layout was asked to keep, because the PCell's own Via1 cuts and the emitter straps are shared by no other change of this layout.
   * - 29
     - The muldiv run took more than its share of CI.
     - The run took 32 minutes on two cores on the first signed-off layout, 20 of them for the rows. The two spec faults simulated the transfer bench at three IBIAS values and 27 corner points each, and the vce bench was the largest of all.
     - medium
     - The transfer bench sweeps the grid at IBIAS = 5 uA alone, and the divide bench holds the other two IBIAS values and the divide points under the project's rows transfer_error_ibias and divide_error. The vce bench leaves out the I4 pin level of 1.5 V, which gave no worst case at any corner on the schematic, and sweeps the inputs without IBIAS at one pin level, where no row's worst case lay. .ci/run starts the sign-off runs of the configurations together and prints each one's duration.
     - In the muldiv sign-off run of this page's revision on eight cores, the rows took 578 s and the faults 234 s. The vce bench at the typical corner took 186 s before the thinning, the largest single run of the configuration.
   * - 34
     - A late reference removed IBIAS together with I3.
     - The bandgap feeds IBIAS as well as I3, so both can be late, while I1 and I2 are present. The keep-alive current is then zero and a tail limit biased from IBIAS is unbiased (reasoned in the review, not simulated).
     - high
     - Once VDD has settled, nothing of the cell's protection is lost without IBIAS. The inputs keep their own cascode bias, node F and the bases sit near ground, node E cannot rise above the bases, and the tail, whose drive comes through XCG, carries at most a few tens of microamperes. During a supply ramp with IBIAS late and the inputs present, the replica's emitter-base junction is reverse biased past 0.9 V for part of a microsecond.
     - The vce bench's sweeps without IBIAS, and the power-up bench with IBIAS arriving with I3. Read with a scratch script from the raw files of ``signoff run signoff/muldiv.toml`` at revision fb35c95, on the extracted cell, the greatest V_E - V_B of any HBT but the dummies over the sweeps without IBIAS is 0.034 V (slow_cold), far inside reverse_veb's 0.9 V. In the same run the power-up bench's peak I4 with IBIAS arriving with I3 is at most 756 uA (slow_cold_high, IBIAS = 6 uA), under powerup_peak's 1 mA, where the layout before Q1's clamp took its own gate gave 248 uA.
   * - 40
     - The mismatch bench's trim search stopped on some samples.
     - In a 300-sample run of the previous layout, samples 242 and 278 stopped in the dc sweep of the trim code at code 30.5, where several bits ramp at once, and signoff voided both runs and left both mismatch rows unmeasured. On the first schematic of this page's cell one sample of 40 stopped the same way, at code 51.5.
     - medium
     - The trim search sets each code by its own sources and solves it as its own operating point.
     - On this page's revision all 40 samples of the wired netlist ran to the end, and mismatch_3sigma is 2.93 %. ``signoff sim signoff/muldiv.toml mc --corner typical --samples 300`` on the same netlist gave a value for every sample. Its 3σ bands are -2.13 to +2.77 % trimmed and -15.28 to +16.42 % untrimmed, and the printed values span -1.64 to +2.50 % and -13.94 to +14.99 %. ``make mc`` repeats that run and checks the 40-sample figures against it. The 40-sample σ, 0.905 % trimmed and 5.079 % untrimmed, lies within the 99 % bounds that the 300-sample σ gives (0.584 to 1.057 % and 3.783 to 6.845 %), and so do the means. The 40 samples use the seeds of the first 40 of the 300, so the two runs are not independent draws.
   * - 41
     - A faster I3 copy lifted node F on a step of I3.
     - With the wider cascodes of row 25, I3 stepped from 20 to 100 uA at I1 = I2 = 10 uA drove I4 30 % below its final value at slow_cold_high on the extracted cell, the case of row 19, because the copy now followed the pin faster than the flipped follower could hold node F.
     - high
     - The copy's gates reach the I3 pin through a 1/0.5 um pmos, whose resistance and the gates' capacitance delay the copy by some nanoseconds.
     - The step bench's cases 10 and 11. On the extracted cell case 11 overshoots at most 6.62 % (slow_cold_high) and case 10 0.04 %, against 30 to 40 % for case 11 before the fix.
   * - 42
     - Chained outputs let V_CE of Q1 pass 1.5 V.
     - I3 absent, I4 into a copy_in: 1.568 V at slow_cold, chained bench on the previous layout.
     - high
     - XCL1's gate follows Q1's base through a pmos follower.
     - vce_chained, fault clamp_gate_shared.
   * - 43
     - The node X loop oscillated at I1 = 10 nA.
     - Q1's clamp sat near conduction, giving -2.9 degrees of phase margin at slow_devices_fast_passives and -40 C.
     - high
     - XPA lengthened from 1 to 3 um.
     - kick_error, fault clamp_follower_short.

Findings inside the budgets
---------------------------

Eight further effects stay inside their rows of the specification. The figures below are the review's hand estimates. The benches named now run on the extracted cell. In the muldiv sign-off run of this page's revision, transfer_error is 1.82 % at worst, the supply current 50.4 uA at IBIAS = 6 uA (slow_cold_high), node X is compensated by 2 pF with 10 kOhm in series (row 15), and the area is 18,774 um2. The emitter resistance of the table is the devices' own; the wires of the layout are row 21.

===========================  =================================  ==============  ================
Effect                       Hand estimate                      Row             Replaced by
===========================  =================================  ==============  ================
Base-current residual        about 0.2 %                        transfer_error  transfer
Early effect                 0.16 %                             transfer_error  transfer
Emitter resistance           0.09 %                             transfer_error  transfer
Self-heating                 0.02 %                             transfer_error  transfer
Collector-substrate leakage  about 1.1 % at 1 uA and 125 C      transfer_error  transfer
Area                         about 14,500 um2                   area            signoff's figure
Bias current                 about 35 uA, 42 uA at IBIAS +20 %  bias_current    bias
Compensation at node X       3.8 to 5.7 pF                      stability       step, ac
===========================  =================================  ==============  ================

The five transfer terms add to about 2 % of transfer error. The wide bench shows the leakage again at 10 nA under wide_range. The area figure is muldiv.area_um2 as signoff measures it on the layout.

The compensation estimate is the least certain of these. The plan's feasibility deck, run with ideal input currents, found 2 pF enough, giving 14 MHz at 125 C and no peaking (the plan, section Risks). Neither figure holds the poles of the real input mirrors, so the stability, bandwidth and bandwidth_low rows at every corner decide the capacitor.
