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
     - The vce command bench for ``muldiv.toml``, ``loops.toml`` and ``bandgap.toml`` and its tests are not written yet, held by pending rows ``muldiv:*``, ``loops:*`` and ``bandgap:*``.
   * - 2
     - The ideal-law reference could never disagree with the simulation.
     - With each junction's I_S taken from its own I_C and V_BE and I4 predicted from the loop currents, Kirchhoff's voltage law around the loop makes the prediction equal the simulated I_C4 for any area, corner or fault. The double_area fault and the 0.05 % recomputation would pass whatever the cell did.
     - high
     - Predict I4 from the pin currents that the bench applies, and compare each extracted I_S with the model card's saturation current times the unit count (the plan, section Independent reference).
     - virtloop.checks.reference and its test (halved I_S4 gives 100 % predicted error, i3_mirror_2to1 off by a factor of 2, double_area agreeing with its own prediction) are not written yet, held by pending row ``virtloop:reference:muldiv``. The fault patches in ``tests/faults`` are not written yet, held by ``muldiv:*``.
   * - 3
     - Input mirror mismatch left after a one-point trim breaks mismatch_3sigma.
     - A 12/2 um sg13_hv_pmos pair has σΔV_th of 1.3 mV. With gm/I near 15/V at 1 uA and 6/V at 10 uA, a trim at 10 uA leaves 1.2 % per mirror at 1 uA, and I1 and I2 together reach about 5 % at 3σ against the row's 4 %.
     - high
     - Mirror devices of 60/3 um with matched centroids give about 0.5 % per mirror and 2.3 % at 3σ. The design target for the 40-sample run is 3.2 %. ``netlist/hv_mirror_p.spice`` draws each side as six 10/3 um units, which ``virtloop/primitives/hv_mirror.py`` interdigitates.
     - ``test_the_mirror_pattern_is_symmetric`` in ``tests/test_generators.py`` checks that both sides' fingers share one mean position. ``benches/mirror.sp`` judges mirror_mismatch in ``signoff/primitives.toml``. In the primitives sign-off run of this page's revision (40 samples at the typical corner, extracted), the signed error at 10 uA has a mean ± 3σ of -1.44 % to +1.26 % against the row's 1.5 %. The mc bench of ``muldiv.toml`` is not written yet, held by ``muldiv:*``. The 300-sample make mc run has not been run, held by ``virtloop:mc:muldiv_300``.
   * - 4
     - Node X sat about 0.2 V above the plan.
     - The sg13_hv_nmos follower from node X has its body at VSS. At ss and -40 C its V_GS rises from 0.90 V to 1.14 V at 1 V of source voltage, node X reaches 2.2 V, and the cascoded I1 copy at 20 uA leaves saturation at 2.7 V.
     - high
     - Driving the tail from node X directly was simulated and rejected, because V_CE of Q1 then follows the tail's V_GS and reached 1.7 V at I1 = I2 = 20 uA. The follower stays, the tail is wide so that its V_GS stays near 0.7 V, and Q1 and Q4 are clamped from one replica bias. Node X is then at most 1.9 V at slow_cold (the plan, section Loop).
     - The transfer and line benches at slow_cold (transfer_error, line_sensitivity) are not written yet, held by ``muldiv:*``. The crossings run printing VDD - V(X) at 20 and 100 uA has not been run, held by ``virtloop:crossings:muldiv``.
   * - 5
     - The mismatch row did not say that the trim is searched.
     - The mc bench searched the trim in every sample while the locked row was silent about it. Untrimmed, 16 units per junction give about 15 % at 3σ.
     - medium
     - mismatch_3sigma names the one-point trim at I1 = I2 = I3 = 10 uA. The stretch row mismatch_untrimmed holds the figure at the default code, and the datasheet gives the procedure and both figures.
     - The mc bench printing error_pct and untrimmed_error_pct is not written yet, held by ``muldiv:*``. The datasheet is not written yet, held by ``virtloop:views:muldiv_datasheet``.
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
     - signoff's faults check, whose LVS log must name both nets. The patches in ``tests/faults`` are not written yet, held by ``muldiv:*``.
   * - 8
     - The CI time budget did not hold on one core.
     - muldiv alone needs about 175 simulator runs beside DRC, LVS and extraction, and the bandgap's 1 ms start-up ramps and klayout-pex had no allowance.
     - medium
     - Every signoff run is timed on one core on its first layout, sweeps are thinned before corners are dropped, and klayout-pex gets 5 minutes. The plan's split comes to about 45 minutes (the plan, section Build, sign-off and CI).
     - ``.ci/run`` prints the duration of each step it runs. The primitives sign-off run of this page's revision took 52 s on one core (``taskset -c 0``). The muldiv, loops and bandgap runs are not timed, because their cells are not built (``muldiv:*``, ``loops:*``, ``bandgap:*``).
   * - 9
     - A merged extraction would multiply the HBT mismatch.
     - If extraction merges a junction's 16 units into one device, that junction takes a single 10 % area draw in place of 16, and loop_scale_spread no longer reflects the layout.
     - medium
     - Each loop unit stays its own npn13G2 instance in every simulated netlist, and a tool that merges them gets a ``tool:`` row. ``netlist/hbt_loop.spice`` holds the 64 loop units and 36 dummies as separate instances without m=.
     - ``test_every_loop_unit_stays_its_own_instance`` in ``tests/test_extraction.py`` runs signoff extract on hbt_loop and counts 16 npn13G2 instances per emitter and 36 dummies. The same count on the muldiv and loop netlists is not written yet, because those cells do not exist (``muldiv:*``, ``loops:*``). ``benches/hbtloop.sp`` judges loop_scale_spread in ``signoff/primitives.toml``. In the primitives sign-off run of this page's revision, σ over 40 samples of the extracted hbt_loop is 4.76 %, beside 5 % by hand for 16 separate units per device (2 · 10 %/√16) and about 20 % for merged junctions.

Second review
-------------

A second reading of the plan and the specification, without simulation, gave the five cases below. The plan now carries each fix. None of the blocks they concern is built yet, so none of the cases has been run on the project's own benches. The ``muldiv:*`` and ``bandgap:*`` rows of ``signoff/pending`` name them.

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
     - The step bench of ``muldiv.toml`` is not written yet, held by ``muldiv:*``.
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
     - The transfer bench of ``muldiv.toml`` is not written yet, held by ``muldiv:*``.
   * - 13
     - No bench excited node F.
     - The flipped voltage follower at node F has a fixed bias while its loop gain rises with I2 + I3. Only I1 was ever stepped, and I1 reaches node F only through Q1's base current.
     - medium
     - The step bench also steps I2 and I3, from 5 to 20 uA and from 20 to 100 uA, and takes the greatest overshoot of I4.
     - The step bench of ``muldiv.toml`` is not written yet, held by ``muldiv:*``.
   * - 14
     - The IBIAS range of the port table was never run.
     - All inner bias comes from IBIAS, rated from 4 to 6 uA, yet every bench ran at 5 uA. A cell drawing 55 uA at 5 uA draws about 66 uA at 6 uA, and the node X follower loses a fifth of its bias at 4 uA.
     - medium
     - The bias, vce, step and transfer benches report their worst value over IBIAS = 4, 5 and 6 uA in CI, and make crossings runs every bench of the cell at both limits.
     - The benches of ``muldiv.toml`` and make crossings are not written yet, held by ``muldiv:*`` and ``virtloop:crossings:muldiv``.

Findings inside the budgets
---------------------------

Eight further effects stay inside their rows of the specification. The figures below are the review's hand estimates. The benches named replace them once they run, and none of those benches is written yet (pending row ``muldiv:*``).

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
