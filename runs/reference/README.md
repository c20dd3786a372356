# The on-chip reference

leith_rail_ref stacks five subthreshold source-coupled levels on a vertical pnp's Vbe, biased by a
weak-inversion beta multiplier on res_xhigh_po, and trims by steering 31 equal pfet units onto
the pnp's base resistor. A super source follower drives vref, because the boost's level chains
pass nanoamps through it. The cell is written by `xschem/leith_rail_ref.py` and
`layout/leith_rail_ref.tcl` from the table in `sizing/reference.py`; the top joins it to the core.

Figures marked E come from `signoff sim` of the temperature-true configuration
(`signoff/leith_rail_tc.toml`) on the extracted top of the commit that adds this record, one
corner and the nominal draw each unless a count of samples is given; those marked S from plain
ngspice runs of the schematic with the kit's corner files during the design; those marked R from
the design review's own runs (doc/design_review.rst, V1 to V6), on the first schematic.

## Attempts

| Attempt | Circuit | ref_static_start | top_startup | top_psrr | reset_window |
|---|---|---|---|---|---|
| 1 | six levels (four lvt pairs, two nfet_01v8 against lvt), start-up lifted through pfets gated by the top level, vref straight from the buffer, no capacitor | did not start at tt or ss_cold within 900 us (R) | did not start at tt or ss_cold (R) | 14.7 dB at ss_cold (R) | reference alone 1.048 V, mean plus three sigma of 10 samples at ss_cold (R) |
| 2 | five levels, inputs drained into vref, start-up keyed on ng through a 0.42 by 1 um pull on pg, no tie of pt | started 70 us after the ramp at tt, vref within 1 mV only after about 900 us (E, reference alone, bench ref_dc at 800 us) | | | 1.028, 1.003 and 0.976 V at ss_cold, tt and ff_hot (S, nominal) |
| 3 (drawn; its start-up since replaced) | the table as then committed: a 2 by 0.5 um pull on pg, pc pulled down, pt tied to pg during the kick, 22 um capacitor on the base | 318, 344 and 248 us at tt, ss_cold and ff_hot (E) | 320 to 353 us at tt, 1421 us at ss_cold, 289 to 292 us at ff_hot (E) | 36.6, 16.8 and 35.7 dB at tt, ss_cold and ff_hot (E) | tt over 23 samples (E): highest output mean 1.0015 V, sigma 15.1 mV; lowest mean 0.9971 V, sigma 14.9 mV |

Attempt 3's start-up let go at low supply (below), and its rows are those of the start-up that
replaced it. The reference still takes 250 to 350 us to settle from zero current: its generator is
a beta multiplier with K = 4, whose loop gain near one makes its last approach slow, and the
emitter and the levels are charged at under 1 nA through gates of tens of square microns. A larger
K or smaller inputs would shorten it at the cost of area or of mismatch; neither was tried.

## Start-up on a slowly rising supply

Bench top_slow_ramp ramps the top's supply from 0 to 1.4 V in 100 ms at every corner and reads the
rail from 0.5 ms after the ramp's end. Figures marked F come from `signoff sim` of the
temperature-true configuration on the extracted top of each attempt, during this change; those
marked S from the schematic top in ngspice's hsa mode; those marked W from `signoff sim` of the
temperature-true configuration on the extracted top of attempt 8, at the commit that draws it
(run W).

| Attempt | Start-up | top_slow_ramp, lowest rail | top_startup | ref_static_start |
|---|---|---|---|---|
| 3 (drawn before) | XMP, gated by ng, lifts st from pc, which XMY pulls down | 0.384, 0.459 and 0.981 V at tt, ss_cold and ff_hot (F) | 320 to 353 us at tt, 1421 us at ss_cold, 289 to 292 us at ff_hot (E) | 318, 344 and 248 us (E) |
| 4 | XMP's source on an hvt diode of its own | 1.0024, 1.0237 and 0.9813 V (F); on the schematic at ss_cold, 0.457 V after ramps of 30 and 100 ms (S) | 346 us at tt, 472 us at ss_cold (F) | |
| 5 | a comparator of a K-side and a diode-side copy drives XMR from vdd onto st, XMV 2 by 0.5 um, 10 um capacitor on the comparator's output (pe) | 1.0007, 1.0223 and 0.9792 V (F) | 357, 390 and 290 us (F) | 342, 658 and 256 us (F): pe rests at 0.70 V at ss_cold with the generator dead |
| 6 | two tries: as 5 with XML on pe and a 0.42 by 8 um XMR; and st's pulls mirrored from a diode on st | release from zero current drove src to 2 V (S); mirrored, the rail peaked at 1.39 to 1.76 V after a 100 us ramp (S) | | |
| 7 | the first try of 6 with XMV 0.42 by 4 um, a 6 um capacitor, XRG strips of 123 um, the comparator's mirror three 0.42 by 2 um pfets on nets pd and pe | 1.0022, 1.0236 and 0.9807 V (F) | 336, 362 and 269 us (F) | 332 and 351 us at tt and ss_cold (F) |
| 8 (drawn) | as 7 with the comparator of whole units: XMN1 and XMN2 2 by 8 um nfets, its mirror three 2 by 8 um pfets, XRG strips of 117.6 um | 1.0018, 1.0230 and 0.9805 V (W) | 331, 367 and 269 us (W) | 332, 359 and 254 us (W) |

`make slopes` runs the top's start from ramps of 0.1 to 100 ms to 1.4, 1.6 and 1.8 V at the
three corners and at tt 0 C, outside CI (`benches/supply_slopes.py`). Its record, `slopes.txt`,
was written on attempt 7 with the comparator's mirror still of full units (1.26 by 10.08 um),
two layouts before the drawn one; it has not been run again on the drawn cell (attempt 8). Of its 84 runs, 76 hold
the rail inside 0.97 to 1.03 V from 0.5 ms after the ramp; 7, at ss_cold after ramps of 3 ms or
less to 1.6 and 1.8 V, are still settling at up to 1.032 V then; and one (ss_cold, 3 ms to 1.4 V)
is not judged, because a res_xhigh_po node left every state the circuit can reach.

## Supply rejection

The top's supply rejection at 1 kHz, 10 uA, 5 and 50 pF (the lower of the two), in dB, from
`signoff sim` of bench top_psrr in the temperature-true configuration on the extracted top as
drawn (attempt 8's layout, without the n-well below), at each supply with `--at vdd=...` (run AA,
2026-12-27):

| Supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.4 V | 11.2 | 15.9 | 23.9 |
| 1.5 V | 23.4 | 10.2 | 33.5 |
| 1.6 V | 31.3 | 25.9 | 34.2 |
| 1.7 V | 31.8 | 29.5 | 34.4 |
| 1.8 V | 32.0 | 29.8 | 34.5 |

The row (limit 30 dB) fails at ss_cold at every supply, at tt at 1.4 and 1.5 V and at ff_hot at
1.4 V. At ss_cold and 1.8 V (row top_psrr_1v8) three layouts of the reference were tried, each
judged at 1 kHz on the extracted top (doc/failures.rst, "The stand-alone top passed supply ripple
at slow and cold, 1.8 V", which gives the cause: the supply-following nets' capacitance to the
substrate, 76 fF on the generator's mirror gate pg alone):

| Attempt | Layout | top_psrr_1v8 | top_brownout_recovery_1v4, tt, ss_cold, ff_hot | Outcome |
|---|---|---|---|---|
| 1 | spines grouped, supply-following nets outside the quiet ones, a vss and a vdd line between | 29.80 dB (plain ngspice AC run of the extracted top) | not run | no gain |
| 2 | as 1, with one n-well on vdd over the source and trim rows and their channels | 37.9 dB (`signoff sim`) | not run; the layout was not kept | failed: holds the n-well of 3 |
| 3 | the n-well alone (drawn in d1cb5e3) | 38.2 dB (run Y) | 428, 863 and 257 us, against 372, 767 and 221 us without it (run AA) | failed: recovery 12.5 to 16% slower |
| drawn | attempt 8's layout, none of the above | 29.82 dB (run AA) | 372, 767 and 221 us (run AA) | row open |

Run Y is `signoff sim` of the temperature-true configuration on the tree of d1cb5e3, which drew
attempt 3. Run AA's brown-out figures with the n-well come from `signoff sim` of bench
top_brownout_1v4 on that layout, and those without it from the same bench on the drawn cell, both
on 2026-12-27. A change that slows a listed miss by more than a tenth is left out, so the drawn
cell has no n-well over those rows, and the row stands unmet at 29.8 dB, its figure on the drawn
cell.

## Brown-out at the lowest supply

Bench top_brownout_1v4 takes the top's supply from 0 to 1.4 V in 100 us, holds it to 3 ms, dips
it to 0.6 V in 10 us for 200 us, brings it back in 10 us and runs 1.78 ms more; 1 uA into 50 pF
through an nfet mirror that draws nothing from a dead rail, trim pins at the reset code through
1 kOhm. At ss_cold (run AA) the rail falls to 0.18 V 60 us after the return edge and stays under
0.35 V until 368 us after it, while vref creeps up from 0.41 V as the generator restarts; it
then rises with vref, overshoots to 1.030 V 0.87 ms after the edge, falls to 1.018 V at 1.12 ms
and is back at its level before the dip, 1.023 V, by the end. It is within 2% for good 767 us after the edge (372 us at tt, 221 us
at ff_hot), against the row's 100 us.

## Trim

The trim search (`benches/trim_search.py`) finds, at the nominal draw, codes 15, 7 and 23 at tt,
ss_cold and ff_hot, with steps of 2.94, 2.93 and 2.94 mV, and step ratios over the mean of 0.87,
0.88 and 0.84 at their smallest (C). Held at those codes, the output over 1.4 to 1.8 V and 1 to
100 uA at the corner's temperature runs from 0.9970 to 1.0013 V at tt, 0.9972 to 1.0022 V at
ss_cold and 1.0018 to 1.0070 V at ff_hot (C). Of the 30 mismatch samples at tt, 29 are decided:
their codes run from 7 to 24, their smallest step ratio is 0.67 and their largest 1.10, and the
trimmed output has a lowest mean of 0.9969 V and a highest of 1.0012 V, each with 0.9 mV sigma,
so mean and three sigma span 0.9942 to 1.0040 V; untrimmed, at the reset code, the same samples
span 0.9526 to 1.0441 V (sigma 14.4 and 14.6 mV) (C). Sample 3 is undecided: its operating point
and its ramp differ by 7.9 mV (doc/failures.rst, "One mismatch sample's reference stops off its
operating point").

The clean-clone CI run of bcc5aee (U) draws the 30 samples at every corner. Decided: 29, 27 and 29
at tt, ss_cold and ff_hot; undecided: tt sample 3, ss_cold samples 17 and 21 (point and ramp 8.9
and 8.8 mV apart), ss_cold sample 4 and ff_hot sample 29 (ngspice diverged). Trimmed, mean and
three sigma: 0.9942 to 1.0040 V at tt, 0.9899 to 1.0075 V at ss_cold, 0.9957 to 1.0143 V at ff_hot
(sigma 0.9, 2.1 and 2.3 mV); untrimmed 0.9526 to 1.0441, 0.9746 to 1.0659 and 0.9294 to 1.0233 V;
step ratios 0.64 to 1.11 (U).

Run W (`signoff sim` of the trim search on the tree of 8013137, attempt 8, whose search settles
each supply ramp again by a run restarted from its node voltages) finds at the nominal draw codes
15, 7 and 23 with steps of 2.906, 2.897 and 2.911 mV and smallest step ratios of 0.865, 0.880 and
0.836. At tt 29 of its 30 samples decide (sample 11: code 27's operating point landed on the dead
state, src 4.9 mV): codes 6 to 26, step ratios 0.59 to 1.15, trimmed output 0.9943 to 1.0035 V and
untrimmed 0.955 to 1.043 V, mean and three sigma (sigma 0.8 and 14.0 mV). Its samples at ss_cold
and ff_hot were stopped before the end to leave the machine to CI. Of the first 30 at ss_cold
without the restart, 5 stood 8.8 to 9.4 mV off their operating points, 2 had a dynamic gmin
stepping that true gmin stepping then finished, and 1 had an operating point with src at -0.81 V;
plain runs of the bench with the restart decide all eight (doc/failures.rst).

Run AA, `signoff run` of the temperature-true configuration on the drawn cell (attempt 8's
layout, 2026-12-27), draws the 30 samples at every corner: 88 of 90 decide. tt sample 11 and
ss_cold sample 2 are undecided, one code's operating point on the dead state (src 4.9 and
5.6 mV). Over the decided samples, mean and three sigma: trimmed 0.9943 to 1.0034 V at tt, 0.9884
to 1.0090 V at ss_cold and 0.9947 to 1.0143 V at ff_hot (sigma 0.8, 2.6 and 2.4 mV); untrimmed
0.9550 to 1.0430, 0.9763 to 1.0642 and 0.9329 to 1.0221 V (sigma 13.8 to 14.0 mV); step ratios
0.59 to 1.15, 0.60 to 1.16 and 0.56 to 1.14. The nominal draw gives run W's codes and steps. Run
Z, the clean-clone CI of d1cb5e3 with the n-well, gave the same figures.

Figures marked C come from the clean-clone CI runs of 07ac3cc and 3cae7a5, whose trim search
gives the same figures (3cae7a5 only skips the second ramp at tt, where it repeats the first).
Before 07ac3cc the search at 27 C ran on resistors at the corner's temperature and chose codes 8
and 22 at ss_cold and ff_hot (run E).

## Design history

The failures met on the way, with their causes and fixes, are in doc/failures.rst (from "The
reference's output could not carry the boost's level chains" on).
