garf_read_access_ns = 0.64
garf_sta_typ_path_access_ns = 0.6113
garf_read_period_ns = 0.702
garf_write_period_ns = 0.688
garf_area_um2 = 9870
garf_clock_cap_zeros_fF = 1500
garf_clock_cap_ones_fF = 1560
garf_clock_cap_fF = 1500
problems = 0
