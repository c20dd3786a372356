# Sizing run with tt-only ranking

`python -m sizing --population 32 --generations 30 --batch 8 --workers 8 --seed 1`, with the
pass device at L = 0.15 um and at most two candidates a generation sent to the corners. Its
chosen candidate had no corner decks, and at ff_hot its output rose above 1.02 V at 1 uA
(doc/failures.rst). Kept as the record of that failure; runs/size_first_release replaced it.
