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
reviewed once the schematic macro worked, which added R11 to R16, and the
plan of the model, the controller's constraints and flow, the datasheet and
standby was reviewed once the drawn core signed off, which added R17 to R21.
The standby-mode plan was reviewed once the specification stood, which added
R22 to R26, and the plan of the whole macro drawn as tiled leaves was
reviewed once the standby mode signed off, which added R27 to R31.
The findings below are those that were shown by a worked failing case. Each
was fixed in the plan before design, and each is tied to the bench, row or
run of this project that covers it.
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
   * - R17
     - t_OUT taken from a fast forced ML edge (20 V/ns) read 119 to 181 ps,
       but a matched line crosses V_SW at only 0.5 to 0.9 V/ns, and the
       inverter's slow crossing takes 248 to 462 ps. The model's search time
       came out 17% short at tt, 22% at ss_cold and 18% at ss_hot, so
       model_search_time failed.
     - serious
     - t_OUT is measured with ML forced from reset as a ramp at
       (I_ST - I_LEAK) / C_ML of the same corner.
     - model_search_time at tt and ss_cold, and the project row
       model_search_time_other at ss_hot, ff_hot and sf_cold. The model
       bench prints t_OUT and the ramp's slope.
   * - R18
     - The model measures its parameters again on a faulted netlist, so its
       agreement with the transistors follows any circuit fault. With MPS at
       0.45 um at ss_hot, I_ST fell from 25.0 to 19.2 uA, the search took
       about 1.94 ns and the model's error moved from -3.8% to -3.4%. No row
       caught the fault.
     - serious
     - Project rows on the model's own figures at every corner: its search
       time at most 2.0 ns and its V_SW - V_MISS,1 at least 250 mV. The model
       fault is aimed at one of them and redraws the layout in its build
       step.
     - model_search_time_own and model_miss_headroom at all five corners,
       and fault_circuit_model (MPS at the kit's default width) caught by
       model_search_time_own at ss_hot.
   * - R19
     - spec/values.csv holds only the rows of the specification and the
       project. The model's curves against k, the transistor points at k = 2
       and 16 and the crossings had no row, so a datasheet table of them
       would be typed or local, go stale after a design change, and still
       pass a drift check.
     - serious
     - Every tabulated figure of the datasheet gets a row, a stretch row
       where it gates nothing. The model bench's transistor run holds words
       with 2 and 16 mismatched digits. The drift check fails on a generated
       cell with no row, and the crossings tables are checked under
       ``make crossings``.
     - The drift check run by ``make test`` after signoff, and the crossings
       check at the end of ``make crossings``.
   * - R20
     - A cell at ff_hot draws 5.0 nA from its supply and 2.1 nA from the
       precharged bit line through its access device, 3.6 uA for 512 cells.
       At a 0.6 V array supply the cells still draw 2.6 uA, so none of the
       listed candidates, nor all of them together, reaches the 2 uA stretch
       row.
     - minor
     - Precharge off in standby, with the bit lines floating or at the
       retention level, is added as a candidate, and this arithmetic is kept
       as the analysis.
     - The leakage bench at ff_hot, with three attempts recorded in
       doc/failures.rst, section 4.
   * - R21
     - The constraints timed only the clock, MLSO, SL and WL, so rst_n, the
       requests and the mlen, mlrst, we, data and result outputs were
       untimed and the slack rows passed without them. With rst_n released
       asynchronously inside the reset tree's skew (0.3 to 0.5 ns at slow),
       the slot counter leaves reset an edge before req_ready, a request is
       taken in the wrong slot, and every later result pairs with the wrong
       key.
     - serious
     - rst_n is released through a two-flop synchroniser, and req_ready
       stays low until the first slot. Every port gets an input or output
       delay, and the flow script prints the number of unconstrained
       endpoints.
     - The five flow rows, the project row controller_unconstrained (0
       endpoints), controller_reset, and the function and logic benches,
       which take their first request after the synchroniser.
   * - R22
     - A header on the sense amplifiers' supply carries all 17 start currents
       (17 x 25 uA at ss_hot). At 3 to 4 ps of search time a millivolt, a
       30 ps budget needs about 20 ohm, 265 to 330 um of pMOS at L 0.3 um
       that leaks 0.64 to 0.8 uA at ff_hot. The benches could not see it,
       because load_word carries no feed.
     - serious
     - The 17 feeds, the amplifiers and the enable, reset and MLOFF drivers
       stay on the always-on VDD. In sleep MLEN_B and MLOFF are high, so MPE
       and MPO are both off in every feed (44.5 nA an amplifier at ff_hot
       against 58.6 nA in idle). A header on the amplifiers' inverter and
       output stages alone would save 0.47 uA more, but it would carry the
       MLSO rise of every matched word at once, and it was not built. Only
       the drivers sit behind a header, which carries their switching
       current alone.
     - The project row search_time_with_standby (search time at ss_hot within
       10 ps of 1.616 ns) and the leakage bench's domain shares.
   * - R23
     - A sleep deck that carries 64 of the 512 cells puts each retention
       clamp at an eighth of the array's current, about 85 mV a rail nearer
       its supply at 125 C. The rails also take hundreds of nanoseconds
       (ff_hot) to milliseconds (cold) to settle, beyond any clocked
       transient.
     - serious
     - The settled rails are the DC balance of the whole 512-cell macro, at
       every corner and crossing. Every sleep deck holds its rails at that
       balance as it enters sleep, releases them before its window and prints
       their drift over it.
     - sleep_rails and retention_flags at every CI corner and at fs 1.08 V
       125 C and sf 1.08 V -40 C, and the rows standby_rail_drift and
       sleep_drift_vdda, sleep_drift_vssa.
   * - R24
     - The plan cut the cells' pull-down leakage a hundred times with 0.2 V
       of source bias, but a cell's off pull-down has its gate on the low
       node, which sits on VSSA with its source, so only body effect and
       drain bias act. The 512 pull-downs stay near 0.3 uA, and the array
       header's own line counted the cells' current twice.
     - serious
     - The cells' share is measured device by device at the sized sleep
       rails before the switch is sized, and the double count is dropped.
       At ff_hot one cell draws 1.22 nA from VDDA (off pull-up 0.52, off
       pull-down 0.26 nA) and drives 0.73 nA into its floating bit lines,
       because a bit line floats only 56 mV above VSS.
     - The cell_sleep rows at ff_hot and the leakage bench's standby_array
       row.
   * - R25
     - The leakage bench held every storage node through the operating point
       and averaged 2 to 4 ns later. In sleep the on devices tie VDDA and
       VSSA to the held nodes, so the rails start at full swing, the cells'
       current comes out of the rails' capacitance, and the bench reads only
       the headers' current.
     - serious
     - The standby current is the supply current of the DC balance of the
       sleeping macro, where every node has settled. The bench then enters
       sleep in a transient with the rails and word lines held at the
       balance, releases them, and prints the rails' drift over the window.
       In sleep the cells are judged against 0.8 (VDDA - VSSA), in idle
       against 0.8 VDD.
     - The locked row standby_leakage at ff_hot, its stretch row at every
       corner, and standby_rail_drift.
   * - R26
     - A planted fault that removes word-line clamps cannot be caught,
       because the word-line driver's pull-down is claimed to hold WL within
       millivolts of VSS in sleep. Measured, it held WL at 48 mV at ff_hot,
       and the VSSA clamp left out does not lose data either: VSSA rises to
       0.95 V at ff_hot, where the cells still hold at 136 mV of rails,
       because they retain down to 65 to 120 mV.
     - serious
     - Word-line clamps (wl_clamp, gate SLEEP) hold every WL at VSS in sleep,
       which also cut standby by 0.10 uA at ff_hot. The standby fault is the
       VSSA clamp left out, and the sleep bench sees it through sleep_rails,
       not through lost data.
     - fault_standby, caught by sleep_rails.

   * - R27
     - word_sense was 7.54 um tall with its stacks, SL stubs and D pins in
       the lower 2.69 um, and it carried no bit line. With the top only
       abutting leaves, every bit line would be cut at 16 compare bands and
       MLEN_B, MLRST and MLOFF at 16 cell-pair bands, and if the top drew the
       gaps, a leaf-extracted bench would carry about half of each line.
     - serious
     - No wire outside a leaf. word_sense and dummy_sense were redrawn with
       SL and D at the band's top edge, the four bit lines of each digit as
       Metal4 feed-throughs and the sense column's lines through the
       amplifier; sense_filler carries the column beside each cell-pair
       band; the stand-in rows (load_word) take their share of every line
       from the extracted leaves.
     - LVS of every leaf with its feed-through ports in signoff/core.toml;
       make check-load-word; the printed comparison of make line-loads. LVS
       of the flat macro follows with the top.
   * - R28
     - The whole macro holds about 5,200 devices. Sixteen writes and four
       searches would take 25 to 28 CPU minutes a corner and take CI to 265
       to 310 CPU minutes.
     - serious
     - The macro's own deck (two words written, every other cell set, four
       keys, about 30 ns) comes with the top. Room for it is taken from the
       sense deck, which the 60 mismatch runs repeat: its 14 stand-in words
       are one stand-in of 14 words' width, and the longest runs start
       first.
     - The CPU time of every run in a clean-clone CI run, in the README.
   * - R29
     - dummy_sense was 86.66 um long against word_sense's 63.81 um, so its
       amplifier sat 19 um right of the words' and the column's lines would
       jog through the dummy row.
     - medium
     - The dummy's six replica digits sit in a band above its first six key
       digits on a second strip of its match line of the same width and
       layer, and mloff_driver sits over its amplifier, so the dummy row is
       64.0 um wide like a word row.
     - The leaves' footprints checked by layout/core.tcl; search_time and
       the lag rows with the redrawn dummy.
   * - R30
     - Every extraction is capacitance only, so VDDM, VDDP, VDDA and VSSA are
       single nodes and no bench can show a supply drop along a strap.
     - medium
     - The drops are bounded by hand from the drawn straps and rails and the
       benches' currents, and each figure says how it was found.
     - make supply-drops, recorded in the README.
   * - R31
     - Labelling the macro's supply pin VDD would mismatch the schematic's
       VDDM in LVS, and renaming the port would place a node named vdd past
       the 100th node of an instance line, which ngspice floats.
     - minor
     - Feed-through ports go after every existing port, supplies included,
       the macro's supply keeps the name VDDM, and no deck names a node vdd
       at or past the 100th node of an instance line (load_word takes its
       supplies first for that reason).
     - Every bench on the extracted leaves; LVS of the flat macro and the
       LEF check follow with the top.

3 Cases worked with no fault
============================

MLRST and MLEN on the same edge, a key changing during reset, a write
followed at once by a search, no word or all 16 words matching, the miss
plateau at ff, 1.08 V and 125 C, the digit coding and every control polarity,
the macro power and miss energy sums, and the forming of the mean and sigma
goals from the mismatch rows were worked through and showed no fault.

In the review of the model and controller plan, the measurement of every
model parameter at ports of the extracted cells, the MLSO two-cycle path and
its hold check, hold at the fast corner, the SL and WL output delays, the
MLRST register that resets to 1, the 5.0 ns latch against the model and the
transistors, back-to-back searches, a write followed at once by a search, an
idle slot followed by a search and a SEGEN change while MLRST is high were
worked through and showed no fault. That review did not check the extracted
netlists, t_OFF, the OpenROAD flow and its repeatability across machines, or
anything in Icarus.

In the review of the standby plan, the access devices' cut with WL below
the raised VSSA and the word-line driver holding WL low in sleep were worked
through and showed no fault. The second was later measured at 48 mV (R26).
That review did not check the drawn cells' junction areas, the wake-up time,
sleep entry during a search, reset during sleep or the controller's new
ports in the flow. The wake-up time is held by the sleep bench's wake_time
row, reset during sleep and sleep entry by the logic bench, and the new
ports by the flow rows.

In the review of the whole-macro plan, the drawn control and search-line
loads against the search budget and the dummy race, the macro power with
75 fF search lines, a 6T cell of generator devices in 3.2 x 4.5 um,
feed-through ports matched by name in netgen, and VDDP within its budget by
header and decoupling together were worked through and showed no fault. The
last needed a header twice the planned width, because the decoupling also
slows the wake-up (doc/failures.rst, 7.1). That review did not check the
kit's latch-up tap spacing, DRC of any drawn leaf, the LEF check or the
macro's CPU time from a run.
