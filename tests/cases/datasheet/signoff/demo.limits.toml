# ----------------------------------------------------------------------------
# demo.limits.toml   Rows of the datasheet test configuration
# ----------------------------------------------------------------------------
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 105
res     = "low"
cap     = "low"

[[spec]]
name   = "gain_error"
figure = "convert.gain_error_pct"
min    = -1.0
max    = 1.0
unit   = "%"
about  = "Gain error at 5 mV/fF"

[[spec]]
name   = "convert"
figure = "convert.code_error_lsb"
min    = -3.0
max    = 3.0
unit   = "LSB"
about  = "Code error at +/-40 fF"

[[spec]]
name      = "offset"
figure    = "offset.offset_lsb"
min       = -4.0
max       = 4.0
unit      = "LSB"
samples   = 20
statistic = "3sigma"
about     = "Offset at dC = 0"

[[spec]]
name    = "power"
figure  = "convert.power_uw"
max     = 150.0
unit    = "uW"
corners = ["tt"]
reason  = "power at 1.8 V and 27 C only"
about   = "Power over a conversion"

[[spec]]
name   = "ota_phase_margin"
figure = "ota_loop.pm_deg"
min    = 55.0
unit   = "deg"
about  = "OTA phase margin"

[[spec]]
name   = "model_agreement"
figure = "model.agreement_lsb"
min    = -2.0
max    = 2.0
unit   = "LSB"
about  = "Model against transistors"

[[spec]]
name    = "noise"
figure  = "noise.noise_ff"
max     = 0.5
unit    = "fF"
stretch = true
about   = "Input-referred noise, an estimate from .noise"

[[spec]]
name    = "core_area"
figure  = "$core.area_um2"
unit    = "um2"
stretch = true
about   = "Area of the drawn core"
