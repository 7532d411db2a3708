.. ============================================================================
.. datasheet.rst  Datasheet of the Wramsa ternary CAM macro
.. ============================================================================

===================================
Wramsa 16 x 16 ternary CAM macro
===================================

1 Description
=============

Wramsa is a 16-word by 16-digit ternary content-addressable memory on IHP
SG13G2. It decides match or miss on every word within 2.0 ns of match-line
enable, from 1.08 to 1.32 V and from -40 to 125 C, and it is built for the
per-stream filter of an automotive Ethernet switch. Every device is an
sg13_lv transistor at 1.2 V.

Each match line is sensed by an ML-feedback amplifier. The line is charged
through a pMOS whose gate follows the line's own voltage, so a line held near
ground by a mismatched digit throttles its own feed, while a matched line
charges freely and flips its trigger node. A dummy word that always matches
raises MLOFF and stops all charging. A SystemVerilog controller sequences
reset, search lines and enable from a 400 MHz clock, latches the sense
outputs and encodes a hit flag and a 4-bit address.

The macro has the following features:

- 16 words of 16 ternary digits, each digit two 6T cells and a two-leg NOR
  compare stack
- stored digits 0, 1, don't-care and invalid, and key digits 0, 1 and masked
- one search in four edges of a 400 MHz clock, searches back to back at
  100 MHz, and a search held from a stopped clock
- hit flag and lowest matching address, registered one edge after the latch
- a 64-word bank of four segments, each of which can be disabled for a search
- a sleep mode that keeps every cell's data on lowered array rails and gates
  the drivers' supply, entered and left by one pin
- a drawn and extracted sense core, and a real-number model of the macro

Every result in this datasheet is generated from a sign-off run, as
section 17 describes.

2 Block diagram
===============

The controller drives the macro through its drivers, and the sense outputs
return to it.

.. code-block:: text

    clk, rst_n, write and search requests          hit, hit_addr[3:0]
           |                                              ^
    +------v---------------------------------------------+------+
    | tcam_ctrl: sequencer, MLSO latch, priority encoder        |
    +--+-----------+-------------+-----------+--------------^---+
       | wl        | we, data    | sl1, sl2  | mlen, mlrst  | mlso[15:0]
       v           v             v           v              |
    wl_driver  write_driver   sl_driver   en_driver,        |
      x16        x32 pairs      x32       rst_driver        |
       |           |             |           |              |
    +--v-----------v-------------v-----------v--------------+---+
    | word 0..15: 32 bitcells and word_sense                    |
    |   (match line, 16 compare stacks, sense_amp)              |
    | dummy_sense: 16 compare stacks that hold the key, replica |
    |   load, sense_amp and mloff_driver, which drives MLOFF    |
    +-----------------------------------------------------------+

The blocks of the macro are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Contents
     - Level
   * - bitcell
     - 6T cell
     - leaf
   * - compare
     - two-leg NOR stack of one digit
     - child of word_sense
   * - sense_amp
     - ML-feedback sense amplifier with a keeper on TRIG
     - child of word_sense and dummy_sense
   * - word_sense
     - match line, 16 compare stacks and a sense_amp
     - drawn
   * - mloff_driver
     - dummy TRIG to MLOFF, sized for 17 feeds
     - child of dummy_sense
   * - dummy_sense
     - match line, 16 compare stacks that always match, replica load,
       sense_amp and mloff_driver
     - drawn
   * - sl_driver, wl_driver
     - search-line buffer for 17 rows, word-line buffer for 64 access gates
     - schematic
   * - write_driver
     - write driver and bit-line precharge of one bit-line pair
     - schematic
   * - en_driver, rst_driver
     - MLEN to MLEN_B and MLRST to 17 sense amplifiers
     - schematic
   * - sleep_buffer
     - SLEEP pin to the switch gates and the dummy's MLOFF hold
     - schematic
   * - array_switch
     - header and footer of the array rails and their retention clamps
     - schematic
   * - driver_header
     - header of the search-line, word-line and write drivers
     - schematic
   * - tcam_ctrl
     - search controller
     - SystemVerilog

3 Pins
======

The macro's pins are given below. A bus is written [15:0], and bit i belongs
to word i (WLIN, MLSO) or digit i (DATA, SLIN).

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - WLIN[15:0]
     - input
     - word line of each word, high while the word is written
   * - WE
     - input
     - write enable, high turns the write drivers on and the bit-line
       precharge off
   * - DATA1[15:0], DATA2[15:0]
     - input
     - value written into the D1 and D2 cells of each digit
   * - SLIN1[15:0], SLIN2[15:0]
     - input
     - key digits, coded as in section 4
   * - MLEN
     - input
     - match-line enable, high starts the search
   * - MLRST
     - input
     - match-line reset, high holds every match line and trigger node low
   * - MLSO[15:0]
     - output
     - match flag of each word, high for a match, read 5.0 ns after MLEN
   * - SLEEP
     - input
     - sleep mode, high lowers the array rails to their retention levels and
       turns the drivers' supply off (section 10)
   * - VDDM
     - supply
     - 1.20 V nominal, the macro's only supply
   * - VSS
     - supply
     - ground

The controller's pins are given below. WORDS is 16 for the macro and 64 for
the bank.

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 400 MHz clock and reset, active low
   * - req_valid, req_ready
     - input, output
     - request handshake, a request is taken at the start of a slot
   * - req_write, req_addr
     - input
     - write request and the address of the word written
   * - req_d1, req_d2
     - input
     - D1 and D2 of each digit of the word written
   * - req_key, req_mask
     - input
     - search key and its mask, a set mask bit masks its digit
   * - req_segments
     - input
     - segments searched in the bank
   * - sleep_req
     - input
     - sleep request, held high for as long as the macro is to sleep
   * - wl, we, data1, data2, sl1, sl2, mlen, mlrst, segen
     - output
     - macro controls
   * - sleep
     - output
     - SLEEP of the macro
   * - mlso
     - input
     - macro match flags
   * - match, hit, hit_addr, result_valid
     - output
     - latched flags, hit flag and lowest matching address

4 Digit coding
==============

A digit is two 6T cells (D1, D2) and a two-leg NOR compare stack. A leg
conducts when its search line and its stored bit are both high, and the
digit mismatches when SL1 D1 + SL2 D2 is true. The coding is given below.

.. list-table::
   :header-rows: 1

   * - Stored digit
     - D1
     - D2
     - Key digit
     - SL1
     - SL2
   * - 0
     - 0
     - 1
     - 0
     - 1
     - 0
   * - 1
     - 1
     - 0
     - 1
     - 0
     - 1
   * - don't-care
     - 0
     - 0
     - masked
     - 0
     - 0
   * - invalid
     - 1
     - 1
     -
     -
     -

An invalid digit mismatches every key digit that is not masked, so an
invalid word never matches a key with at least one unmasked digit.

5 Operation
===========

5.1 Idle
--------

Reset leaves the macro idle, with MLRST high, MLEN low and WE low. Every match
line and trigger node is held low, the bit lines are precharged and no feed
is on, so the macro draws only leakage.

5.2 Write
---------

A write takes one 10 ns slot of four 400 MHz edges. At e0 the controller
raises WE, turns the precharge off and drives the data onto the write
drivers. The word line of the address rises at e1 and falls at e3, a 5.0 ns
pulse. At the next e0 WE falls and the precharge turns back on. Every cell of
the word must be written against its stored value within the word-line
pulse.

5.3 Search
----------

A search also takes four edges. At e0 the controller latches MLSO of the
previous search and drops MLEN. At e1 MLRST rises and the new key is driven
onto SL1 and SL2. At e2 MLRST falls and MLEN rises, and every word's feed
turns on. A matched line charges to its inverter's switching point and flips
TRIG, while a line with a mismatched digit settles on a plateau below it. The
dummy word matches every key, so its TRIG rises after every matched word's
and drives MLOFF, which stops all feeds. The controller latches MLSO at the
next e0, 5.0 ns after MLEN, and registers hit and hit_addr at the edge after
the latch, lowest address first. Searches run back to back at 100 MHz.

5.4 Held search
---------------

The macro works from a stopped clock up to 400 MHz. When the clock stops
with MLEN high, both devices on a word's trigger node are off, and a weak
keeper, reset with the node by MLRST, holds it. The flags must stay right
with MLEN held for 1 us at ff_hot, the leakiest corner.

5.5 Power-up
------------

Cells power up with random contents. Every entry must therefore be written,
or written invalid, before it is searched. The controller's reset state is
idle, and its outputs carry no unknown bit after reset. A reset is treated as
a wake-up from sleep, so req_ready rises WAKE_CYCLES cycles after the reset
synchroniser lets go.

5.6 Sleep
---------

A sleep request is taken only at a slot boundary with nothing in flight. The
controller then holds the idle levels, with MLRST high, MLEN and WE low and
every search line low, and raises SLEEP. The macro keeps every cell's data,
draws the standby current of section 10, and answers no search or write.
When sleep_req falls, SLEEP falls and req_ready stays low for WAKE_CYCLES
cycles while the rails recover and the bit lines precharge. rst_n asserted
in sleep returns the controller to idle with SLEEP low through the same
count. Section 10 gives the sequence and its figures.

6 Timing diagram
================

The diagram below shows a search of a matched word and a write of one digit
against its stored value at tt, with the timing parameters marked. It is
drawn by ``make plots`` from ``signoff sim`` runs of plots/plots.toml. The
search is the race deck, which holds the sense bench's path, and the write
is the write bench, both with the drawn cells that they hold extracted. The
footer of the picture names the commit of the run. The write time marked
there is that of one cell, while the signed-off write time of section 7 is
that of the last of 32 cells.

.. image:: timing.png
   :alt: search and write at tt with the search and write times marked

7 Timing and function
=====================

The function rows count correct results. The search rows count both word
flags, the hit flag and the address for each of 12 keys, and the other rows
check the flags of the power, hold and logic benches.

.. include:: datasheet/function.rst

The search rows are held at every corner.

.. include:: datasheet/function_corners.rst

The search time runs from MLEN at the macro pin to MLSO of the matched word,
and the write time from WL at the pin to the last of 32 cells written
against its stored value.

.. include:: datasheet/timing.rst

8 Sense margins
===============

The trigger margin is the matched word's trigger node minus the
one-digit-miss word's at MLOFF. The miss headroom is the switching point of
the one-digit-miss word's inverter minus its highest match-line voltage
before MLOFF.

.. include:: datasheet/margins.rst

9 Power
=======

The miss energy is drawn by one one-digit-miss word's match line and sense
amplifier in one search. The macro power is that of back-to-back searches of
all 16 words and the dummy at 100 MHz, the controller excluded, and the
standby leakage is that of the macro in sleep at fast and 125 C (section
10). The standby leakage is a stretch row, which gates nothing.

.. include:: datasheet/power.rst

The miss energy at every corner is printed for reference.

.. include:: datasheet/energy_corners.rst

The search-line, word-line and write drivers run on VDDP, their gated supply
behind driver_header, with a pMOS capacitor of 0.78 pF in each digit column
(12.5 pF in all). The droop bench flips every digit of the key twice, so
that all 32 search lines switch, and then writes a word whose 32 low bit
lines precharge at once when WE falls. VDDP must stay within 10% of VDD.

.. include:: datasheet/droop.rst

The header's width sets a trade between the droop, the wake-up time after
sleep, when the header charges the decoupling again, and the standby
current, of which the header's off current is a part. It is given below
from copies of the macro that differ only in the header's width.

.. include:: datasheet/header_trade.rst

10 Standby
==========

10.1 Power domains
------------------

The macro has one supply, VDD, and four power domains behind it. The domains
are given below. No switch sits in a sense amplifier's feed, so no switch
carries the 17 start currents of a search.

.. list-table::
   :header-rows: 1
   :widths: 18 47 35

   * - Domain
     - Holds
     - In sleep
   * - always on (VDD)
     - the 17 feeds and sense amplifiers with the dummy's, mloff_driver,
       en_driver, rst_driver, the sleep buffer and the cells' n-well
     - on, with MLEN_B and MLOFF high, so MPE and MPO are both off in every
       feed, and every MLSO held low by its own output stage
   * - array (VDDA, VSSA)
     - the sources of the 512 cells' pull-ups (VDDA) and pull-downs (VSSA),
       behind the header and footer of array_switch
     - header and footer off, the retention clamps hold VDDA and VSSA at
       their settled levels
   * - drivers (VDDP)
     - the search-line, word-line and write drivers with the bit-line
       precharge, behind driver_header
     - header off, VDDP decays to tens of millivolts, search and bit lines
       float, word lines clamped to VSS
   * - compare stacks
     - the compare stacks' ground, on VSS
     - unchanged

10.2 Sequence
-------------

The controller takes a sleep request only at a slot boundary with nothing in
flight. It finishes the slot that is running, holds MLRST high, MLEN and WE
low and every search line low, and raises SLEEP at the next e0. The macro
then draws only the standby current. SLEEP falls at the first edge after
sleep_req falls, and req_ready stays low for WAKE_CYCLES = 3 cycles, so that
the first request after a sleep is taken 10 ns after SLEEP falls and its
key reaches the search lines at 12.5 ns. The wake-up time runs from SLEEP low
at the pin to VDDA, VSSA and VDDP within 30 mV of their supplies and every
bit line precharged within 30 mV of VDD. Its slowest corner is ss_hot, where
the driver header recharges VDDP's decoupling, and three 2.5 ns cycles cover
it. rst_n asserted in sleep returns the controller
to idle with SLEEP low through the same count. A search or write issued in
sleep, or inside the wake-up time, leaves its flags or its word unknown, as
the model shows.

The diagram below shows a sleep of the sleep bench at tt: two words are
written, SLEEP rises with the clock stopped, the rails are brought to their
settled levels and held there, SLEEP falls, and the two words are searched
with a match and a one-digit miss each. It is drawn by ``make plots`` from a
``signoff sim`` run of plots/plots.toml, and its footer names the commit.

.. image:: sleep.png
   :alt: SLEEP, VDDA, VSSA, VDDP, a bit line and two MLSO over sleep entry and wake-up at tt

10.3 Standby figures
--------------------

The standby current is the supply current of the sleeping macro at its
settled rails. The leakage bench finds that point as the DC balance of the
whole macro, with every cell holding the leakage pattern, and reads each
domain's share from its own supply. The idle current is that of the awake,
idle macro with every cell written.

.. include:: datasheet/standby.rst

The settled rails of the leakage bench are given below. A transient enters
sleep with the rails and word lines held at the balance, releases them, and
reads their drift over the 18 ns after.

.. include:: datasheet/standby_rails.rst

The sleep bench writes two words, each first with its complement, sleeps the
whole macro from its own balance, wakes it and searches the words. It counts
every cell kept in sleep (against 0.8 of VDDA - VSSA) and after wake
(against 0.8 VDD) and every MLSO flag of the four searches.

The data-retention voltage of a cell is the smallest VDDA - VSSA, centred in
VDD, at which the cell's N-curve has two stable points between the rails,
with the word line low, both bit lines at VSSA, the n-well at VDD and the
substrate at VSS. The retention bench draws the N-curve of one bitcell at
spans from 20 to 400 mV in 5 mV steps and gives the smallest span from which
every larger one has two stable points; it does not check where they lie.
At ss_cold and ss_hot the stable points lie outside the array rails at small
spans, held there by junction leakage while the cell's devices barely
conduct, so no retention voltage is given for those two corners and their
cells in the table are empty.

.. include:: datasheet/sleep.rst

The hold margin of a cell at the sleep rails of ff_hot, its worst CI corner,
was drawn with 30 fixed seeds. It is the smaller of the two distances in Q
from the metastable point of the cell's N-curve to a stable one.

.. include:: datasheet/hold_margin.rst

11 Mismatch margins
===================

The sense deck was drawn with 30 fixed seeds at ss_cold and at ff_hot. The
specification bounds the trigger margin's mean minus 4 sigma at 150 mV, with
250 mV as a stretch goal, and the project holds the miss headroom's and the
dummy lag's mean minus 4 sigma above zero. The mean - 4 sigma lines are
computed from the rows above them.

.. include:: datasheet/mismatch.rst

12 Drawn leaves
===============

The macro is drawn as a memory is, from leaf cells that abut at their pitch.
Every line runs through the leaves that it crosses: a line that crosses a
leaf without touching a device in it is a feed-through port of that leaf,
drawn from edge to edge, so the level above only abuts leaves and labels
pins. Every leaf is drawn in Magic from the kit's device generators with the
sizes of its schematic, and every bench simulates the leaves as Magic
extracted them, with capacitance only. Rows not held by a bench are stood in
for by load_word, whose share of every line is measured on the extracted
leaves.

A word row is word_sense's compare band, 4.0 um tall, with a cell_pair
(3.2 x 9.0 um) over each digit, so the row pitch is 13.0 um. The sense
amplifier sits at the row's right end, in a sense column 12.8 um wide, and
sense_filler takes the rest of the row pitch above it. The dummy row holds
its six replica digits in a band above its first six key digits and
mloff_driver over its amplifier, so it is as wide as a word row. A wl_row
cell at the left end of each row drives its word line. Under the array, each
digit column holds write_column, vddp_decap and sl_column, with en_driver and
rst_driver in the sense column and sleep_buffer, array_switch and
driver_header in the corner under the word-line column.

The lines cross the leaves on fixed tracks: in each 3.2 um digit the search
lines on Metal3 at 0.68 and 2.48 um, the cells' D1 and D2 down into the
compare band on Metal3 at 1.13 and 2.03 um, and the four bit lines on Metal4
at 0.23, 1.58, 2.03 and 2.93 um. MLEN_B, MLRST, MLOFF and SLEEP_B run up the
sense column on Metal4 with its VDD and VSS straps. Every word row and the
dummy row have one orientation, so every sense amplifier and compare stack is
drawn the same way.

The areas of the drawn leaves are given below.

.. include:: datasheet/core.rst

The picture below shows a slice of the macro abutted from the leaves as the
floorplan places them: the column band of 16 digits with rst_driver and
en_driver in the sense column, one word row with a cell pair over each digit
and the filler beside them, the dummy row above it and, at the left, one
word-line row cell and the corner leaves. It is rendered from the GDS by
tools/layout_png.py.

.. image:: layout.png
   :alt: a slice of the macro: column band, one word row, the dummy row, the word-line column

13 Model
========

rtl/tcam_model.sv is a real-number SystemVerilog model of the macro. Its
parameters are measured at each corner in short ngspice runs of the model
bench, never in the search that the model is compared with. The model's
search time must lie within 15% of the transistors' at tt and ss_cold, and
the project holds the same bound at the other corners. The project also
holds the model's MLOFF time, its matched TRIG at MLOFF and its
V_SW - V_MISS,1 within 10% of the transistors' at every corner.

.. include:: datasheet/model.rst

The model's parameters at each corner are given below.

.. include:: datasheet/model_parameters.rst

t_EN is the lag of the feed's charge into a line held at ground behind a
step at MLEN, so it holds the charging of the feed nodes after MLEN_B
falls. TRIG stays low after the trip until G has fallen and then rises
quickly, so the model starts its exponential t_T after the trip, with t_T
and tau_T fitted through TRIG's crossings of VDD / 2 and 0.9 VDD in the
forced-ramp run. The dummy's line ramps about a quarter slower than a
word's and its inverter crosses later, so the time from its trip to its
TRIG at VDD / 2 (t_DUM) is measured on its own TRIG in the same run.

The model's V_SW - V_MISS,1 is taken at the plateau. At sf_cold the
one-digit-miss line approaches its plateau more slowly than R_LEG C_ML
gives, because the conducting leg's incremental resistance there is well
above its V / I, and MLOFF stops the transistor line below the plateau. The
model's headroom therefore reads lower than the transistors' at that
corner, which errs on the safe side.

A word with k mismatched digits settles lower as k grows. The model's miss
headroom and trigger node are compared with the transistors' at k = 1, 2
and 16 below.

.. include:: datasheet/model_k.rst

The curves below run the model testbench in Icarus with the tt parameters
that ``signoff sim`` of the model bench measured, and the squares are the
same run's transistor search with the drawn cells extracted. They are drawn
by ``make plots``, and the footer names the run and its commit.

.. image:: model_k.png
   :alt: V_SW - V_MISS and TRIG at MLOFF against k, model and transistors

14 Search race
==============

The plot below shows the match line and trigger node of the matched,
one-digit-miss and dummy words, and MLOFF, at tt and ss_hot. It is drawn by
``make plots`` from the race deck of plots/plots.toml, which holds the sense
bench's path with word_sense and dummy_sense extracted, and the footer names
the commit of the run.

.. image:: race.png
   :alt: ML, TRIG and MLOFF of the matched, miss and dummy words at tt and ss_hot

15 64-word bank
===============

cells/tcam64.spice joins four 16-word segments. Each segment has its own
dummy and its own MLEN_B, MLRST and MLOFF drivers, and its local search-line
drivers, MLEN and reset are gated by SEGEN[3:0]. A disabled segment keeps its
search lines low, its resets on and its local MLEN low, so it draws only
leakage during a search. tcam_ctrl with WORDS = 64 encodes a 6-bit address,
lowest segment first. The bank bench searches a matched word in one segment
and a one-digit-miss word in another, with segment 3 disabled.

.. include:: datasheet/bank.rst

16 Controller
=============

rst_n is asserted asynchronously and released through a two-flop
synchroniser. req_ready stays low until the first slot after the release, so
a request offered during reset is never taken. The controller is checked in
Icarus around the model, where a 16-entry table is written and 20 keys are
searched back to back, and it is placed and routed with OpenROAD and timed at
the slow and fast Liberty corners of the kit's standard cells at 400 MHz,
with a 5% derate.

.. include:: datasheet/controller.rst

17 Operating range and sign-off
===============================

The macro is specified from 1.08 to 1.32 V and from -40 to 125 C. It is
signed off at the corners below, and `make crossings` runs the sense and
write benches at the remaining crossings of the range and at the cap corners,
and the sleep bench at fs 1.08 V 125 C and sf 1.08 V -40 C, the skewed
corners of a sleeping cell (Wramsa crossings).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Junction
     - Resistors and wires
   * - tt
     - tt
     - 1.20 V
     - 25 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs
   * - sf_cold
     - sf
     - 1.08 V
     - -40 C
     - wcs

The macro holds no linear feedback amplifier and no self-biased block. The
sense amplifier has no bias circuit to start, so no stability or start-up
row applies. The ML-feedback loop is regenerative, and its one condition is
that a miss line's plateau stays below its inverter's switching point V_SW
however long MLEN is held. That condition is the miss headroom of section 8,
held at 250 mV at every corner and every crossing, and above zero as mean
minus 4 sigma in the mismatch runs.

Every table of sections 7 to 16 is written by tools/datasheet.tcl from the
spec/values.csv of a run of signoff/wramsa.toml and signoff/core.toml and
from that run's folders, and its title names the run and the commit. The
netlist column says whether a figure came from the extracted drawn cells
(extracted), from a bench that holds no drawn cell (schematic), from the
drawn layout, from the model, from the routed controller or from its RTL.
``make test`` regenerates the tables from the run that it has just made and
fails when a committed cell has moved by more than its last printed digit or
has no row.
