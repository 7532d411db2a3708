# =============================================================================
# tcam_ctrl.sdc  Timing constraints of the search controller
# =============================================================================

source /opt/signoff/sdc.tcl

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name clk -period 2.5 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Port groups
# -----------------------------------------------------------------------------
# Ports are sorted by name pattern, so that a port added later falls into a
# group and never goes untimed.

proc ports_matching {ports patterns} {
  set kept {}
  foreach port $ports {
    foreach pattern $patterns {
      if {[string match $pattern [get_full_name $port]]} {
        lappend kept $port
        break
      }
    }
  }
  return $kept
}

proc ports_apart {ports patterns} {
  set kept {}
  foreach port $ports {
    if {![llength [ports_matching [list $port] $patterns]]} {
      lappend kept $port
    }
  }
  return $kept
}

set macro_output_names {wl* we data1* data2* sl1* sl2* mlen mlrst seg* sleep}

set sense_inputs   [get_ports {mlso[*]}]
set reset_inputs   [get_ports rst_n]
set request_inputs [ports_apart [all_inputs -no_clocks] {mlso* rst_n}]
set macro_outputs  [ports_matching [all_outputs] $macro_output_names]
set result_outputs [ports_apart [all_outputs] $macro_output_names]

# -----------------------------------------------------------------------------
# Drive and load
# -----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 $macro_outputs
set_load 0.010 $result_outputs

# -----------------------------------------------------------------------------
# Port delays
# -----------------------------------------------------------------------------
# Delays count from the mean clock arrival at the registers once the tree is
# built, so the macro sees its inputs in the frame of the registers that
# drive and latch them.

set outside [at_mean_arrival clk]

# Requests and results, from and to a host on clk. sleep_req comes from the
# host's power control on clk and is a request input like the others.
set_input_delay  {*}$outside -max 1.0 $request_inputs
set_input_delay  {*}$outside -min 0.1 $request_inputs
set_output_delay {*}$outside -max 1.0 $result_outputs
set_output_delay {*}$outside -min 0.0 $result_outputs

# Macro drivers
# SL and WL must settle at the far row a cycle before MLEN rises and before
# the word-line pulse ends. 0.3 ns holds the worst driver (sl_driver,
# wl_driver, write_driver, en_driver, rst_driver) into 17 rows at ss_hot,
# input stage and wire included. SLEEP is held to the same 0.3 ns, because
# the wake-up count starts at the edge that lowers it and the macro's
# wake-up time runs from its pin.
set_output_delay {*}$outside -max 0.3 $macro_outputs
set_output_delay {*}$outside -min 0.0 $macro_outputs

# -----------------------------------------------------------------------------
# Sense outputs
# -----------------------------------------------------------------------------
# MLSO has no clock of its own. It is launched by the MLEN register at e2 and
# latched at the next e0, two cycles later. The latest arrival is the MLEN
# register's clock to pin, under 0.5 ns at slow with its port buffer, plus
# the 2.0 ns search time from MLEN at the macro pin. The earliest change is
# MLRST at e1 resetting TRIG, a cycle after the latch. Hold is checked at the
# launch edge, which leaves that cycle as margin, against the reset path
# alone (MLRST clock to pin, rst_driver, TRIG and two inverters, over 0.1 ns
# at fast).
set_input_delay {*}$outside -max 2.5 $sense_inputs
set_input_delay {*}$outside -min 0.1 $sense_inputs
set_multicycle_path -setup 2 -from $sense_inputs
set_multicycle_path -hold  1 -from $sense_inputs

# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------
# rst_n is asserted asynchronously and released through the two-flop
# synchroniser, whose first stage may go metastable by design. Its paths are
# dropped. The synchroniser's output to every other register's reset pin
# stays timed as recovery and removal.
set_input_delay {*}$outside -max 1.0 $reset_inputs
set_input_delay {*}$outside -min 0.1 $reset_inputs
set_false_path -from $reset_inputs
