[[spec]]
name = "block_overlap"
figure = "ring.overlap_pct"
min = 10
unit = "%"
about = "overlap of the drawn block"
