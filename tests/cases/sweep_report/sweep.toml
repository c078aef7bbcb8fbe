# sweep_report test: a crossing more, and a row for each figure
include = "tests/cases/sweep_report/limits.toml"

[[corner]]
name = "ss_cold_1v98"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "step.vout_mv"
figure = "step.vout_mv"
stretch = true

[[spec]]
name = "step.headroom_mv"
figure = "step.headroom_mv"
stretch = true

[[spec]]
name = "step.undershoot_mv"
figure = "step.undershoot_mv"
stretch = true

[[spec]]
name = "step.iq_ua"
figure = "step.iq_ua"
stretch = true
