[[spec]]
name = "band_high"
figure = "ring.high_ghz"
min = 1.05
unit = "GHz"
about = "highest frequency of the fastest band"

[[spec]]
name = "spread"
figure = "pump.spe_ps"
max = 100
unit = "ps"
corners = ["ss_hot"]
about = "worst sample"

[[spec]]
name = "jitter"
figure = "model.rj_ps"
max = 12
unit = "ps"
corners = ["tt"]
about = "jitter"
