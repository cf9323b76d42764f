kind = "models"
kit = "sky130"

[[spec]]
name = "band_high"
figure = "ring.high_ghz"
min = 1.05
unit = "GHz"
about = "highest frequency of the fastest band, over the usable control range"

[[spec]]
name = "lock_typical"
figure = "loop.locked"
min = 1
about = "transistor loop reaches and holds lock from preset codes and a phase error"

[[spec]]
name = "lock_corners"
figure = "loop.locked"
min = 1
about = "transistor loop reaches and holds lock from preset codes and a phase error"
