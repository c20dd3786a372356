* leith-rail quiescent current, no load, after start-up
.include ../spice/leith_rail.spice

* supply ramp and reference
vsup sup 0 pwl(0 0 100u {vdd})
rsup sup vdd 10
vref_source ref_ideal 0 1.0
rref ref_ideal vref 100k

xdut vdd 0 vref vout leith_rail
cl vout 0 5p

.control
save i(vsup) v(vout) v(xdut.xcore.nbias) v(xdut.xcore.xbias_src) v(xdut.xcore.xpass_zero)
tran 0.5u 800u 0 0.5u

* bias alive and resistor sane
meas tran nbias_v avg v(xdut.xcore.nbias) from=600u to=800u
let vres_max_v = vecmax(v(xdut.xcore.xbias_src))
let vrz_max_v = vecmax(abs(v(xdut.xcore.xpass_zero) - v(vout)))
print vres_max_v vrz_max_v

* supply current after start-up, counted only while regulating
meas tran supply_avg avg i(vsup) from=600u to=800u
meas tran vout_v avg v(vout) from=600u to=800u
let iq_ua = -supply_avg*1e6
if nbias_v gt 0.2 and vres_max_v lt 1 and vrz_max_v lt 2 and abs(vout_v - 1) lt 0.1
  print iq_ua
else
  echo "iq_ua = failed"
end
.endc
.end
