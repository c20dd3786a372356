# made-up body counts that leave out leith_rail_pass
leith_rail_bias = 3
leith_rail_amp = 0
