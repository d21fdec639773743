# after the floorplan: words in their rows
source [file join [file dirname [info script]] place_array.tcl]
place_array $::env(ARRAY_CONFIG)
