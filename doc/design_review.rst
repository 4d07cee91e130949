Design review
=============

The plan of the converter was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan and reported only faults that they could show.
A second reading of the plan added cases S1 and S2. The table keeps each failing case, its
severity, the fix and the test or run that covers it. Where that test has not run yet, the
table says so, and the item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Gain balance counted the lift unit with the wrong sign, so the planned six balance units
       left a gain error and put the mid-scale inputs on code edges.
     - Misses the static code error
     - Bottom-sample n_s = p - 1 P units and choose n_v for an offset within 0.25 LSB. Lines 12
       to 16 (7 units) and two balance units in the dummy ring are bottom-sampled, lines 12 and
       14 start at vref (n_v = 3). Since the comparator's input switches (R11) the P plate holds
       the array's own 4.0 units (extracted, typical) and 5.4 units of the comparator input.
     - static on the extracted array: 1 LSB at every corner. ``make transfer`` on the extracted
       array at typical reads an offset of -0.98 LSB and a gain error of +1.55 LSB (datasheet,
       Transfer). The balance units were not refitted to the extracted p, and the pending list
       keeps that.
   * - R2
     - The N top plate takes C_N (VIN_prev - VIN) from vcm while tracking, so a step between
       static inputs leaves vcm tens of millivolts off at the next sampling instant.
     - Breaks the static code error
     - Each static input is its own transient from its operating point. vcm_ref stays a divider
       with 20 pF of decoupling, and its step recovery goes into the datasheet and the model.
     - static (one transient an input). ``make steps`` runs full-scale steps both ways at
       typical on transistors and ``make model-steps`` on the model; both come within 1 LSB at
       the fifth conversion after the step with the 10 uA divider (datasheet, Input steps).
   * - R3
     - At 0 V input the P top switch pulls top_p about 0.1 mV below ground, and a late lift left
       it there.
     - Misses top_plate_low
     - Both lift units step on the clock edge that opens the top switches, from flip-flops that
       share the top switches' input.
     - static and rails (top_low_mv at every corner). Over the whole cycle the row is still
       missed at 0 V input (R10).
   * - R4
     - At the start of tracking a bottom switch whose unit sits at ground sees a gate of VIN + VDD
       against its source, up to 2.32 V at 1.32 V.
     - Device overstress
     - The bootstrap gates rise at a rate set for each instance by a kit poly resistor
       (bootstrap_p 100 um, bootstrap_bottom 50 um), so each line follows its gate.
     - bootstrap bench at every corner (row bootstrap_stress at 1.32 V) and ``make overstress``,
       the whole converter at fast, -20 C, 1.32 V and 1.08 V with full-scale steps both ways
       (datasheet, Device voltages).
   * - R5
     - Four static inputs sat within 14 uV of a transition of the planned transfer.
     - Margin on static and model agreement
     - The designed offset puts the static inputs at code centres.
     - static, and model_agreement, which holds the model's static codes to the transistors'
       at every corner
   * - R6
     - With its gate at VDD the N top switch cannot pass vcm at slow, -20 C.
     - Breaks the function at slow
     - A third bootstrap, bootstrap_n, referenced to vcm.
     - static at slow, and the bootstrap bench at every corner, which prints the settling of
       top_n through bootstrap_n (settle_n_ns) and holds top_n between the rails (rows
       bootstrap_top_n_low and bootstrap_top_n_high); its run at slow, -20 C is in the
       datasheet.
   * - R7
     - A short preamp input pair leaves no tail headroom at slow, -20 C, 1.08 V.
     - Breaks the comparator at slow
     - Input pair L of at least 2 um at a W·L of at least 5 um².
     - comparator_delay and comparator_offset print the tail Vds at slow.
   * - R8
     - The logic was budgeted at 25 uW, less than its flip-flop clock pins alone draw.
     - Margin on power
     - DAC and data flip-flops are clock-gated with sg13g2_lgcp_1. Logic budget 35 uW.
     - whole (total_uw at typical and 1.2 V, with the logic's share printed): 67.3 uW, of
       which the logic draws 28.5 uW, in the CI run of 2026-12-25 on the extracted array.
   * - R9
     - The whole converter with gate-level logic runs far longer than planned, and a fault aimed
       at static would rerun it at every corner.
     - Misses the CI time aim
     - whole runs reset and one conversion, static runs one short transient an input, and the
       planted circuit faults aim at the comparator and cdac benches.
     - The README records each bench's CPU time.
   * - S1
     - In continuous conversion top_n closed onto vcm at the rising edge of k = 0 while all N
       bottoms were still driven to vref. Each conversion lifted vcm by about 0.23 V, and in
       steady state vcm sat about 11 mV low at every sampling instant, 5 to 6 LSB of code error
       at 0 V input. Benches that start from tracking could not see it.
     - Breaks the static code error in use
     - First fixed by closing top_n at k = 1. Since R10 and R13 the precharge is gone: the
       bottom-sampled drivers tri-state at their last levels at the rising edge of k = 0, where
       top_n also closes onto vcm. With a constant input the N bottoms then end each search
       near VIN, and vcm sees little more than the switch and bootstrap charge of each cycle.
     - Row continuous_code_error of the project's configuration: three conversions in a row of
       0 V and of 749.512 mV (where lines start at 0 V in every conversion), vcm carried from
       one to the next, held to the static limit of 2 LSB; 1 LSB at typical (``signoff sim
       signoff/adc.toml continuous --corner typical``, extracted array). The old precharge is
       the planted fault drivers_enabled_through_k0 (R15); on a copy with it the same run read
       12 LSB.
   * - S2
     - After a long reset the boost capacitors have leaked, and the first conversion sampled
       through nearly-off switches, about 50 LSB high, with valid asserted. The next results
       still carried the vcm error of the input change.
     - Wrong first results after reset
     - After the release of rst_n the logic opens every switch for two priming cycles, so each
       bootstrap recharges before the first sampling instant. valid stays low for the first
       seven results, while vcm recovers from the charge of any input change made during the
       reset (tau near 0.7 us with the 10 uA divider, five conversions to within 1 LSB after a
       full-scale step in ``make steps``).
     - The logic's valid suppression is seen in the static and whole runs, whose first result
       loads with valid low. ``make long-reset`` starts from the leaked state with 0.95 V on the
       arrays and 0.90 V at vin: the first result is 54 LSB high with valid low, and the first
       valid one, the eighth, is 1 LSB above the ideal code with the 10 uA divider (3 LSB with
       the earlier 5 uA one, datasheet, Reset and the first results). That run takes about
       27 min on one thread, past the 15-minute aim for one sign-off run, so it is not a row of
       the configuration; the pending list says so.
   * - R10
     - At 0 V input top_n sat at 1.498 V from k = 0 through the priming cycles, while the N array
       was precharged to vref with top_n floating, and top_p dipped to -13.2 mV. The top-plate
       rows measured only hold and conversion.
     - Misses the top-plate rows as now stated
     - No precharge: at the rising edge of k = 0 the bottom-sampled drivers tri-state at their
       last levels, the other P lines and the N lift return, and top_n closes onto vcm. The P
       switch and P lift return at k = 1 (design notes, Top plates over the whole cycle at 0 V
       input). The priming cycles move no line. Both figures ran from the release of rst_n to
       the load edge, and now run on to the second sampling instant (R19).
     - static (1.08 V) and rails (1.32 V, a row of the project's own) at every corner. top_n
       stays inside the rails. top_p at 0 V input is still below ground by about 1 mV at the
       opening of its switch, so top_plate_low and rails_top_low stand on the pending list with
       their best figures.
   * - R11
     - The static error sat at its 2 LSB limit, fitted with two balance units while the bow of
       the comparator input pair's gate capacitance (18 fF at 0 V to 113 fF at 1.0 V) stayed on
       top plates that swing rail to rail.
     - No margin on the static row and model agreement
     - Input switches in the comparator keep the preamp gates off the plates from k = 0 to k = 4
       and short them together while the plates track, so the charge that a plate holds never
       includes gate charge taken at VIN; five MIM units on the P input stand in for the gate's
       linear part.
     - static: 0 LSB at every corner on the schematic array, 1 LSB at every corner on the extracted
       one. ``make transfer``, 32 more inputs at typical: every code right and an INL of 0.019 LSB
       by the plate residue on the schematic array; codes within 1 LSB and an INL of 0.19 LSB on
       the extracted one (datasheet, Transfer).
   * - R12
     - Without the precharge, bootstrap_bottom's gate rose in about 1.2 ns at fast, -20 C,
       1.32 V, so a line left at 0 V saw 1.75 to 2 V from gate to source.
     - Device overstress
     - Each bootstrap instance has its own rise rate, set by a kit poly resistor between the
       boost node and the switch gate (design notes, Bootstrap rise rate).
     - bootstrap bench at every corner and crossing: rows bootstrap_stress (at most 1.65 V at
       1.32 V) and bootstrap_bottom_rise (at least 8 ns at 1.32 V).
   * - R13
     - top_n floated from the falling edge of k = 0 to k = 1 while the N bottoms moved to vin,
       and went to -0.472 V after a 1 to 0 V step.
     - Breaks the top-plate rows after a step; device overstress
     - top_n closes at the rising edge of k = 0, before the bottom switches.
     - ``make overstress`` (fast, -20 C, 1.32 V and 1.08 V, steps both ways) and the bootstrap
       bench rows bootstrap_top_n_low and bootstrap_top_n_high.
   * - R14
     - After a 0 to 1 V step the P top switch saw 1.725 V gate to source at fast, -20 C, 1.32 V.
     - Device overstress
     - bootstrap_p rises over about 12 ns at fast, -20 C, 1.32 V; tracking at slow, -20 C, 1.08 V
       is checked with that rise.
     - bootstrap bench: bootstrap_stress and bootstrap_track (top_p within 0.25 LSB of vin at
       the sampling instant after a full-scale step).
   * - R15
     - With top_n closing at k = 0 by design, the planted fault top_n_closes_at_k0 could not
       fail its row, and at 0 V input no N bottom moves.
     - Breaks the fault check of CI
     - The planted fault is now the old precharge, drivers_enabled_through_k0, and the
       continuous row also runs at 749.512 mV.
     - CI shows continuous_code_error failing on the fault (12 LSB at typical in one run by hand).
   * - R16
     - The rule of no terminal pair above 1.65 V included gate to bulk, which every
       bootstrapped switch exceeds for the whole track.
     - Blocks the R4 run
     - Gate to source, gate to drain and drain to source are judged; gate to bulk and junction
       bias are printed on their own.
     - bootstrap bench and ``make overstress``
   * - R17
     - CI took 27.5 min on 8 cores and would grow with the drawn array and new benches.
     - Misses the CI aim
     - Faults aim at short benches; long sweeps are make targets with recorded results.
     - README keeps each bench's CPU time and the CI wall time: 28.4 min on 8 cores in the CI
       run of 2026-12-25, with the model, logic and flow benches added, and 33.9 min (174 min of
       CPU) in the later CI run with the whole-cycle window, the reset of five clock edges and the
       drag bench, about 4 min over the aim. The run of .ci/run of 2026-12-26 on a clean clone
       of 8f77f92, with the whole bench at a 0.25 ns step, took 41.8 min and 244.9 min of CPU
       on 8 cores, over the budget of 150 min of CPU that lets a machine of two cores finish inside
       CI's 120 min with room to spare; pending row r17_ci_budget.
   * - R18
     - vcm moves by about 0.24 of an input step, so after a full-scale step the next code is
       112 LSB off, and near Nyquist top_n can leave the rails.
     - Memory of an input step; top plates off the rails for fast inputs
     - The datasheet states the step response; the model carries the memory and reports its
       top-plate extremes.
     - ``make steps`` on transistors and ``make model-steps`` on the model (datasheet, Input
       steps). The model bench prints the top-plate extremes of a -0.5 dBFS tone near Nyquist:
       at typical both plates stay between 28 mV and 973 mV, inside the rails, because the kick
       of vcm moves top_n toward mid-scale rather than away, so the estimate by hand does not
       hold. The tone's SNDR is printed beside the row's (datasheet, Model).

Review of the drawn core and the model
--------------------------------------

The landed converter was run again from a fresh clone, and its waveforms were read past the
end of the top-plate window. The cases below came from that reading and from one more reviewer
who read the changed plan against the landed design by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - The top-plate figures stopped at the load edge, and the return of the P lines at k = 0,
       which comes in every conversion, went 57 mV above vdd (1.0 V input, fast, 1.08 V) and
       54 mV below ground (0 V input, slow, 1.32 V).
     - Misses both locked top-plate rows
     - The figures run from the release of rst_n to the second sampling instant. Every driver's
       data gate swings to vref, and the plain drivers take the return edge through a long
       device at their gate, so held lines stay put while the others move.
     - static, rails and continuous over the longer window at every corner (datasheet, Top
       plates); drag at every corner and both supplies; ``make steps`` prints the plates of
       every cycle.
   * - R20
     - At 0 V input top_p dipped at the release of a 59 ns reset, at k = 4 by the falling gate
       of the comparator's P input switch, and while it tracked the vin pin.
     - Misses top_plate_low and rails_top_low
     - The datasheet asks for a reset of five clock edges with the clock running, which every
       converter bench applies. The comparator's input switches close N device first, and its
       preamp gates are held near VREF/2 while the plates track. The benches print the vin
       pin's lowest voltage beside the plates'.
     - static, rails and continuous at every corner. What remains is the plate following the
       vin pin, which bootstrap_p's gate charge pulls below ground through the 200 Ohm
       source; it is on the pending list.
   * - R21
     - vcm is a divider with 20 pF, so the converter remembers about a tenth of the last input
       change and loses 1.4 dB of the near-Nyquist tone.
     - No effective resolution at Nyquist
     - A buffered vcm with its stability and start-up rows.
     - Not built; on the pending list.
   * - R22
     - The boosted well of bootstrap_bottom was forward biased by up to 0.43 V at the end of
       each track (fast, 1.32 V).
     - Substrate current in every conversion
     - A 28 um boost capacitor on bootstrap_bottom and a 0.7 um bottom-plate pull-down in every
       bootstrap.
     - bootstrap_junction, at most 0.3 V at every corner and both supplies.
   * - R23
     - An MSB taken before the initial state at k = 4 would compare the equalized preamp gates.
     - Breaks both top-plate rows and static
     - No decision before k = 4; the N halves are bounded by drag, not ordered.
     - static and rails at every corner; the logic bench.
   * - R24
     - Returning the P lift at k = 0 would leave the floating top_p at its sampled charge less
       the lift.
     - Misses top_plate_low
     - The P lift stays at vref until the P switch closes at k = 1.
     - static and rails at 0 V input, every corner.
   * - R25
     - Ordering the return by the last MSB does not help at codes 0 and 1023, where the
       excursions come from held lines dragged through the plate.
     - Leaves rails_top_low and the after-step excursions unmet
     - Drag bounded at its cause: levelled data gates, slowed return edges, tri-state
       pull-downs sized for a vref gate. No order by MSB.
     - drag at every corner and both supplies; rails at slow, 1.32 V; ``make steps``;
       continuous at 1.0 V.
   * - R26
     - The near-Nyquist tone loses SNDR to the P top switch's on-resistance spread.
     - A near-Nyquist row would fail
     - Cut the spread to about 260 Ohm.
     - Not built; on the pending list.
   * - R27
     - Neither follower first named for vcm settles it in time after a full-scale step.
     - Misses the step row
     - A class-AB buffer loop with the load as its dominant pole.
     - Not built; on the pending list.

Review of the top plates at 0 V input and of the next drawn blocks
------------------------------------------------------------------

A review read the static waveforms of a fresh-clone CI run at every corner, and one more
reviewer read the changed plan for the top plates at 0 V input and for drawing the comparator
and the bootstraps. The locked limits now mark top_plate_low out of reach.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R28
     - The track dip at k = 1 at 0 V input is mostly bootstrap_p drawing its gate charge from
       the vin pin, which a gate charged from vdd would remove; it was filed as the pin's.
     - The best figure is worse than the design allows
     - Charge bootstrap_p's gate from vdd before the boost, through a PMOS in the well tied to
       the boost capacitor's top; retake the best figures.
     - Not built; on the pending list.
   * - R29
     - Once the comparator and the bootstraps are drawn, two planted faults patch schematic text
       that the extracted netlists no longer use, and benches probe unlabelled inner nets.
     - Two faults lost; stress and junction rows unread
     - Faults patch the schematic and the layout script alike; one size table for both; every
       probed net labelled.
     - Not built (the blocks are not drawn); on the pending list.
   * - R30
     - At the falling edge of k = 0 the bottom-sampled P units fall in about 4 ns while top_p
       floats and drag held lines: drag, not the pin.
     - A fixable dip filed as out of reach
     - Slow those edges about threefold or stiffen the held lines; the drag bench gains the
       k = 0.5 event.
     - Not built; on the pending list.
   * - R31
     - A balance refit by the transfer formula starts about 0.7 LSB off, and each change of n_s
       moves the logic, the drivers and the drawn array.
     - Misses the offset budget; a logic and layout change per try
     - Fit to the measured transfer at typical, check slow and fast, with the knobs that leave
       the logic alone first.
     - Not built; on the pending list.
   * - R32
     - Drawing bootstrap_p beside its switch removes part of its estimated gate load and speeds
       its gate rise toward top_p's own time constant, near the device-voltage limit.
     - Device-voltage rule at the R14 crossing
     - A drawn ramp capacitance or a longer ramp resistor, re-tuned on the extracted cell; a row
       of the project's own for bootstrap_p's rise time.
     - Not built (bootstrap_p is not drawn); on the pending list.
