include = "tests/cases/limits_nokit.toml"
name = "nokit"

[spice]
options = "gmin=1e-18"
