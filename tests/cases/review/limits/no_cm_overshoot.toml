# review case, limits with no cm_overshoot row
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "dm_overshoot"
cell = "gaincell6"
figure = "step.dm_overshoot_pct"
max = 20
unit = "%"
