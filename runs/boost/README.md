# Boost attempts

## The tail boost

The kicked boost below was replaced by a boost without memory that adds current to the error
amplifier's own tail. The candidates were first run as ideal elements, then as transistors, both
on the flat extraction of the core at commit e98613b (before any boost was drawn), by
`ideal_tail.py` in this folder: it copies that extraction, adds behavioural elements or
transistor lines, and runs one bench of `signoff/leith_rail.benches.toml` at one corner with
`signoff sim`. Every figure of this section is from those runs (extracted core plus added lines,
no layout of the added parts), worst copy of the bench; a blank is a run that was not made.

    python3 runs/boost/ideal_tail.py EXTRACTION_DIR VARIANT BENCH CORNER

The mended benches were first run once on the old cell (`signoff sim signoff/leith_rail.toml`,
extracted core of fa6922b): the big step now reads 257 mV (tt) and 327 mV (ss_cold) above the
100 uA level after the step up, where the old bench read nothing, and a ring ratio of 0.60 to 1.00;
the brown-out window now holds the 1.239 V that the rail reached on the falling edge of the dip to
1.0 V at tt (27 us into the run) as well as the 1.31 to 1.35 V peaks on the return.

### Ideal transfers

Each tail variant adds a current source from the tail to vss. `tailF` grows the tail so that the
starved side of the pair keeps F nA, F (1 + exp(|e| / n Vt)) - 160 nA with n = 1.35, limited to
3 uA (`L6`, `L10`: 6 and 10 uA); `dT` delays the sensed error through a first-order lag of T ns;
`expI` is a detector resting at I nA, I (exp(|e| / n Vt) - 1), with no floor from the pair;
`shunt1` sinks the rail once the pull-up side asks for more than 1 uA and `lift4` lifts the gate
by 4 pF times the rising supply's slope. None means the core as it is.

| Variant | Corner | Undershoot 5 / 50 pF (mV) | Overshoot (mV) | Recovery (us) | Ring | Supply step (mV) | Brown-out peak (V) | Start-up peak (mV) |
|---|---|---|---|---|---|---|---|---|
| none | tt | 502 / 427 | 344 | 20.1 | 0.19 | 161 | 1.429 | 49 |
| none | ss_cold | 535 / 453 | 348 | 16.9 | 0.18 | 215 | 1.474 | 20 |
| none | ff_hot | 450 / 393 | 324 | 18.8 | 0.12 | 108 | 1.515 | 94 |
| tail80 | tt | 200 / 151 | 136 | 14.2 | 0.63 | 50 | 1.113 | 30 |
| tail80 | ss_cold |  |  |  |  | 50 | 1.099 | 86 |
| tail80 | ff_hot | 210 / 164 | 152 | 12.3 | 0.51 | 50 |  | 91 |
| tail80L6 | tt | 189 / 149 | 136 | 14.2 | 1.27 |  |  |  |
| tail80L6 | ss_cold |  |  |  |  |  |  |  |
| tail80L6 | ff_hot | 202 / 163 | 153 | 12.3 | 2.17 |  |  |  |
| tail80L10 | tt | 189 / 149 | 136 | 14.2 | 1.07 |  |  |  |
| tail80L10 | ss_cold | 180 / 140 | 125 | 15.5 | 1.06 |  |  |  |
| tail80L10 | ff_hot | 202 / 163 | 153 | 12.3 | 1.37 |  |  |  |
| tail40 | tt | 222 / 171 | 153 | 16.9 | 0.58 | 68 | 1.132 |  |
| tail40 | ss_cold | 214 / 162 | 141 | 18.4 | 0.75 | 66 | 1.114 |  |
| tail40 | ff_hot | 233 / 187 | 172 | 14.2 | 0.52 | 68 |  |  |
| tail80d50 | tt | 256 / 171 | 146 | 14.9 | 1.26 |  |  |  |
| tail80d50 | ss_cold | 249 / 167 | 135 | 17.2 | 0.97 |  |  |  |
| tail80d50 | ff_hot | 266 / 185 | 164 | 12.5 | 1.15 |  |  |  |
| tail80d100 | tt | 303 / 208 | 157 | 15.2 | 0.99 |  |  |  |
| tail80d100 | ss_cold | 295 / 201 | 146 | 17.7 | 1.00 |  |  |  |
| tail80d100 | ff_hot | 310 / 208 | 174 | 12.7 | 0.83 |  |  |  |
| tail80d200 | tt | 366 / 247 | 174 | 15.7 | 0.73 |  |  |  |
| tail80d200 | ss_cold |  |  |  |  |  |  |  |
| tail80d200 | ff_hot |  |  |  |  |  |  |  |
| exp10 | tt | 257 / 208 | 190 | 18.5 | 0.57 |  |  |  |
| exp10 | ss_cold | 247 / 195 | 174 | 19.4 | 0.40 |  |  |  |
| exp10 | ff_hot | 271 / 227 | 213 | 15.5 | 0.22 |  |  |  |
| exp20 | tt | 237 / 187 | 170 | 17.3 | 0.56 |  |  |  |
| exp20 | ss_cold | 228 / 176 | 156 | 18.3 | 0.67 |  |  |  |
| exp20 | ff_hot | 249 / 205 | 191 | 14.6 | 0.48 |  |  |  |
| tail80L6+lift4 | tt |  |  |  |  | 50 | 1.070 |  |
| tail80L6+lift4 | ss_cold |  |  |  |  | 54 | 1.074 |  |
| tail80L6+lift4 | ff_hot |  |  |  |  | 50 |  |  |
| tail80L6+lift4+shunt1 | tt | 189 / 149 | 104 | 10.5 | 0.69 |  |  |  |
| tail80L6+lift4+shunt1 | ss_cold | 181 / 140 | 95 | 7.7 | 0.58 |  |  |  |
| tail80L6+lift4+shunt1 | ff_hot | 202 / 163 | 118 | 11.1 | 0.50 |  |  |  |

The class-AB tail (tail80) meets the undershoot rows only with a 6 or 10 uA limit and only at tt
and ss_cold (ff_hot 202 / 163 mV), rings at every corner (0.50 to 2.17 per period against 0.25),
and misses recovery even with the rail shunt (7.7 to 11.1 us); the lift holds the brown-out peak
at 1.07 V and leaves the supply step at 50 to 54 mV. At ss_cold tail80 with the 3 uA limit found a
rail that had not settled before the step (8 mV), so its big step there is not given. The decisive figures are the lagged ones: a 50 ns lag in
sensing the error costs 56 mV of the 5 pF undershoot at tt and a 100 ns lag costs 103 mV, so
whatever senses the error must act at once. A detector that rests at 10 or 20 nA and acts at once
(exp10, exp20) gives 228 to 271 mV, and its rest current is paid for out of the 30 nA that
quiescent_boost leaves.

### Transistor attempts of the tail boost

| Attempt | Circuit | Corner | Undershoot 5 / 50 pF (mV) | Overshoot (mV) | Recovery (us) | Ring | Quiescent (uA, tt) |
|---|---|---|---|---|---|---|---|
| 1 | follower tail, sense 3 units in series at 13.35 nA, sink W 1 L 0.5 | tt | 489 / 334 | 284 | 15.2 | 11.1 (relaxes) | |
| 1 | the same, sink W 0.42 L 0.15, 1 fF on the drains | tt | 456 / 298 | 289 | 17.0 | 1.82 | 0.379 |
| 1 | sense 5 units in series at 6.7 nA (two mirror units in series) | tt | 495 / 353 | 185 | 16.2 | 3.97 (relaxes) | 0.362 |
| 2 | 1, fixed tail 8 of 12 units | tt | 335 / 235 | 322 | 18.6 | 13.9 (oscillates at rest) | |
| 2 | 1 at 6.7 nA, limit 1.2 uA | tt | 496 / 356 | 196 | 16.6 | 0.71 (relaxes) | |
| 2 | the same, 30 fF on the drains | tt | 494 / 419 | 339 | 22.5 | 0.27 | |
| 2 | the same, a diode at each drain (shortfall mirrored) | tt | 492 / 417 | 292 | 20.5 | 0.18 | |
| 3 | sensors on vfb, a quarter and an eighth of the diodes, chains of 3 units, sinks 5 and 3 units | tt | 287 / 230 | 263 | 17.5 | 0.58 | 0.366 |
| 3 | the same, sinks 8 and 8 units | tt | 263 / 205 | 180 | 15.1 | 0.46 | 0.428 |
| 3 | the same | ss_cold | 357 / 295 | 174 | 19.0 | 0.43 | |
| 3 | the same | ff_hot | 252 / 202 | 179 | 11.8 | 0.57 | |
| 3, drawn | an eighth and a sixteenth, chains of 4 units, limit 4 units of W 12, L 0.5 (run S) | tt | 363 / 300 | 292 | 18.3 | 0.28 | 0.356 |
| 3, drawn | | ss_cold | 452 / 374 | 304 | 14.1 | 1.47 | |
| 3, drawn | | ff_hot | 333 / 269 | 266 | 15.6 | 0.90 | |

Attempt 1 is the flipped-voltage-follower tail of the plan: each input's sense device (pair units
in series, a sixth to a tenth of a pair side) is held at 6.7 or 13.35 nA from the bias mirror,
and its drain turns on a short sink on the tail when it starves. The drain node rises at its sense
current, so the sink comes on 150 to 200 ns late; at 13.35 nA the cell costs 40 nA (0.379 uA) and
the ring bench's decay at tt grows from 0.185 to 0.303. Attempt 2 puts the follower's sinks on more
of the rest tail (fixed tail 8 to 12 units), adds capacitance, a diode or a clamp at the drains, or
shrinks the limit: with the sinks carrying current at rest the follower oscillates on its own
(2 MHz, fixed tail 6 or 8 units), and otherwise the rail relaxes between 0.8 and 1.0 V for about
15 us after the step up or the boost does nothing. Attempt 3, the cell drawn, senses at vfb itself:
an lvt nfet and an lvt pfet with their sources on vfb are copies of diodes that stand on vref, so
each carries its rest current times exp(|e| / n Vt) with no node to charge first; their currents
are mirrored into sinks on the tail behind one limit on nbias. The rows of attempt 3 above the
drawn ones are transistor lines added to the extraction of e98613b; the drawn rows are from
`bash .ci/run` on a clean clone of 63f0f6b (run S of the datasheet), on the extraction of the
drawn core. From the first to the drawn sizes the cell gave up strength three times: chains of
four units brought quiescent_boost under 0.37 uA (0.3720 to 0.3652 uA), a limit with a fifth of
the gate area let the bias start soon enough for startup_peak at ff_hot (100.7 to 96.9 mV), and
halving the sensors' ratios kept the loop's operating point in every mismatch sample (design
review, N3 to N6). `mismatch.md`, written by `mismatch_record.py`, holds the big step of the
drawn cell over 30 mismatch samples at each corner.

## The kicked boost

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

### On the extracted core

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

### Variants of the extracted core

From here on every attempt edits the extracted core itself, so that the layout's wiring is in
every figure: `python3 runs/boost/extracted_variants.py VARIANT BENCH CORNER` copies the flat
extraction in `build/extracted`, edits or adds device lines (a drawn-looking wire load of 40 fF
on each new node), and runs `signoff sim` of one bench of `signoff/leith_rail.benches.toml` at
one corner. Attempts 14 to 17 edit the extraction of the cell drawn at commit 2c72454 (the cell
of the table above). The C1 sizes and attempt 18 were run on the extraction of the switch cell of attempt 17 as
first drawn; the script now applies them to the cell drawn, so its figures differ from the
table's. Figures are read from each run's printed rows (extracted
layout, no mismatch unless a row says so). None of these variants was kept: the cell drawn is
still attempt 7, as at commit 2c72454.

The drawn cell at 2c72454, for reference: undershoot 331.0 / 266.8 mV (tt), 372.4 / 284.5 mV
(ss_cold), 326.7 / 265.1 mV (ff_hot); overshoot 311.3 mV (tt); start-up peak 345.1 mV (tt),
360.9 mV (ss_cold), 305.7 mV (ff_hot); brown-out peak 1.349 V (tt); 10.05 nA still drawn 50 us
after the brown-out (tt).

| Attempt | Variant | Change | Figures |
|---|---|---|---|
| 14 | en60, en100, en200 | MA5's source through an nfet on nbias (W 60, 100, 200 um, L 0.5 um), so the auxiliary tail is off while the bias is dead | start-up peak at tt 99.6 mV (en100) and 36 mV with W 10 um; en200: 157.7 mV at ss_cold and 128.7 mV at ff_hot, where kick is still high when the bias wakes; undershoot into 5 pF 401.6 (en60), 368.4 (en100), 342.2 mV (en200) at tt and 384.8 mV (en200) at ss_cold; brown-out peak 1.564 V (en60) and 1.366 V (en200) at tt |
| 15 | d1, d1en, d2, d3, d4 | the dip detector's common-gate devices drain into the pass gate instead of ad (all four in d1, two in d2), with MD5 three times wider in d3 and d4 | undershoot 5 pF / 50 pF at tt: 281.3 / 261.3 (d1), 321.9 / 293.0 (d2), 301.8 / 269.1 (d3), 258.6 / 241.0 mV (d4); d1en at ss_cold 279.7 / 260.1 mV. ds recovers through its own rest current, so the gate carries a slow tail: 3 of 30 mismatch samples of the regulation bench at ss_cold did not settle (d1en) |
| 16 | p1, p2, enp2 | pb's reference at L 1.82 or 4 um instead of 8 um, so that the detector loads wake with the bias | start-up peak unchanged (345, 361, 306 mV in p1); p1 draws 0.3925 uA at rest, over 0.37; enp2 (with en200): 25.1, 135.8, 128.8 mV at tt, ss_cold, ff_hot |
| 17 | lvtp, lvtL1, lvtL2 | MA3 and MA4 lvt (L 0.5, 1, 2 um), so the auxiliary amplifier pulls the gate up from about 1 V of supply while kick rests high with the bias dead | lvtp: start-up peak 27.1, 81.9, 30.4 mV (tt, ss_cold, ff_hot); brown-out peak 1.186, 1.184, 1.190 V, of which the dip to 0.6 V 1.032 to 1.063 V and the dip to 1.0 V the rest; but MA4's leak at 70 C moved vout to 0.9915 V at ff_hot and the regulation bench's lowest output to 0.9690 V (mean minus three sigma of 30 samples, limit 0.97). lvtL1: 0.9782 V, but start-up 102.2 mV at ss_cold; lvtL2: 143.3 mV |
| 17 | lvte, lvtr | lvtp with the supply-edge trip of boost_y1.spice (lvtr: its rising half only) | lvte: brown-out peak 1.035, 1.058, 1.049 V, start-up peak 14.4, 10.2, 30.7 mV, line step 127.9 mV (tt); but kick stays high for hundreds of microseconds after any falling supply edge, the auxiliary amplifier's offset then sets vout, and 10 of 30 regulation samples at ff_hot did not settle (plateaus from 0.984 to 1.020 V). lvtr: brown-out peak 1.186 V (tt), the dip to 1.0 V unheld |
| 17 | lvtc30, lvtc40 | lvtp with a 1.8 or 3.2 pF MIM from vdd to the gate | line step 124.9 and 125.1 mV (tt), 147.7 mV (ss_cold); phase margin at ff_hot 51.4 deg; undershoot 480.5 mV (tt) |
| 17 | switch | MA3 and MA4 lvt (W 2, L 0.5 um), MA4's source switched by a standard pfet on kickb (an inverter of kick on 0.42 / 1.82 um devices), later with one pb unit holding that source at vdd | start-up peak 44.9, 92.7, 57.3 mV and brown-out after the dip to 0.6 V 1.05 to 1.08 V (tt, ss_cold, ff_hot), 0.96 nA after the brown-out (tt); but undershoot into 5 pF at ss_cold 401 mV (kick's track beside kickb's; 379 mV with kick between vb and nbias, where it coupled into nbias and the start-up peak at ss_cold rose to 154 mV). In single mismatch samples the loop bench's operating point came out with kick high (1.8 deg, sample 20 at tt) or nbias at 1.04 V (sample 15 at ff_hot, resistors at temperature); with the pb unit on the switch's source, the supply-rejection bench read -1.9 dB at tt and one regulation sample at tt ran Rz's model away. Not kept |
| 17 | lvt L 1 | MA3 and MA4 lvt at W 2, L 1 um, drawn | LVS found the mirror's well joined to adrain and DRC metal1 spacing errors among the longer units' stubs; not kept |
| 17 | lvt W 1 | MA3 and MA4 lvt at W 1, L 0.5 um, drawn: half the leak, no switch | signoff run of both configurations at every corner: start-up peak 84.1 mV (ss_cold; 88.7 mV with the resistors at temperature), brown-out peak after the dip to 0.6 V 1.034 to 1.060 V and after the dip to 1.0 V 1.187 V (ff_hot), 0.36 nA after the brown-out (ff_hot), undershoot 371.8 / 283.9 mV at ss_cold; but vout at ff_hot 0.9924 V, the regulation bench's lowest output 0.9714 V, and model_agreement 6.72 mV at ff_hot (limit 5 mV, the model holds no boost), so not kept |
| 17 | c20, c28 | the switch cell as first drawn, C1 at 20 or 28 um a side instead of 12 | brown-out peak 1.154 and 1.144 V (tt), overshoot 272.5 and 252.1 mV, undershoot 347.4 and 347.6 mV, recovery 27.4 and 29.0 us |
| 18 | ff4, ff8 | on the switch cell: a pfet diode on a 0.97 pF MIM to vss, mirrored 4 or 8 times into the pass gate, so a rising supply pulls the gate up in proportion to its slope | line step (tt) 47.0 and 46.4 mV on the rising edge, but 155.0 and 168.1 mV on the falling one; brown-out peak 1.195 V (tt), unchanged; 0.3597 uA at rest (ff8) |
| 18 | ffb | ff8 with a common-gate nfet on vb whose source a 1.8 pF MIM couples to vdd, pulling the gate down on a falling supply | line step 132.9 mV (tt), 190.4 mV (ss_cold), 57.3 mV (ff_hot); every regulation sample at tt unsettled (the coupled source recovers through its own 3.5 nA) |

### Why the big step stays out of reach

Every detector that can run on the few nanoamps that the 0.37 uA row leaves (about 12 nA over the
core) turns on exponentially: a common-gate device resting at I0 passes I0 exp(dV / n Vt) when
its coupled source falls by dV, so reaching the microampere or so that the pass gate needs
within the step takes dV = n Vt ln(1 uA / I0), about 200 mV from 3.5 nA and 165 mV from 10 nA
(n Vt about 36 mV). Attempt 15 shows it on the extracted core: the direct dip path needs 281 mV at
3.5 nA and 259 mV at 10 nA. A comparator chain trips on far less, but each of its nodes carries
tens of femtofarads of wiring at nanoamps, which costs a microsecond (attempts 9 to 13). Holding
200 mV into 5 pF this way needs ten times the rest current, which quiescent_boost does not
allow; the big step's rows stay printed as unmet with the figures of the sign-off run.
