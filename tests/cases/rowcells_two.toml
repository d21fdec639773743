[library]
cells = ["gadice_1", "gavote_1"]
