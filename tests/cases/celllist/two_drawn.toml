[library]
cells = ["hk_a", "hk_b", "hk_top"]

[[cell]]
name   = "hk_top"
layout = ""

[[cell]]
name       = "hk_b"
parasitics = "c"
