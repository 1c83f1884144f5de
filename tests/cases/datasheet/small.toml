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
