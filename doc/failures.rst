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

3 Controller in co-simulation
=============================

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
