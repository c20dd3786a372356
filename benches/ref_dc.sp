* leith-rail reference alone at the reset code: supply current and output after a supply ramp
.include ../spice/leith_rail_top.spice

vsup sup 0 pwl(0 0 100u {vdd})
rsup sup vdd 10

* trim pins at the reset code 10000, each through 10 kOhm: the rail stands in as a 1.0 V source
vrail rail 0 pwl(0 0 100u 1.0)
rtrim4 rail trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xref vdd 0 trim4 trim3 trim2 trim1 trim0 vref leith_rail_ref
cvref vref 0 0.2p

.control
option gminsteps=0
save i(vsup) v(vref) v(xref.src) v(xref.st)
tran 0.5u 1200u 0 0.5u

* generator alive, start-up released, resistor sane
meas tran src_v avg v(xref.src) from=1100u to=1200u
meas tran st_v avg v(xref.st) from=1100u to=1200u
let vres_max_v = vecmax(abs(v(xref.src)))
print src_v st_v vres_max_v

meas tran vref_early avg v(vref) from=1000u to=1100u
meas tran vref_v avg v(vref) from=1100u to=1200u
meas tran supply_avg avg i(vsup) from=1100u to=1200u
let settled_delta_mv = (vref_v - vref_early)*1e3
let iref_na = -supply_avg*1e9
print settled_delta_mv
if src_v gt 0.01 and src_v lt 0.2 and st_v lt 0.1 and vres_max_v lt 1 and abs(settled_delta_mv) lt 0.5
  print vref_v iref_na
else
  echo "vref_v = failed"
  echo "iref_na = failed"
end
.endc
.end
