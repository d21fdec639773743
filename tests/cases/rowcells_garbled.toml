[library
cells = ["gadice_1"
