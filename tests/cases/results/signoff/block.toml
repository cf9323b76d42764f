include = "signoff/block.limits.toml"

[library]
cells = ["ring"]
layout = "build/{cell}.gds"

[[bench]]
name = "ring"
cell = "ring"
