kit = "ihp-sg13g2"

[[corner]]
name = "nominal"
process = "tt"
temp = 27

[[corner]]
name = "hot_mixed"
process = "ss"
temp = 85
res = "wcs"
cap = "bcs"

[[corner]]
name = "cold_mixed"
process = "ff"
temp = -40
res = "bcs"
cap = "wcs"

[[corner]]
name = "typical_hot"
process = "tt"
temp = 125
