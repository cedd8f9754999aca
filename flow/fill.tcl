# Fill goes in before detailed routing so the router sees the fill cells' shapes.
filler_placement $::env(FILL_CELLS)
check_placement
