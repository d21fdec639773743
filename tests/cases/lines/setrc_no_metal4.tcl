set_layer_rc -layer Metal3 -resistance 1.5E-03 -capacitance 1.8E-04
