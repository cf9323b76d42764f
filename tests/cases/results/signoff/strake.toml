include = "signoff/limits.toml"

[[spec]]
name = "own_floor"
figure = "ring.floor"
min = 1
about = "a row of the project's own"

[library]
cells = ["bias", "ring"]

[[cell]]
name = "ring"
layout = "build/ring.gds"

[[bench]]
name = "ring"
cell = ["bias", "ring"]

[[bench]]
name = "pump"
cell = "bias"

[[bench]]
name = "model"
cell = ["bias", "ring"]

[[bench]]
name = "loop"
cell = ["bias", "ring"]

[[spec]]
name = "loop_lock"
figure = "loop.locked"
min = 1

[[spec]]
name = "loop_power"
figure = "loop.power_mw"
max = 14
corners = ["tt"]

[[spec]]
name = "loop_error"
figure = "loop.spe_ps"
max = 100
corners = ["ss_hot"]
