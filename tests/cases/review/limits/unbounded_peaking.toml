# review case, limits with a peaking row that has no bound
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "peaking"
cell = "gaincell6"
figure = "ac.peaking_db"
unit = "dB"
