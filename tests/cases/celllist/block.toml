[library]
cells = ["hk_b", "hk_top", "hk_path", "hk_block"]

[[cell]]
name   = "hk_top"
layout = ""

[[cell]]
name   = "hk_path"
layout = ""

[[cell]]
name   = "hk_block"
layout = ""
