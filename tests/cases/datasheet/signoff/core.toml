# ----------------------------------------------------------------------------
# core.toml   Datasheet test configuration of the drawn core
# ----------------------------------------------------------------------------
kind = "analog"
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

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 105

[[bench]]
name = "core_startup"
deck = "benches/core_startup.sp"

[[spec]]
name   = "core_startup"
figure = "core_startup.cm_settle_us"
max    = 20.0
unit   = "us"
about  = "Core start-up"
