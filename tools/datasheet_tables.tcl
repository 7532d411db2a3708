# =============================================================================
# datasheet_tables.tcl  Result tables of doc/datasheet.rst
# =============================================================================
# Read by tools/datasheet.tcl. A line or table with a group is written only
# while its group is listed in groups, because its rows do not exist in
# every run yet: model and flow until their benches are built, logic until
# the controller bench runs around the model, and next_run until a run of
# signoff/wramsa.toml and signoff/core.toml holds the datasheet's own
# stretch rows.

groups next_run model flow logic

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

config wramsa signoff/wramsa.toml build/signoff/wramsa
config core   signoff/core.toml   build/signoff/core -netlist extracted
config area   signoff/core.toml   build/signoff/core -netlist layout
config model  signoff/wramsa.toml build/signoff/wramsa -netlist model
config flow   signoff/wramsa.toml build/signoff/wramsa -netlist routed
config logic  signoff/wramsa.toml build/signoff/wramsa -netlist RTL

# transistor figures of the model bench
config modelrun signoff/wramsa.toml build/signoff/wramsa

set corners {tt ss_cold ss_hot ff_hot sf_cold}

# -----------------------------------------------------------------------------
# Function
# -----------------------------------------------------------------------------

table function "Function and flags" {
    line "Correct results over 12 keys, typical"  wramsa:search_tt     %.0f "" "48 of 48" -at tt
    line "Every MLSO over three 16-word searches" wramsa:power_flags   %.0f "" "48 of 48" -at tt
    line "Both flags after MLEN held for 1 us"    wramsa:hold_flags    %.0f "" "2 of 2"   -at ff_hot
    line "Unknown controller outputs after reset" logic:controller_reset %.0f "" "0"      -at tt
    line "Keys with right hit and address"        logic:controller_bench %.0f "" "20 of 20" -at tt -group logic
    line "Outputs off their edge or level"        logic:controller_schedule %.0f "" "0"     -at tt -group logic
}

table function_corners "Function at every corner" -corners $corners {
    line "Correct results over 12 keys" wramsa:search_all %.0f "" "48 of 48"
}

# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

table timing "Search and write timing" -corners $corners {
    line "Search time, MLEN to MLSO"        wramsa:search_time      %.3f ns "at most 2.0"
    line "Write time, WL to last cell"      wramsa:write_time       %.3f ns "at most 5.0"
    line "Dummy lag, matched TRIG to MLOFF" wramsa:dummy_lag        %.0f ps "" -group next_run
    line "Bank search time, MLEN to MLSO"   wramsa:bank_search_time %.3f ns "at most 2.0" -at {tt ss_hot}
}

# -----------------------------------------------------------------------------
# Sense margins
# -----------------------------------------------------------------------------

table margins "Sense margins" -corners $corners {
    line "Trigger margin at MLOFF"              wramsa:trigger_margin    %.1f mV "at least 400"
    line "Miss headroom, V_SW - V_MISS"         wramsa:miss_headroom     %.1f mV "at least 250"
    line "Trigger margin at MLOFF, core alone"  core:core_trigger_margin %.1f mV "at least 400"
}

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

table power "Energy, power and standby" {
    line "Energy of a one-digit-miss word and its amplifier" wramsa:energy_miss     %.1f fJ "at most 250" -at tt
    line "Macro power, searches at 100 MHz"                   wramsa:macro_power     %.3f mW "at most 0.8" -at tt
    line "Standby leakage"                                    wramsa:standby_leakage %.2f uA "at most 2 (stretch)" -at ff_hot
}

table energy_corners "Miss-word energy at every corner" -corners $corners -group next_run \
    -off "The miss-word energy at every corner has no row in this run." {
    line "Energy of a one-digit-miss word and its amplifier" wramsa:energy_miss_corners %.1f fJ "at most 250 at tt"
}

# -----------------------------------------------------------------------------
# Standby
# -----------------------------------------------------------------------------

table droop "Driver supply during searches and writes" -corners $corners {
    line "VDDP droop, two searches flipping every digit" wramsa:vddp_droop_search    %.2f % ""
    line "VDDP droop, 64 bit lines precharging"          wramsa:vddp_droop_precharge %.2f % ""
    line "VDDP droop, largest"                            wramsa:vddp_droop           %.2f % "at most 10"
}

table standby "Standby and idle leakage" -corners $corners {
    line "Standby, whole macro"             wramsa:standby_corners   %.4g uA "at most 2 at ff_hot (stretch)"
    line "Standby, always-on domain"        wramsa:standby_always_on %.4g uA ""
    line "Standby, array domain"            wramsa:standby_array     %.4g uA ""
    line "Standby, driver domain"           wramsa:standby_drivers   %.4g uA ""
    line "Idle, whole macro"                wramsa:idle_leakage      %.4g uA ""
    line "Idle, always-on domain"           wramsa:idle_always_on    %.4g uA ""
    line "Idle, array domain"               wramsa:idle_array        %.4g uA ""
    line "Idle, driver domain"              wramsa:idle_drivers      %.4g uA ""
}

# The retention voltage is left empty at ss_cold and ss_hot, where the
# N-curve's stable points lie outside the array rails at small spans
# (datasheet, section 10.3).
table sleep "Sleep, retention and wake-up" -corners $corners {
    line "Cells kept and flags right after wake"  wramsa:retention_flags %.0f ""  "1088 of 1088"
    line "VDDA - VSSA at the balance"             wramsa:sleep_rails     %.1f mV "at least 500"
    line "Data-retention voltage of a cell"       wramsa:retention_drv   %.0f mV "at most 250" -at {tt ff_hot sf_cold}
    line "Wake-up, SLEEP low to rails and lines"  wramsa:wake_time       %.2f ns "at most 10"
    line "Standby of the sleep bench"             wramsa:sleep_standby   %.4g uA ""
    line "VDDA drift over the window"             wramsa:sleep_drift_vdda %.2f mV ""
    line "VSSA drift over the window"             wramsa:sleep_drift_vssa %.2f mV ""
}

table hold_margin "Cell hold margin in sleep, 30 fixed seeds" {
    line "Hold margin, mean"           wramsa:hold_mean_ff_hot  %.1f mV "above 0" -at ff_hot
    line "Hold margin, sigma"          wramsa:hold_sigma_ff_hot %.2f mV "" -at ff_hot
    line "Hold margin, mean - 4 sigma" {wramsa:hold_mean_ff_hot - 4 * wramsa:hold_sigma_ff_hot} %.1f mV "above 0" -at ff_hot
}

table standby_rails "Settled sleep rails of the leakage bench" -corners $corners {
    line "VDDA"                             wramsa:standby_vdda       %.1f mV ""
    line "VSSA"                             wramsa:standby_vssa       %.1f mV ""
    line "VDDP"                             wramsa:standby_vddp       %.1f mV ""
    line "Array rail drift over the window" wramsa:standby_rail_drift %.2f mV "at most 5"
    line "VDDP drift over the window"       wramsa:standby_vddp_drift %.1f mV ""
}

# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------
# mean - 4 sigma is computed here from the mean and sigma rows, as the goals
# of the configuration compute it.

table mismatch "Mismatch, 30 fixed seeds" {
    line "Trigger margin, mean"           wramsa:mismatch_mean_ss_cold  %.1f mV "at least 150" -at ss_cold
    line "Trigger margin, sigma"          wramsa:mismatch_sigma_ss_cold %.2f mV "" -at ss_cold
    line "Trigger margin, mean - 4 sigma" {wramsa:mismatch_mean_ss_cold - 4 * wramsa:mismatch_sigma_ss_cold} %.1f mV "at least 150 (250 stretch)" -at ss_cold
    line "Trigger margin, mean"           wramsa:mismatch_mean_ff_hot   %.1f mV "at least 150" -at ff_hot
    line "Trigger margin, sigma"          wramsa:mismatch_sigma_ff_hot  %.2f mV "" -at ff_hot
    line "Trigger margin, mean - 4 sigma" {wramsa:mismatch_mean_ff_hot - 4 * wramsa:mismatch_sigma_ff_hot} %.1f mV "at least 150 (250 stretch)" -at ff_hot
    line "Miss headroom, mean"            wramsa:headroom_mean_ss_cold  %.1f mV "" -at ss_cold
    line "Miss headroom, sigma"           wramsa:headroom_sigma_ss_cold %.2f mV "" -at ss_cold
    line "Miss headroom, mean - 4 sigma"  {wramsa:headroom_mean_ss_cold - 4 * wramsa:headroom_sigma_ss_cold} %.1f mV "above 0" -at ss_cold
    line "Miss headroom, mean"            wramsa:headroom_mean_ff_hot   %.1f mV "" -at ff_hot
    line "Miss headroom, sigma"           wramsa:headroom_sigma_ff_hot  %.2f mV "" -at ff_hot
    line "Miss headroom, mean - 4 sigma"  {wramsa:headroom_mean_ff_hot - 4 * wramsa:headroom_sigma_ff_hot} %.1f mV "above 0" -at ff_hot
    line "Dummy lag, mean"                wramsa:lag_mean_ss_cold       %.1f ps "" -at ss_cold
    line "Dummy lag, sigma"               wramsa:lag_sigma_ss_cold      %.2f ps "" -at ss_cold
    line "Dummy lag, mean - 4 sigma"      {wramsa:lag_mean_ss_cold - 4 * wramsa:lag_sigma_ss_cold} %.1f ps "above 0" -at ss_cold
    line "Dummy lag, mean"                wramsa:lag_mean_ff_hot        %.1f ps "" -at ff_hot
    line "Dummy lag, sigma"               wramsa:lag_sigma_ff_hot       %.2f ps "" -at ff_hot
    line "Dummy lag, mean - 4 sigma"      {wramsa:lag_mean_ff_hot - 4 * wramsa:lag_sigma_ff_hot} %.1f ps "above 0" -at ff_hot
}

# -----------------------------------------------------------------------------
# Drawn core
# -----------------------------------------------------------------------------

table core "Drawn leaves" -group next_run \
    -off "The areas of the drawn leaves have no row in this run." {
    line "word_sense" area:word_sense_area %.1f um2 "" -at {{the bounding box of word_sense}}
    line "dummy_sense" area:dummy_sense_area %.1f um2 "" -at {{the bounding box of dummy_sense}}
    line "sense_filler" area:sense_filler_area %.1f um2 "" -at {{the bounding box of sense_filler}}
    line "bitcell" area:bitcell_area %.1f um2 "" -at {{the bounding box of bitcell}}
    line "cell_pair" area:cell_pair_area %.1f um2 "" -at {{the bounding box of cell_pair}}
    line "wl_row" area:wl_row_area %.1f um2 "" -at {{the bounding box of wl_row}}
    line "sl_column" area:sl_column_area %.1f um2 "" -at {{the bounding box of sl_column}}
    line "vddp_decap" area:vddp_decap_area %.1f um2 "" -at {{the bounding box of vddp_decap}}
    line "write_column" area:write_column_area %.1f um2 "" -at {{the bounding box of write_column}}
    line "en_driver" area:en_driver_area %.1f um2 "" -at {{the bounding box of en_driver}}
    line "rst_driver" area:rst_driver_area %.1f um2 "" -at {{the bounding box of rst_driver}}
    line "sleep_buffer" area:sleep_buffer_area %.1f um2 "" -at {{the bounding box of sleep_buffer}}
    line "array_switch" area:array_switch_area %.1f um2 "" -at {{the bounding box of array_switch}}
    line "driver_header" area:driver_header_area %.1f um2 "" -at {{the bounding box of driver_header}}
}

# -----------------------------------------------------------------------------
# Bank
# -----------------------------------------------------------------------------

table bank "64-word bank, segment 3 disabled" -corners {tt ss_hot} {
    line "Flags and MLOFF checks"               wramsa:bank_flags           %.0f ""  "7 of 7"
    line "Search time, MLEN to MLSO"            wramsa:bank_search_time     %.3f ns  "at most 2.0"
    line "Highest search line, disabled"        wramsa:bank_disabled_sl_max %.2f mV  "at most 50"
    line "Highest match line, disabled"         wramsa:bank_disabled_ml_max %.3f mV  "at most 50"
    line "Supply energy of the disabled segment" wramsa:bank_disabled_energy %.2f fJ "at most 20"
    line "One segment enabled against four"     wramsa:bank_one_segment     %.1f %   "at most 30"
}

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------
# Model lines name the bench's figures, which resolve to whatever row reads
# them. The transistor figures of the model bench take their netlist from
# its run folders.

table model "Model against the transistors" -corners $corners -group model \
    -off "The model has no rows in this run." {
    line "Search time error of the model" model:model_search_time       %.1f % "at most 15" -at {tt ss_cold}
    line "Search time error of the model" model:model_search_time_other %.1f % "at most 15" -at {ss_hot ff_hot sf_cold}
    line "Search time, model"             model:model.model_search_time_ns    %.3f ns "at most 2.0"
    line "Search time, transistors"       modelrun:model.sense_search_time_ns %.3f ns ""
    line "MLEN to MLOFF, model"           model:model.model_mloff_ns          %.3f ns ""
    line "MLEN to MLOFF, transistors"     modelrun:model.sense_mloff_ns       %.3f ns ""
    line "MLOFF time error of the model"  model:model_mloff_error             %.1f % "at most 10"
    line "TRIG at MLOFF error, k = 0"     model:model_trig_k0_error           %.1f % "at most 10"
    line "V_SW - V_MISS,1 error"          model:model_headroom_k1_error       %.1f % "at most 10"
}

table model_parameters "Parameters of the model" -corners $corners -group model \
    -off "The model's parameters have no rows in this run." {
    line "Start current I_ST"            model:model.i_st_ua    %.2f uA   ""
    line "Matched-line leakage"          model:model.i_leak_na  %.3f nA   ""
    line "Match-line capacitance C_ML"   model:model.c_ml_ff    %.2f fF   ""
    line "Dummy-line capacitance"        model:model.c_dum_ff   %.2f fF   ""
    line "One conducting leg R_LEG"      model:model.r_leg_kohm %.3f kOhm ""
    line "Switching point V_SW"          model:model.v_sw_mv    %.1f mV   ""
    line "MLEN pin to feed on"           model:model.t_en_ps    %.0f ps   ""
    line "TRIG to MLSO"                  model:model.t_out_ps   %.0f ps   ""
    line "Trigger delay t_T"             model:model.t_trig_ps  %.0f ps   ""
    line "Trigger time constant"         model:model.tau_t_ps   %.0f ps   ""
    line "Dummy trip to its TRIG"        model:model.t_dum_ps   %.0f ps   ""
    line "Dummy TRIG to MLOFF"           model:model.t_off_ps   %.0f ps   ""
    line "Match-line ramp slope"         model:model.ramp_slope_mv_per_ns       %.1f mV/ns ""
    line "Dummy-line ramp slope"         model:model.ramp_slope_dummy_mv_per_ns %.1f mV/ns ""
}

table model_k "Miss headroom and trigger node against mismatched digits" -corners $corners -group model \
    -off "The model's figures against k have no rows in this run." {
    line "V_SW - V_MISS, k = 1, model"       model:model.model_headroom_k1_mv     %.1f mV "at least 250"
    line "V_SW - V_MISS, k = 1, transistors" modelrun:model.sense_headroom_k1_mv  %.1f mV ""
    line "V_SW - V_MISS, k = 2, model"       model:model.model_headroom_k2_mv     %.1f mV ""
    line "V_SW - V_MISS, k = 2, transistors" modelrun:model.sense_headroom_k2_mv  %.1f mV ""
    line "V_SW - V_MISS, k = 16, model"       model:model.model_headroom_k16_mv   %.1f mV ""
    line "V_SW - V_MISS, k = 16, transistors" modelrun:model.sense_headroom_k16_mv %.1f mV ""
    line "TRIG at MLOFF, k = 0, model"        model:model.model_trig_k0_mv        %.1f mV ""
    line "TRIG at MLOFF, k = 0, transistors"  modelrun:model.sense_trig_k0_mv     %.1f mV ""
    line "TRIG at MLOFF, k = 1, model"        model:model.model_trig_k1_mv        %.1f mV ""
    line "TRIG at MLOFF, k = 1, transistors"  modelrun:model.sense_trig_k1_mv     %.1f mV ""
    line "TRIG at MLOFF, k = 2, model"        model:model.model_trig_k2_mv        %.1f mV ""
    line "TRIG at MLOFF, k = 2, transistors"  modelrun:model.sense_trig_k2_mv     %.1f mV ""
    line "TRIG at MLOFF, k = 16, model"       model:model.model_trig_k16_mv       %.1f mV ""
    line "TRIG at MLOFF, k = 16, transistors" modelrun:model.sense_trig_k16_mv    %.1f mV ""
}

# -----------------------------------------------------------------------------
# Controller
# -----------------------------------------------------------------------------

table controller "Routed controller" -group flow \
    -off "The controller flow has no rows in this run." {
    line "Setup slack, slow corner"  flow:flow.setup_slack_slow_ns     %.3f ns  "at least 0" -at tt
    line "Hold slack, slow corner"   flow:flow.hold_slack_slow_ns      %.3f ns  "at least 0" -at tt
    line "Setup slack, fast corner"  flow:flow.setup_slack_fast_ns     %.3f ns  "at least 0" -at tt
    line "Hold slack, fast corner"   flow:flow.hold_slack_fast_ns      %.3f ns  "at least 0" -at tt
    line "Detailed-route violations" flow:flow.route_violations        %.0f ""  "0"          -at tt
    line "Unconstrained endpoints"   flow:flow.unconstrained_endpoints %.0f ""  "0"          -at tt
    line "Controller area"           flow:flow.controller_area_um2     %.0f um2 ""           -at tt
}
