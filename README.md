# Wramsa

Wramsa is a 16-word by 16-digit ternary CAM macro on IHP SG13G2 for the per-stream filter of an automotive Ethernet switch. Every device is an sg13_lv transistor at 1.2 V. A search decides match or miss on each word within 2.0 ns of match-line enable, from 1.08 to 1.32 V and from -40 to 125 C.

Each match line is sensed by an ML-feedback amplifier. The line is charged through a pMOS whose gate follows the line's own voltage, so a line held near ground by a mismatched digit throttles its own feed, while a matched line charges freely and flips its trigger node. A dummy word that always matches raises MLOFF and stops all charging. A SystemVerilog controller sequences reset, search lines and enable from a 400 MHz clock, latches the sense outputs and priority-encodes a hit flag and a 4-bit address.

The macro has a sleep mode, entered and left by one pin, SLEEP. In sleep the cells keep their data on lowered array rails (VDDA, VSSA), the drivers' supply (VDDP) is gated off, and every sense amplifier's feed is cut by both of its feed devices, so the macro draws 1.91 uA at fast and 125 C against 8.39 uA idle.

The datasheet, doc/datasheet.rst, describes the macro for its users: pins, operation, timing, power, standby, margins, the drawn core, the model, the bank and the operating range, with every result table generated from a sign-off run. This page gives the design's results and how the project is built and checked.

## 1 Block diagram

The controller drives the macro through its drivers, and the sense outputs return to it. The drivers and their line wires form one periphery level (cells/periphery.spice) that tcam16x16 and every bench instantiate.

```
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
```

## 2 Digit coding

A digit is two 6T cells (D1, D2) and a two-leg NOR compare stack. A leg conducts when its search line and its stored bit are both high.

| Stored digit | D1 | D2 | Key digit | SL1 | SL2 |
|---|---|---|---|---|---|
| 0 | 0 | 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 | 1 |
| don't-care | 0 | 0 | masked | 0 | 0 |
| invalid | 1 | 1 | | | |

Cells power up with random contents, so every entry must be written, or written invalid, before it is searched. An invalid digit conducts only when its key digit is not masked.

## 3 Operation

The macro works from a stopped clock up to 400 MHz. During a search both devices on a word's trigger node are off. Without a keeper, with MLEN held for 1 us at ff_hot, a miss word's TRIG leaked up to 1.30 V and its MLSO flipped to a false match. A weak keeper on TRIG, reset with it by MLRST, holds the node, and the hold bench keeps MLEN high for 1 us at ff_hot with both flags right. The keeper cost 27 ps of search time at ss_hot (doc/failures.rst, 1.7).

The macro holds no linear feedback amplifier and no self-biased block, so no stability or start-up row applies. The ML-feedback loop is regenerative, and its one stability condition is that a line with one mismatched digit settles on a plateau below its own inverter's switching point, however long MLEN is held. That headroom is the row miss_headroom, held at 250 mV at every CI corner and every crossing, and as mean - 4 sigma above 0 mV in the mismatch runs.

## 4 Results

The tables below give each row from `signoff run` on signoff/core.toml and signoff/wramsa.toml in `.ci/run` on a clean clone of commit 46df4c2, with an empty HOME. Every row and goal was met, both configurations ended SIGNOFF PASS and all five faults were caught. That run then stopped on the extraction check after sign-off, which required both sense rows in the droop bench, which holds no word; the check now asks that only of the benches that hold the sense path. The datasheet's tables were written from the run's folders afterwards, and its drift check then found every cell unchanged. In that run the five cell_sleep rows, which only print, were noted as not measured, because the bench read the bitcell's devices by their schematic names (doc/failures.rst, 7.13); it now reads the extracted names. signoff/pending lists one item, the supply-drop bound of section 4.2. The last column says which netlist made the figure. Extracted means that every drawn leaf the bench holds (section 5) is simulated as Magic extracted it, with capacitance only, and the words that the bench does not hold are the stand-in rows written from the extracted leaves. Schematic means that the bench holds no drawn leaf. Model means the real-number model with the parameters that the model bench measured on the extracted leaves at that corner. The worst corner is the one that sets the figure. The datasheet's tables, generated from the same run, give every corner, except the sleep table of its section 10.3, which was written from `.ci/run` on a clean clone of 6a5fb1e, in which every table's figures were those of 46df4c2's run.

| Row | Limit | Figure | Worst corner | Netlist |
|---|---|---|---|---|
| search_tt, correct flags, hit and address over 12 keys | 48 of 48 | 48 | tt | extracted |
| search_all, the same at every corner | 48 of 48 | 48 at all five corners | | extracted |
| search_time, MLEN at the pin to MLSO | at most 2.0 ns | 1.616 ns | ss_hot | extracted |
| trigger_margin at MLOFF | at least 400 mV | 1056.8 mV | ss_hot | extracted |
| mismatch margin, mean - 4 sigma over 30 samples | at least 150 mV | 1061.2 mV | ss_cold | extracted |
| energy_miss, one-digit-miss word and its amplifier | at most 250 fJ | 74.5 fJ | tt | extracted |
| macro_power, back-to-back searches at 100 MHz | at most 0.8 mW | 0.297 mW | tt | extracted |
| standby_leakage (stretch), in sleep at the settled rails | at most 2 uA | 1.907 uA | ff_hot | extracted |
| mismatch margin (stretch) | at least 250 mV | 1061.2 mV | ss_cold | extracted |
| model_search_time, the model's against the transistors' | within 15% | 1.85% | ss_cold | model |
| controller_bench, 20 keys around the model | 20 of 20 | 20 | | model |
| controller_reset, unknown output bits | 0 | 0 | | RTL in Icarus |
| controller_setup_slow, controller_hold_slow | at least 0 ns | 0.146 ns, 0.276 ns | slow Liberty | routed |
| controller_setup_fast, controller_hold_fast | at least 0 ns | 0.931 ns, 0.117 ns | fast Liberty | routed |
| controller_route, detailed-route violations | 0 | 0 | | routed |
| core: DRC errors, all 14 leaves | 0 | 0 in each | | layout |
| core: LVS, all 14 leaves | match | 14 of 14, word_sense 81 devices and 138 ports, dummy_sense 113 devices and 40 ports | | layout |
| core: core_trigger_margin | at least 400 mV | 1056.7 mV | ss_hot | extracted |
| core: core_write_time, core_retention_drv | at most 5 ns, at most 250 mV | 0.927 ns; 105 mV, the largest of tt, ff_hot and sf_cold, with no figure at ss_cold and ss_hot (section 9) | ss_hot, sf_cold | extracted |

The search time at ss_hot is 16 ps over the plan's budget of 1.6 ns and 384 ps inside the limit (doc/failures.rst, 1.8), and 2 ps below its 1.618 ns before the leaves were drawn (clean-clone CI run of 7f9d3da), inside the guard of search_time_with_standby (1.606 to 1.626 ns): en_driver's timed stages were widened to take back what the drawn MLEN_B added (doc/failures.rst, 7.2). The macro power rose from 0.245 mW on estimated loads to 0.297 mW with the drawn lines, and macro_power_with_standby now guards the figure of the drawn leaves (section 9).

The project holds more rows of its own in the same runs. They are listed below.

| Row | Limit | Figure | Worst corner | Netlist |
|---|---|---|---|---|
| write_time, WL at the pin to the last of 32 cells written | at most 5.0 ns | 0.926 ns | ss_hot | extracted |
| vddp_droop, VDDP's largest fall in searches and a write's precharge | at most 10% of VDD | 7.47% | ff_hot | extracted |
| miss_headroom, switching point minus the miss plateau | at least 250 mV | 306.8 mV | sf_cold | extracted |
| miss headroom under mismatch, mean - 4 sigma | above 0 mV | 259.3 mV | ss_cold | extracted |
| lag of MLOFF behind the matched TRIG, mean - 4 sigma | above 0 ps | 235.1 ps | ff_hot | extracted |
| mloff_bump (stretch), MLOFF as the feeds start, three feeds | printed | 28.3 to 42.7 mV | ff_hot | extracted |
| mloff_bump_macro (stretch), the same with all 17 feeds | printed | 225.2 mV | tt | extracted |
| hold_flags, both flags after MLEN is held for 1 us | 2 of 2 | 2 | ff_hot | extracted |
| power_flags, every MLSO over three searches of all 16 words | 48 of 48 | 48 | tt | extracted |
| bank_flags, flags and MLOFF checks of the 64-word bank | 7 of 7 | 7 | tt and ss_hot | extracted |
| bank_search_time | at most 2.0 ns | 1.807 ns | ss_hot | extracted |
| bank_disabled_sl_max, highest search line of the disabled segment | at most 50 mV | 0.11 mV | tt | extracted |
| bank_disabled_ml_max, highest match line of the disabled segment | at most 50 mV | 0.019 mV | tt | extracted |
| bank_disabled_energy, supply energy of the disabled segment in a search | at most 20 fJ | 3.51 fJ | tt | extracted |
| bank_one_segment, one enabled segment against four | at most 30% | 25.1% | ss_hot | extracted |
| model_search_time_other, the same error at the other corners | within 15% | 3.22% | ff_hot | model |
| model_search_time_own, the model's own search time | at most 2.0 ns | 1.626 ns | ss_hot | model |
| model_mloff_error, the model's MLOFF time against the transistors' | within 10% | 2.26% | ss_cold | model |
| model_trig_k0_error, the model's matched TRIG at MLOFF | within 10% | 1.68% | tt | model |
| model_headroom_k1_error, the model's V_SW - V_MISS,1 | within 10% | 7.30% | sf_cold | model |
| model_miss_headroom, the model's V_SW - V_MISS,1 | at least 250 mV | 284.5 mV | sf_cold | model |
| controller_schedule, controller outputs off their edge in the logic bench | 0 | 0 | | model |
| controller_unconstrained, endpoints without a timing check | 0 | 0 | both Liberty corners | routed |

mloff_driver holds MLOFF low through two series pairs side by side, so that the bump which 17 MPO gates couple into it as the feeds start is no larger than with the single nMOS that it had before the sleep mode's NAND (doc/failures.rst, 7.12). The sense bench holds three feeds and reads a bump of 28 to 43 mV; the power bench holds all 17 and reads 225.2 mV at tt, against 231.8 mV before the NAND. The power bench also ran at three other corners in the run of section 4 (section 4.1) and read 269.2 mV at ff_hot, 156.9 mV at sf_cold and 143.6 mV at ss_hot.

The planted faults were run in the same `.ci/run`. fault_circuit_sense draws MPS at minimum length, and the miss headroom fell to 21.5 mV at sf_cold and below 250 mV at all five corners. fault_circuit_model leaves MPS at the kit's default width of 0.35 um, and the model bench, measuring its parameters again on the redrawn and extracted leaves, gave a model search time of 2.192 ns at ss_hot, while the model still agreed with the transistors. fault_logic turns the priority encoder's loop upward, and the logic bench passed 13 of 20 keys. fault_layout leaves out the ML via of one compare stack, and LVS found port ML short of one nMOS source or drain. fault_standby leaves out the VSSA retention clamp, from array_switch's schematic and from its drawn leaf, and its run, at ff_hot alone, gave VDDA - VSSA of 159.0 mV against sleep_rails_ff_hot's 500 mV. The deck still printed 1088 of 1088 retention checks right, so no cell lost its data over its window. The three circuit faults redraw the layout in their build step, because the benches read the extracted leaves.

### 4.1 Run times

The table below gives each bench's runs in the `.ci/run` of section 4. signoff runs one ngspice thread a run and at most eight runs at once on the eight cores, and the time of a run is read from its folder, from the deck's or command's writing to its log's last line. It is wall time under CI's full load, so it bounds the run's CPU time from above.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| function | 5 | 499 s (sf_cold) | 2411 s |
| power | 1 at tt, and 4 more in this run | 326 s (tt) | 326 s at tt, 2285 s with the 4 more |
| mismatch | 60 | 32 s (ss_cold) | 1459 s |
| sleep | 5 | 205 s (sf_cold) | 949 s |
| leakage | 5 | 124 s (tt) | 533 s |
| droop | 5 | 55 s (ss_cold) | 258 s |
| model | 5 | 105 s (ss_cold) | 199 s |
| core, write and retention, in signoff/core.toml | 15 | 25 s (sf_cold) | 227 s |
| flow | 1 | 104 s | 104 s |
| sense | 5 | 20 s (sf_cold) | 96 s |
| write | 5 | 20 s (ss_hot) | 95 s |
| bank | 2 | 28 s (tt) | 56 s |
| retention | 5 | 8 s (ff_hot) | 31 s |
| hold | 1 | 10 s (ff_hot) | 10 s |
| cell_margin | 30 | 1 s | 9 s |
| cell_sleep, logic, reset | 1 each | 1 s or less | 1 s |

The faults took 194 s of wall time in signoff's report, fault_standby 190 s of it. In this run the row mloff_bump_macro, new in it, had no corner list, so signoff ran the power bench at the four other corners as well, 1959 s of wall time that sign-off does not need; the run at ss_cold ended on a failed operating point after 1107 s, and the row noted it without a value. The deck printed a bump of 0 mV for that run, from the starting value of its running maximum; it now prints no bump unless all three searches were measured. The row is now held at tt, as power_flags is. The whole CI run took 2138 s of wall time and 154.5 minutes of CPU time, 153.5 user and 1.0 system (bash's `time` around `.ci/run`), with those four runs in it. Before this run, the same CI on 412518c took 125.6 minutes of CPU time (124.6 user) and 1469 s of wall time with the power bench at tt alone, while its sense run at sf_cold failed before its DC sweep. The sense deck now uses ngspice's KLU solver, which took one ss_cold mismatch sample from 47 to 18 s of CPU with the same figures (the deck's comment names the run), so the 60 mismatch runs took 1459 s against 2276 s in the clean-clone CI run of 8efc9c3. The function and power runs are longer than 5 minutes. Fewer keys, writes or searches would lose what they check, so the function bench carries `minutes = 60` and the power bench `minutes = 45`, with the reason beside each in signoff/wramsa.toml, to hold a machine that runs them four times slower. The function, power, leakage, sleep, sense and bank benches use ngspice's KLU solver.

### 4.2 Driver supply and supply drops

The search-line, word-line and write drivers run on VDDP, their gated supply behind driver_header (112 um at L 0.3 um), with a pMOS capacitor of 0.78 pF in each digit column's vddp_decap, 12.5 pF in all, tied to its column's search-line drivers on Metal3. Without the decoupling VDDP fell 18.9% of VDD at ss_hot when every search line switched and 21.8% when the bit lines precharged (doc/failures.rst, 7.1). The droop bench (benches/droop.sp) holds the whole column band, the 16 word-line row cells, the dummy and a 16-word stand-in, flips every digit of the key twice and then writes a word whose 32 low bit lines precharge at once. The project row vddp_droop holds the largest fall at 10% of VDD at every corner; in the run of section 4 it was 7.47% at ff_hot and 5.91 to 7.47% over the five corners, each set by the precharge; the two searches gave 4.80 to 5.37%.

The header's width trades the droop against the wake-up time after sleep, when the header charges the decoupling again, and against standby, of which the header's off current is a part. `make header-trade` redraws copies of the tree with three widths and runs the droop and sleep benches at ss_hot and the leakage bench at ff_hot in each (make header-trade on the tree of 0d1c393):

| Header width | VDDP droop at ss_hot | Wake-up at ss_hot | Standby at ff_hot |
|---|---|---|---|
| 64 um | 8.60% | 8.33 ns | 1.83 uA |
| 112 um | 6.87% | 6.00 ns | 1.90 uA |
| 160 um | 5.73% | 5.63 ns | 1.97 uA |

Every extraction is capacitance only, so no bench sees a drop along a strap. `make supply-drops` bounds them by hand from the drawn straps, with the kit's sheet resistance at its high corner and the peak currents that the sense, droop and write benches print at ff_hot, spread along each strap and fed from one end (make supply-drops on the tree of 8efc9c3). With all 16 words and the dummy matched, each amplifier draws up to 379 uA, and VDDM and VSS at the dummy's amplifier, 281 um up the sense column's two 1.2 um Metal4 straps (48 ohm together), drop by up to 156 mV, against the plan's 5% of VDD for every drop together. The bound stands open on signoff/pending: the macro's Metal5 straps across the rows come with the top. VDDP along the column band's joined Metal1 rails (2.5 ohm) drops by 2.9 mV at the header's peak current of 2.38 mA, and VDDA and VSSA along a written row's rails (13.3 ohm each, 0.56 mA at the array header's peak) by 3.7 mV each. Vias are not counted in these bounds.

## 5 Drawn leaves

The macro is drawn as a memory is, from pitch-matched leaf cells whose lines run through them, by layout/core.tcl and the part files beside it (primitives.tcl, floorplan.tcl, and sense.tcl, array.tcl, column.tcl and corner.tcl for the leaves). No wire is drawn outside a leaf. A line that crosses a leaf without touching a device in it is a feed-through port of that leaf, in its schematic and in its layout, and feed-through ports come after every other port, supplies included, because ngspice floats a node named like a .param (vdd) from the 100th node of an instance line. Every device takes its w, l and ng from the cells' SPICE files, so a changed schematic, a planted fault's patch too, is drawn by the next `make layout`. Every leaf has its lower left corner at the origin, and the script stops when a leaf's drawn box is not exactly its footprint. The assembled top, its LEF and its own sign-off configuration come next; the leaves are drawn and signed off alone here.

A word row is word_sense's compare band, 4.0 um tall, with a cell_pair (D1 over D2, 3.2 x 9.0 um) over each digit, so the row pitch is 13.0 um. The amplifier sits at the row's right end in a sense column 12.8 um wide, and sense_filler fills the column beside the cell pairs. The dummy row holds its six replica digits in a band above its first six key digits, on a second strip of its match line, and mloff_driver over its amplifier, so it is as wide as a word row (64.0 um). In each 3.2 um digit the search lines cross on Metal3 at 0.68 and 2.48 um, D1 and D2 come down into the compare band on Metal3 at 1.13 and 2.03 um, and the four bit lines cross on Metal4 at 0.23, 1.58, 2.03 and 2.93 um. MLEN_B, MLRST, MLOFF and SLEEP_B run up the sense column on Metal4 beside its 1.2 um VDD and VSS straps. Under the array each digit column stacks write_column, vddp_decap and sl_column, with en_driver and rst_driver in the sense column beside them, and wl_row cells and the corner leaves (sleep_buffer, array_switch, driver_header) hold the word-line column at the left. layout/floorplan.tcl holds every pitch and track.

The leaves are listed below with their footprints, from the DRC and LVS of signoff/core.toml in the run of section 4. Each is checked alone there with DRC in the kit's KLayout deck, LVS in netgen and extraction in Magic, and the configuration's write and retention rows exercise the leaves outside the sense path.

| Leaf | Holds | Footprint |
|---|---|---|
| word_sense | compare band of 16 digits and the sense amplifier | 64.0 x 7.54 um |
| dummy_sense | 16 key digits, 6 replica digits, amplifier and mloff_driver | 64.0 x 18.1 um |
| sense_filler | the sense column's lines and straps, a 25 fF capacitor on VDD | 12.8 x 5.46 um |
| bitcell | one 6T cell | 3.2 x 4.0 um |
| cell_pair | two bitcells, D1 over D2 | 3.2 x 9.0 um |
| wl_row | wl_driver and wl_clamp of one row | 6.4 x 13.0 um |
| write_column | two write drivers with precharge | 3.2 x 17.8 um |
| vddp_decap | 0.78 pF on VDDP | 3.2 x 41.2 um |
| sl_column | two search-line drivers | 3.2 x 10.7 um |
| en_driver, rst_driver | MLEN_B and MLRST drivers | 12.8 x 10.7 um, 12.8 x 59.0 um |
| sleep_buffer, array_switch, driver_header | the sleep buffer and switches | 6.4 x 8.1, 13.4 and 21.0 um |

The mirrored cells of a cell_pair share only their VSS rail; each keeps its own n-well, VDDA and VSSA rail, which the wl_row cell joins at every rail's height, so both configurations list those ports as joined. sense_filler carries a small capacitor because signoff's LVS refuses a schematic with no device (doc/failures.rst, 7.6). MPS keeps the slot of its 0.3 um channel when it is drawn shorter, as the planted sense fault draws it, so that the column's lines still land clear of the amplifier's risers.

In signoff/wramsa.toml every leaf carries its layout key, so every bench simulates the leaves as Magic extracted them, with capacitance only, and no schematic that tcam16x16 includes carries a wire load. A bench that holds the leaves along a line sees the whole drawn line. Rows that a bench does not hold are stood in for by load_word (and load_pairs, the cell pairs' share alone), written by `make load-word` from the extracted cell_pair, word_sense and sense_filler: one row adds 1.78 fF (cell pair) and 1.04 fF (compare band) to a search line, 2.47 and 1.05 fF to a bit line, and 1.71, 2.08 and 3.87 fF to MLEN_B, MLRST and MLOFF. A stand-in of 14 words is one set of devices 14 times as wide, whose gate load matches 14 separate devices within 0.5% at tt. `make test` fails when load_word no longer matches the extracted leaves (`make check-load-word`), and prints, after sign-off, the wire capacitance of one search line, one bit line and MLEN_B in the sense, function and power runs against the macro's own (`make line-loads`):

| Run at tt | SL1_0 | BL1_0 | MLEN_B |
|---|---|---|---|
| sense | 48.96 fF | at a source | 34.16 fF |
| function | 49.41 fF | 77.75 fF | 34.16 fF |
| power | 51.51 fF | 86.59 fF | 34.16 fF |
| macro, tcam16x16 alone | 51.51 fF | 86.59 fF | 34.16 fF |

In the run of section 4 (`make line-loads` on its folders, whose first run in CI printed a table of zeros for the power run and the macro, because it read the deck without the extracted leaves that it includes; it now reads both and fails on a line with no capacitor), the power bench carries the macro's lines exactly, as it holds all 16 words drawn. The sense and function benches carry 4 to 5% less on the search line, and the function bench 10% less on the bit line. Their stand-in rows take the cell pair's and the compare band's share averaged over the 16 digits; whether that average or a leaf that those benches leave out makes the difference was not traced. MLEN_B is carried in full by all three.

signoff's report calls every row of signoff/wramsa.toml, which is of kind models, "on the schematic". `make test` therefore reads the run folders after signoff and fails unless every drawn leaf that a run holds is the netlist Magic extracted, in every run of every bench, and every run of a bench on the sense path holds both sense rows. It also fails when the bitcell in a cell_sleep run no longer has the six extracted devices that the bench reads by name.

![A slice of the macro: the column band of 16 digits with en_driver and rst_driver, one word row with its cell pairs, the filler and the dummy row above, and the word-line column with the corner leaves at the left](doc/layout.png)

The picture is a slice of the macro that layout/core.tcl abuts from the leaves as the floorplan places them, for the picture only: the column band (write_column, vddp_decap and sl_column in each digit, with rst_driver and en_driver in the sense column), one word row (word_sense with a cell_pair over each digit and sense_filler beside them), the dummy row above it and, at the left, one wl_row and the corner leaves. It is rendered from the GDS by tools/layout_png.py through KLayout's Python module, from `make layout` on the working tree after 46df4c2.

## 6 Model

rtl/tcam_model.sv is a real-number SystemVerilog model of the search path with the controller's macro pins. A matched line charges at (I_ST - I_LEAK) / C_ML from t_EN after MLEN, where t_EN is the lag of the feed's charge into a line held at ground. A line with k mismatched digits settles at V_MISS,k = I_ST R_LEG / k with the time constant R_LEG C_ML / k. A line that reaches V_SW raises MLSO t_OUT later, and its TRIG rises with the time constant tau_T from t_T after the trip, because TRIG waits for G to fall. The dummy, charging C_DUM, crosses V_SW, its own TRIG crosses VDD / 2 t_DUM later, and MLOFF rises t_OFF after that and stops every line.

The model bench (tools/model.tcl and the decks in benches/model/) runs at every corner on the extracted cells. It measures each parameter in its own short ngspice run, never in the search that it is compared with, runs the model in Icarus with them, and then runs a transistor search with words of 0, 1, 2 and 16 mismatched digits. t_OUT is taken with ML forced from reset as a ramp at the corner's own (I_ST - I_LEAK) / C_ML, because a fast forced edge leaves out the inverter's slow crossing, which the design review (doc/design_review.rst, R17) found to make the model 17 to 22% too fast. Its MLOFF time, matched TRIG at MLOFF and V_SW - V_MISS,1 are held within 10% of the transistor search's at every corner (Wramsa failures, section 6.1). The model re-measures its parameters on any netlist, so its agreement cannot catch a circuit fault, and its own search time and miss headroom are held at every corner as well. The parameters default to the model bench's values at tt, so the controller's logic bench runs around the model without a corner. The datasheet tabulates every parameter and the model's figures against k beside the transistors'.

## 7 Controller

rst_n is asserted asynchronously and released through a two-flop synchroniser, so the slot counter and req_ready leave reset on the same edge. Every reset is then treated as a wake-up from sleep (section 7.1), because a reset asserted in sleep clears the sleep state with every other flop and the macro's lines are unknown after any reset. req_ready rises on an idle e3 WAKE_CYCLES cycles after the synchroniser lets go, which is the fifth rising edge after the release with WAKE_CYCLES = 3, and the first request is taken at the edge after it. That is two cycles (5 ns) later than with no wake-up count. The reset test (tests/ctrl_reset_tb.sv) drives every input, sleep_req included, with unknown bits through two resets and fails on any unknown output bit.

The logic bench (tests/ctrl_tb.sv) runs tcam_ctrl around tcam_model. It writes a 16-entry table with don't-care and invalid digits through the controller, then searches 20 keys, among them one-digit near misses, masked keys and a write followed at once by a search. The keys run back to back except for two sleeps. The first follows key 12, and key 13 is offered while the macro sleeps. The second follows a write and is left by a reset. The expected flags, hit and address come from the ternary rules in the testbench, not from the model, which gives unknown flags for a search inside its wake-up time. The bench prints the figures below and one line for each wrong key. It fails when a result, a sleep or a wake-up is missing.

| Figure | Counts | Expected |
|---|---|---|
| keys_passed | keys whose flags, hit and address are right | 20 |
| schedule_errors | macro outputs off their edge or level, SLEEP off its boundary, req_ready or a macro operation in reset, sleep or wake-up | 0 |
| sleep_entries | rises of SLEEP | 2 |
| wake_ready_cycles | rising edges from the fall of SLEEP to the edge that raises req_ready, fewest over the sleeps | WAKE_CYCLES |
| reset_ready_cycles | rising edges from the release of rst_n to the edge that raises req_ready, fewest over the resets | WAKE_CYCLES + 2 |

flow/flow.tcl takes tcam_ctrl (WORDS = 16) through the stock OpenROAD flow on ihp-sg13g2 with CORNERS = slow fast, the kit's Liberty files, a 5% derate and the IHP clock-tree and track settings, and then reads the routed design in OpenSTA with one Liberty corner loaded at a time. flow/tcam_ctrl.sdc holds one 2.5 ns clock, MLSO as a two-cycle path from the MLEN register, an input or output delay on every other port and the false path of rst_n into its synchroniser, each with its reason. In the run of section 4 the controller's standard cells, fill excluded, cover 14698 um², against 14677 um² with WAKE_CYCLES at 2 (clean-clone CI run of 7f9d3da) and 14043 um² before sleep_req, sleep and the wake-up count, and the router ended with no violation.

### 7.1 Sleep

The macro has one standby input, SLEEP, which the controller drives from its registered output sleep. The host raises sleep_req on clk. At the next e3 the controller keeps req_ready low, so no request is taken at the boundary, and the slot that follows (the drain slot) lowers every search line at e1, where MLRST rises after a search. SLEEP rises at the boundary after the drain slot. A request offered at the same boundary waits, so back-to-back requests never hold off a sleep. SLEEP stays high until an edge finds sleep_req low, and that edge lowers it and loads the wake-up count. req_ready then stays low for WAKE_CYCLES cycles while the rails recover, MLRST resets every line and trigger node and the bit lines precharge. A request offered in sleep or wake-up is taken at the first boundary after the count. WAKE_CYCLES defaults to 3, the fewest 2.5 ns cycles that cover the wake-up time of the sleep bench at its slowest corner, 6.01 ns at ss_hot in the run of section 4, where the driver header charges VDDP's decoupling again (3.50 ns before the decoupling), and the first key reaches the search lines 12.5 ns after SLEEP falls. SEGEN holds through sleep.

The table below gives the schedule in rising edges, where edge 0 is the e3 that finds sleep_req high and edge k the first edge that finds it low.

| Edge | Slot edge | Controller |
|---|---|---|
| 0 | e3 | req_ready stays low |
| 1 | e0 of the drain slot | MLEN low and MLSO latched after a search, WE low after a write, no request taken |
| 2 | e1 | MLRST high, every SL low, result of a search in the slot before registered |
| 4 | e3 | req_ready stays low, or rises if sleep_req has fallen |
| 5 | e0 | SLEEP high, with MLRST high and MLEN, WE, every WL and every SL low |
| k | | SLEEP low, wake-up count loaded |
| k + WAKE_CYCLES | idle e3 | req_ready high |
| k + WAKE_CYCLES + 1 | e0 | first request taken, WE high for a write, MLEN high at e2 of a search |

rst_n asserted in sleep lowers SLEEP at once, with every other output at its reset level, and the wake-up count runs after the release as after any reset. tcam_model has a SLEEP input, which reads low when left open, and a wake-up time t_wake (6.01 ns, the sleep bench's wake-up time at ss_hot, plusarg +t_wake_ns). Its cells keep their data in sleep. A search during sleep or within t_wake after SLEEP falls gives unknown MLSO flags, and a word-line pulse in that time leaves the word's cells unknown until it is written again. tests/model_sleep_tb.sv (`make model-sleep-test`, part of `make test`) holds the model to these rules.

## 8 64-word bank

cells/tcam64.spice joins four 16-word segments. Each segment has its own dummy and its own MLEN_B, MLRST and MLOFF drivers, and its local search-line drivers, MLEN and reset are gated by SEGEN[3:0]. A disabled segment keeps its search lines low, its resets on and its local MLEN low, so no feed turns on and its supply draws only leakage during a search. The bank bench searches a matched word in one segment and a one-digit-miss word in another, with segment 3 disabled. tcam_ctrl with WORDS = 64 encodes a 6-bit address, lowest segment first. A search request carries its segment mask (req_segments), which the controller registers at e0 and drives onto SEGEN at e1, on the edge that raises MLRST. SEGEN then holds until the next search's e1, so it never changes while a segment's reset is off. tests/ctrl64_tb.sv checks SEGEN at every MLEN and every edge where it moves. The bank bench drives SEGEN from a source. tcam64 has one SLEEP pin, and each segment has its own sleep buffer, array switch, driver header and word-line clamps, so a segment's rails carry 512 cells as in the 16-word macro. No bench sleeps the bank.

## 9 Sleep mode

The macro has one standby input, SLEEP, and keeps its two supplies. Behind VDD there are four power domains. The 17 feeds, sense amplifiers and the enable, reset and MLOFF drivers stay on VDD, so no switch ever carries a search's start currents, and the search time at ss_hot moved by 1.7 ps. The cells' pull-up and pull-down sources sit on VDDA and VSSA, behind a header and a footer (cells/array_switch.spice) that are on while awake, with a diode-connected pMOS and nMOS as retention clamps that set the rails in sleep. The search-line, word-line and write drivers with the bit-line precharge sit on VDDP behind their own header (cells/driver_header.spice). In sleep MLEN_B and MLOFF are both high, so MPE and MPO are off in every feed (mloff_driver's output stage is a NAND with SLEEP_B, a change of the drawn dummy_sense), every word line is clamped to VSS (cells/wl_clamp.spice), and every MLSO is held low by its amplifier's own output stage.

The settled sleep rails are the DC balance of the whole macro, all 512 cells on them, because the rails take hundreds of nanoseconds (ff_hot) to milliseconds (cold) to settle by leakage. The leakage bench finds that balance with every cell picked by a push that carries nothing in its stored state, and takes the standby current from it, domain by domain. The sleep bench ties each cell to its rails for its own balance, writes two words (each first with its complement), enters sleep with the rails and the driver domain held at the balance, lets go, reads the rails' drift over a 40 ns window, wakes the macro and searches the two words. The cells are judged against 0.8 (VDDA - VSSA) in sleep and 0.8 VDD awake. In the run of section 4 the figures below were read.

| Row | Limit | Figure | Worst corner | Netlist |
|---|---|---|---|---|
| standby_leakage (stretch), settled, in sleep | at most 2 uA | 1.907 uA (1.050 always on, 0.636 array, 0.220 drivers) | ff_hot | extracted |
| idle_leakage (stretch), awake and idle | | 8.388 uA | ff_hot | extracted |
| retention_flags, 1024 cell checks and 64 flags after wake | 1088 of 1088 | 1088 at all five corners | | extracted |
| sleep_rails, VDDA - VSSA at the balance | at least 500 mV | 605.5 mV | ff_hot | extracted |
| wake_time, SLEEP low to rails and bit lines settled | at most 10 ns | 6.01 ns | ss_hot | extracted |
| retention_drv, a cell's data-retention voltage | at most 250 mV | 105 mV, the largest of tt, ff_hot and sf_cold, with no figure at ss_cold and ss_hot | sf_cold | extracted |
| cell hold margin at the sleep rails, mean - 4 sigma over 30 samples | above 0 mV | 253.2 mV | ff_hot | extracted |
| standby_rail_drift, array rails over the leakage bench's window | at most 5 mV | 4.21 mV | sf_cold | extracted |
| search_time_with_standby, search time at ss_hot | 1.606 to 1.626 ns | 1.616 ns | ss_hot | extracted |
| macro_power_with_standby, macro power at tt | 0.2796 to 0.3090 mW | 0.2965 mW | tt | extracted |
| write_time_with_standby, write time at ss_hot | at most 1.0 ns | 0.926 ns | ss_hot | extracted |

At ss_cold and ss_hot the retention bench's N-curves have their stable points outside the array rails at small spans, so those two corners have no retention voltage; the datasheet's section 10.3 gives the arrangement and the measurement.

The plan's budget for standby, 1.6 uA, is missed by 0.31 uA, and the limit of 2 uA is met. Before the leaves were drawn the figure was 1.603 uA (clean-clone CI run of 7f9d3da). The drivers' share rose from 0.049 to 0.220 uA with driver_header at 112 um, which holds VDDP's droop (section 4.2 gives the trade), and the always-on share from 0.925 to 1.050 uA, the domain of en_driver and rst_driver, whose timed stages were widened for the drawn lines. The always-on domain is the largest share, and doc/failures.rst, section 4.5, gives the steps of the mode and what is left. macro_power_with_standby was a guard on the mode's cost around 0.245 mW on estimated loads; it now keeps its 5% width around the drawn leaves' 0.294 mW (clean-clone CI run of 8efc9c3), and vddp_droop bounds the mode's active cost. The controller's side of the sleep sequence is section 7.1, and the datasheet's section 10 gives every corner.

## 10 Crossings

`make crossings` runs the sense and write benches outside CI at ff 1.32 V -40 C, fs 1.08 V 125 C, ff 1.08 V 125 C, sf 1.32 V -40 C and at the typical corner with resistors and wires at wcs and at bcs, where the drawn cells are extracted in the kit's hrhc and lrlc variants. It also draws the sense deck with 30 fixed seeds at ss_hot and at fs 1.08 V 125 C, and runs the sleep and retention benches (crossings/sleep.toml) at fs 1.08 V 125 C and sf 1.08 V -40 C, the skewed corners of a sleeping cell. In `make crossings` on a clean clone of commit 7f9d3da every row held at every crossing. The slowest search was 1.350 ns (fs 1.08 V 125 C), the lowest miss headroom 316.1 mV (ff 1.08 V 125 C), the lowest mismatch margin, mean - 4 sigma, 1078.5 mV (fs 1.08 V 125 C) and the longest write 0.493 ns (fs 1.08 V 125 C), up from 0.370 ns before the sleep mode, because the write drivers now sit behind the driver header and the cells behind the array switch (at ss_hot, 0.457 ns in the crossings run of fac85a1 and 0.600 ns now). Every cell and flag was right after sleep at both sleep crossings, VDDA - VSSA was 546.7 mV at fs 1.08 V 125 C and 724.7 mV at sf 1.08 V -40 C, and the wake-up took 3.00 and 2.39 ns. doc/crossings.rst gives every figure in tables generated from that run, and the target's last step fails when a table no longer matches the run that it has just made. The crossings have not been run since the leaves were drawn: crossings/*.toml now give every leaf its layout key, as signoff/wramsa.toml does, and the droop bench is in their common part, but no run of them has been made, so every figure above is from the schematic leaves of 7f9d3da.

## 11 Tools

The project needs the following on the machine. Only make and Tcl come from Debian, and .ci/run installs them. The rest are part of the machine image, and .ci/run stops with a message when one is missing. `make plots`, outside CI, installs Debian's python3-matplotlib itself.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner, checks DRC and LVS of the drawn leaves, and holds each figure to the specification |
| ngspice 45 with d_cosim and the Icarus shim | every transistor bench, with the controller co-simulated |
| Icarus Verilog 13 | the controller's tests and its co-simulation |
| Magic 8.3, netgen 1.5 and KLayout 0.30 | drawing and extraction of the leaves, LVS, DRC, the layout picture and, through KLayout's Python module, the supply-drop bounds |
| IHP SG13G2 kit under PDK_ROOT | device models, Magic technology and standard cells |
| OpenROAD, Yosys and OpenROAD-flow-scripts under FLOW_HOME | the controller's synthesis, placement, routing and timing |
| Tcl 8.6 with tcllib, make | the margin measurement, the model bench, the flow script, generators and tests |
| Python 3 with python3-matplotlib | the datasheet's plots and the supply-drop bounds, outside CI |

PDK_ROOT must be set to the folder that holds ihp-sg13g2, and FLOW_HOME to the flow folder of OpenROAD-flow-scripts. signoff is a tool that the project needs and does not contain. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 12 Commands

The commands below are run from the project's root.

| Command | What it does |
|---|---|
| `make` | builds the co-simulated controller, the generated bench inputs and the layout, then runs the function bench at tt |
| `make layout` | draws every leaf into build/layout/ and checks each footprint |
| `make test` | the tcltest suites, the controller's Icarus tests, the check of load_word against the extracted leaves and `signoff run` on every configuration in signoff/, then the extraction check, the line-load comparison and the datasheet's drift check |
| `make flow` | the controller through the OpenROAD flow into build/flow/, as the flow bench runs it |
| `make datasheet RUN="..."` | writes the datasheet's tables in doc/datasheet/ from the last sign-off run in build/signoff/, naming the run |
| `make crossings` | the crossing runs of section 10, outside CI, ending with the check of doc/crossings/ |
| `make crossings-tables RUN="..."` | writes the tables of doc/crossings/ from the last crossing runs |
| `make plots` | the datasheet's plots from `signoff sim` runs, outside CI: the search race, the search and write timing, the model against k and the sleep sequence |
| `make load-word RUN="..."` | rewrites cells/load_word.spice from the extracted cell_pair, word_sense and sense_filler, naming the run |
| `make line-loads` | prints the wire capacitance of a search line, a bit line and MLEN_B in the last sign-off's sense, function and power runs against the macro's own |
| `make header-trade RUN="..."` | outside CI, redraws copies of the tree with three driver-header widths and writes the datasheet's table of droop, wake-up and standby |
| `make supply-drops` | outside CI, bounds the supply drops along the drawn straps by hand, with peak currents from the sense, droop and write benches at ff_hot |

On an idle machine `make` took 11 minutes on a clean clone of commit 1729f64, 662 s of it CPU time and nearly all of that the function run. A pass prints the figures of the run and then `row search_tt, met on the schematic: 48 (at least 48, at most 48) at tt`. The 48 are 12 keys times four results, the two word flags, the hit flag and the address, and the run's log (build/signoff/wramsa.sim.function/spec/function/tt/run.log) gives them key by key. signoff's words "on the schematic" are explained in section 5.

CI runs `.ci/run`, which installs the Debian packages that it needs and calls `make test`.

## 13 Files

The folders hold the following.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| layout/ | the Magic Tcl scripts that draw the leaves: core.tcl, the shared primitives and floorplan, and one file for each group of leaves |
| benches/ | ngspice decks, the co-simulation top of the function bench, and the model bench's decks and testbench in benches/model/ |
| rtl/ | the search controller and the real-number model |
| flow/ | the controller's constraints, flow settings and flow script |
| tools/ | the margin, hold-margin and line-load measurements, the model bench's driver, the generators of bench inputs (cell states, sleep holds and vectors, stand-in rows) and datasheet tables, the header trade and supply-drop scripts, and the plot and layout-picture scripts |
| tests/ | tcltest and Icarus tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the crossing configurations and the cap-corner extraction |
| plots/ | the waveform runs of the datasheet's plots |
| doc/ | the datasheet with its generated tables in doc/datasheet/, the design review, the failure log, the crossings with their generated tables in doc/crossings/, and the plots |
