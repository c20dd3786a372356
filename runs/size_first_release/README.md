# Sizing run of the first release

The first release's sizes came from this run, which `make size` made on 8 cores:

    build/venv/bin/python -m sizing --population 32 --generations 30 --batch 8 --workers 8 --seed 1

`record.jsonl` has one JSON line per entry: the command and its counts, the throughput check,
one line per generation (best cost, its terms, its genes, evaluations, circuits simulated and
wall time), the result, and a summary with circuits per core-hour. `chosen.json` holds the
chosen genes, rounded as the schematics held them. The schematics followed it until the
second sizing run (runs/size).

The counts are smaller than the first plan (population 40, batch 16, 40 generations). A deck of
16 copies took 37 s and one of 8 copies 18 s, and with eight decks at a time one generation of
10 offspring plus the elite's corner decks took three waves. Population 32 gives 8 offspring, one
wave, and batch 8 halves each deck. The generation count was set so that the run ends in about
an hour; it took 73 minutes.

Every candidate is simulated at tt on mismatch batch 1 (seed 1). A candidate whose tt cost would
enter the best four is simulated again on batch 2 (seed 2) and at ss_cold and ff_hot (seed 1),
and its cost is taken from the worst figures of all four decks. Costs in the record's terms are
FoM_c with the phase, supply-rejection, gate-margin and output-window floors; figures are from
the schematic-level netlists that sizing/circuit.py writes, with mismatch.
