[library]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "gadice_1"
