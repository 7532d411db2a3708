.. ============================================================================
.. crossings.rst  Sense and write benches at the crossings
.. ============================================================================

=================
Wramsa crossings
=================

1 Runs
======

The sense and write benches run once outside CI at the crossings that the
specification's ranges allow, the sense deck is drawn 30 times with fixed
seeds at ss_hot and at fs 1.08 V 125 C, and the sleep and retention benches
run at the skewed corners of a sleeping cell. ``make crossings`` runs the
four configurations in crossings/, so CI does not run them. The
configurations are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Configuration
     - Corners
     - Drawn cells
   * - crossings/pvt.toml
     - ff 1.32 V -40 C, fs 1.08 V 125 C, ff 1.08 V 125 C, sf 1.32 V -40 C,
       ss_hot
     - extracted by signoff at Magic's nominal capacitance
   * - crossings/cap_wcs.toml
     - tt 1.20 V 25 C with res and cap at wcs
     - extracted by crossings/extract.tcl in the kit's hrhc variant
   * - crossings/cap_bcs.toml
     - tt 1.20 V 25 C with res and cap at bcs
     - extracted by crossings/extract.tcl in the kit's lrlc variant
   * - crossings/sleep.toml
     - fs 1.08 V 125 C, sf 1.08 V -40 C
     - extracted by signoff at Magic's nominal capacitance

The schematic wire loads of the drivers (cparasitic) follow the kit's cap
corner. Magic extracts the drawn lines at one nominal capacitance, so the cap
corners take their own netlists. Before the runs, the target compares both
netlists with signoff's extraction of the same layout, device by device
(model, w, l and port nets), and stops if any device differs.

The tables of sections 2 to 5 are written by tools/datasheet.tcl from the
spec/values.csv and run folders of one ``make crossings``, whose title each
table names. The last step of ``make crossings`` regenerates them from the
run that it has just made and fails when a cell has moved by more than its
last printed digit or has no row. In that run all four configurations ended
SIGNOFF PASS, and every device of both netlists agreed with signoff's
extraction.

2 Process, supply and temperature
=================================

The table gives each row at each crossing, with the drawn core extracted.
ss_hot, a CI corner, is repeated for reference. The specification bounds the miss energy at the typical corner only,
so it is printed and gates nothing.

.. include:: crossings/pvt.rst

3 Cap corners
=============

The table gives each row at the typical corner with resistors and wires at
their worst and best cases. The miss plateau and the trigger margin are set
by currents and thresholds, while the wiring moves the search time and the
miss energy.

.. include:: crossings/cap.rst

4 Mismatch
==========

The sense deck is run with 30 fixed seeds at each corner. The table gives
the mean and sigma of each figure, and the mean minus 4 sigma computed from
them as the goals of crossings/pvt.toml compute it.

.. include:: crossings/mismatch.rst

5 Sleep
=======

The sleep bench sleeps the whole macro from its own balance and wakes it, and
the retention bench finds a cell's data-retention voltage from its
N-curves. fs 1.08 V 125 C pairs fast compare stacks and pull-downs with slow
pMOS clamps, so its array rails are the most compressed of the range. sf
1.08 V -40 C holds the process, supply, temperature and passives of sf_cold
in CI, so its figures are those of that corner.

.. include:: crossings/sleep.rst

6 Failures and notes
====================

No block stopped working and no row was missed at a crossing, so no case was
added to the project's rows.

The first cap-corner run failed. ngspice found no operating point, because
the netlist of extract.tcl left six pieces of dummy poly, on both sides of
MPS, MPG and MNG, as nodes tied only to capacitors. The script now drops
capacitors that Magic writes as zero and ties each such node to ground
through 1e15 ohm, as signoff's own extraction does, after which the run
passed.

signoff printed no LVS item for the netlists that the cap corners name, since
the configurations are of kind models. The device comparison of section 1
stands in for it. Its notes and spec/values.csv also call every row of these
configurations "schematic", while each run folder's cells.spice holds
word_sense and dummy_sense "extracted by Magic" (pvt) or "extracted by the
project" (cap corners).
