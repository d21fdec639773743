set_layer_rc -layer Metal4 -resistance 6.0E-04 -capacitance 1.6E-04
set_layer_rc -layer Metal4 -resistance 6.0E-04 -capacitance 3.2E-04
