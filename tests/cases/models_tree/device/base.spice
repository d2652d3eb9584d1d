.param base_level = 1
