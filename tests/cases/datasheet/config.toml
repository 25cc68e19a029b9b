# a small configuration for the datasheet table's tests
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "half_step"
figure = "sampler.half_step_mv"
min = 0.5
max = 0.7
unit = "mV"
