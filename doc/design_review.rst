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
     - Bottom-sample n_s = p - 1 P units and choose n_v for an offset within 0.25 LSB. The first
       cut estimated p at 8 (n_s = 7, n_v = 3). The static run then showed a bow that the linear
       transfer does not predict, and two bottom-sampled balance units took n_s to 9 against
       the estimated p of 8.6 (design notes, Code error bow from the comparator input).
     - static at every corner: 2 LSB at typical and fast, 1 LSB at slow in ``signoff run
       signoff/adc.toml`` on the schematic. The cdac netlist's header prints the linear
       transfer error at 0, 0.5 and 1.0 of full scale from the estimated p (-0.30, -1.00,
       -1.70 LSB), not yet from an extracted one.
   * - R2
     - The N top plate takes C_N (VIN_prev - VIN) from vcm while tracking, so a step between
       static inputs leaves vcm tens of millivolts off at the next sampling instant.
     - Breaks the static code error
     - Each static input is its own transient from its operating point. vcm_ref stays a divider
       with 20 pF of decoupling, and its step recovery goes into the datasheet and the model.
     - static (one transient an input). The step-recovery run and the model's step test are
       not yet run.
   * - R3
     - At 0 V input the P top switch pulls top_p about 0.1 mV below ground, and a late lift left
       it there.
     - Misses top_plate_low
     - Both lift units step on the flip-flop output that opens the top switches.
     - static (top_low_mv at every corner)
   * - R4
     - At the start of tracking a bottom switch whose unit sits at ground sees a gate of VIN + VDD
       against its source, up to 2.32 V at 1.32 V.
     - Device overstress
     - The bottom-sampled units are driven to vref before their switches close, break before
       make, and the bootstrap gates rise at a limited rate.
     - Crossing run at fast, -20 C, 1.32 V with full-scale input steps. Not yet run.
   * - R5
     - Four static inputs sat within 14 uV of a transition of the planned transfer.
     - Margin on static and model agreement
     - The designed offset puts the static inputs at code centres.
     - static, model_agreement (the model is not yet built)
   * - R6
     - With its gate at VDD the N top switch cannot pass vcm at slow, -20 C.
     - Breaks the function at slow
     - A third bootstrap, bootstrap_n, referenced to vcm.
     - static at slow; the top_n settling crossing run is not yet run.
   * - R7
     - A short preamp input pair leaves no tail headroom at slow, -20 C, 1.08 V.
     - Breaks the comparator at slow
     - Input pair L of at least 2 um at a W·L of at least 5 um².
     - comparator_delay and comparator_offset print the tail Vds at slow.
   * - R8
     - The logic was budgeted at 25 uW, less than its flip-flop clock pins alone draw.
     - Margin on power
     - DAC and data flip-flops are clock-gated with sg13g2_lgcp_1. Logic budget 35 uW.
     - whole (total_uw at typical and 1.2 V, with the logic's share printed): 62.4 uW, of
       which the logic draws 29.7 uW, in ``signoff run signoff/adc.toml`` on the schematic.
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
     - top_n closes at the rising edge of k = 1, after the N bottoms follow VIN. With a constant
       input the N top plate then returns to its sampled charge, and vcm sees only the switch
       and bootstrap charge of each cycle.
     - Row continuous_code_error of the project's configuration: the continuous bench runs
       three conversions of 0 V in a row at typical, vcm carried from one to the next, and
       holds their code error to the static limit of 2 LSB. ``make continuous`` runs six for
       the datasheet. One run (``signoff sim signoff/adc.toml continuous --corner typical``,
       schematic) on a copy of the logic whose top_n switch closes at k = 0 again read codes
       2, 3 and 4 while vcm fell from 494.5 to 491.2 mV, so the row
       misses (4 LSB) on that copy. The same change is the configuration's planted fault
       top_n_closes_at_k0, which must fail this row in every full run.
   * - S2
     - After a long reset the boost capacitors have leaked, and the first conversion sampled
       through nearly-off switches, about 50 LSB high, with valid asserted. The next results
       still carried the vcm error of the input change.
     - Wrong first results after reset
     - After the release of rst_n the logic opens every switch for two priming cycles, so each
       bootstrap recharges before the first sampling instant. valid stays low for the first
       seven results, while vcm recovers from the charge of any input change made during the
       reset (tau near 1.3 us by estimate, so seven conversions to within 1 LSB after a
       full-scale change).
     - The logic's valid suppression is seen in the static and whole runs, whose first result
       loads with valid low. ``make long-reset`` starts from the leaked state with 0.95 V on the
       arrays and 0.90 V at vin: the first result is 87 LSB high with valid low, and the first
       valid one, the eighth, is 2 LSB above the ideal code (datasheet, Reset and the first
       results). That run takes about 27 min on one thread, past the 15-minute aim for one
       sign-off run, so it is not yet a row of the configuration; the pending list says so.
