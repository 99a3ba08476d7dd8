# Fill ahead of detailed routing
# The router then sees the fill cells, so its final check covers the filled rows. The stock fill
# step after routing finds no free site left and adds nothing.
filler_placement $::env(FILL_CELLS)
check_placement
