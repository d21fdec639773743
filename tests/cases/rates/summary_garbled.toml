flops_read_access_ns = 0.95
flops_sta_typ_read_access_ns = 0.9
problems = 
