# after the floorplan: words in their rows, column drivers kept
source [file join [file dirname [info script]] place_array.tcl]
place_array $::env(ARRAY_CONFIG)

# Timing-driven global placement removes buffers, which would leave D driven straight from the column latch.
set_dont_touch [get_cells column*_d]
