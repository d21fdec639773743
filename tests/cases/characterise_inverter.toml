# inverter for the characteriser tests
kind = "combinational"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }
