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
