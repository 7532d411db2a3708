.. ============================================================================
.. failures.rst  Design failures met while building the macro
.. ============================================================================

=================
Wramsa failures
=================

1 Sense path
============

Each entry gives what failed, its cause and the fix, with the bench and
corner where it showed. Figures up to 1.7 are from the schematic, and 1.8
names its netlists.

1.1 Search time of the first cut
--------------------------------

The first sense amplifier searched in 2.23 ns at tt (sense bench). MPS at
0.3/0.6 um gave only 15 uA, because the feed node F sits below VDD behind MPE
and MPO, which cuts the current of a long device by about a quarter. MPS was
resized to 0.65/0.3 um, which gives 43 uA at tt and 25 uA at ss_hot.

1.2 Start current against the miss plateau
------------------------------------------

A wider MPS (0.75 um) raised the start current by 10% but lifted the miss
plateau at sf_cold from 0.29 to 0.37 V, and the headroom to the switching
point fell from 285 to 204 mV. The SL device of the conducting leg limits
the current as its source rises, so the leg stops acting as a resistor. MPS
stays at 0.65 um.

1.3 Smaller feed switches
-------------------------

MPE and MPO were cut to 1.2 and 1.0 um to unload MLEN_B and MLOFF. MLEN_B did
not get faster (201 against 205 ps), and the drop across the smaller
switches slowed the charge at ss_hot from 1.70 to 1.89 ns. The sizes were
restored to 2.0 and 1.5 um.

1.4 Enable path over its budget
-------------------------------

en_driver took 205 ps from the MLEN pin to MLEN_B at ss_hot, against
150 ps, and the search took 1.667 ns. The first stage nMOS was doubled and
the middle stage skewed toward its rising edge, which brought the search at
ss_hot to 1.645 ns.

1.5 Dynamic switching point
---------------------------

A second search, in which the miss word matched, gave V_SW as the ML level
where G crossed VDD/2. G lags a fast ramp, so this read 90 mV above the DC
switching point at tt and up to 170 mV above it at -40 C, and the headroom
of the miss plateau read high by as much. The deck now finds V_SW in a DC
sweep after the transient.

1.6 DC sweep with the resets released
-------------------------------------

The first DC sweep forced the miss line through a probe with MLRST held low.
Every other match line then floated, and the operating point failed in a
mismatch sample at ss_cold (timestep too small), spending minutes of CPU on
each such sample. A slow transient ramp through a transmission gate was tried
in its place, but at ss_cold and 1.08 V both devices of the gate are below
threshold at mid-rail and V_SW read 87 mV high. The deck now sweeps a
current into the miss line, zero during the transient, with every reset on,
so MNR loads the line and no node floats.

1.7 Keeper on the trigger node
------------------------------

With MLEN held for 1 us at ff_hot (hold bench), the miss word's TRIG leaked
up through MPT to 1.30 V and its MLSO flipped to a false match, because both
devices on TRIG are off during a search. A weak inverter from TRIGB back to
TRIG was added. The first keeper, two 0.15/1.0 um devices gated by TRIGB,
held both flags but cost 61 ps of search time at ss_hot (1.645 to
1.706 ns), because its long gates doubled the load on TRIGB. The keeper is
now two minimum devices on TRIGB, each in series with a 0.15/1.0 um device
whose gate sits on its rail. It holds both flags for 1 us and costs 27 ps
(1.645 to 1.671 ns, schematic with the ML wire). Longer series devices
(2.0 um) gave no further gain, so the cost is the added load, not the fight.

1.8 Search time against the plan's budget
-----------------------------------------

The plan budgets the search at 1.6 ns at ss_hot, against the limit of
2.0 ns. After the enable path was mended (1.4) the schematic searched in
1.645 ns, and the keeper (1.7) added 27 ps. The drawn core did not cost
margin, because its extracted lines load the sense amplifier less than the
schematic's wire estimates, and the extracted search at ss_hot reads
1.616 ns (sense bench). That is 16 ps over the budget and 384 ps inside the
limit. No further change was made, because each tried way to a faster feed
lifted the miss plateau (1.2) or slowed the charge (1.3).

2 Write path and macro
======================

2.1 Floating supply in long instance lines
------------------------------------------

In the first write run the cells stopped at 0.69 V, one threshold below VDD,
and in the first function run every word drew from a node named {vdd} at
about 40 mV. ngspice puts braces around a node named like a .param when it
stands at position 100 or later of an instance line, and the node then
floats. word has 105 nodes, load_word 101 and tcam16x16 101. The macro supply
port of tcam16x16 is named VDDM, and no bench names a supply node vdd.

2.2 Leakage from an initial state
---------------------------------

Started with uic, the leakage bench read 1.0 to 1.5 uA at tt and was still
falling after 200 ns, against 0.03 uA at rest. Nodes behind off devices, such
as the feed nodes of the sense amplifiers and the stack nodes of the write
drivers, relax slowly. The cells are now held by .ic through a real operating
point.

2.3 Operating point of 1024 held nodes
--------------------------------------

With 1024 .ic nodes the Newton iteration of the operating point never
converged and a leakage run took 180 to 240 s. With .options noopiter it
goes straight to gmin stepping and takes 120 to 140 s.

2.4 Node sets instead of initial conditions
-------------------------------------------

With .nodeset in place of .ic, gmin stepping left the cells near 0.57 V, from
where they regenerated in either direction. .ic is kept.

3 Controller benches
====================

3.1 Wide ports hang the co-simulation
-------------------------------------

With one 104-bit output vector, ngspice hung at t = 0. The Icarus shim of
d_cosim keeps each port in one 32-bit word, and its bit loop never ends on a
wider port. The co-simulation top has named ports of 16 bits at most.

3.2 Clock through an unknown state
----------------------------------

With adc_bridge thresholds of 0.3 and 0.9 V, the clock passed through x,
Verilog counted two rising edges and the controller double-stepped, so MLEN
rose 10 ns late and several keys failed. The bridge thresholds are both
VDD/2.

3.3 Default delays of the co-simulation
---------------------------------------

Besides the bridges, d_cosim has its own output delay of 1 ns by default,
which moved MLEN 2.5 ns off its clock edge. It is set to 10 ps, and the
function bench prints its latch point, 4.92 ns after MLEN at the pin at tt.

3.4 Wrong keys that void the logic run
--------------------------------------

The first logic bench printed a line starting with "error:" for each wrong
key. signoff takes such a line from a command as a failed run, so under the
planted priority-encoder fault the run gave no value, and the fault counted
as not caught although 7 keys were wrong. The lines now start with "wrong
key". In ``signoff run`` on a clean clone of fac85a1 the run printed
keys_passed = 13 under the fault, and controller_bench caught it.

4 Standby leakage
=================

The stretch row asks at most 2 uA at ff_hot, and the leakage bench reads
7.20 uA with the drawn cells extracted. Three attempts were made on copies of
the cells of commit 58c8cf4, each run through ``signoff sim
signoff/wramsa.toml leakage --corner ff_hot --schematic``, against the same
run of the unchanged cells, which read 7.20 uA. None of them was adopted.
The row was met by the standby mode of 4.5.

4.1 MLOFF high in idle
----------------------

The input inverter of mloff_driver became a NOR of the dummy's TRIG and
MLRST, so MLOFF is high while MLRST is, and MPE and MPO stack two off devices
in each of the 17 feeds. The bench read 6.93 uA, 0.27 uA less. MLOFF must now
fall after MLRST before the feed can start, and the search time at ss_hot
(sense bench, schematic) rose from 1.390 to 1.867 ns, which uses most of the
margin to the 2.0 ns limit for a gain of 4%.

4.2 Long pull-up devices
------------------------

An off nMOS of the kit leaks more at a longer channel at ff_hot (7.1, 21.0
and 37.0 nA/um at 0.13, 0.2 and 0.3 um), while an off pMOS leaks less (15.1,
4.2 and 2.4 nA/um). These come from an ngspice operating point of one 1 um
device of each type at 1.32 V drain bias, with the kit's ff models at 125 C,
a deck that is not kept in the project. Only the pMOS that are off
in idle were lengthened to 0.3 um: both pull-ups of every bitcell and the
output pull-ups of the word-line and search-line drivers, on top of 4.1. The
bench read 5.14 uA, 2.06 uA less than the unchanged cells. The write time at
ss_hot (write bench) rose from 0.457 to 0.846 ns, because the word-line
driver is slower, and every bitcell's pull-ups need a gate more than twice
as long.

4.3 Precharge off in standby
----------------------------

With 4.1 and 4.2, the bit-line precharge devices of the write drivers were
held off, as a standby input would hold them, so the bit lines float. The
bench read 4.76 uA. Its window opens 2 ns after the start, while the
floating lines still sit near VDD, so the 0.38 uA saved is the saving at
the start of standby. A standby input would also need a precharge phase
before the first write after wake-up, which was not built.

4.4 Why the row needed a mode
-----------------------------

At ff_hot a bitcell draws about 6.5 nA: 2.1 nA through its off pull-down,
2.3 nA through its off pull-up and 2.1 nA from the precharged bit line
through its access device, about 3.3 uA for 512 cells. The pull-up can be
cut to 0.4 nA (4.2) and the bit-line part removed by floating the lines
(4.3), but the off pull-down stays, because a longer nMOS leaks more. The
512 pull-downs alone draw 1.1 uA, and the 17 feeds and the drivers left 2.8
uA in 4.2. Reaching 2 uA therefore needs a standby mode that lowers the
array supply to a retention level and gates the periphery's supply, with a
retention row and a wake-up time of its own. That mode was then built (4.5).

4.5 Standby mode
----------------

The mode puts the cells' sources on VDDA and VSSA behind a header, a footer
and two retention clamps, and the drivers on VDDP behind a header of their
own. In sleep MLOFF is held high, so both feed devices of every amplifier
are off, and the amplifiers, the dummy and the enable and reset drivers stay
on VDD. Each step below was read by ``signoff sim signoff/wramsa.toml
leakage --corner ff_hot``, whose standby figure is the supply current of the
sleeping macro's DC balance.

- First guess, clamps 1 um at L 0.13 um, with the cells of commit d8c26c5:
  1.916 uA, of it 0.926 uA always on, 0.942 uA array and 0.048 uA drivers,
  with VDDA 1054 mV and VSSA 252 mV.
- Clamps lengthened to 4/1.0 um (pMOS) and 0.15/12 um (nMOS), so that the
  skewed corners do not compress before ff_hot does, with the cells of
  commit 4d88736: 1.707 uA, of it 0.734 uA array, with VDDA 1057 mV and
  VSSA 432 mV.
- Word lines clamped to VSS in sleep, with the cells of commit 6965409:
  1.603 uA, of it 0.629 uA array, with VDDA 1067 mV and VSSA 463 mV.
  Without the clamps the word lines float up to 48 mV, because the word-line driver's pull-down has
  only the collapsed VDDP on its gate, and every access device then sees
  only -30 mV of gate-source voltage against its floating bit line.

The row is met, and the plan's budget of 1.6 uA is missed by 3 nA. The
largest share left is the always-on domain: 17 amplifiers at 44.5 nA with
both feed devices off, and the enable driver's 92 nA. A header on the
amplifiers' inverter and output stages would cut an amplifier to 16.8 nA,
0.47 uA for the 17, in a scratch run of one amplifier at ff_hot that is not
kept, but that header would carry the MLSO rise of every word that matches
at once, and it was not built. The array's share is set by the bit lines,
which float 56 mV above VSS and keep 0.73 nA a cell of access-device leakage
(cell_sleep bench). Holding them at VSSA would nearly remove it, but it
needs a switch on each of the 64 lines.

4.6 Operating point of the sleeping macro
-----------------------------------------

The standby current and the settled rails are a DC operating point, and it
took four tries to find one with every cell in its stored state.

- A .nodeset on every cell node left every cell at its symmetric point,
  because gmin stepping starts there. In idle the array then drew 690 uA.
- A fixed current of 1 uA from each cell's low node to its high node picked
  the state at ff_hot in the DC sweep, but not in a transient's operating
  point there, where every cell storing a 1 came out low, nor at ss_cold,
  where every cell settled with Q low.
- A pull of the cell's split toward VDD, faded out by a sweep, left every
  cell storing a 1 at its symmetric point at ss_cold after the last step, and
  a fade over 12 decades fell back to a pseudo-transient operating point and
  ran for over 12 minutes.
- What works in the leakage bench is a push that acts only below 0.1 V of
  split, so that it carries nothing in the stored state, with 10 TOhm shunts
  on every node for the cold corners. The sleep bench ties each cell to its
  own rails instead, through switches opened by the sweep.

4.7 Rails held in a transient
-----------------------------

A transient that enters sleep from idle holds the rails at the balance for a
while, standing in for the hundreds of nanoseconds to milliseconds in which
leakage alone brings them there.

- A voltage-controlled switch that opened the hold stopped the run with
  "timestep too small".
- Behavioural holds of 1 ohm on the 64 bit lines and 32 search lines made a
  run at ff_hot take over 10 minutes without finishing.
- With only the three rails held, VDDA and VSSA drifted by 8.8 and 6.9 mV
  over the 18 ns window at ff_hot, because the word lines crept from 0 V to
  their balance level. Holding the word lines as well, and later clamping
  them, brought the drift to 1.1 mV.
- ngspice sets a transient's operating point from a source's dc value, not
  from its waveform at 0, so every source of the DC sweep that has another
  waveform is put back with alter before the transient.

4.8 Standby fault
-----------------

The VSSA clamp left out does not lose data. VSSA rises until the footer and
the cells' low nodes carry what the cells draw, 0.95 V at ff_hot and VDDA -
VSSA 136 mV, while a cell keeps its data down to 65 to 120 mV of rails. The
clamp of VDDA left out, both clamps left out and the header and footer gates
swapped lose no data either, and only the last is caught by wake_time. The
planted fault is therefore the VSSA clamp left out, caught by sleep_rails,
in ``signoff sim`` runs of the sleep bench on a patched copy of commit
6965409 (136 mV at ff_hot, 237 mV at sf_cold, both under 500 mV).

5 Planted faults
================

5.1 Compare legs at 0.2 um
--------------------------

The first fault planned for the model drew the compare stacks at 0.2 um, to
raise R_LEG and lift the miss plateau into the model's headroom row. The
four devices of a digit at 0.2 um do not fit the 3.2 um pitch, and
layout/core.tcl stops. With only the two SL devices at 0.2 um, R_LEG at
sf_cold fell from 7.57 to 6.56 kOhm and the model's headroom rose from 284.5
to 323.0 mV, in ``signoff sim`` of the model bench on a copy of the tree that
became commit fac85a1 with the change applied, because a longer nMOS of the kit conducts more
near its threshold (4.2). The fault was moved to MPS, left at the kit's
default width of 0.35 um, which the model's own search time catches at
ss_hot (2.074 ns in the fault run of ``signoff run`` on a clean clone of
fac85a1).

6 Model
=======

6.1 Trigger node and MLOFF of the model
---------------------------------------

The model's matched TRIG at MLOFF read 997 mV at tt against the
transistors' 1207 mV, and its MLOFF rose at 1.188 ns against 1.289 ns
(model bench, sign-off run on a clean clone of fac85a1). Block runs at tt
and sf_cold on the tree of commit 115531d found three causes.

TRIG stays low after ML crosses V_SW until G has fallen, and then rises
from 10 to 90% in about 130 ps. In the forced-ramp timing run at tt it
crossed VDD / 2 206 ps after the trip and 0.9 VDD 291 ps after it, where an
exponential from the trip takes 3.3 times as long to the second crossing
as to the first. tau_T fitted at half swing (298 ps) left the model's TRIG
well below the rail at MLOFF. The model now starts the exponential t_T
after the trip and fits t_T and tau_T through both crossings (170 and
52 ps at tt).

The dummy's line ramps at 806 mV/ns against a word's 1058 mV/ns at tt, so
its inverter crosses later. Its TRIG reached VDD / 2 254 ps after its trip
in the same run, while the model took the word's 206 ps. The dummy now has
its own delay t_DUM, measured on its own TRIG.

The feed starts well after MLEN_B falls, because FA and F must charge
first. With the lines of the timing run held at ground through ammeters,
the feed's charge lagged a step at MLEN by 148 ps at tt and 182 ps at
sf_cold, while MLEN_B crossed half swing at 96 and 124 ps. The matched line
of the transistor search extrapolates back to 152 ps at tt. t_EN is now
that lag, read from a word held at ground in the timing run. Holding the
line at V_SW / 2 instead gives no usable lag, because MNR draws 137 uA from
the held line until MLRST falls.

The miss headroom at sf_cold, 284.5 mV in the model against 309.2 mV in
the transistor search, has a different cause. The feed current at the
one-digit-miss plateau is 38.21 uA against 38.22 uA at V_SW / 2 (DC run),
and the DC plateau, where the leg and the feed draw the same current, is
289.0 mV against the model's V_MISS,1 of 289.2 mV. A one-digit-miss word
with its MLOFF input held low settled at 289.0 mV, but only after about
3 ns, because the conducting leg's incremental resistance at the plateau is
19.6 kOhm against its V / I of 7.6 kOhm. MLOFF stops the line of the search
near 265 mV. The model keeps V_SW - V_MISS,1 at the plateau, which is on
the safe side.

The errors against the transistor search are given below, before from the
sign-off run on a clean clone of fac85a1 and after from ``signoff sim`` of
the model bench at each corner on the tree of commit 4044044.

.. list-table::
   :header-rows: 1

   * - Error (%)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - sf_cold
   * - MLOFF time, before
     - 7.8
     - 8.4
     - 7.9
     - 5.2
     - 7.1
   * - MLOFF time, after
     - 0.12
     - 1.68
     - 0.26
     - 1.93
     - 1.46
   * - TRIG at MLOFF, k = 0, before
     - 17.4
     - 22.9
     - 18.4
     - 13.3
     - 19.9
   * - TRIG at MLOFF, k = 0, after
     - 0.64
     - 0.75
     - 0.62
     - 0.30
     - 0.78
   * - V_SW - V_MISS,1, before
     - 0.4
     - 0.4
     - 0.0
     - 0.8
     - 8.0
   * - V_SW - V_MISS,1, after
     - 0.42
     - 0.37
     - 0.00
     - 0.79
     - 7.98

In the same runs the search-time error at tt fell from 4.57 to 0.82%, and
the model's own search time at ss_hot rose from 1.514 to 1.600 ns, because
the later start now holds the feed's charging. With MPS at the kit's
default width the model's search time at ss_hot read 2.149 ns (2.074 ns
before), in ``signoff sim`` of the model bench on a copy of the tree of
commit 4044044 with the fault patch applied and the layout redrawn, so
model_search_time_own still catches fault_circuit_model.

7 Drawn leaves
==============

Each entry gives what failed when the macro's leaves were drawn and the
benches moved onto them, its cause and the fix, with the run that showed
it. Runs named by a commit are ``signoff sim`` of signoff/wramsa.toml, or of
a copy of it, on that commit's tree.

7.1 VDDP without decoupling
---------------------------

VDDP, behind a 24 um header, fell 18.9% of VDD at ss_hot when all 32 search
lines switched and 21.8% when the 64 bit lines precharged after a write,
because nothing but the drivers' own junctions held it up (droop bench on
the tree of 96939f7, the header's schematic resized in the run folder). A
pMOS capacitor of 1.2 pF in each digit column with a 64 um header brought
the droop to 7.0%, but the sleep bench at ss_hot then found VDDP still
60 mV short of VDD 11 ns after SLEEP fell, over the 10 ns of wake_time
(tree of 4c0b578 before its header change). The header's time constant
with the decoupling was about 3.7 ns there. At 128 um and 0.78 pF a column
the droop is 6.5% and the wake-up 5.5 ns at ss_hot (tree of 52e5e21), and
the header's off current adds about 0.12 uA to standby at ff_hot. The
header stays at L 0.3 um, which leaks 1.9 nA for 7.2 uA of drive at a 50 mV
drop per um, against 12.1 nA for 16.2 uA at L 0.13 um.

7.2 Search time with the drawn lines
------------------------------------

With the rows, filler and column cells drawn, the search at ss_hot took
1.692 ns against 1.618 ns before and the guard's 1.606 to 1.626 ns (sense
bench, tree of 4c0b578). MLEN_B crossed half swing 15 ps later, because it
now carries its drawn line (29 fF of wire against 14 fF estimated), and its
slower edge held the feed off longer, while MLRST was released at about the
same time as before. The redrawn rows added the rest on their own nets: ML
13.3 fF of wire against 12.4 fF, TRIG 2.9 against 2.3 fF and MLOFF, which the
sense column's lines cross, 3.4 against 0.5 fF a row. en_driver's timed
stages were made two to two and a half times as wide (XMN1 2 um, XMP2 and
XMN3 10 um in four fingers), which brought the search time at ss_hot to
1.621 ns on the drawn driver. A release path of rst_driver twice as wide
moved it by under 1 ps in the same runs, so rst_driver keeps its sizes.

7.3 Write time with the drawn word line
---------------------------------------

The write at ss_hot took 1.040 ns against write_time_with_standby's 1.0 ns
(write bench, tree of 4c0b578). The word line reached half swing 263 ps
after the pin, because it now carries its two drawn Metal2 lines and 64
access gates behind a 2.4 um pull-up. With the pull-up at 4.8 um in six
fingers the write took 0.93 ns (the same run folder with the extracted
wl_row's pull-up scaled). Doubling the input stage too gave 0.87 ns but did
not fit under the cell pair's rails.

7.4 Sleep bench time steps
--------------------------

With the leaves extracted, the sleep bench stopped on a time step at tt at
86 ns, during the second search after wake-up, with reltol eased to 2e-3
for its transient (tree of 96939f7). At 1e-3 it ran at tt and at ss_cold,
but stopped at ss_hot at 10.5 ns, during the writes, once the header was
128 um (tree of 558dace). At 5e-4 every corner runs. The balance keeps the
project's 1e-4.

7.5 Leaves drawn in one interpreter
-----------------------------------

Every part of layout/ is sourced into one Magic interpreter, and the column
part's own proc track, with other arguments, replaced the block procedures'
track of primitives.tcl, so the corner part, drawn after it, stopped with a
wrong number of arguments. The column part's proc is now called lane. A
part may define its own procedures, but never one of primitives.tcl's.

7.6 A filler with no device
---------------------------

sense_filler first held only the sense column's lines and rails, and
signoff's LVS refuses a schematic that holds no device. The filler now
holds a 2/1 um pMOS capacitor on the feeds' supply beside the amplifier
below it (25 fF), whose gate leaks about 1 nA at ff_hot, also in sleep.

7.7 Rails of the mirrored cell pair
-----------------------------------

The D1 cell is the D2 cell mirrored, so the two share only their VSS rail,
and each keeps its own n-well, VDDA and VSSA rail. No layer was left to join
them inside the 3.2 um pair, because the word-line lines and the VSS rail
run across it and every Metal3 slot is taken somewhere. The word-line row
cell joins them at every rail's height, and the cell pair's configuration
entries say so (joined = VDD, VDDA, VSSA), so LVS of the pair alone takes
the pieces as one net.

7.8 Stages of unequal fingers
-----------------------------

en_driver was first drawn for stages whose nMOS and pMOS have as many
fingers and whose outputs are their two outer contacts. With XMP2 and XMN3
at four fingers and XMP3 at two, neighbouring stages' diffusions overlapped
(DRC and LVS of core.toml). The driver's stages are now placed from their
finger counts, their fingers joined by a poly bar at the input track and
every output column strapped across the channel.

7.9 VDDM along the sense column
-------------------------------

The sense amplifiers' supply runs up the sense column on one Metal4 strap
1.2 um wide, and VSS on another, 281 um from the column band to the dummy's
amplifier, 24 ohm each at the high corner. With all 16 words and the dummy
matched, each amplifier draws up to 379 uA at ff_hot (sense bench, peak
feed current of the matched word), and spread evenly along the straps that
drops the far end by up to 156 mV (make supply-drops on the tree of
8efc9c3), against the plan's 5% of VDD for every drop together. No bench can
show it, because every extraction is capacitance only. The straps are not
widened here: the macro's Metal5 straps across the rows, which tie every
row's rails to the supply pins, come with the top, and the bound is
recorded as open on signoff/pending until then.

7.10 Operating point of the function bench at ss_cold
-----------------------------------------------------

With the leaves of a2def0e the function bench's operating point failed at
ss_cold once more, gmin and source stepping and then the transient
operating point each giving up (clean-clone CI run of 8efc9c3); the other
four corners converged by dynamic gmin stepping. The deck now raises the DC
iteration limit, itl1, from 100 to 1000, and the ss_cold point converges by
dynamic gmin stepping too, with 48 of 48 flags right (signoff sim at ss_cold
on the tree of 5b82bfa). gshunt at 1e-12 also converged, but was not taken,
as it loads every node a thousand times harder.

7.11 A standby fault that missed the drawn leaf
-----------------------------------------------

fault_standby removed the VSSA clamp from array_switch's schematic only.
Once array_switch was drawn, the sleep bench read the extracted leaf, which
still held the clamp, and sleep_rails_ff_hot stayed at 605.5 mV, so the
fault went uncaught (clean-clone CI run of 8efc9c3). The patch now leaves
the clamp out of the drawn leaf as well, at the leaf's own height, and the
fault's build step redraws the layout; a patched copy passes DRC and LVS,
and its sleep run at ff_hot gives a span of 159.0 mV against the row's
500 mV.

7.12 MLOFF's bump behind the NAND
---------------------------------

Since mloff_driver became a NAND with SLEEP_B, MLOFF is held low through two
1 um nMOS in series, and the bump that 17 MPO gates couple into it as the
feeds start grew. The power bench, which alone holds all 17 feeds, read
256.4 mV at tt in its first search, against 231.8 mV with the series device
shorted in the extracted dummy_sense, which stands for the single 1 um nMOS
before the NAND; the sense bench, with three feeds, read 32.7 to 49.5 mV
against 28.7 to 43.4 mV over the five corners (runs on the tree of 412518c).
Widening the pair would have raised the amplifier's nMOS row and with it
the row pitch, so a second pair of 1 um devices now stands beside the first,
mirrored about their shared VSS, and the drawn dummy_sense keeps its
footprint. The bump is 28.3 to 42.7 mV in the sense bench and 225.2 mV in
the power bench at tt, at or below the figures before the NAND, and both
benches print it (signoff sim at each corner on the working tree after
412518c). The extra gate and drain load on MID and MLOFF delays MLOFF:
the dummy lag rose by 22 to 35 ps (436.1 ps at tt), the miss energy at tt
from 73.4 to 74.5 fJ and the macro power at tt from 0.2943 to 0.2965 mW.

7.13 Device currents of the extracted bitcell
---------------------------------------------

The cell_sleep bench reads each of the cell's six device currents by name,
and named them as the schematic does (XMP1 and so on). Once the bitcell
carried its layout key, the bench held Magic's extraction, whose devices
are X0 to X5, and all five of its rows were noted as not measured (clean-
clone CI run of 46df4c2). The bench now reads the extracted names, mapped by
reading each device's terminals in the extracted netlist, and make
check-extracted fails when a run's bitcell no longer holds those six
devices with those terminals. At ff_hot the currents balance as they
should: the on pull-down carries the off pull-up's and the off access
device's leakage, 4.92 nA against 2.81 + 2.05 nA at the idle point (signoff
sim at ff_hot on the working tree after 46df4c2).
