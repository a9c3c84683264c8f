# Results table test limits

kind = "models"
kit = "sky130"

[models]
note = "read past, not used"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

# Limit forms

[[spec]]
name = "two_sided"
figure = "trim.gain_db"
min = -0.5
max = 0.5
unit = "dB"
about = "both limits, values on two netlists"

[[spec]]
name = "min_only"
figure = "cmfb.pm_deg"
min = 45
unit = "deg"
about = "lower limit only, value exactly on it"

[[spec]]
name = "max_only"
figure = "range.f0_low_hz"
max = 200
unit = "Hz"
about = "upper limit only, value just past it"

[[spec]]
name = "no_unit"
figure = "trim.q"
min = 0.9
max = 1.1
about = "no unit, value exactly on the upper limit"

# Other keys

[[spec]]
name = "seeds"
figure = "trim.gain_db"   # same figure as two_sided
min = -0.5
max = 0.5
unit = "dB"
samples = 3
corners = ["tt", "ss_cold"]
reason = "a # inside a string is not a comment"
about = "mismatch samples, one just past the upper limit"

[[spec]]
name = "leakage"
figure = "leak.leak_pct"
max = 1
unit = "%"
at = { temp = 70 }
about = "condition in the where column"

[[spec]]
name = "blank"
figure = "thd.thd_db"
max = -40
unit = "dB"
about = "one value could not be measured"

[[spec]]
name = "idle"
figure = "model.f0_err_pct"
min = -3
max = 3
unit = "%"
about = "no line in the values"

[[spec]]
name = "stretch_met"
figure = "dr.dr_db"
min = 50
unit = "dB"
stretch = true
about = "stretch goal reached"

[[spec]]
name = "stretch_missed"
figure = "dr.dr_db"
min = 50
unit = "dB"
stretch = true
about = "stretch goal not reached"
