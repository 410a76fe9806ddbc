kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 80
unit = "mV"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 28
unit = "pJ/bit"
corners = ["tt"]
reason = "the specification sets energy at the typical corner only"

[[spec]]
name = "ber"
figure = "model.ber_decades"
min = 12
stretch = true
unit = "decades"

[[spec]]
name = "duty"
figure = "dcc.duty_pct"
min = 47
max = 53
unit = "%"
at = {duty_in = [40, 50, 60]}

[[spec]]
name = "zout_pd_mismatch"
figure = "zcal.zout_pd_ohm"
min = 45
max = 55
unit = "ohm"
samples = 5
