include = "signoff/limits.toml"

[[spec]]
name = "own_floor"
figure = "ring.floor"
min = 1
about = "a row of the project's own"
