.. ============================================================================
.. crossings.rst  Sense and write benches at the crossings
.. ============================================================================

=================
Wramsa crossings
=================

1 Runs
======

The sense and write benches were run once outside CI at the crossings that
the specification's ranges allow, and the sense deck was drawn 30 times with
fixed seeds at ss_hot and at fs 1.08 V 125 C. Every figure below comes from
one run of ``make crossings`` on a clean clone of commit c9214cd, which holds
the cells, benches and layout of the CI corners unchanged. The target reads
three configurations in crossings/, so CI does not run them.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Configuration
     - Corners
     - Drawn cells
   * - crossings/pvt.toml
     - ff 1.32 V -40 C, fs 1.08 V 125 C, ff 1.08 V 125 C, sf 1.32 V -40 C,
       ss_hot (mismatch only)
     - extracted by signoff at Magic's nominal capacitance
   * - crossings/cap_wcs.toml
     - tt 1.20 V 25 C with res and cap at wcs
     - extracted by crossings/extract.tcl in the kit's hrhc variant
   * - crossings/cap_bcs.toml
     - tt 1.20 V 25 C with res and cap at bcs
     - extracted by crossings/extract.tcl in the kit's lrlc variant

The schematic wire loads of the drivers (cparasitic) follow the kit's cap
corner. Magic extracts the drawn lines at one nominal capacitance, so the cap
corners take their own netlists. The hrhc netlist of word_sense holds
57.5 fF of wiring capacitance and the lrlc netlist 46.8 fF, against 52.2 fF
at nominal (dummy_sense 89.6, 72.6 and 81.2 fF). Before each run the target
compares both netlists with signoff's extraction of the same layout, device
by device (model, w, l and port nets), and all 81 and 109 devices agree.

All three runs ended SIGNOFF PASS. ``pvt`` took 283 s of wall time on
8 cores, and each cap corner under 30 s.

2 Process, supply and temperature
=================================

The table gives each row at each crossing, with the drawn core extracted.
ss_hot, a CI corner, is repeated for reference.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Row (limit)
     - ff 1.32 V -40 C
     - fs 1.08 V 125 C
     - ff 1.08 V 125 C
     - sf 1.32 V -40 C
     - ss_hot
   * - search_time (at most 2.0 ns)
     - 0.657 ns
     - 1.349 ns
     - 1.032 ns
     - 0.764 ns
     - 1.616 ns
   * - trigger_margin (at least 400 mV)
     - 1323.8 mV
     - 1081.2 mV
     - 1081.9 mV
     - 1325.0 mV
     - 1083.3 mV
   * - miss_headroom (at least 250 mV)
     - 403.9 mV
     - 335.7 mV
     - 315.1 mV
     - 420.6 mV
     - 345.5 mV
   * - energy_miss (printed)
     - 82.5 fJ
     - 52.9 fJ
     - 55.3 fJ
     - 86.5 fJ
     - 56.3 fJ
   * - write_time (at most 5.0 ns)
     - 0.187 ns
     - 0.370 ns
     - 0.283 ns
     - 0.226 ns
     - 0.457 ns

The lowest miss headroom is at ff 1.08 V 125 C, 65 mV above the 250 mV
budget. The specification bounds the miss energy at the typical corner
only, so it is printed here and gates nothing.

3 Cap corners
=============

The table gives each row at the typical corner with resistors and wires at
their worst and best cases.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row (limit)
     - tt, wcs (hrhc)
     - tt, bcs (lrlc)
   * - search_time (at most 2.0 ns)
     - 1.055 ns
     - 0.984 ns
   * - trigger_margin (at least 400 mV)
     - 1203.4 mV
     - 1204.0 mV
   * - miss_headroom (at least 250 mV)
     - 397.6 mV
     - 397.6 mV
   * - energy_miss (at most 250 fJ)
     - 71.3 fJ
     - 66.0 fJ
   * - write_time (at most 5.0 ns)
     - 0.285 ns
     - 0.279 ns

The wiring moves the search time by 7% and the miss energy by 8% from one
cap corner to the other. The plateau and the margin do not move, because
both are set by currents and thresholds.

4 Mismatch
==========

The sense deck was run with 30 fixed seeds at each corner. The table gives
the mean, the sigma and the mean minus 4 sigma of each figure.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure (bound on mean - 4 sigma)
     - ss_hot mean
     - sigma
     - mean - 4 sigma
     - fs 1.08 V 125 C mean
     - sigma
     - mean - 4 sigma
     - goal
   * - trigger_margin_mv
     - 1083.1
     - 0.57
     - 1080.8
     - 1080.9
     - 1.05
     - 1076.7
     - 150 mV
   * - miss_headroom_mv
     - 346.1
     - 10.68
     - 303.4
     - 336.4
     - 7.88
     - 304.8
     - 0 mV
   * - dummy_lag_ps
     - 557.8
     - 42.80
     - 386.6
     - 448.5
     - 37.38
     - 299.0
     - 0 ps

Over the 30 samples the search time ranged from 1.585 to 1.669 ns at ss_hot
and from 1.319 to 1.395 ns at fs 1.08 V 125 C, and the lowest miss headroom
was 328.4 and 322.9 mV. No sample came near a wrong flag.

5 Failures and notes
====================

No block stopped working and no row was missed at a crossing, so no case was
added to the project's rows.

The first cap-corner run failed. ngspice found no operating point, because
the netlist of extract.tcl left six pieces of dummy poly, on both sides of
MPS, MPG and MNG, as nodes tied only to capacitors. The script now drops capacitors that Magic
writes as zero and ties each such node to ground through 1e15 ohm, as
signoff's own extraction does, after which the run passed.

signoff printed no LVS item for the netlists that the cap corners name, since
the configurations are of kind models. The device comparison of section 1
stands in for it. Its notes and spec/values.csv also call every row of these
configurations "schematic", while each run folder's cells.spice holds
word_sense and dummy_sense "extracted by Magic" (pvt) or "extracted by the
project" (cap corners).
