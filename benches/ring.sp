* leith-rail ringing after a 10% load step, 100 ns edges, from the closed-loop operating point
.include ../spice/leith_rail.spice

vsup sup 0 dc {vdd}
rsup sup vdd 10
vref_source ref_ideal 0 1.0
rref ref_ideal vref 100k
xdut vdd 0 vref vout leith_rail
cl vout 0 5p

* load mirror; its bench current steps by 10% at 20 us
iload 0 load_gate pwl(0 10u 20u 10u 20.1u 11u)
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
* Source stepping for the operating point, not gmin stepping, whose steps through the kit's
* res_xhigh_po expression can overflow it (4.8e265 out of range for ^).
option gminsteps=0
save v(vout) v(xdut.xcore.nbias) v(xdut.xcore.xbias_src) v(xdut.xcore.xpass_zero)

foreach load 1 10 100
  foreach cap 5p 50p
    echo "load $load uA, rail capacitance $cap"
    let low = $load*1e-6
    let high = 1.1*low
    alter @iload[pwl] = [ 0 $&low 20u $&low 20.1u $&high ]
    alter cl = $cap
    tran 20n 220u 0 20n

    * bias alive, resistor sane, and the rail still before the step
    meas tran nbias_v min v(xdut.xcore.nbias) from=0 to=220u
    let vres_max_v = vecmax(v(xdut.xcore.xbias_src))
    let vrz_max_v = vecmax(abs(v(xdut.xcore.xpass_zero) - v(vout)))
    meas tran before_early avg v(vout) from=5u to=12u
    meas tran before_late avg v(vout) from=12u to=19u
    let settled_delta_uv = (before_late - before_early)*1e6
    print vres_max_v vrz_max_v settled_delta_uv

    * ring decay, read on the output's slope
    * The global loop's slow recovery runs under the ring and can hide or invent an overshoot
    * about the final level, but it barely moves the slope. The decay is the second rising-slope
    * peak over the first, one ring period apart, which for a ring about a fixed level equals
    * the second undershoot over the first. The slope's zero crossings bound the peaks: the first
    * dip's bottom, the rebound's top and the next dip's bottom.
    meas tran final avg v(vout) from=200u to=220u
    let deviation = v(vout) - final
    meas tran first_peak min deviation from=20u to=220u
    let slope = deriv(v(vout))
    let decay_ratio = 0
    let bottom_at = -1
    let top_at = -1
    let next_bottom_at = -1
    meas tran bottom_at when slope=0 rise=1 td=20.1u
    if bottom_at gt 0
      meas tran top_at when slope=0 fall=1 td=$&bottom_at
    end
    if top_at gt 0
      meas tran next_bottom_at when slope=0 rise=1 td=$&top_at
    end
    if next_bottom_at gt 0
      meas tran first_rise max slope from=$&bottom_at to=$&top_at
      meas tran second_rise max slope from=$&next_bottom_at to=220u
      let decay_ratio = second_rise/first_rise
    end

    * peak-to-peak over the last 40 us of the window
    meas tran tail_high max v(vout) from=180u to=220u
    meas tran tail_low min v(vout) from=180u to=220u
    let tail_pp_uv = (tail_high - tail_low)*1e6
    let first_peak_mv = -first_peak*1e3

    if nbias_v gt 0.2 and vres_max_v lt 1 and vrz_max_v lt 2 and abs(before_late - 1) lt 0.1 and abs(settled_delta_uv) lt 100
      print first_peak_mv decay_ratio tail_pp_uv
    else
      echo "first_peak_mv = failed"
      echo "decay_ratio = failed"
      echo "tail_pp_uv = failed"
    end
  end
end
.endc
.end
