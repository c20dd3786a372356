# Ring measure

The first ring bench (benches/ring.sp at commit 35262fc) read the ring as the second undershoot
over the first, both taken about the level at the end of the window. On the extracted core with
the sizes of runs/size it printed 0.34 at tt, ss_cold and ff_hot (100 uA with 50 pF, and 10 uA
with 5 pF), over the 0.25 of row ring_decay. The waveform at 100 uA and 50 pF shows a ring of
about 1.5 MHz (from v(vout) written out of the same deck) riding on the global loop's slow recovery: a first dip of 16.2 mV, a rebound to
1.6 mV above the final level, a second dip of 5.6 mV, then a slow tail of about 2.5 mV. With Rz
shortened to 40 um the ring is almost the same (second dip again 5.6 mV), but the rebound stays
0.3 mV below the final level, so the first measure read 0. It was judging the slow tail, not the
ring.

The bench now reads the ring on the output's slope, where the slow tail hardly shows: the second
rising-slope peak over the first, one period apart. For a ring about a fixed level this equals the
second undershoot over the first, so the row's limit keeps its meaning.

`results.txt` holds both measures at tt, extracted core, for the Rz lengths below, in the bench's
case order (1, 10 and 100 uA, each with 5 and 50 pF). The Rz segments of the extracted netlist
were lengthened or shortened in place; nothing else changed. It was made with

    make netlist layout
    signoff sim signoff/leith_rail.toml ring --corner tt
    python3 runs/ring_measure/prepare.py
    cd build/ring_measure && ls *.sp | xargs -P 6 -I{} sh -c 'ngspice -b {} > {}.log 2>&1'

| Rz length (um) | first measure, worst | slope measure, worst |
|---|---|---|
| 59.14 (drawn) | 0.340 | 0.185 |
| 45 | 0.361 | 0.174 |
| 40 | 0.000886 | 0.169 |
| 25 | 0.00473 | 0.143 |

The drawn Rz stays. With the slope measure, `signoff sim signoff/leith_rail.toml ring` gives a
worst decay of 0.185 at tt, 0.170 at ss_cold and 0.167 at ff_hot on the extracted core.
