.param unused_level = 1
