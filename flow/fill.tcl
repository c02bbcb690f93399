# Fill goes in before detailed routing, so the router works around the fill cells.
filler_placement $::env(FILL_CELLS)
check_placement
