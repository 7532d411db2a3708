.. ============================================================================
.. design_review.rst  Review of the macro plan before design
.. ============================================================================

=======================
Wramsa design review
=======================

1 Scope
=======

The plan of the macro was reviewed before any circuit was drawn, by reading
and by hand calculation against the specification. A second reading of the
plan followed later and added one case (S1). The layout and bank plan was
reviewed once the schematic macro worked, which added R11 to R16. The findings below are those that
were shown by a worked failing case. Each was fixed in the plan before design,
and each is tied to the bench, row or run of this project that covers it.
No limit of the specification was eased.

2 Findings
==========

The table gives each failing case, its severity, the fix and the check that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A match line budgeted at 30 fF left out the 16 conducting SL devices of
       a matched word, whose channels and inner nodes add 18 to 20 fF. At
       ss_cold, 43 fF x 0.6 V / 15 uA gives a 1.7 ns charge and a 2.1 ns
       search.
     - fatal
     - C_ML is budgeted at 45 fF with its parts, and the start current is
       sized from it.
     - Row search_time at every corner (sense bench).
   * - R2
     - The slow pMOS start current is lowest when hot, so slow silicon at
       1.08 V and 125 C gives the longest search, and no corner held it. Sized
       at ss_cold, the search took 2.4 to 4.0 ns at 125 C.
     - fatal
     - ss_hot is one of the five corners. The start current is at least
       22 uA there, and its upper bound is the miss plateau rather than a
       fixed current.
     - Rows search_time and search_all at ss_hot, and the crossings of
       make crossings (doc/crossings.rst).
   * - R3
     - MLOFF lagged the dummy by a fixed gate delay, while the spread between
       a word and the dummy grows with the charge time. Dummy stacks with D
       held low also leaked less than a matched word, so matched words
       tripped about 60 ps after the dummy and the race was lost within
       4 sigma.
     - serious
     - Each dummy digit wires D1 and D2 to SL2 and SL1, so it stores the key
       and loads and leaks as a matched digit does. The dummy line carries
       replica digits of about 25% of C_ML, so MLOFF lags by a fraction of
       the charge time.
     - Mismatch rows at ss_cold and ff_hot, the dummy_lag_ps figure of
       the sense deck, and the mismatch crossings at ss_hot and fs 1.08 V
       125 C (doc/crossings.rst).
   * - R4
     - Sense decks with 3 of the 17 amplifiers under-loaded MLEN_B, MLRST and
       MLOFF by 2.5 to 3.4 times, so t_EN read short, MLOFF rose early and the
       energy read low.
     - serious
     - Every bench that holds the sense path also holds 14 load_word
       instances with their control loads.
     - Sense and mismatch decks (benches/sense.sp).
   * - R5
     - A configuration of kind models runs no DRC or LVS and does not flag a
       row left on the schematic, so an extracted row could pass on the
       schematic.
     - serious
     - The drawn cells get layout keys and a locked configuration of kind
       analog with one row on the core.
     - Layout keys of word_sense and dummy_sense in signoff/wramsa.toml, and
       signoff/core.toml with DRC, LVS, extraction and core_trigger_margin.
   * - R6
     - In an idle bench every unwritten 6T cell sits at its symmetric point,
       where 512 cells draw about 12 mA, which a leakage bench would print as
       leakage.
     - serious
     - Benches write or set every cell, and fail if any cell's
       abs(Q - QB) is below 0.8 VDD when the window opens.
     - Leakage and power benches print the smallest abs(Q - QB).
   * - R7
     - A function bench that wrote each word once, onto cells at their
       symmetric point, never wrote a cell against its stored value.
     - serious
     - Each word is written first with its complement (don't-care as
       invalid, 1/1), then with its entry.
     - Rows search_tt and search_all (function bench), and the write bench.
   * - R8
     - XSPICE bridges default to 1 ns ramps and delays, which moved the
       latch from 5.0 ns to about 3.4 ns after MLEN.
     - minor
     - Every bridge has ramps and delays of 20 ps at most, and the bench
       prints its effective latch point.
     - Function bench (latch_ns).
   * - R9
     - With MPT fed from F, TRIG charge-shared with ML after MLOFF and fell
       from 0.86 V to about 0.74 V at ss_cold.
     - minor
     - MPT is fed from FA, between MPE and MPO, so TRIG keeps its feed until
       MLEN falls.
     - Sense bench prints the trigger margin at the latch edge beside the
       one at MLOFF.
   * - R10
     - With bitcells in the sense deck and a circuit fault held by a
       function row at five corners, CI came to 93 to 215 CPU minutes.
     - serious
     - The sense deck ties D to the rails. Circuit faults are aimed at sense
       rows. search_tt and search_all share their typical run.
     - CI wall time printed by .ci/run and kept in the README.
   * - S1
     - The trigger margin is a cliff. With V_SW - V_MISS at 3 sigma, a
       30-sample run shows a margin near 1 V with a sigma of millivolts, and
       mean - 4 sigma passes while one miss line in 740 regenerates into a
       false match.
     - serious
     - The sense deck also prints the miss line's headroom to its own
       switching point and the lag from the matched TRIG to MLOFF. Project
       goals hold mean - 4 sigma of both above zero at ss_cold and ff_hot.
     - Mismatch bench (miss_headroom_mv, dummy_lag_ps) and the project's
       own rows in signoff/wramsa.toml.

   * - R11
     - A disabled bank segment that kept MLRST high but still took the
       global MLEN never tripped its dummy, so MLOFF never rose and all 17
       start devices fed their reset lines for the 5 ns of MLEN, about 4 pJ a
       search and 0.4 mW at 100 MHz for each disabled segment.
     - serious
     - Each segment's local MLEN is MLEN AND SEGEN, its MLRST is held high
       and its search lines are held low while SEGEN is low.
     - Bank bench at tt and ss_hot: the disabled segment's lines and its
       supply energy during MLEN, against an enabled segment's.
   * - R12
     - Once the core is drawn every bench simulates the extracted layout, so
       a circuit fault planted in sense_amp.spice would change nothing that
       is simulated and could never be caught.
     - serious
     - layout/core.tcl takes every w, l and ng from the cells' SPICE files,
       and a fault in a drawn cell redraws the layout in its build step.
     - Fault fault_circuit_sense, caught on the drawn core, with LVS still
       matched under the fault.
   * - R13
     - Magic extracts the drawn ML, F, G and TRIG at one nominal capacitance
       at every corner, so the cap-corner crossings cannot move the drawn
       lines.
     - minor
     - The cap corners of the drawn core run outside CI on netlists extracted
       with the kit's hrhc and lrlc variants.
     - make crossings, recorded in doc/crossings.rst.
   * - R14
     - The sense deck read V_SW on an inner net of the sense amplifier, which
       an extracted netlist flattens to another name, so every sense run on
       the drawn core would fail.
     - minor
     - G is a port of sense_amp and word_sense, labelled in the layout. The
       layout fault is aimed at LVS.
     - Sense bench on the extracted core, and fault_layout caught by LVS.
   * - R15
     - On a machine busy with three other simulations, the power bench at tt
       (13.4 CPU minutes idle) and the function bench at ss_cold (9.2) ran
       past the 30-minute limit of a run and the whole run failed.
     - serious
     - The power bench runs three searches instead of nine, the function
       bench drops its idle reset time, and both get a longer run limit with
       the reason beside it.
     - The time of every bench's runs and the CI run's CPU time, kept in the
       README from the clean-clone CI run.
   * - R16
     - A miss word's TRIG floats during the search. With MLEN held for
       hundreds of nanoseconds at ff_hot (a stopped clock, or a slow test
       clock) it leaks up and the miss word's MLSO flips to a false match
       (1.30 V after 1 us in the hold bench without a keeper).
     - serious
     - A weak keeper from TRIGB back to TRIG, reset with TRIG by MLRST,
       holds both levels. It costs 27 ps of search time at ss_hot.
     - Project row hold_flags (hold bench, MLEN held 1 us at ff_hot).

3 Cases worked with no fault
============================

MLRST and MLEN on the same edge, a key changing during reset, a write
followed at once by a search, no word or all 16 words matching, the miss
plateau at ff, 1.08 V and 125 C, the digit coding and every control polarity,
the macro power and miss energy sums, and the forming of the mean and sigma
goals from the mismatch rows were worked through and showed no fault.
