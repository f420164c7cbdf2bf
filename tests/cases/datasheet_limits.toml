# ----------------------------------------------------------------------
# datasheet_limits.toml
# Small specification for the datasheet tests
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.71
temp    = 105
res     = "high"
cap     = "high"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.71
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.89
temp    = -40
res     = "low"
cap     = "low"

[[spec]]
name   = "bandwidth"
figure = "tia_ac.bw_mhz"
min    = 175
unit   = "MHz"
about  = "TIA -3 dB bandwidth"

[[spec]]
name   = "residual_offset"
figure = "cal.residual_ua"
max    = 2
unit   = "uA"
at     = {imbalance_ua = [-8.0, 8.0]}
about  = "Input-referred offset after calibration"

[[spec]]
name    = "residual_offset_mismatch"
figure  = "cal.residual_ua"
max     = 2
unit    = "uA"
samples = 2
at      = {imbalance_ua = [8.0]}
about   = "Input-referred offset after calibration, mismatch run"

[[spec]]
name    = "supply_current"
figure  = "prbs.idd_ma"
max     = 5
unit    = "mA"
corners = ["tt"]
reason  = "set at typical"
about   = "Supply current"

[[spec]]
name   = "model_agreement"
figure = "model.bw_error_pct"
max    = 10
unit   = "%"
about  = "Model bandwidth against the transistors"
