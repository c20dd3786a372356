* leith-rail quiescent current at no load, 1.4 and 1.8 V
.include ../../spice/leith_rail.spice

* one regulator at each supply
vlow sup_low 0 pwl(0 0 100u 1.4)
rlow sup_low vdd_low 10
vhigh sup_high 0 pwl(0 0 100u 1.8)
rhigh sup_high vdd_high 10
vref_source ref_ideal 0 1.0
rref_low ref_ideal vref_low 100k
rref_high ref_ideal vref_high 100k

xlow vdd_low 0 vref_low vout_low leith_rail
cl_low vout_low 0 5p
xhigh vdd_high 0 vref_high vout_high leith_rail
cl_high vout_high 0 5p

.control
save i(vlow) i(vhigh) v(vout_low) v(vout_high) v(xlow.xcore.nbias) v(xhigh.xcore.nbias)
tran 0.5u 800u 0 0.5u

* both alive and regulating
meas tran nbias_low avg v(xlow.xcore.nbias) from=600u to=800u
meas tran nbias_high avg v(xhigh.xcore.nbias) from=600u to=800u
meas tran vout_low_v avg v(vout_low) from=600u to=800u
meas tran vout_high_v avg v(vout_high) from=600u to=800u

meas tran supply_low avg i(vlow) from=600u to=800u
meas tran supply_high avg i(vhigh) from=600u to=800u
let iq_1v4_ua = -supply_low*1e6
let iq_1v8_ua = -supply_high*1e6
if nbias_low gt 0.2 and nbias_high gt 0.2 and abs(vout_low_v - 1) lt 0.1 and abs(vout_high_v - 1) lt 0.1
  let vout_1v4_v = vout_low_v
  let vout_1v8_v = vout_high_v
  print iq_1v4_ua iq_1v8_ua vout_1v4_v vout_1v8_v
else
  echo "iq_1v4_ua = failed"
  echo "iq_1v8_ua = failed"
end
.endc
.end
