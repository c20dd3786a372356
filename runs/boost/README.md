# Boost attempts

The boost was designed on the schematic at tt, ss_cold and ff_hot, with the big-step, supply-step
and brown-out benches of `benches/` (copies with the schematic's net names) run by
`signoff sim ... --schematic`, one candidate netlist a folder. Every figure below is from the
schematic (no layout), read from each run's log; the table gives the worst over the bench's
copies. Limits: undershoot 200 mV (5 pF) and 150 mV (50 pF), overshoot 150 mV, recovery 10 us,
supply step 50 mV, brown-out peak 1.10 V, quiescent 0.37 uA.

`boost_x3.spice` is the candidate that was drawn (its sizes are those of `sizing/circuit.py`), and
`boost_y1.spice` is the same cell with a supply-edge trip of kick added, which was not drawn. Both
take the parameters on their `.param` line; `*rep N` repeats the next device N times.

| Attempt | Circuit | Corner | Undershoot 5 pF / 50 pF (mV) | Overshoot (mV) | Recovery up / down (us) | Other |
|---|---|---|---|---|---|---|
| 1 | detectors pulling the pass gate directly (comparators into 100 uA pull devices) | tt | 498 / 427 | 223 to 347 | 12.4 / 20.1 | the two detectors fight each other and ring at the step |
| 1b | same, pull devices at L = 8 um and a diode-clamped pull-down | tt | 421 to 550 / 280 to 570 | 150 to 300 | 8 to 12 / 6 to 20 | still a bang-bang fight |
| 2 | detectors kick an auxiliary amplifier (tail W 0.42 L 4, 4 load units) | tt | 196.5 / 173.8 | 104 to 107 | 8.1 / 15.8 | the gate winds up after the step down |
| 3 | 2 load units, tail L = 3, 0.8 pF couplers | tt | 162.7 / 129.7 | 56 to 59 | 6.5 / 5.7 | quiescent 0.3697 uA |
| 3 | | ss_cold | 196.7 / 163.3 | 78 to 116 | 8.4 / 29.9 | |
| 4 | tail L = 2, 1.6 pF couplers (6 nA detector units) | tt | 137.8 / 119.8 | 53 to 58 | 6.3 / 5.1 | quiescent about 0.370 uA |
| 4 | | ss_cold | 179.5 / 146.3 | 89 to 122 | 7.6 / 8.3 | |
| 4 | | ff_hot | 132.4 / 126.1 | 51 to 69 | 5.2 / 3.7 | |
| 5 | auxiliary tail limited to 50 times a pass replica (1/1000) | ss_cold | 321 / 346 | 129 to 223 | 20.3 / 12.1 | too slow at the start of the step up |
| 6 | 1.5 nA references, 6 nA detector rest, C3 on vb | ss_cold | 171.7 / 150.7 | 80 to 114 | 7.7 / 15.3 | quiescent 0.357 uA |
| 7 (drawn) | 6 with the rise coupler at 0.29 pF and the dip coupler at 2.3 pF | tt | 135.9 / 121.0 | 75 to 83 | 6.3 / 8.5 | quiescent 0.3582 uA, supply step 72.5 to 121.6 mV |
| 7 (drawn) | | ss_cold | 171.5 / 149.9 | 88 to 134 | 8.1 / 8.1 | supply step 78.6 to 136.5 mV, brown-out peak 1.392 V |
| 7 (drawn) | | ff_hot | 131.7 / 118.5 | 73 to 75 | 5.1 / 5.0 | supply step 75.9 to 89.5 mV, brown-out peak 1.352 V |
| 8 | 7 with a supply-edge trip (0.97 pF on a pfet diode, falling-edge comparator) | tt | | | | supply step 53.5 to 60.3 mV, brown-out peak 1.383 V |
| 8 | | ss_cold | 171.8 / 152.3 | 88 to 134 | 5.6 / 8.2 | supply step 54.2 to 59.0 mV, brown-out peak 1.394 V |

At attempts 7 and 8 the brown-out bench shows why its rows are missed. After the return from
1.0 V the gate has been driven to about 1.7 V, the rail then sinks at the load's 20 mV/us, and
the dip detector trips on that slope again and again: the auxiliary amplifier pulls the gate down
too far at each trip, so the rail saws between 0.92 and 1.07 V for more than 80 us and the
release row fails. After the return from 0.6 V the bias is dead for the first microseconds of
the edge, so nothing holds the gate and the rail follows vdd to about 1.35 to 1.39 V.

## On the extracted core

The drawn cell (attempt 7) was then simulated on the extracted core, and it misses by far more than
on the schematic. The detectors run on 1.5 to 6 nA, and the layout puts 60 to 80 fF of wiring on
au, ad, uu, pb and adrain (the extracted netlist's capacitors, summed by net), so every trip
comes late. `boost_x3_wires.spice` is attempt 7 with those wire loads added as capacitors to vss
(`c...` parameters); it reproduces the extracted figures, and three changes were tried on it.
Figures are the schematic with wire loads at tt, with the bench's 50 ns step; the sign-off runs
below use 5 ns.

| Attempt | Change | Undershoot 5 pF / 50 pF (mV) | Overshoot (mV) | Recovery (us) |
|---|---|---|---|---|
| 9 | attempt 7 with the wire loads | 309.5 / 276.8 | 215 to 330 | 2.0 to 28.7 |
| 10 | kick discharged by 16 nbias units | 316.5 / 301.4 | 217 to 333 | 4.1 to 19.5 |
| 11 | 16 load units on each detector, kick as in 10 | 319.6 / 319.5 | 218 to 337 | 3.5 to 19.7 |
| 12 | au, ad and uu at 15 fF (a layout that keeps them short) | 274.4 / 237.7 | 197 to 287 | 1.9 to 26.3 |
| 13 | kick, adrain and pb at 15 fF | 279.1 / 254.6 | 209 to 319 | 6.0 to 29.9 |

A proportional variant, where each detector's current is mirrored into kick and kick is a diode
that sets the auxiliary tail (`boost_x3.spice` with diode loads and a diode at kick), read
250 / 247 mV at tt and 277 / 253 mV at ss_cold on the plain schematic, with a brown-out peak
of 1.264 to 1.317 V and 22.6 to 25.1 nA still drawn 50 us after the return at tt, so it was not
taken further.

On the extracted core of the drawn cell, `signoff sim signoff/leith_rail.toml big_step --corner tt`
with the bench stepping at 2 ns (at commit 64924ec, its step changed in the working tree) gave
331.9 mV (5 pF) and 267.0 mV (50 pF) of undershoot, 211.8 to 311.5 mV of overshoot and up to
18.4 us of recovery. The figures at every corner are those of the sign-off run named in the
README.
