# =============================================================================
# datasheet_config.toml  Rows of the datasheet generator's test run
# =============================================================================

include = "tests/cases/datasheet_limits.toml"

[[spec]]
name   = "write_time"
figure = "write.write_ns"
unit   = "ns"

[[spec]]
name      = "margin_mean"
figure    = "mismatch.trigger_margin_mv"
samples   = 2
statistic = "mean"
unit      = "mV"
corners   = ["ss_hot"]

[[spec]]
name      = "margin_sigma"
figure    = "mismatch.trigger_margin_mv"
samples   = 2
statistic = "sigma"
unit      = "mV"
corners   = ["ss_hot"]
