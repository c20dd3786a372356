# GDS of the drawn core, for its picture
addpath build/layout
load leith_rail_core
gds write build/layout/leith_rail_core.gds
quit -noprompt
