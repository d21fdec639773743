# Committed read periods for the timing check's cases, at the read period limits.
step_ps = 2

[typ_1p20V_25C]
read_period_ps = 770

[slow_1p08V_125C]
read_period_ps = 1261
