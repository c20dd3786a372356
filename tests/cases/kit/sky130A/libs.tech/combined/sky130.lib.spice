* made-up combined library: two sections, one corner factor
.lib tt
.param corner_factor=0.5
.include continuous/parameters_res_nom.spice
.endl tt

.lib ss
.param corner_factor=0.5
.include continuous/parameters_res_nom.spice
.endl ss
