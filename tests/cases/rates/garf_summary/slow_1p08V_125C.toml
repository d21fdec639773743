garf_read_access_ns = 1.05
garf_sta_typ_path_access_ns = 0.6113
garf_read_period_ns = 1.152
garf_write_period_ns = 1.128
garf_area_um2 = 9870
garf_clock_cap_zeros_fF = 1490
garf_clock_cap_ones_fF = 1555
garf_clock_cap_fF = 1490
problems = 0
