flops_read_access_ns = 1.62
flops_sta_typ_path_access_ns = 0.9
flops_rd_clock_to_output_ns = 0.66
flops_sta_typ_read_access_ns = 0.9
flops_read_period_ns = 1.364
flops_write_period_ns = 1.182
flops_sta_typ_read_period_ns = 0.8025
flops_sta_typ_write_period_ns = 0.6951
flops_period_step_ns = 0.002
flops_read_fails_by_cycle = 11
flops_write_fails_by_cycle = 7
flops_area_um2 = 9876.5
flops_clock_cap_zeros_fF = 371
flops_clock_cap_ones_fF = 388
flops_clock_cap_fF = 371
flops_seconds_per_ns = 74.8
flops_transistors = 11452
problems = 1
