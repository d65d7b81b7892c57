include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "rf_out_peak"
figure = "powerdown.rf_out_peak_mv"
max = 50
unit = "mV"
