* leith-rail standing alone: supply current at no load after start-up, trim pins at the reset code
.include ../spice/leith_rail_top.spice

vsup sup 0 pwl(0 0 100u {vdd})
rsup sup vdd 10

* trim pins at the reset code 10000, each through 10 kOhm: a 1 bit from the rail, a 0 bit from vss
rtrim4 vout trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vout vout leith_rail_top
cl vout 0 5p

.control
option gminsteps=0
save i(vsup) v(vout) v(xdut.xcore_nbias) v(xdut.xcore_xbias_src) v(xdut.xcore_xpass_zero) v(xdut.xref_src)
tran 0.5u 800u 0 0.5u

* both biases alive and their resistors sane
meas tran nbias_v avg v(xdut.xcore_nbias) from=600u to=800u
meas tran ref_src_v avg v(xdut.xref_src) from=600u to=800u
let vres_max_v = vecmax(abs(v(xdut.xcore_xbias_src)))
let vref_res_max_v = vecmax(abs(v(xdut.xref_src)))
let vrz_max_v = vecmax(abs(v(xdut.xcore_xpass_zero) - v(vout)))
print vres_max_v vref_res_max_v vrz_max_v ref_src_v

* supply current after start-up, counted only while regulating
meas tran supply_avg avg i(vsup) from=600u to=800u
meas tran vout_v avg v(vout) from=600u to=800u
let iq_ua = -supply_avg*1e6
if nbias_v gt 0.2 and ref_src_v gt 0.01 and ref_src_v lt 0.2 and vres_max_v lt 1 and vref_res_max_v lt 1 and vrz_max_v lt 2 and abs(vout_v - 1) lt 0.1
  print iq_ua
else
  echo "iq_ua = failed"
end
.endc
.end
