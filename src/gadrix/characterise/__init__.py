"""Cell characterisation with ngspice for the gadrix Liberty files."""
