# =============================================================================
# Makefile  Build, typical-corner function run and sign-off
# =============================================================================

SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP      ?= vvp
TCLSH    ?= tclsh
MAGIC    ?= magic

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

COSIM   := build/cosim/function_top.vvp
RTL     := rtl/tcam_ctrl.sv
SEQ     := benches/cosim/function_seq.sv benches/cosim/function_top.sv

.PHONY: all build layout function crossings flow test test-tcl test-model model-sleep-test test-ctrl reset-test logic-test signoff check-extracted load-word check-load-word line-loads header-trade supply-drops clean

# -----------------------------------------------------------------------------
# Default: build, then the function bench at the typical corner
# -----------------------------------------------------------------------------

all: function

GENERATED := build/leakage_ic.spice build/leakage_bias.spice build/sleep_hold.spice \
             build/power_keys.txt build/power_flags.spice build/sleep_vectors.spice

build: $(COSIM) $(GENERATED)

build/leakage_ic.spice: tools/leakage_ic.tcl
	$(TCLSH) $< $@ ic

build/leakage_bias.spice: tools/cell_bias.tcl
	$(TCLSH) $< $@ xmacro

build/sleep_hold.spice: tools/sleep_hold.tcl
	$(TCLSH) $< $@ xmacro

build/sleep_vectors.spice: tools/sleep_vectors.tcl
	$(TCLSH) $< $@

build/power_keys.txt build/power_flags.spice &: tools/power_keys.tcl
	$(TCLSH) $< build/power_keys.txt build/power_flags.spice

$(COSIM): $(RTL) $(SEQ)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s function_top -o $@ $(RTL) $(SEQ)

# -----------------------------------------------------------------------------
# Drawn leaves
# -----------------------------------------------------------------------------
# Redrawn on every call, because their sizes come from the cells' SPICE files.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LEAVES := word_sense dummy_sense sense_filler bitcell cell_pair wl_row \
          sl_column vddp_decap write_column en_driver rst_driver \
          sleep_buffer array_switch driver_header

layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@for leaf in $(LEAVES); do \
	  test -s build/layout/$$leaf.gds || { echo "layout/core.tcl wrote no $$leaf.gds"; exit 1; }; \
	done

function: build layout
	$(SIGNOFF) sim signoff/wramsa.toml function --corner tt

# -----------------------------------------------------------------------------
# Crossings, outside CI
# -----------------------------------------------------------------------------
# The sense and write benches at the process, supply and temperature
# crossings, 30 mismatch samples at ss_hot and fs 1.08 V 125 C, the cap
# corners on the kit's hrhc and lrlc extractions, and the sleep and
# retention benches at fs 1.08 V 125 C and sf 1.08 V -40 C. Every run goes
# on when one fails; the target fails at the end if any did, and then if a
# table of doc/crossings/, written by make crossings-tables, no longer
# matches a run.

CROSSINGS := pvt cap_wcs cap_bcs sleep

crossings: build layout
	mkdir -p build/crossings
	$(SIGNOFF) extract signoff/core.toml $(LEAVES)
	@for variant in hrhc lrlc; do \
	  echo "== extract $$variant"; \
	  WRAMSA_EXTRACT=$$variant $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    crossings/extract.tcl < /dev/null > build/crossings/extract_$$variant.log 2>&1 \
	    || { tail -5 build/crossings/extract_$$variant.log; exit 1; }; \
	  for cell in $(LEAVES); do \
	    $(TCLSH) crossings/same_devices.tcl $$cell build/extracted/$$cell.spice \
	      build/crossings/extract/$$variant/$$cell.spice || exit 1; \
	  done; \
	done
	@failed=""; for run in $(CROSSINGS); do \
	  echo "== signoff run crossings/$$run.toml"; \
	  $(SIGNOFF) run crossings/$$run.toml > build/crossings/$$run.log 2>&1 || failed="$$failed $$run"; \
	  tail -1 build/crossings/$$run.log; \
	done; \
	test -z "$$failed" || { echo "crossings failed:$$failed"; exit 1; }
	$(MAKE) -s check-crossings

# -----------------------------------------------------------------------------
# Driver supply and supply drops, outside CI
# -----------------------------------------------------------------------------
# header-trade redraws copies of the tree with the driver header at each
# width and runs the droop and sleep benches at ss_hot and the leakage bench
# at ff_hot in them, for the datasheet's table. supply-drops bounds the drops
# along the drawn straps by hand, with the peak currents at
# ff_hot as the sense, droop and write benches print them. signoff sim
# also judges rows of other corners at ff_hot, so its status is not used, and
# the script stops when a run printed no current.

HEADER_WIDTHS ?= 64 112 160

header-trade: build layout
	@test -n "$(RUN)" || { echo "RUN must name the run, e.g. RUN=\"make header-trade on 1e4155f\""; exit 1; }
	$(TCLSH) tools/header_trade.tcl doc/datasheet/header_trade.rst "$(RUN)" $(HEADER_WIDTHS)

supply-drops: layout
	-$(SIGNOFF) sim signoff/wramsa.toml sense --corner ff_hot --out build/supply_drops/sense
	-$(SIGNOFF) sim signoff/wramsa.toml droop --corner ff_hot --out build/supply_drops/droop
	-$(SIGNOFF) sim signoff/wramsa.toml write --corner ff_hot --out build/supply_drops/write
	WRAMSA_FEED_UA=$$(sed -n 's/^feed_peak_ua *= *//p' build/supply_drops/sense/spec/sense/ff_hot/run.log) \
	WRAMSA_HEADER_MA=$$(sed -n 's/^header_peak_ma *= *//p' build/supply_drops/droop/spec/droop/ff_hot/run.log) \
	WRAMSA_ARRAY_MA=$$(sed -n 's/^array_peak_ma *= *//p' build/supply_drops/write/spec/write/ff_hot/run.log) \
	  python3 tools/supply_drops.py

# -----------------------------------------------------------------------------
# Controller through the OpenROAD flow
# -----------------------------------------------------------------------------

flow:
	$(TCLSH) flow/flow.tcl build/flow

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: test-tcl test-model model-sleep-test test-ctrl reset-test check-load-word signoff

test-tcl:
	$(TCLSH) tests/margin.test
	$(TCLSH) tests/line_load.test
	$(TCLSH) tests/hold_margin.test
	$(TCLSH) tests/sleep_vectors.test
	$(TCLSH) tests/datasheet.test
	$(TCLSH) tests/flow.test

test-model:
	$(TCLSH) tests/model.test

build/ctrl/%.vvp: tests/%.sv $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL) $<

test-ctrl: build/ctrl/ctrl64_tb.vvp
	$(VVP) -n build/ctrl/ctrl64_tb.vvp

reset-test: build/ctrl/ctrl_reset_tb.vvp
	$(VVP) -n $<

# The controller around the macro model, run by signoff's logic bench
build/logic/ctrl_tb.vvp: tests/ctrl_tb.sv $(RTL) rtl/tcam_model.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s ctrl_tb -o $@ $(RTL) rtl/tcam_model.sv $<

logic-test: build/logic/ctrl_tb.vvp
	$(VVP) -n $<

# The model's sleep and wake-up, driven without the controller
build/logic/model_sleep_tb.vvp: tests/model_sleep_tb.sv rtl/tcam_model.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s model_sleep_tb -o $@ rtl/tcam_model.sv $<

model-sleep-test: build/logic/model_sleep_tb.vvp
	$(VVP) -n $<

signoff: build layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	$(MAKE) -s check-extracted
	$(MAKE) -s line-loads
	$(MAKE) -s check-datasheet

# signoff's report of a configuration of kind models says "on the schematic"
# for every row, also where a bench simulated the extracted drawn leaves. The
# run folders of signoff/wramsa.toml are read instead: in every run of every
# bench, each drawn leaf that the run holds must be the netlist Magic
# extracted, and every run of a bench that holds the sense path must hold
# word_sense and dummy_sense. The droop bench holds the dummy and the column
# band with a stand-in for the words, and no word's sense path.

SENSE_BENCHES := function sense mismatch hold bank power leakage model sleep
DRAWN_BENCHES := $(SENSE_BENCHES) droop

check-extracted:
	@runs=0; for cells in build/signoff/wramsa/spec/*/*/cells.spice; do \
	  test -f "$$cells" || { echo "no run in build/signoff/wramsa"; exit 1; }; \
	  for leaf in $(LEAVES); do \
	    if grep -qi "^\.subckt $$leaf " "$$cells"; then \
	      grep -q "^\* $$leaf, extracted by Magic" "$$cells" \
	        || { echo "$$cells: $$leaf is not the extracted netlist"; exit 1; }; \
	    fi; \
	  done; \
	  runs=$$((runs + 1)); \
	done; \
	echo "every drawn leaf in all $$runs runs is extracted"
	@for bench in $(DRAWN_BENCHES); do \
	  runs=0; \
	  for cells in build/signoff/wramsa/spec/$$bench/*/cells.spice; do \
	    test -f "$$cells" || { echo "no run of bench $$bench in build/signoff/wramsa"; exit 1; }; \
	    held=""; \
	    for leaf in $(LEAVES); do \
	      grep -q "^\* $$leaf, extracted by Magic" "$$cells" && held="$$held $$leaf"; \
	    done; \
	    case " $(SENSE_BENCHES) " in *" $$bench "*) \
	      case "$$held" in *word_sense*dummy_sense*) ;; \
	        *) echo "$$cells: the sense rows are not both extracted"; exit 1;; esac;; \
	    esac; \
	    test -n "$$held" || { echo "$$cells: no drawn leaf"; exit 1; }; \
	    runs=$$((runs + 1)); \
	  done; \
	  echo "$$bench: all $$runs runs hold$$held extracted"; \
	done
	@for cells in build/signoff/wramsa/spec/cell_sleep/*/cells.spice; do \
	  test -f "$$cells" || { echo "no run of bench cell_sleep in build/signoff/wramsa"; exit 1; }; \
	  for device in "X5 VDDA qb Q VDD sg13_lv_pmos" "X1 qb Q VDDA VDD sg13_lv_pmos" \
	      "X0 VSSA qb Q VSS sg13_lv_nmos" "X3 qb Q VSSA VSS sg13_lv_nmos" \
	      "X2 Q WL BL VSS sg13_lv_nmos" "X4 BLB WL qb VSS sg13_lv_nmos"; do \
	    grep -q "^$$device " "$$cells" \
	      || { echo "$$cells: the bitcell has no device $$device, which benches/cell_sleep.sp reads by name"; exit 1; }; \
	  done; \
	done; \
	echo "cell_sleep: the bitcell's devices are where benches/cell_sleep.sp reads them"

# -----------------------------------------------------------------------------
# Stand-in rows
# -----------------------------------------------------------------------------
# load_word.spice carries one word row's share of every line, measured on the
# extracted leaves. make load-word rewrites it, naming RUN; check-load-word,
# part of make test, fails when the leaves have moved since.

STAND_IN := cell_pair word_sense sense_filler

load-word: layout
	@test -n "$(RUN)" || { echo "RUN must name the run, e.g. RUN=\"make load-word on 1e4155f\""; exit 1; }
	$(SIGNOFF) extract signoff/core.toml $(STAND_IN)
	$(TCLSH) tools/line_load.tcl write cells/load_word.spice build/extracted "$(RUN)"

# The wire capacitance of a search line, a bit line and MLEN_B in the sense,
# function and power runs of the last sign-off, against the macro's own.
line-loads:
	$(TCLSH) tools/line_load.tcl compare build/signoff/wramsa/spec

check-load-word: layout
	$(SIGNOFF) extract signoff/core.toml $(STAND_IN)
	$(TCLSH) tools/line_load.tcl check cells/load_word.spice build/extracted

# -----------------------------------------------------------------------------
# Datasheet tables and plots
# -----------------------------------------------------------------------------
# The tables of doc/datasheet.rst and doc/crossings.rst are written from the
# run folders in build/signoff/ with RUN naming the run, for example
# make datasheet RUN="clean-clone CI run of 58c8cf4". The checks regenerate
# them from the same folders and fail on any cell that moved.

.PHONY: datasheet crossings-tables check-datasheet check-crossings plots plot-packages plot-test plot-race plot-model plot-sleep

DATASHEET := $(TCLSH) tools/datasheet.tcl

datasheet:
	@test -n "$(RUN)" || { echo "RUN must name the run, e.g. RUN=\"clean-clone CI run of 58c8cf4\""; exit 1; }
	$(DATASHEET) write tools/datasheet_tables.tcl doc/datasheet -run "$(RUN)"

crossings-tables:
	@test -n "$(RUN)" || { echo "RUN must name the run, e.g. RUN=\"make crossings on a clean clone of 58c8cf4\""; exit 1; }
	$(DATASHEET) write tools/crossings_tables.tcl doc/crossings -run "$(RUN)"

check-datasheet:
	$(DATASHEET) check tools/datasheet_tables.tcl doc/datasheet

check-crossings:
	$(DATASHEET) check tools/crossings_tables.tcl doc/crossings

# Outside CI. matplotlib is Debian's, so the plots run on the system Python
# whatever python3 is first on PATH.

PLOT_PYTHON ?= /usr/bin/python3

# Read once, before the first plot is written, so every footer names the
# tree as it was when make started.
PLOT_COMMIT := $(shell git describe --always --dirty)

plots: plot-race plot-model plot-sleep

plot-packages:
	@dpkg-query -W -f='$${Status}' python3-matplotlib 2>/dev/null | grep -q "install ok installed" || { \
	  sudo=""; [ "$$(id -u)" -eq 0 ] || sudo="sudo"; \
	  $$sudo apt-get update && \
	  $$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends python3-matplotlib; }

plot-test:
	$(PLOT_PYTHON) tests/plots_test.py

plot-race: plot-packages plot-test layout
	$(SIGNOFF) sim plots/plots.toml race --corner tt --out build/plots/race_tt
	$(SIGNOFF) sim plots/plots.toml race --corner ss_hot --out build/plots/race_ss_hot
	$(SIGNOFF) sim plots/plots.toml write --corner tt --out build/plots/write_tt
	$(PLOT_PYTHON) tools/plots.py race \
	  tt=build/plots/race_tt/spec/race/tt/race.raw \
	  ss_hot=build/plots/race_ss_hot/spec/race/ss_hot/race.raw \
	  doc/race.png "signoff sim plots/plots.toml race at tt and ss_hot, extracted, $(PLOT_COMMIT)"
	$(PLOT_PYTHON) tools/plots.py timing build/plots/race_tt/spec/race/tt/race.raw \
	  build/plots/write_tt/spec/write/tt/write.raw 1.20 doc/timing.png \
	  "signoff sim plots/plots.toml race and write at tt, drawn cells extracted, $(PLOT_COMMIT)"

plot-sleep: plot-packages plot-test build layout
	$(SIGNOFF) sim plots/plots.toml sleep --corner tt --out build/plots/sleep_tt
	$(PLOT_PYTHON) tools/plots.py sleep build/plots/sleep_tt/spec/sleep/tt/sleep.raw 1.20 doc/sleep.png \
	  "signoff sim plots/plots.toml sleep at tt, drawn cells extracted, $(PLOT_COMMIT)"

plot-model: plot-packages plot-test layout
	$(SIGNOFF) sim signoff/wramsa.toml model --corner tt --out build/plots/model_tt
	$(PLOT_PYTHON) tools/plots.py model_k signoff/wramsa.toml \
	  build/plots/model_tt/spec/values.csv tt 1200 build/plots/model doc/model_k.png \
	  "model_tb in Icarus with the rows of signoff sim signoff/wramsa.toml model at tt; squares: its transistor search, extracted; $(PLOT_COMMIT)"

clean:
	rm -rf build
