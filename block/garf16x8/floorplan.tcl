# after the floorplan: words in their rows, read drivers released
source [file join [file dirname [info script]] place_array.tcl]
place_array $::env(ARRAY_CONFIG)

unset_dont_touch [get_cells {word*_driver* column*_group}]
