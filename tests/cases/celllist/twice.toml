[library]
cells = ["hk_a", "hk_b", "hk_a"]
