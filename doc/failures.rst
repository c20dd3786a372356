Design failures
===============

Each entry gives what failed, why, and what was changed.

Start-up leaker current
-----------------------

The bias cell's start-up was first drawn with a weak always-on pfet leaker of about 10 nA that
charges the injector's gate while the core is off. No pfet_01v8 gives that current from a gate
at vss: the longest model bin is L = 20 um, and a 0.42 um by 20 um device carries 0.49 to
0.61 uA at 1.8 V over the corners (runs/leaker_current, schematic). A first try at
L = 100 um stopped ngspice with "could not find a valid modelname", since no bin covers it.

Fix: the leaker is now an off pfet_01v8 (gate at vdd, 0.42 um by 0.15 um), which leaks 46 pA
at tt and 6.7 nA at ff 70 C, so it costs nothing in the quiescent budget. It alone is far too
weak at ss 0 C (0.2 pA), so a 5 um by 5 um MIM capacitor from vdd couples the supply ramp onto
the injector's gate, and the sense devices pull that node low once the core runs. A supply ramp
much slower than 100 us, where only the leakage is left to start the core at ss 0 C, has not
been simulated.

Sizing run stopped by a resistor node
-------------------------------------

The first sizing run (runs/size_stopped, its record up to generation 1) stopped in generation 2
on an ngspice error. In the load-step transient of one candidate, one mismatch copy's bias
resistor chain went singular ("check node x6.xbias.r1") and the kit's res_xhigh_po voltage
expression overflowed ("1.29452e+175, 2 out of range for ^"). The sizing stops on any failed
run, as it must, so the record kept what was written up to then.

Fix: the sizing decks add 1 TOhm from every node to ground (rshunt). The same deck then ran to
the end, and the copy's quiescent current moved by 0.3 nA (0.06%). The product netlists and
the benches have no such option.

Current-injection sign in the sizing
------------------------------------

The sizing run in runs/size_unverified was made with the current-injection ratio of the double
injection taken with the wrong sign (Ti = -i_out/i_vfb for currents that both leave the joint).
vfb is a gate, so Ti is above 1e3 over the whole sweep and T is close to Tv either way. Recomputed
from the columns of the first tt deck of that run, the phase margin of three copies moved by
0.04 degrees. The sign was fixed in sizing.evaluate.loop_gain before runs/size_first_release was started, and tests/test_evaluate.py now
holds a loaded loop with a known answer that the swapped sign fails.

Pass leakage at ff_hot and 1 uA
-------------------------------

The first complete sizing run (runs/size_unverified) chose a pass device of 8 x 63.87 um at the
minimum L of 0.15 um. On the schematic at ff_hot (signoff run of those sizes) the output sat at
1.0208 V at 1 uA, so startup_final missed its 1.02 V limit and the loop bench found only
18.8 dB of loop gain at 1 uA, too little to print a phase margin. The off-state leakage of a
0.15 um pfet_01v8 at ff and 70 C is 1.4 nA per um at Vsd = 0.8 V (runs/pass_length, schematic),
so 511 um leaks 0.7 uA. The pass device then needs only 44 mV of Vsg to carry the 1 uA load
and the bleed, and the gate rises to 1.756 V, where the amplifier's lvt output device is out of
saturation and the loop gain collapses.

Fix: the pass device is drawn at L = 0.18 um. There it leaks 176 times less at ff 70 C and
carries 3.1 times less at ss 0 C with Vsg = 0.8 V, so the sizing's width range was raised to
80 to 300 um per unit. L = 0.20 um would cost another factor of 1.6 in on-current, and the
gate margin at ss_cold is the limit on that.

Sizing ranked a candidate on tt alone
-------------------------------------

In the same run the chosen candidate had never been simulated at ss_cold or ff_hot. Only two
candidates a generation were sent to the corners, and one that was not sent kept its tt cost,
which can be lower than any corner-checked cost, so it became the best. Its own decks at
ff_hot would have shown the 1.02 to 1.04 V output above at 1 uA. Fix: every candidate whose tt
cost would enter the elite now gets the second batch and both extreme corners, with no cap, so
a cost from tt alone always ranks behind the corner-checked elite.

Start-up that depended on the supply's slope
--------------------------------------------

The first start-up pulled its injector's gate up with an off pfet and a 5 um by 5 um MIM kick
from vdd. With the supply already at 1.4 V at ss_cold and the bias nodes held in the zero-current
state through the operating point, st peaked at 0.15 V when released, the injector never
conducted, and the core started from its own leakage only after about 0.2 s. On a 100 ms ramp
the kick does nothing either. A supply slope is not something the harvester guarantees.

Fix: st is pulled up by 16 pfet_01v8 devices of 0.42 um by 19.5 um in series, gates at vss. The
stack is a channel current, not a leak, so it works at any supply slope. It carries about
34 nA at tt into st while the core is off, and six bias units (about 80 nA at tt) hold st near
10 mV once the core runs, so the injector is then off and the stack's current is counted in
the quiescent current (0.372 uA at tt on the schematic, signoff sim quiescent). The static_start
bench now holds the zero-current state through the operating point and releases it at t = 0.
With the injector's drain moved off pg the bias never starts, so the bench can tell.

Sizing run stopped by a pair unit below the least width
-------------------------------------------------------

When the input pair was split into two units a side for the common-centroid layout, each unit
became W = pair_w/2 while the gene's lower bound stayed at 0.5 um. The next sizing run
(runs/size_unit_width) drew a candidate with 0.385 um units in its first generation, and
ngspice stopped with "could not find a valid modelname", since no nfet_01v8 bin covers that
width. Fix: the lower bound of pair_w is 0.9 um.

Trapezoidal ringing on a released node
--------------------------------------

The first static_start bench read the bias current as the current of the 0.4 V source that
holds the copied tail unit's drain. After the nodes forced by .ic were released, the
trapezoidal rule left a ringing of about 50 nA on that current, which never decayed, so its
average was right but every level-crossing measure failed. The bench now integrates with Gear.

Resistor expression overflow in the extracted core
--------------------------------------------------

On the extracted core the loop bench stopped in one of 30 mismatch samples at ff_hot
("7.31062e+247, 2 out of range for ^", three times at 3 uA). While ngspice solved the new
operating point after a load change, a Newton step sent a bias resistor segment's voltage far
out, and the kit's res_xhigh_po body expression squares it. The same run went through in
ngspice's default mode and in the schematic, so it is a matter of the iteration's path, not of
the circuit. A related false state came up in the first static_start run on the extracted bias
cell, where src settled at 3e7 V after the release (the bench's resistor check caught it).

First fix, withdrawn: both sign-off configurations set rshunt=1e12, 1 TOhm from every node to
ground, as the sizing decks do. With the shunt in place, the loop bench's operating point at tt
(sample 25) and at ff_hot with scaled resistors (sample 6) settled in a false state with the Rz
node near 2e8 V: the shunt gives the resistor's expression, which has a negative-resistance
branch far out, a second crossing to land on.

Fix: no shunt in the sign-off configurations. The loop, psrr, load_step and ring benches take
their operating point by source stepping (option gminsteps=0) instead of gmin stepping, and every
bench checks the Rz node: within 0.1 V of vout at the operating point, within 2 V over a
transient, or the bench prints failed. The static_start bench also takes 10 ns steps, with which
the release no longer trips the resistor. The sizing decks keep the shunt; the sign-off benches,
which have none, judge the sizes it chose.

Ring read about the final level
-------------------------------

With the sizes of runs/size, the first ring bench printed a decay of 0.34 on the extracted core
at every corner, over row ring_decay's 0.25. It took the second undershoot over the first, both
about the level at the end of the window. Below the 1.5 MHz ring of the pass device's local loop
sits the global loop's slow recovery of about 2.5 mV, which pushed the rebound above or below that
level. With Rz shortened from 59 to 40 um the ring hardly changed, yet the bench read 0
(runs/ring_measure).

Fix: the bench reads the ring on the output's slope, the second rising-slope peak over the first,
on which the slow recovery hardly shows. The worst decay on the extracted core is then 0.185 at
tt, 0.170 at ss_cold and 0.167 at ff_hot (signoff sim ring), and the drawn Rz stays.

Resistor bodies silent in .noise
--------------------------------

The kit's res_xhigh_po body is a resistor whose value is an expression of its own voltage, and
ngspice gives such a resistor no noise. The model bench's resistor deck puts a 100 um strip
through 1 TOhm and reads 1.7% of the thermal noise of its resistance at tt (figure
kit_resistor_noise_ratio of the model bench), which is the noise of the two heads alone. Without
a fix, a .noise run of the regulator would leave out the bias resistor and Rz, and so would a
noise estimate built from the blocks.

Fix: the model bench copies the netlists and adds beside every res_xhigh_po strip a current
source of the body's thermal noise (a resistor of the body's value read through a 0 V source and
a CCCS across the strip). The block decks and the regulator's own .noise run both read that copy.
Every deck of the model bench sets option sparse, because KLU breaks .noise in this ngspice, and
a log that names KLU fails the bench.

Boost detectors fighting over the pass gate
-------------------------------------------

The first boost drove the pass gate directly: a dip detector pulled it down and a rise detector
pulled it up, each through a comparator into a pull device of up to a hundred microamps. On the
1 to 100 uA step the pull-down overshot the rail to 1.8 V into 5 pF, the rise detector then
pulled the gate back, and the two took turns for several microseconds (runs/boost, attempt 1,
schematic at tt). Weaker pull devices only slowed the fight.

Fix: the detectors no longer touch the gate. Either one pulls a single node (kick) high, and kick
turns on the tail of a small auxiliary amplifier whose pair, like the error amplifier's, decides
from vfb and vref which way to drive the gate. The undershoot fell from 498 to 136 mV (5 pF, tt).

A dip detector referred to vdd
------------------------------

A pfet detector whose gate is coupled from vfb compares vdd with vfb, so a rising supply looks to
it like a falling rail: on the supply step it would pull the pass gate down while the gate must
follow vdd up. The dip detector is a common-gate nfet referred to vss instead (MD4, with its
source coupled from vfb), so supply edges do not trip it.

One wide load in place of equal units
-------------------------------------

A sweep gave each detector's load as one pfet of 1.68 um in place of four units of 0.42 um. That
width falls in another model bin, the load carried less than the detector's rest current, both
detectors sat tripped at rest, and the auxiliary amplifier drew 5 uA without any step. The loads
are repeated units of the pb reference's own size, as every ratio in the cell is.

The common gate's bias followed its source
------------------------------------------

With the references cut to 1.5 nA to save quiescent current, vb of the common-gate dip detector
is a 24 MOhm node, and MD4's gate capacitance dragged it down with ds. The detector lost most of
its swing and the undershoot into 5 pF rose from 137 to 221 mV at tt. C3 (0.29 pF) holds vb
still, and the undershoot came back to 136 mV (runs/boost, attempts 6 and 7).

Rise detector with a long memory
--------------------------------

With a 1.6 pF rise coupler the diode at uu follows a step of vfb only after tens of microseconds,
so au stayed low for as long as the rail stayed above its level after the 100 to 1 uA step. The
auxiliary amplifier kept pulling the gate up, the gate wound up to 1.65 V and the rail then fell
below 1 V, so the recovery into 50 pF took 15 us. A 0.29 pF coupler keeps the memory near a
microsecond and the recovery at 8.5 us (tt) and 8.1 us (ss_cold).

The boost on its own layout
---------------------------

The drawn boost misses by far more than its schematic did: 332 mV of undershoot into 5 pF at tt
against 136 mV. Its detectors run on 1.5 to 6 nA, and the drawn cell routes au, ad, uu, pb and
adrain through channels that put 60 to 80 fF on each, so every trip comes a microsecond or more
late; the schematic with those wire loads added reads 309 mV (runs/boost, attempt 9). A stronger
kick discharge, stronger loads and shorter wires on the comparator nodes alone did not recover it
(attempts 10 to 13). The boost's rows stand in signoff/pending.

Regulation run lost to Rz's resistor model
------------------------------------------

With the boost in place, one of 30 mismatch samples of the regulation bench at tt ran away during
the supply ramp: vout rose to 2.69 V and the node between Cm and Rz to 350 kV, which no circuit
fed from 1.8 V can do. The kick that the ramp trips moves the pass gate fast, and at the bench's
0.5 us step the kit's res_xhigh_po expression diverged (the false operating point of hundreds of
volts that the tool notes warn of); the bench's resistor check caught it and the output rows
failed. At 0.2 us every one of 30 samples at tt runs clean, and so do the corners in the
sign-off run.

Brown-out left open
-------------------

The drawn boost does not hold the brown-out. During a dip to 0.6 V nbias falls to about 0.26 V,
the kick's nbias sinks cannot discharge it, and the auxiliary amplifier holds the gate low, so on
the return the rail follows vdd to 1.35 to 1.39 V; the same kick raises the start-up overshoot to
345 to 361 mV. The auxiliary amplifier's pull-up is its pfet mirror, which needs about 1.3 V of
supply, while its pull-down (MA2) works from far less. With the mirror in lvt pfets the kicked
amplifier held the rail at 1.03 to 1.06 V after the dip to 0.6 V and kept the start-up overshoot
under 90 mV on the extracted core, but that mirror leaks at 70 C (below), so it was not kept.
After the dip to 1.0 V the bias stays alive and kick is low when the supply returns, and the rise
detector trips only once the rail has followed vdd by about 190 mV. The rows brownout_peak,
boost_release_brownout, startup_peak and line_step stand in signoff/pending (runs/boost,
attempts 14 to 18).

The lvt mirror leaks at 70 C
----------------------------

The first lvt mirror (MA3 and MA4 at W 2, L 0.5 um) leaked into the pass gate while kick was
low: at ff_hot vout fell from 0.9990 to 0.9915 V and the regulation bench's lowest output over 30
mismatch samples to 0.9690 V, under its 0.97 V limit. A standard pfet in MA4's source, switched
off by an inverter of kick, cut the leak on the extracted core, but its source then floated while
kick was low, and in single mismatch samples the loop and supply-rejection benches found false
operating points (kick high, nbias at 1.04 V, 1.8 deg of margin, -1.9 dB of rejection); holding
that source at vdd with one pb unit did not cure the supply-rejection bench, and the inverter's
load on kick slowed the big step (401 mV into 5 pF at ss_cold). L 1 um did not draw: with the longer lvt
units in the row LVS found the mirror's well joined to adrain and DRC found metal1 spacing errors
among their stubs. The drawn
mirror at W 1, L 0.5 um halved the leak: the output rows then held with 1.4 mV to spare at
ff_hot, but the model, which holds no boost, missed the extracted core's output by 6.7 mV there
(model_agreement, at most 5 mV). The cell keeps its standard pfet mirror.

The brown-out bench's recovery when the rail never leaves the band
------------------------------------------------------------------

With the dip to 0.6 V held, the rail stayed inside 2% of its final level from the end of the
return edge on, so the bench's last-crossing measure found nothing: it failed, and the run printed
the other copy's recovery in its place, which signoff rejected. The bench now takes the last
sample outside the band after the edge, and a rail that never leaves it has recovered at once.

Two DRC errors of the switch that was not kept
----------------------------------------------

The switch of the lvt mirror (above) first had a 0.15 um channel: the generator's source and drain
strips then sat so close that the local-interconnect tie of its source to the guard ring broke
li.3 and li.c2, so it was drawn 0.5 um long. MA4's source, moved off vdd, gained a metal1 stub
beside MA3's drain stub in the abutted mirror, 0.13 um apart (m1.2), so the mirror was drawn MA4
before MA3. The switch is not in the drawn cell.


The kicked boost rang, held the gate and woke at power-up
---------------------------------------------------------

The first boost tripped a latch (kick) from slope detectors on vfb and let it turn on an auxiliary
amplifier at the pass gate. On the extracted core the latch stayed high 6.3 to 9.7 us after one
trip, because its nanoamp resets and the layout's 60 to 80 fF on each detector node were slow, and
so the rail rang at 7.7 to 12.2 MHz after the 1 to 100 uA step and reached 1.324 V at ss_cold.
The auxiliary amplifier's mirror had no headroom below about 1.3 V of supply, so on the falling
edge of the dip to 1.0 V it could only pull the gate down and drove the rail to 1.24 V. At power-up
kick followed vdd while the bias was still dead and the rail followed the supply to 1.35 V. The
big-step bench read overshoot only after the step down and the brown-out bench only after the
return edge, so none of this failed a row.

The cell was replaced, not mended. The new boost has no latch and no second amplifier: it adds
current to the error amplifier's own tail from sensors whose sources sit on vfb, behind a limit
on nbias that is off while the bias is dead. The big-step bench now reads the overshoot after
either edge above the level that edge settles to, and the ring after either edge; the brown-out
bench reads its peak from the start of the falling edge. Run on the old cell (extracted core of
fa6922b), the mended big-step bench read 257 mV (tt) and 327 mV (ss_cold) above the 100 uA level
after the step up, and the brown-out bench's window now holds the 1.239 V that the rail reached
27 us into the run on the falling edge of the dip to 1.0 V at tt.

A flipped-voltage-follower tail was too slow at its sense current
-----------------------------------------------------------------

The first tail boost held each input's sense device, a tenth of a pair side in series units, at
6.7 nA from the bias mirror, and let the starved one's drain turn on a sink on the tail. The
drain node could only rise at 6.7 nA into its few femtofarads, so the sink came on 150 to 200 ns
after the step started, and the rail fell 495 mV into 5 pF at tt, as far as with no boost. Once on,
the sink pulled the gate past its level, the other sense device then emptied the drain node at
once, and the rail sawed between 0.8 and 1.0 V for about 15 us (a relaxation, not a ring). A larger
sense current costs its own quiescent current twice, and quiescent_boost leaves about 30 nA. The
sensors of the drawn boost act at once instead, because the error sits on their own gate-source
voltage (runs/boost, tail boost attempts 1 to 3).

The reference's output could not carry the boost's level chains
---------------------------------------------------------------

The reference was first drawn with vref taken straight from its top level, a diode-connected lvt
nfet at about 1 nA, so about 36 MOhm. The boost's level chains stand on vref and pass their
difference through it: 0.7 nA into vref at 1.8 V and 1.7 to 2.5 nA out of it at 1.4 V (schematic
core, bench reference replaced by an ideal 1.0 V, tt and ss_cold). Joined to the core, vref rose
to 1.198 V at 1.8 V and fell to 0.955 V at 1.4 V at tt.

Fix: vref is now a super source follower. A pfet diode steps down from the top level and a
follower steps back up, and an nfet on vref takes whatever vref is handed. Its pfet units leave
about 4 nA to source at ss_cold and 1.4 V. A MIM capacitor on the follower's drain node makes
that loop's dominant pole; without it the loop held a limit cycle of 0.6 to 1.15 V at every load
tried.

The reference's levels followed the supply
------------------------------------------

With every stage's input device drained to vdd, vref moved 13 to 14 mV between 1.4 and 1.8 V
(schematic, tt), about 2 mV a level. Cascoding the level currents and self-cascoding the inputs
only halved it, and so did tops of every length from 0.3 to 12 um. Tying the inputs' drains to a
fixed 1.8 V source removed it, so the shift was the inputs' own drain-induced threshold shift.

Fix: the inputs drain into vref, which the buffer holds at about 1 V. vref then moves 0.4 to
0.5 mV over the supply range at the three corners (schematic). A first try of this oscillated
(20 to 35 mV peak to peak), because the buffer's pfet units could not also source the inputs'
currents; it settled once they were raised to 32 units and the follower's capacitor to 32 um.

A one-sided self-cascode stopped the generator
----------------------------------------------

Self-cascoding only the K side of the beta multiplier (and then only the pfet output side) lowered
that side's effective W/L below the diode side's, so the loop had no operating point but zero:
the current decayed over milliseconds after the start-up let go (schematic, tt). The nfet K side
now has an ordinary cascode whose gate is the pnp's emitter, near 0.6 V whatever the supply, and
the pfet side one on the cascode gate pc.

The start-up read a node that floats
------------------------------------

The first start-up lifted its node st through long pfets gated by the top level v6, on the idea
that v6 is low while the reference is dead. It is not: with every tail off, the levels float up
on the pfets' leakage and the supply ramp's coupling, to 0.62 to 0.94 V, so the start-up stayed
almost off and the reference did not start at tt or ss_cold (review V1). A second fault hid behind
it: pulling pg down cannot reach ng while the cascode gate pc sits at vdd.

Fix: st is lifted from pc through a pfet gated by ng, which reads 0 V when the reference is dead;
st pulls pg and pc down and ties the trim units' gate pt to pg, and once ng carries current an
nfet on ng holds st low.

Trim switches kicked the pnp's base
-----------------------------------

With one nfet switch a unit and nothing else, a unit whose switch was off let its drain rise to the
supply, and the charge it dumped into the base when the switch closed, with the gate charge of the
switches, moved the base by 0.3 V for a moment. The pnp then pulled its emitter down hard, and the
emitter, charged back at under 1 nA, took about 100 us to recover (schematic, a code step in a
transient sweep). Each unit's current is now steered to vss by an lvt pfet when its bit is 0, so
its drain never leaves the bottom half of the supply, and a 22 um MIM capacitor holds the base.

Benches that start from a plain operating point
-----------------------------------------------

A plain .op of the reference, alone or in the top, lands on dead states (src under 1 mV) or false
ones (src at 0.10 V, or -0.8 V with 150 uA of supply current) at tt and ss_cold; DC sweeps and
operating points begun from the last one's solution stop on states a few millivolts off. An ideal
current sink on vout, in early trial decks, also held vout at -0.5 V at t = 0 and the reference in a
false state. The top's benches therefore start from a supply ramp with the kit's nfet load mirror:
the transient benches run from every net of that ramp by .ic, the supply-rejection bench's
operating point from .nodeset, and the trim search's operating points hold the two generators'
gates at their ramp values, start each from the ramp's last node values (.nodeset), and fail when
a held gate passes more than 0.1 nA (1 nA for the core's). On the extracted top at tt those points
read within 0.15 mV of 1.5 ms transients at codes 0, 1, 15, 16 and 17, and 0.9 mV below at code 31
(points each begun from a reloaded deck, without nodesets).

The trim search first reloaded its deck before each of its 40 points, because a changed parameter
takes effect only then, and each reload of the kit's models cost about 1.5 s of the 1.6 s a point
took. The points now move the code, supply and load by alter and start from the ramp's nodesets;
on the extracted top at ss_cold, nominal draw, all 32 codes read within 30 uV of points begun from a
fresh deck without nodesets. A DC sweep of the code was tried and dropped: with the kit's HSPICE
compatibility mode ngspice solves each point of a DC sweep afresh, and at ss_cold every point fell
back to gmin stepping, slower than the points it replaced.

The trim search's 27 C ran on resistors at the corner's temperature
-------------------------------------------------------------------

The temperature-true configuration hands each bench the extracted top with its res_xhigh_po bodies
scaled to the corner's temperature, and the trim search ran its 27 C search on that netlist, so at
ss_cold and ff_hot the code was chosen with the resistors at 0 C and 70 C while the transistors
were at 27 C. The search now writes its own copy of the netlist scaled back to 27 C with the
corner's passives, as the drift bench does for each of its temperatures; the nominal codes at
ss_cold and ff_hot moved from 8 and 22 to 7 and 23.

One mismatch sample's reference stops off its operating point
-------------------------------------------------------------

In the clean-clone CI run of 07ac3cc, the trim search's sample 3 at tt failed its own check: the
reset code's operating point read 0.9920 V against 0.9841 V at the end of the supply ramp, where
each of the other thirty-two runs agreed within 0.51 mV at the search's point and 0.97 mV at the
check's. Taken apart on that sample's
netlist: a ramp held to 6 ms stays at 0.9839 V, flat to the microvolt from 1.5 ms on; an
operating point with no gate held, begun from the ramp's nets, reads 0.9882 V, and a transient
begun there stays at 0.9882 V; the ramp's generator gate pg sits 0.47 mV from the operating
point's, and with pg, ng and pc held at the ramp's values the held sources pass 19 pA (under
1.5 pA in every other run) and the output reads 0.9920 V. Tighter tolerances (abstol 1e-15,
reltol 1e-4) move none of these by more than 0.03 mV. So in this sample the top has at least two
resting states within 4.3 mV of each other, and power-up picks the lower one.

With only pg held and swept by a source (DC sweep, every other net free), the source's current
crosses zero once, at pg 1.0461 V, with a slope of about 24 nS (31 pA at 1.0474 V, -52 pA at
1.0439 V): the DC analysis sees one equilibrium, and at the ramp's pg (1.0456 V) an imbalance of
about 10 pA, which would move pg by millivolts a millisecond on any gate capacitance here. What
holds the transient at its resting state was not found.

Cause: not separated. The generator is the K = 4 beta multiplier whose loop gain near one also
makes its last approach slow (ref_static_start, runs/reference).

It came back with the whole-unit comparator (below) in 5 of 30 samples at ss_cold, the point
8.8 to 9.4 mV above the ramp (`signoff sim` of the trim search at ss_cold, on this tree). On sample 8's netlist: the same ramp without the bench's
option gminsteps=0, which changes only the first operating point (every node within 1e-17 V of
the other run's), ends 5.0 mV higher, at the operating point's level; a transient begun from all
245 node voltages of the low resting state (.ic) leaves it within 20 us and settles at that same
level, and stays there through a 20 mV supply dip; method=gear, reltol 1e-5 and abstol 1e-15
leave the low state where it is. So the low state is one that no operating point and no restart
from its node voltages reproduces; no node moves faster than 0.2 V/s in it and none rings. The
top's big step at ss_cold showed the same in run V: its deck, started by .ic from the ramp, gained
1.4 mV in its first 14 us and voided the step's figures (top_boost_release gave no value).

Fix: every ramp of the trim search and of the top's event benches is followed by a run of 300 us
restarted from the ramp's node voltages at the ramp's final supply, and that run's level, gates
and nets are what the bench holds, reads against and starts from. On sample 8 the ramp ends at
1.01729 V, the restart at 1.02198 V and the reset code's point at 1.02190 V, and the other four
samples decide too (plain runs of the bench in copies of their folders). In the same run a point
whose dynamic gmin stepping failed and whose true gmin stepping then finished was counted a
failed run (2 of 30); only a point that no stepping solves, which ngspice ends with an aborted
analysis, fails now, and both samples decide.

The model's code holds ended inside a ring
------------------------------------------

The model bench steps the reference alone through its 32 codes in one transient. With 0.5 ms a
code, at ss_cold and 1.4 V every code that turns the lowest bit on still moved 1.25 mV in the last
100 us of its hold, and the bench, rightly, gave no value (model_agreement and top_model_agreement
at ss_cold, clean-clone CI of 07ac3cc). The waveform shows why: each code step rings at about
4 kHz, 10 to 15 mV at first, for about three periods. Fix: 1 ms a code, after which each hold moves
at most 0.03 mV in its last 100 us.

The model's top run took a broken core for a bench fault
--------------------------------------------------------

The model bench's run of the whole top failed when the top drew more than 5 uA over its load, a
guard meant for false operating points. With the amplifier's inputs swapped (the planted fault)
the rail sits at the supply and draws 15 uA over the load: a settled, measurable output. The run
failed, model_agreement had no value, and the fault could not be caught (SIGNOFF FAIL in the same
CI run). Fix: the run fails while the output still moves or while the reference inside is dead or
off its range (its src outside 10 to 200 mV); any other settled output is a figure, and the fault
now fails model_agreement by 417 mV at tt.

The reference's start-up let go at low supply
---------------------------------------------

On a supply that rose from 0 to 1.4 V in 100 ms, the stand-alone top's rail stayed at 0.38 V at
tt and 0.46 V at ss_cold from 0.5 to 2.5 ms after the ramp's end (bench top_slow_ramp, `signoff
sim` of the temperature-true configuration on the extracted top before the fix; ff_hot started). The start-up lifted st from
the cascode gate pc through XMP, gated by ng, while its own XMY pulled pc down. At 1.4 V pc settled
near 0.68 V, st stayed at 0.19 V, below the threshold of the pulls on pg and pc, and the K = 4
generator crept out on picoamps. At 1.8 V pc had the headroom, which is why the 100 us ramps to
the full supply started. No bench ramped the top's supply slowly.

First try: XMP's source on a diode of its own (an hvt pfet), which XMY does not touch. The
extracted top then started at every corner, but on the schematic at ss_cold with ramps of 30 and
100 ms the diode and XMP together needed about 2.2 V of threshold at 0 C and passed picoamps, and
the rail stayed at 0.46 V. No pull gated on ng works over both ends: a source near vdd keeps it
on in the running state at 1.8 V, and one a threshold lower leaves it too weak at ss_cold, 1.4 V.

Fix: the start-up compares two copies of the generator's own units, a K-side quarter unit
(XMN1, its source on src) and a diode-side one (XMN2). Their currents are equal while the
generator is dead and 1 to 4 at its running point, whatever the current, so the comparator's output pe stays low and XMR
lifts st until the generator carries half its running current, at any supply and slope. Two
further tries set the pulls. With XMV at 2 by 0.5 um and pe held low from the start, the
generator's resistor swung to 2 V in the release from zero current (more than the supply, so the
kit's res_xhigh_po expression had left its range), and with the pulls mirrored from a diode on st
at 1 to 40 the rail peaked at 1.7 V after a 100 us ramp, because the reference took 200 us to
come up. XMV is now 0.42 by 4 um, and src stays under 0.35 V.
XMN1 adds a quarter unit to the resistor's current, so XRG's strips are 123 um in place of 125
(both since made whole units, below).
A capacitor (XC3) holds pe low through a fast ramp, which would otherwise couple it to 0.83 of
the supply, and XML holds it low when everything is dead. After the fix the top starts within
0.5 ms of a 100 ms ramp at every corner; `make slopes` records ramps of 0.1 to 100 ms to 1.4, 1.6
and 1.8 V at the three corners and at tt 0 C (runs/reference/slopes.txt).

The comparator's mirror was first made of the generator's own pfet units (1.26 by 10.08 um).
Fed 0.16 nA, their 0.3 pF gate pd lagged a supply step of 10 us, and through its couplings held
the generator 4% off for longer than the line-step bench's 1.8 V plateau, so at tt that bench gave
no value (it settles within 0.5 mV). The mirror is now three 0.42 by 2 um pfets, and the tt line
step reads 207 mV against 199 mV before the new start-up (the row is open in both; `signoff sim`
of the temperature-true configuration at 7cd971f and at the commit before it).

The drawn top's supply rejection at 1 kHz and tt fell from 36.6 to 31.8 dB (the row asks for
30 dB; 34.2 dB at ff_hot against 35.7; `signoff sim` at 7cd971f against run T). It moved with every layout of the new start-up, between
31.8 and 33.5 dB, as its supply-following nets took tracks beside the generator's (the layout
script orders tracks by net name, so pd and pe are named to sort between pc and pg, away from the
pnp's emitter). It is a balance of small couplings: in the extracted netlist, lowering the 9.7 fF
from pt to src, or the 15.6 fF from k0 to g4, lowered the rejection further (33.1 and 32.0 dB
from 33.5), and the old pull-up XMP in place of XMR read 35.5 dB. The rail's start-up peak
(stretch row top_startup_peak) moved in the same way, between 90 and 419 mV: in the kick the
generator's src jumps to about 250 mV and vref spikes before the buffer's loop takes hold. Neither
was taken further.

The start-up's comparator stood two sigma from its switching point
------------------------------------------------------------------

The comparator that releases the reference's start-up was made of quarter units: XMN1 and XMN2
0.5 by 8 um, and its mirror of 0.42 by 2 um pfets. In run V, tt sample 8 of the trim search
(extracted top, the search's supply ramp to 1.8 V at 27 C) came up with XMM2 passing 47 pA
against XMN1's 43 pA where the design asks for 2 to 1: pe rose at 17 mV/ms instead of a volt a
millisecond, XMR still passed 1.3 nA 3 ms after the ramp, st stood at 20 mV, and the output
read 1.0195 V at the ramp's end against 1.028 V at the operating point, so the run was
undecided. A plain ngspice draw of 100 copies of the comparator alone (schematic devices, each
corner's mismatch, generator gates driven at their running and dead currents) put the ratio of
XMM2's current to XMN1's 2.5 to 2.9 sigma of its log from one at the running point and 1.1 to 1.8
sigma at the dead point (worst of 100 copies 1.05 running, 1.39 dead at ff_hot), so some draws
would neither hold the start-up on nor let it go.

Fix: XMN1 and XMN2 are whole units (2 by 8 um) and the mirror is three 2 by 8 um pfets: 11.5 to
12.8 sigma running and 10.0 to 10.3 sigma dead in the same draw, and pe reaches vdd within about
100 us of the generator running (schematic, nominal, every corner). XMN1 now carries a whole
K-side unit on src, so XRG's strips are 16/17 of 125 um, 117.6 um. The reference draws 28.8 nA at
tt (28.5 before) and the top 0.387 uA (run W, below).

The stand-alone top passed supply ripple at slow and cold, 1.8 V
-----------------------------------------------------------------

With the start-up of whole units (8013137) the extracted top's supply rejection at 1 kHz, 10 uA,
read 29.8 dB at ss_cold and 1.8 V (limit 30 dB). It went unseen because top_psrr runs each corner
at its own supply, 1.4 V at ss_cold, where the row was already listed; the row top_psrr_1v8 now
runs slow and cold at 1.8 V. In the top vref carried supply ripple at -39.5 dB there (the plain
AC run below).

Cause: the reference runs on nanoamps, so at 1 kHz a femtofarad from a net that follows the
supply into a quiet net or the substrate draws about 6 pA per volt of ripple, and its nets'
transfers to the rail are about 1e8 V/A. A plain ngspice AC run of the extracted top at that
corner, from the operating point of the bench's restart, with a unit current put into each net
in turn, weighed every extracted capacitor by its current and the difference of its two ends'
transfers: the 76 fF from the generator's mirror gate pg to the substrate alone came to 1.2 times
the whole rail ripple, and the substrate capacitance of the cascode nodes c1 to c5 and the
couplings between tracks nearly cancelled it. The rail's figure was the small remainder of such
terms, which is why every layout of the start-up moved it (the entry above).

Three attempts, each judged at ss_cold, 1.8 V, 1 kHz on the extracted top:

1. The spines grouped, the supply-following nets' outside the quiet ones with a vss and a vdd
   line between the groups: 29.80 dB (the plain AC run above). The couplings that count lie
   between tracks in the channels, not between spines.
2. As 1, with one n-well on vdd over the source and trim rows and the channels between them:
   37.9 dB (`signoff sim`).
3. The n-well alone: 38.2 dB (`signoff sim`, run Y), drawn in d1cb5e3. pg's capacitance to the
   substrate fell from 76 to 17 fF and the area was unchanged.

Attempts 2 and 3 both hold the n-well, and neither stands: the n-well slows the top's
recovery after a brown-out to 0.6 V at 1.4 V, a listed miss, by more than a tenth, and a
change that does so is left out. Bench
top_brownout_1v4 (row top_brownout_recovery_1v4) shows it: the supply rises to 1.4 V in 100 us,
dips to 0.6 V for 200 us at 3 ms, returns in 10 us, and the run goes on for 1.78 ms. The figure
is the time from the end of the return edge after which the rail stays within 2% of its level
before the dip. `signoff sim` of that bench on the layout of d1cb5e3 and on the same tree with
the n-well taken out (run AA) reads, without and with the n-well, 767 and 863 us at ss_cold
(+12.5%), 372 and 428 us at tt (+15%) and 221 and 257 us at ff_hot (+16%). At ss_cold the rail
falls to 0.18 V 60 us after the return edge either way, but stays under 0.35 V until 368 us after
it without the n-well and until 432 us with it, while vref creeps up as the generator restarts.
That the n-well slows the restart by holding the supply-following tracks to vdd through the
return edge, where the substrate had let them lag behind the supply, is likely, but it was not
separated. Attempt 2's layout was not kept, and its brown-out at 1.4 V was not run; it holds the
same n-well. The benches had missed this: top_brownout runs at 1.8 V at every corner, where the
n-well helped slightly, and ends 160 us after the return edge, before the rail settles.

Result: the reference's layout is that of 779983c again, without the n-well. The row
top_psrr_1v8 stands unmet at 29.8 dB after three recorded attempts. In run AA the top rejects at
ss_cold 15.9, 10.2, 25.9, 29.5 and 29.8 dB at 1.4, 1.5, 1.6, 1.7 and 1.8 V, so it fails there at
every supply, and at tt and ff_hot it fails at 1.4 V (11.2 and 23.9 dB) and at tt also at 1.5 V
(23.4 dB) (runs/reference, "Supply rejection").
