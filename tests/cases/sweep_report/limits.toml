# sweep_report test: the rows that hold the limits
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[bench]]
name = "step"
deck = "tests/cases/sweep_report/step.sp"

[[spec]]
name = "window"
figure = "step.vout_mv"
min = 990
max = 1010
corners = ["tt", "ss_cold"]
samples = 20

[[spec]]
name = "headroom_low_supply"
figure = "step.headroom_mv"
min = 100
at = {vdd = 1.62}

[[spec]]
name = "undershoot"
figure = "step.undershoot_mv"
max = 150
at = {cload = ["100p", "500p"]}

[[spec]]
name = "undershoot_stretch"
figure = "step.undershoot_mv"
max = 100
stretch = true
at = {cload = ["100p", "500p"]}

[[spec]]
name = "small_step_undershoot"
figure = "step.undershoot_mv"
max = 50
at = {istep = "1m", cload = "500p"}

[[spec]]
name = "current_typical"
figure = "step.iq_ua"
max = 60
corners = ["tt"]
reason = "binds at typical only"
