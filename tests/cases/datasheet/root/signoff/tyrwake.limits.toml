# made-up limits for the datasheet test
[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = { cwire = 0.15e-15, clane = 30e-15 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { cwire = 0.15e-15, clane = 30e-15 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { cwire = 0.15e-15, clane = 30e-15 }

[[spec]]
name = "range_low"
figure = "bands.fmin_ghz"
max = 4.0
unit = "GHz"
about = "Lowest frequency"

[[spec]]
name = "band_overlap"
figure = "bands.overlap_pct"
min = 15
unit = "%"
about = "Least overlap"

[[spec]]
name = "overlap_stretch"
figure = "bands.overlap_pct"
min = 30
unit = "%"
stretch = true
about = "Least overlap, stretch"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "Failed logic checks"
