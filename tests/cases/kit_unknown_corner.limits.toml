kit = "ihp-sg13g2"

[[corner]]
name = "tt"
temp = 27

[[corner]]
name = "odd"
temp = 27
res = "xcs"
