# ----------------------------------------------------------------------
# datasheet_config.toml
# Small configuration that includes the test limits
# ----------------------------------------------------------------------

include = "tests/cases/datasheet_limits.toml"

[[spec]]
name   = "startup_residual_offset"
figure = "startup.residual_ua"
max    = 2
unit   = "uA"
about  = "Input-referred offset after a search 1 us after power-up"
