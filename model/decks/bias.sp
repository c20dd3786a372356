* leith-rail model: bias cell alone, its unit current and the noise on nbias
.include %header
.include %netlist
.options sparse

vsup vdd 0 dc %vdd
xbias vdd 0 nbias pg leith_rail_bias

* one mirror unit as a probe of the unit current
vprobe probe 0 dc 0.5
xunit probe nbias 0 0 sky130_fd_pr__nfet_01v8 L=%unit_length W=%unit_width nf=1 ad=%unit_area as=%unit_area pd=%unit_perimeter ps=%unit_perimeter nrd=%unit_squares nrs=%unit_squares sa=0 sb=0 sd=0 mult=1 m=1

.control
option gminsteps=0
foreach supply %supplies
  alter vsup dc = $supply
  op
  let unit = -i(vprobe)
  let vres = v(xbias.src)
  echo "model: bias $supply $&v(nbias) $&unit $&vres"
end

* noise on nbias at the corner's supply
alter vsup dc = %vdd
alter vsup ac = 1
noise v(nbias) vsup dec 10 1 1meg
setplot previous
wrdata bias_noise.txt onoise_spectrum
.endc
.end
