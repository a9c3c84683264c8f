# Garbled limits

[[spec]]
name = "two_sided"
figure = "trim.gain_db"
min = -0.5
max = 0.5
unit = "dB"

[[spec]]
figure = "cmfb.pm_deg"
min = 45
unit = "deg"
