# Fill cells go in ahead of the detailed router, so that its violation count covers them. The stock
# flow places them after routing, where nothing checks them again.
filler_placement $::env(FILL_CELLS)
check_placement
