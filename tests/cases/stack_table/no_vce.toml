# A limits file with corners and a row, but no vce_* row: vce_limit must fail on it.
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[spec]]
name = "power"
figure = "decide.power_mw"
max = 4.0
