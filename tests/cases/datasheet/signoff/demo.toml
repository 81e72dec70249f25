# ----------------------------------------------------------------------------
# demo.toml   Datasheet test configuration of the channel
# ----------------------------------------------------------------------------
include = "signoff/demo.limits.toml"

[vars]
core = "osa_core"

[[bench]]
name    = "convert"
command = "python3 benches/channel.py convert"
cell    = ["osa_core", "clockgen", "comparator", "cdac"]

[[bench]]
name    = "offset"
command = "python3 benches/channel.py offset --schematic-core"
cell    = ["clockgen", "comparator", "cdac"]

[[bench]]
name    = "noise"
command = "python3 benches/noise.py"
cell    = ["osa_core"]

[[bench]]
name = "ota_loop"
deck = "benches/ota_loop.sp"

[[bench]]
name = "clockgen"
deck = "benches/clockgen.sp"

[[spec]]
name    = "codes_fast_cold"
figure  = "fastcold.code_error_lsb"
min     = -3.0
max     = 3.0
unit    = "LSB"
corners = ["ff_hot"]
at      = {temp = -40}
reason  = "the fast cold crossing"
about   = "Code error at ff, -40 C"

[[spec]]
name   = "phase_guards"
figure = "clockgen.guard_min_ns"
min    = 10.0
unit   = "ns"
about  = "Smallest phase guard"
