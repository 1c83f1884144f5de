include = "tests/cases/datasheet/small.limits.toml"

[library]
cells = ["kudam_core", "kudam_bias"]

[[cell]]
name      = "kudam_core"
extracted = "build/extracted/kudam_core_merged.spice"

[[spec]]
name   = "startup"
figure = "startup.settle_ns"
max    = 1000.0
unit   = "ns"
about  = "Settled after the supply ramp"

[[spec]]
name   = "model_rx_compression"
figure = "rx_compression.model_ip1db_error_db"
max    = 2.0
unit   = "dB"
