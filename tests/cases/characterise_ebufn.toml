# the kit's three-state buffer, active-low enable, for the characteriser tests
kind = "combinational"
inputs = ["A", "TE_B"]
outputs = ["Z"]
functions = { Z = "A" }
three_state = { Z = "TE_B" }
