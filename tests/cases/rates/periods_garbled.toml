step_ps = 2

[typ_1p20V_25C
read_period_ps = 804
write_period_ps = 696
