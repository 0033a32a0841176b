[library]
cells = ["hk_a"]

[[cell]]
name   = "hk_gone"
layout = ""
