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

.PHONY: all build layout function test test-tcl test-ctrl reset-test signoff clean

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

clean:
	rm -rf build
