# layer RC of a made-up platform, in kOhm and pF per um
set_layer_rc -layer Metal2 -resistance 2.5E-03 -capacitance 1.7E-04
set_layer_rc -layer Metal4 -resistance 6.0E-04 -capacitance 1.6E-04
set_wire_rc -signal -resistance 2.0E-03 -capacitance 1.7E-04
