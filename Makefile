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

.PHONY: all build layout function crossings test test-tcl test-ctrl reset-test signoff check-extracted clean

# -----------------------------------------------------------------------------
# Default: build, then the function bench at the typical corner
# -----------------------------------------------------------------------------

all: function

GENERATED := build/leakage_ic.spice build/power_keys.txt build/power_flags.spice

build: $(COSIM) $(GENERATED)

build/leakage_ic.spice: tools/leakage_ic.tcl
	$(TCLSH) $< $@

build/power_keys.txt build/power_flags.spice &: tools/power_keys.tcl
	$(TCLSH) $< build/power_keys.txt build/power_flags.spice

$(COSIM): $(RTL) $(SEQ)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s function_top -o $@ $(RTL) $(SEQ)

# -----------------------------------------------------------------------------
# Drawn sense core
# -----------------------------------------------------------------------------
# Redrawn on every call, because its sizes come from the cells' SPICE files.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	test -s build/layout/word_sense.gds && test -s build/layout/dummy_sense.gds

function: build layout
	$(SIGNOFF) sim signoff/wramsa.toml function --corner tt

# -----------------------------------------------------------------------------
# Crossings, outside CI
# -----------------------------------------------------------------------------
# The sense and write benches at the process, supply and temperature
# crossings, 30 mismatch samples at ss_hot and fs 1.08 V 125 C, and the cap
# corners on the kit's hrhc and lrlc extractions. Every run goes on when one
# fails; the target fails at the end if any did. doc/crossings.rst records
# what they printed.

CROSSINGS := pvt cap_wcs cap_bcs

crossings: build layout
	mkdir -p build/crossings
	$(SIGNOFF) extract signoff/core.toml word_sense dummy_sense
	@for variant in hrhc lrlc; do \
	  echo "== extract $$variant"; \
	  WRAMSA_EXTRACT=$$variant $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    crossings/extract.tcl < /dev/null > build/crossings/extract_$$variant.log 2>&1 \
	    || { tail -5 build/crossings/extract_$$variant.log; exit 1; }; \
	  for cell in word_sense dummy_sense; do \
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

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: test-tcl test-ctrl reset-test signoff

test-tcl:
	$(TCLSH) tests/margin.test

build/ctrl/%.vvp: tests/%.sv $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL) $<

test-ctrl: build/ctrl/ctrl_tb.vvp build/ctrl/ctrl64_tb.vvp
	$(VVP) -n build/ctrl/ctrl_tb.vvp
	$(VVP) -n build/ctrl/ctrl64_tb.vvp

reset-test: build/ctrl/ctrl_reset_tb.vvp
	$(VVP) -n $<

signoff: build layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	$(MAKE) -s check-extracted

# signoff's report of a configuration of kind models says "on the schematic"
# for every row, also where a bench simulated the extracted drawn cells. The
# run folders of signoff/wramsa.toml are read instead: every run of a bench
# that holds the sense path must carry both cells as Magic extracted them.

DRAWN_BENCHES := function sense mismatch hold bank power leakage

check-extracted:
	@for bench in $(DRAWN_BENCHES); do \
	  runs=0; \
	  for cells in build/signoff/wramsa/spec/$$bench/*/cells.spice; do \
	    test -f "$$cells" || { echo "no run of bench $$bench in build/signoff/wramsa"; exit 1; }; \
	    for cell in word_sense dummy_sense; do \
	      grep -q "^\* $$cell, extracted by Magic" "$$cells" \
	        || { echo "$$cells: $$cell is not the extracted netlist"; exit 1; }; \
	    done; \
	    runs=$$((runs + 1)); \
	  done; \
	  echo "$$bench: word_sense and dummy_sense extracted in all $$runs runs"; \
	done

clean:
	rm -rf build
