# before global placement: column drivers kept

# Timing-driven global placement removes buffers, which would leave D driven straight from the column latch.
# The mark is set only now because global_connect skips instances marked dont_touch, and the grid step that
# connects the supplies comes after the floorplan.
set_dont_touch [get_cells column*_d]
