set_layer_rc -layer Metal4 -resistance 6.0E-04 -capacitance one.six
