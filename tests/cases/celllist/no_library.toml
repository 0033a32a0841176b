[[cell]]
name = "hk_a"
