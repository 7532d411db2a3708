# =============================================================================
# datasheet_limits.toml  Included rows of the generator's test run
# =============================================================================

kind = "models"

[[spec]]
name   = "search_time"
figure = "sense.search_time_ns"
max    = 2.0
unit   = "ns"

[[spec]]
name    = "energy_miss"
figure  = "sense.energy_miss_fj"
unit    = "fJ"
corners = ["tt"]
