* leith-rail loop gain by double injection at the vout to vfb connection
.include ../spice/leith_rail.spice

* one copy, so both injections see the same mismatch draw and operating point
vsup sup 0 dc {vdd}
rsup sup vdd 10
vref_source ref_ideal 0 1.0
rref ref_ideal vref 100k
xdut vdd 0 vref vout vfb leith_rail_core

* injection: vfb = joint + vinj, iinj into the joint, sensed on both sides
vsense_out vout joint dc 0
vinj fb_side joint dc 0 ac 1
vsense_fb fb_side vfb dc 0
iinj 0 joint dc 0 ac 0
cl vout 0 5p

* bench sink on the amplifier's tail, off for the margins and 320 nA for the held-boost margins
iboost xdut.tail 0 dc 0

* load mirror
iload 0 load_gate dc 10u
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
* The loop gain is near 60 dB, so the default reltol leaves the gate's operating point loose
* enough to move the phase margin by half a degree.
option reltol=1e-5
* Source stepping for the operating point, not gmin stepping, whose steps through the kit's
* res_xhigh_po expression can overflow it (4.8e265 out of range for ^).
option gminsteps=0
save v(vout) v(joint) v(fb_side) i(vsense_out) i(vsense_fb) v(xdut.nbias) v(xdut.xbias_src) v(xdut.xpass_zero)

* The first pass reads the margins at rest; the second holds the tail at three times its rest
* current (160 nA), as the boost does in a large step, and prints phase_margin_boosted instead.
foreach held 0 1
  if $held eq 0
    set loads = ( 1u 3u 10u 30u 100u )
    alter iboost dc = 0
    set margin_name = phase_margin
  else
    set loads = ( 1u 100u )
    alter iboost dc = 320n
    set margin_name = phase_margin_boosted
  end
  foreach load $loads
  foreach cap 5p 50p
    echo "held $held: load $load, rail capacitance $cap"
    alter iload dc = $load
    alter cl = $cap

    * closed-loop operating point, checked before the sweeps use it
    op
    let nbias_v = v(xdut.nbias)
    let vres_max_v = v(xdut.xbias_src)
    let vout_v = v(vout)
    let vrz_v = v(xdut.xpass_zero) - vout_v
    print nbias_v vres_max_v vout_v vrz_v
    set healthy = 1
    if nbias_v lt 0.2 or nbias_v gt 0.8 or vres_max_v gt 1 or abs(vrz_v) gt 0.1 or abs(vout_v - 1) gt 0.1
      set healthy = 0
    end

    * voltage injection, then current injection on the same operating point
    alter vinj acmag = 1
    alter iinj acmag = 0
    ac dec 20 1 100meg
    let tv = -v(joint)/v(fb_side)
    set voltage_plot = $curplot
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 20 1 100meg
    let ti = -i(vsense_out)/i(vsense_fb)
    let tv = {$voltage_plot}.tv
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)
    let magnitude_db = db(loop_gain)
    let phase_deg = cph(loop_gain)*180/pi

    * low-frequency gain, negative where the feedback is positive
    let loop_gain_db = magnitude_db[0]
    let positive = real(loop_gain[0]) gt 0
    if not positive
      let loop_gain_db = -loop_gain_db
    end
    print loop_gain_db

    * crossover and the phase there
    meas ac unity_gain when magnitude_db=0 fall=1
    meas ac unity_phase find phase_deg at=$&unity_gain
    let unity_gain_khz = unity_gain/1e3
    let margin = 180 + unity_phase
    if $healthy and loop_gain_db gt 20
      echo "$margin_name = $&margin"
      if $held eq 0
        print unity_gain_khz
      end
    else
      echo "$margin_name = failed"
      if $held eq 0
        echo "unity_gain_khz = failed"
      end
    end
  end
  end
end
.endc
.end
