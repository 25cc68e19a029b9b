kind = "models"

[[spec]]
name = "residual_offset"
figure = "trim.residual_mv"
max = 2
unit = "mV"
samples = 2
about = "magnitude of comparator offset at the code the search selects"

[[spec]]
name = "wake_up"
figure = "adc.wake_us"
max = 6
unit = "us"

[[spec]]
name = "model_sndr"
figure = "model.sndr_db"
min = 57
stretch = true
unit = "dB"
