# =============================================================================
# datasheet_tables.tcl  Tables of the datasheet generator's test run
# =============================================================================

groups

config run   tests/cases/datasheet_config.toml build/datasheet_run
config model tests/cases/datasheet_config.toml build/datasheet_run -netlist model

table timing "Timing of the test run" -corners {tt ss_hot} {
    line "Search time" run:search_time %.3f ns "at most 2.0"
    line "Write time"  run:write_time  %.3f ns ""
}

table summary "Single-corner lines of the test run" {
    line "Miss energy"                  run:energy_miss %.1f fJ "at most 250" -at tt
    line "Write time, by its figure"    run:write.write_ns %.3f ns "" -at ss_hot
    line "Trigger margin, sigma"        run:margin_sigma %.2f mV "" -at ss_hot
    line "Trigger margin, mean - 4 sigma" {run:margin_mean - 4 * run:margin_sigma} %.1f mV "at least 150" -at ss_hot
}

table later "Rows of a bench not built" -corners {tt} -group later -off "No rows yet." {
    line "Model gap" model:model_gap %.1f % ""
}

table ambiguous "A figure that two rows read" -group ambiguous -off "Off." {
    line "Trigger margin" run:mismatch.trigger_margin_mv %.1f mV "" -at ss_hot
}
