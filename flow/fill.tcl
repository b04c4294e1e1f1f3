# Filler cells before detailed routing

# Place the fillers before the router runs
# With this kit, fillers placed before detailed routing leave it clean, and the
# stock step after it then finds no room left.
filler_placement $::env(FILL_CELLS)
check_placement
