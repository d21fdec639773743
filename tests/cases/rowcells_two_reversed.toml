[library]
cells = ["gavote_1", "gadice_1"]
