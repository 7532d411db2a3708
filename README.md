# Wramsa

Wramsa is a 16-word by 16-digit ternary CAM macro on IHP SG13G2 for the per-stream filter of an automotive Ethernet switch. Every device is an sg13_lv transistor at 1.2 V. A search decides match or miss on each word within 2.0 ns of match-line enable, from 1.08 to 1.32 V and from -40 to 125 C.

Each match line is sensed by an ML-feedback amplifier. The line is charged through a pMOS whose gate follows the line's own voltage, so a line held near ground by a mismatched digit throttles its own feed, while a matched line charges freely and flips its trigger node. A dummy word that always matches raises MLOFF and stops all charging. A SystemVerilog controller sequences reset, search lines and enable from a 400 MHz clock, latches the sense outputs and priority-encodes a hit flag and a 4-bit address.

## 1 Block diagram

The controller drives the macro through its drivers, and the sense outputs return to it.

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

## 3 Results

The table below gives each row of the specification from `signoff run signoff/wramsa.toml` in `.ci/run` on a clean clone of commit 3386fad. Every figure is from the schematic: the sense core is not drawn yet, so no row runs on an extracted layout, and the model is not built. The worst corner is the one that sets the figure.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| search_tt, correct flags, hit and address over 12 keys | 48 of 48 | 48 | tt |
| search_all, the same at every corner | 48 of 48 | 48 at all five corners | |
| search_time, MLEN at the pin to MLSO | at most 2.0 ns | 1.645 ns | ss_hot |
| trigger_margin at MLOFF | at least 400 mV | 1152 mV | ss_hot |
| mismatch margin, mean - 4 sigma over 30 samples | at least 150 mV | 1154 mV | ss_cold |
| energy_miss, one-digit-miss word and its amplifier | at most 250 fJ | 66.5 fJ | tt |
| macro_power, back-to-back searches at 100 MHz | at most 0.8 mW | 0.218 mW | tt |
| standby_leakage (stretch) | at most 2 uA | 7.13 uA, unmet | ff_hot |
| mismatch margin (stretch) | at least 250 mV | 1154 mV | ss_cold |
| model_search_time | within 15% | not built | |
| controller_bench, 20 keys around the model | 20 of 20 | not built | |
| controller_reset, unknown output bits | 0 | 0 | |
| controller flow rows, slack and route | | not built | |

The project holds more rows of its own in the same run. They are listed below.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| write_time, WL at the pin to the last of 32 cells written | at most 5.0 ns | 0.442 ns | ss_hot |
| miss headroom to the switching point, mean - 4 sigma | above 0 mV | 286 mV | ss_cold |
| lag of MLOFF behind the matched TRIG, mean - 4 sigma | above 0 ps | 164 ps | ff_hot |

That run took 1306 s of wall time on 8 cores, within the 30-minute aim. The power bench, which starts after the mismatch samples, and the function bench at five corners are the longest runs. The function, power and leakage benches use ngspice's KLU solver, which cut their run times at one corner by 30 to 52% with the same figures.

Rows that are not met or not built, and parts of the specification that are not built, are listed with their reasons in signoff/pending, which CI prints.

## 4 Tools

The project needs the following on the machine. Only the first three are not Debian packages.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with d_cosim and the Icarus shim | every transistor bench, with the controller co-simulated |
| Icarus Verilog 13 | the controller's tests and its co-simulation |
| IHP SG13G2 kit under PDK_ROOT | device models and standard cells |
| Tcl 8.6 with tcllib, make | the margin measurement, generators and tests |

signoff is a tool that the project needs and does not contain. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 5 Commands

`make` builds the co-simulated controller and the generated bench inputs, then runs the function bench at the typical corner and prints its results.

`make test` runs the tcltest suite of the margin measurement, the controller's Icarus tests and `signoff run` on every configuration in signoff/. CI runs `.ci/run`, which installs the Debian packages it needs and calls `make test`.

## 6 Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice decks, and the co-simulation top of the function bench |
| rtl/ | the search controller |
| tools/ | the margin measurement and the generators of bench inputs |
| tests/ | tcltest and Icarus tests, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review and the failure log |
