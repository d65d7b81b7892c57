# Datasheet table test rows
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 1.7
temp = -40

[[corner]]
name = "ff_85"
process = "ff"
vdd = 1.9
temp = 85

[[spec]]
name = "s21_min"
figure = "sparams.s21_min_db"
min = 5.5
unit = "dB"

[[spec]]
name = "s21_ripple"
figure = "sparams.s21_ripple_db"
max = 2.0
unit = "dB"

[[spec]]
name = "trim"
figure = "trim.s21_2g_db"
min = 6.25
max = 7.75
unit = "dB"

[[spec]]
name = "trim_mismatch"
figure = "trim.s21_2g_db"
min = 6.25
max = 7.75
samples = 3
unit = "dB"

[[spec]]
name = "power"
figure = "sparams.supply_mw"
max = 50
unit = "mW"
corners = ["tt_27"]

[[spec]]
name = "model_s21"
figure = "model.s21_error_db"
max = 0.5
unit = "dB"

[[spec]]
name = "pd_current"
figure = "powerdown.ipd_ua"
max = 5
unit = "uA"
corners = ["ff_85"]
stretch = true
