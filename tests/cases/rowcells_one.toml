[library]
cells = ["gadice_1"]
lef = ["lef/{cell}.lef"]
