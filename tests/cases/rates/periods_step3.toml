step_ps = 3

[typ_1p20V_25C]
read_period_ps = 804
write_period_ps = 696
read_fails_by_cycle = 9
write_fails_by_cycle = 4
