* leith-rail model: res_xhigh_po resistance against length, and its noise in .noise
.include %header
.options sparse

* two lengths at 0.1 V for the resistance line
vshort short 0 dc 0.1
xshort short 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=%short_length mult=1 m=1
vlong long 0 dc 0.1
xlong long 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=%long_length mult=1 m=1

* the long one again, fed through 1 TOhm, for its noise
vnoise feed 0 dc 0 ac 1
rfeed feed probe 1e12
xprobe probe 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=%long_length mult=1 m=1

.control
option gminsteps=0
op
let r_short = 0.1/(-i(vshort))
let r_long = 0.1/(-i(vlong))
echo "model: resistor $&r_short $&r_long"
noise v(probe) vnoise dec 1 1k 10k
setplot previous
let heard = onoise_spectrum[0]
echo "model: resistor_noise $&heard"
.endc
.end
