.param fet_width = 1
