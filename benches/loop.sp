* leith-rail loop gain by double injection at the vout to vfb connection
.include ../spice/leith_rail.spice

* voltage injection copy: vfb = vout + vinj
vsup_v sup_v 0 dc {vdd}
rsup_v sup_v vdd_v 10
vref_v ref_v 0 1.0
rref_v ref_v vref_v 100k
xv vdd_v 0 vref_v vout_v vfb_v leith_rail_core
vinj vfb_v vout_v dc 0 ac 1
cl_v vout_v 0 5p
iload_v 0 gate_v dc 10u
rload_v gate_v 0 100meg
xload_v_in gate_v gate_v 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_v_out vout_v gate_v 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* current injection copy: iinj into the joint, sensed on both sides
vsup_i sup_i 0 dc {vdd}
rsup_i sup_i vdd_i 10
vref_i ref_i 0 1.0
rref_i ref_i vref_i 100k
xi vdd_i 0 vref_i vout_i vfb_i leith_rail_core
vsense_out vout_i joint_i dc 0
vsense_fb joint_i vfb_i dc 0
iinj 0 joint_i dc 0 ac 1
cl_i vout_i 0 5p
iload_i 0 gate_i dc 10u
rload_i gate_i 0 100meg
xload_i_in gate_i gate_i 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_i_out vout_i gate_i 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(vout_v) v(vfb_v) i(vsense_out) i(vsense_fb) v(vout_i)
+ v(xv.nbias) v(xi.nbias) v(xv.xbias.src) v(xi.xbias.src)

foreach load 1u 3u 10u 30u 100u
  foreach cap 5p 50p
    echo "load $load, rail capacitance $cap"
    alter iload_v dc = $load
    alter iload_i dc = $load
    alter cl_v = $cap
    alter cl_i = $cap

    * closed-loop operating point, checked before the sweep uses it
    op
    set healthy = 1
    foreach copy v i
      let nbias_v = v(x{$copy}.nbias)
      let vres_max_v = v(x{$copy}.xbias.src)
      let vout_v = v(vout_$copy)
      print nbias_v vres_max_v vout_v
      if nbias_v lt 0.2 or vres_max_v gt 1 or abs(vout_v - 1) gt 0.1
        set healthy = 0
      end
    end

    * T = (Tv Ti - 1)/(Tv + Ti + 2), positive at DC for negative feedback
    * The sweep solves the same operating point again from the same start.
    ac dec 20 1 100meg
    let tv = -v(vout_v)/v(vfb_v)
    let ti = -i(vsense_out)/i(vsense_fb)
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
    let phase_margin = 180 + unity_phase
    if $healthy and loop_gain_db gt 20
      print phase_margin unity_gain_khz
    else
      echo "phase_margin = failed"
      echo "unity_gain_khz = failed"
    end
  end
end
.endc
.end
