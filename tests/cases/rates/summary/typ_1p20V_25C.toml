flops_read_access_ns = 0.78
flops_sta_typ_path_access_ns = 0.9
flops_rd_clock_to_output_ns = 0.42
flops_sta_typ_read_access_ns = 0.9
flops_read_period_ns = 0.804
flops_write_period_ns = 0.696
flops_sta_typ_read_period_ns = 0.8025
flops_sta_typ_write_period_ns = 0.6951
flops_period_step_ns = 0.002
flops_read_fails_by_cycle = 11
flops_write_fails_by_cycle = 7
flops_area_um2 = 9876.5
flops_clock_cap_zeros_fF = 400
flops_clock_cap_ones_fF = 420
flops_clock_cap_fF = 400
flops_seconds_per_ns = 61.2
flops_transistors = 11452
problems = 0
