# made-up body counts: three cells with resistors and one without
leith_rail_core = 4
leith_rail_bias = 3
leith_rail_amp = 0
leith_rail_pass = 2
