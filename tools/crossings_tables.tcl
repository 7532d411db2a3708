# =============================================================================
# crossings_tables.tcl  Result tables of doc/crossings.rst
# =============================================================================
# Read by tools/datasheet.tcl from the runs that `make crossings` leaves in
# build/signoff/.

groups

config pvt     crossings/pvt.toml     build/signoff/pvt
config cap_wcs crossings/cap_wcs.toml build/signoff/cap_wcs
config cap_bcs crossings/cap_bcs.toml build/signoff/cap_bcs
config sleep   crossings/sleep.toml   build/signoff/sleep

# -----------------------------------------------------------------------------
# Process, supply and temperature
# -----------------------------------------------------------------------------

table pvt "Sense and write benches at the crossings" \
    -corners {ff_1v32_m40 fs_1v08_125 ff_1v08_125 sf_1v32_m40 ss_hot} {
    line "Search time, MLEN to MLSO"   pvt:search_time    %.3f ns "at most 2.0"
    line "Trigger margin at MLOFF"     pvt:trigger_margin %.1f mV "at least 400"
    line "Miss headroom"               pvt:miss_headroom  %.1f mV "at least 250"
    line "Miss-word energy"            pvt:energy_miss    %.1f fJ "printed"
    line "Write time, WL to last cell" pvt:write_time     %.3f ns "at most 5.0"
}

# -----------------------------------------------------------------------------
# Sleep
# -----------------------------------------------------------------------------

table sleep "Sleep and retention benches at the skewed crossings" \
    -corners {fs_1v08_125 sf_1v08_m40} {
    line "Cells and flags right after sleep" sleep:retention_flags %.0f ""  "1088 of 1088"
    line "Wake time, SLEEP to rails and bit lines" sleep:wake_time %.3f ns "at most 10"
    line "VDDA - VSSA at the balance"       sleep:sleep_rails     %.1f mV "at least 500"
    line "Retention voltage"                sleep:retention_drv   %.0f mV "at most 250"
    line "Standby current at the balance"   sleep:sleep_standby   %.3g uA "printed"
}

# -----------------------------------------------------------------------------
# Cap corners
# -----------------------------------------------------------------------------

table cap "Sense and write benches at the cap corners" {
    line "Search time, MLEN to MLSO"   cap_wcs:search_time    %.3f ns "at most 2.0"  -at tt_wcs
    line "Search time, MLEN to MLSO"   cap_bcs:search_time    %.3f ns "at most 2.0"  -at tt_bcs
    line "Trigger margin at MLOFF"     cap_wcs:trigger_margin %.1f mV "at least 400" -at tt_wcs
    line "Trigger margin at MLOFF"     cap_bcs:trigger_margin %.1f mV "at least 400" -at tt_bcs
    line "Miss headroom"               cap_wcs:miss_headroom  %.1f mV "at least 250" -at tt_wcs
    line "Miss headroom"               cap_bcs:miss_headroom  %.1f mV "at least 250" -at tt_bcs
    line "Miss-word energy"            cap_wcs:energy_miss    %.1f fJ "printed"      -at tt_wcs
    line "Miss-word energy"            cap_bcs:energy_miss    %.1f fJ "printed"      -at tt_bcs
    line "Write time, WL to last cell" cap_wcs:write_time     %.3f ns "at most 5.0"  -at tt_wcs
    line "Write time, WL to last cell" cap_bcs:write_time     %.3f ns "at most 5.0"  -at tt_bcs
}

# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------
# mean - 4 sigma is computed here from the mean and sigma rows, as the goals
# of crossings/pvt.toml compute it.

table mismatch "Mismatch at the crossings, 30 fixed seeds" {
    line "Trigger margin, mean"           pvt:mismatch_mean_ss_hot       %.1f mV "" -at ss_hot
    line "Trigger margin, sigma"          pvt:mismatch_sigma_ss_hot      %.2f mV "" -at ss_hot
    line "Trigger margin, mean - 4 sigma" {pvt:mismatch_mean_ss_hot - 4 * pvt:mismatch_sigma_ss_hot} %.1f mV "at least 150" -at ss_hot
    line "Trigger margin, mean"           pvt:mismatch_mean_fs_1v08_125  %.1f mV "" -at fs_1v08_125
    line "Trigger margin, sigma"          pvt:mismatch_sigma_fs_1v08_125 %.2f mV "" -at fs_1v08_125
    line "Trigger margin, mean - 4 sigma" {pvt:mismatch_mean_fs_1v08_125 - 4 * pvt:mismatch_sigma_fs_1v08_125} %.1f mV "at least 150" -at fs_1v08_125
    line "Miss headroom, mean"            pvt:headroom_mean_ss_hot       %.1f mV "" -at ss_hot
    line "Miss headroom, sigma"           pvt:headroom_sigma_ss_hot      %.2f mV "" -at ss_hot
    line "Miss headroom, mean - 4 sigma"  {pvt:headroom_mean_ss_hot - 4 * pvt:headroom_sigma_ss_hot} %.1f mV "above 0" -at ss_hot
    line "Miss headroom, mean"            pvt:headroom_mean_fs_1v08_125  %.1f mV "" -at fs_1v08_125
    line "Miss headroom, sigma"           pvt:headroom_sigma_fs_1v08_125 %.2f mV "" -at fs_1v08_125
    line "Miss headroom, mean - 4 sigma"  {pvt:headroom_mean_fs_1v08_125 - 4 * pvt:headroom_sigma_fs_1v08_125} %.1f mV "above 0" -at fs_1v08_125
    line "Dummy lag, mean"                pvt:lag_mean_ss_hot            %.1f ps "" -at ss_hot
    line "Dummy lag, sigma"               pvt:lag_sigma_ss_hot           %.2f ps "" -at ss_hot
    line "Dummy lag, mean - 4 sigma"      {pvt:lag_mean_ss_hot - 4 * pvt:lag_sigma_ss_hot} %.1f ps "above 0" -at ss_hot
    line "Dummy lag, mean"                pvt:lag_mean_fs_1v08_125       %.1f ps "" -at fs_1v08_125
    line "Dummy lag, sigma"               pvt:lag_sigma_fs_1v08_125      %.2f ps "" -at fs_1v08_125
    line "Dummy lag, mean - 4 sigma"      {pvt:lag_mean_fs_1v08_125 - 4 * pvt:lag_sigma_fs_1v08_125} %.1f ps "above 0" -at fs_1v08_125
    line "Search time, mean"              pvt:search_time_mean_ss_hot        %.3f ns "" -at ss_hot
    line "Search time, sigma"             pvt:search_time_sigma_ss_hot       %.4f ns "" -at ss_hot
    line "Search time, mean"              pvt:search_time_mean_fs_1v08_125   %.3f ns "" -at fs_1v08_125
    line "Search time, sigma"             pvt:search_time_sigma_fs_1v08_125  %.4f ns "" -at fs_1v08_125
}
