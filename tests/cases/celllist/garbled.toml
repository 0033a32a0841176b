[library]
cells = ["hk_a", "hk_b"
layout = build/gds
