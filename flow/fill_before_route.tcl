# Fillers go in ahead of the detailed router so that it routes around them, which kept them clean.
filler_placement $::env(FILL_CELLS)
check_placement
