filler_placement $::env(TRIM_FILL_CELLS)
check_placement
